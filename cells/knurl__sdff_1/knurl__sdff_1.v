// knurl__sdff_1: scan flip-flop: Q <= SCE ? SCD : D on the rising edge of CLK.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdff_1 (CLK, D, SCD, SCE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= SCE ? SCD : D;
endmodule
