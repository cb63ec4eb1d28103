`timescale 1ns/1ps

// A four-bit-per-word PRBS7 generator, x^7 + x^6 + 1, from the flip-flop and
// prbs_xor models. The serial stream obeys s[n] = s[n-6] ^ s[n-7]. After each
// word clock q[k] holds s[m-7+k], where s[m] is the first bit of the word just
// made, so q[3] to q[6] are that word in serial order.
module prbs_start_bench;
  // word clocks that see START, and 1 to deposit zeros instead of starting from x
  parameter WORDS = 2;
  parameter ZEROS = 0;
  parameter PERIOD = 10;
  parameter LENGTH = 100;

  reg clk = 0;
  reg start = 0;
  wire [6:0] q;
  wire [6:3] next;

  // the oldest three bits of the next state are the newest three of this one
  dff_tgms_x1 r0 (.D(q[4]), .CLK(clk), .Q(q[0]));
  dff_tgms_x1 r1 (.D(q[5]), .CLK(clk), .Q(q[1]));
  dff_tgms_x1 r2 (.D(q[6]), .CLK(clk), .Q(q[2]));
  dff_tgms_x1 r3 (.D(next[3]), .CLK(clk), .Q(q[3]));
  dff_tgms_x1 r4 (.D(next[4]), .CLK(clk), .Q(q[4]));
  dff_tgms_x1 r5 (.D(next[5]), .CLK(clk), .Q(q[5]));
  dff_tgms_x1 r6 (.D(next[6]), .CLK(clk), .Q(q[6]));

  // s[m] = s[m-6] ^ s[m-7]
  prbs_xor x3 (.A(q[1]), .B(q[0]), .START(start), .Y(next[3]));
  // s[m+1] = s[m-5] ^ s[m-6]
  prbs_xor x4 (.A(q[2]), .B(q[1]), .START(start), .Y(next[4]));
  // s[m+2] = s[m-4] ^ s[m-5]
  prbs_xor x5 (.A(q[3]), .B(q[2]), .START(start), .Y(next[5]));
  // s[m+3] = s[m-3] ^ s[m-4]
  prbs_xor x6 (.A(q[4]), .B(q[3]), .START(start), .Y(next[6]));

  initial
    if (ZEROS) begin
      r0.Q = 1'b0; r1.Q = 1'b0; r2.Q = 1'b0; r3.Q = 1'b0;
      r4.Q = 1'b0; r5.Q = 1'b0; r6.Q = 1'b0;
    end

  // word clock edges at PERIOD / 2 + k x PERIOD
  always #(PERIOD / 2) clk = ~clk;

  // START edges sit mid-word, so exactly WORDS rising edges see it
  initial begin
    #(PERIOD) start = 1;
    #(WORDS * PERIOD) start = 0;
  end

  // the state after each word clock, printed mid-word with the START level that it saw
  integer word = 0;
  reg seen;
  always @(posedge clk) begin
    seen = start;
    word = word + 1;
  end
  always @(negedge clk)
    $display("word %0d start %b state %b%b%b%b%b%b%b", word, seen,
             q[0], q[1], q[2], q[3], q[4], q[5], q[6]);

  initial begin
    #(LENGTH * PERIOD);
    $finish(0);
  end
endmodule
