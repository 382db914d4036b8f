// knurl__sdffs_1: scan flip-flop with asynchronous active-low set.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdffs_1 (CLK, D, SCD, SCE, SET_B, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE, SET_B;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK or negedge SET_B)
      if (!SET_B) Q <= 1'b1;
      else        Q <= SCE ? SCD : D;
endmodule
