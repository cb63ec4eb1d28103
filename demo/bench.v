`timescale 1ns/1ps
module bench;
  integer phase_ps;
  integer words;
  reg [6:0] seed;
  reg [8*8-1:0] mode;
  reg clk_p = 1'b0;
  reg start = 1'b0;
  wire clk_n = ~clk_p;
  wire serial;
  wire [3:0] word;

  demonstrator dut (.clk_p(clk_p), .clk_n(clk_n), .start(start), .serial(serial), .word(word));

  initial begin
    // phase_ps is one phase of the half-rate clock, 250 at 4 Gb/s
    if (!$value$plusargs("phase_ps=%d", phase_ps) || !$value$plusargs("words=%d", words)
        || !$value$plusargs("mode=%s", mode)) begin
      $display("ogee_bench_error = missing plusargs");
      $finish(1);
    end
    if (mode != "seed" && mode != "zeros" && mode != "x") begin
      $display("ogee_bench_error = unknown mode");
      $finish(1);
    end

    // The seed run deposits the seed into the LFSR at time zero, seed[6]
    // into lfsr0, and the zeros run deposits 0. The x run leaves them x.
    seed = 7'b0;
    if (mode == "seed" && !$value$plusargs("seed=%b", seed)) begin
      $display("ogee_bench_error = missing seed");
      $finish(1);
    end
    if (mode != "x") begin
      dut.lfsr0.Q = seed[6];
      dut.lfsr1.Q = seed[5];
      dut.lfsr2.Q = seed[4];
      dut.lfsr3.Q = seed[3];
      dut.lfsr4.Q = seed[2];
      dut.lfsr5.Q = seed[1];
      dut.lfsr6.Q = seed[0];
    end

    $dumpfile("bench.vcd");
    $dumpvars(0, bench.dut.wclk, bench.word, bench.serial, bench.start);

    // the deposited state settles through the feedback slices before the first clock edge
    #2;
    fork
      forever #(phase_ps / 1000.0) clk_p = ~clk_p;

      // START for three words, rising five words after the clock starts,
      // where the word clock's edges come half a word after these times
      if (mode != "seed") begin
        #(5 * 4 * phase_ps / 1000.0) start = 1'b1;
        #(3 * 4 * phase_ps / 1000.0) start = 1'b0;
      end

      begin
        #(words * 4 * phase_ps / 1000.0);
        $finish(0);
      end
    join
  end
endmodule
