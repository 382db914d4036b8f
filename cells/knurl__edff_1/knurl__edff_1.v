// knurl__edff_1: flip-flop with data enable: Q holds while DE = 0.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__edff_1 (CLK, D, DE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, DE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= DE ? D : Q;
endmodule
