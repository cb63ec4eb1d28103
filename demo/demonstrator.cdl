* The demonstrator: the PRBS7 generator of four bits per word clock, the 4:1
* serialiser, div2 for the word clock and the 1:4 deserialiser in loopback.
* Written by hand; ogee.netlist writes demo/demonstrator.v from it.
.INCLUDE ../cells/dff_tgms_x1.cdl
.INCLUDE ../cells/div2.cdl
.INCLUDE ../cells/prbs_xor.cdl
.INCLUDE ../cells/mux2_ser.cdl

.SUBCKT demonstrator clk_p clk_n start serial word[0] word[1] word[2] word[3] VDD VSS

* clock receivers: hclk is in phase with clk_p, hclk_b with clk_n
Xreceive_p hclk clk_n VDD VSS sg13g2_inv_4
Xreceive_n hclk_b clk_p VDD VSS sg13g2_inv_4

* word clock
Xdivider hclk wclk wclk_b VDD VSS div2

* PRBS7, x^7 + x^6 + 1; q[3] to q[6] are the word in serial order
Xlfsr0 q[4] wclk q[0] VDD VSS dff_tgms_x1
Xlfsr1 q[5] wclk q[1] VDD VSS dff_tgms_x1
Xlfsr2 q[6] wclk q[2] VDD VSS dff_tgms_x1
Xlfsr3 next[3] wclk q[3] VDD VSS dff_tgms_x1
Xlfsr4 next[4] wclk q[4] VDD VSS dff_tgms_x1
Xlfsr5 next[5] wclk q[5] VDD VSS dff_tgms_x1
Xlfsr6 next[6] wclk q[6] VDD VSS dff_tgms_x1
Xfeedback3 q[1] q[0] start next[3] VDD VSS prbs_xor
Xfeedback4 q[2] q[1] start next[4] VDD VSS prbs_xor
Xfeedback5 q[3] q[2] start next[5] VDD VSS prbs_xor
Xfeedback6 q[4] q[3] start next[6] VDD VSS prbs_xor

* 4:1 serialiser; each mux2_ser shows D0 while its clock is low, then the
* latched D1, so q[3] and q[5] go on the stream that reaches D0 of the last
Xfirst_a q[4] q[6] wclk stream_a VDD VSS mux2_ser
Xfirst_b q[3] q[5] wclk stream_b VDD VSS mux2_ser
Xretime_a stream_a hclk retimed_a VDD VSS dff_tgms_x1
Xretime_b stream_b hclk retimed_b VDD VSS dff_tgms_x1
Xlast retimed_b retimed_a hclk serial VDD VSS mux2_ser

* 1:2 stage: each half-rate edge samples the bit shown in the phase before
* it, the rising edge the bits from D0 of the last stage, the falling edge
* those from D1. A second flip-flop on each edge keeps the bit before.
Xsample_even serial hclk even VDD VSS dff_tgms_x1
Xsample_odd serial hclk_b odd VDD VSS dff_tgms_x1
Xdelay_even even hclk even_late VDD VSS dff_tgms_x1
Xdelay_odd odd hclk_b odd_late VDD VSS dff_tgms_x1

* The rising-edge stream changes as the word clock moves, so a latch open
* while hclk is low holds it through the word clock's edge.
Xretime_even even_retimed even hclk_b VDD VSS sg13g2_dlhq_1

* 2:4 stage, word[0] the oldest bit
Xcapture0 odd_late wclk word[0] VDD VSS dff_tgms_x1
Xcapture1 even_late wclk word[1] VDD VSS dff_tgms_x1
Xcapture2 odd wclk word[2] VDD VSS dff_tgms_x1
Xcapture3 even_retimed wclk word[3] VDD VSS dff_tgms_x1
.ENDS
