// knurl__sedff_1: scan flip-flop with data enable (scan overrides enable).
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sedff_1 (CLK, D, DE, SCD, SCE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, DE, SCD, SCE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= SCE ? SCD : (DE ? D : Q);
endmodule
