// knurl__sdffr_1: scan flip-flop with asynchronous active-low reset.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdffr_1 (CLK, D, SCD, SCE, RESET_B, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE, RESET_B;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK or negedge RESET_B)
      if (!RESET_B) Q <= 1'b0;
      else          Q <= SCE ? SCD : D;
endmodule
