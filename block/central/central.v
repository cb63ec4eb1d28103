module central (clk_p, clk_n, start, spare_d, spare_clk, serial, word, spare_q);
  input clk_p;
  input clk_n;
  input start;
  input spare_d;
  input spare_clk;
  output serial;
  output [3:0] word;
  output spare_q;

  wire hclk;
  wire hclk_b;
  wire wclk;
  wire [6:0] q;
  wire [6:3] next;
  wire stream_a;
  wire stream_b;
  wire retimed_a;
  wire retimed_b;
  wire even;
  wire odd;
  wire even_late;
  wire even_retimed;
  wire odd_late;

  // clock receivers: hclk is in phase with clk_p, hclk_b with clk_n
  sg13g2_inv_4 receive_p (.A(clk_n), .Y(hclk));
  sg13g2_inv_4 receive_n (.A(clk_p), .Y(hclk_b));

  div2 divider (.CLK(hclk), .Q(wclk), .QB());

  // PRBS7, x^7 + x^6 + 1, four bits per word clock; q[3] to q[6] are the word in serial order
  dff_tgms_x1 lfsr0 (.D(q[4]), .CLK(wclk), .Q(q[0]));
  dff_tgms_x1 lfsr1 (.D(q[5]), .CLK(wclk), .Q(q[1]));
  dff_tgms_x1 lfsr2 (.D(q[6]), .CLK(wclk), .Q(q[2]));
  dff_tgms_x1 lfsr3 (.D(next[3]), .CLK(wclk), .Q(q[3]));
  dff_tgms_x1 lfsr4 (.D(next[4]), .CLK(wclk), .Q(q[4]));
  dff_tgms_x1 lfsr5 (.D(next[5]), .CLK(wclk), .Q(q[5]));
  dff_tgms_x1 lfsr6 (.D(next[6]), .CLK(wclk), .Q(q[6]));

  prbs_xor feedback3 (.A(q[1]), .B(q[0]), .START(start), .Y(next[3]));
  prbs_xor feedback4 (.A(q[2]), .B(q[1]), .START(start), .Y(next[4]));
  prbs_xor feedback5 (.A(q[3]), .B(q[2]), .START(start), .Y(next[5]));
  prbs_xor feedback6 (.A(q[4]), .B(q[3]), .START(start), .Y(next[6]));

  // 4:1 serialiser. Each mux2_ser shows D0 while its clock is low and then
  // the latched D1, so q[3] and q[5] go on the stream that reaches D0 of
  // the last stage.
  mux2_ser first_a (.D0(q[4]), .D1(q[6]), .CK(wclk), .Y(stream_a));
  mux2_ser first_b (.D0(q[3]), .D1(q[5]), .CK(wclk), .Y(stream_b));
  dff_tgms_x1 retime_a (.D(stream_a), .CLK(hclk), .Q(retimed_a));
  dff_tgms_x1 retime_b (.D(stream_b), .CLK(hclk), .Q(retimed_b));
  mux2_ser last (.D0(retimed_b), .D1(retimed_a), .CK(hclk), .Y(serial));

  // 1:2 stage, one pair of flip-flops for each half-rate edge
  dff_tgms_x1 sample_even (.D(serial), .CLK(hclk), .Q(even));
  dff_tgms_x1 sample_odd (.D(serial), .CLK(hclk_b), .Q(odd));
  dff_tgms_x1 delay_odd (.D(odd), .CLK(hclk_b), .Q(odd_late));

  // The stream sampled on the rising edge changes as the word clock moves,
  // so a latch open while hclk is low moves it beside the other stream.
  sg13g2_dlhq_1 retime_even (.D(even), .GATE(hclk_b), .Q(even_retimed));
  dff_tgms_x1 delay_even (.D(even_retimed), .CLK(hclk_b), .Q(even_late));

  // 2:4 stage, word[0] the oldest bit
  dff_tgms_x1 capture0 (.D(even_late), .CLK(wclk), .Q(word[0]));
  dff_tgms_x1 capture1 (.D(odd_late), .CLK(wclk), .Q(word[1]));
  dff_tgms_x1 capture2 (.D(even_retimed), .CLK(wclk), .Q(word[2]));
  dff_tgms_x1 capture3 (.D(odd), .CLK(wclk), .Q(word[3]));

  // dff_tspc_x1 is not in the demonstrator, so it stands as a spare
  dff_tspc_x1 spare_tspc (.D(spare_d), .CLK(spare_clk), .Q(spare_q));
endmodule
