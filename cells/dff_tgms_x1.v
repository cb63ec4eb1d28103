`timescale 1ns/1ps

module dff_tgms_x1 (D, CLK, Q);
  input D;
  input CLK;
  output reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
