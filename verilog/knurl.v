// knurl library: behavioural models of the cells with views (make views), from cells/<c>/<c>.v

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

// knurl__edff_2: flip-flop with data enable: Q holds while DE = 0.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__edff_2 (CLK, D, DE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, DE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= DE ? D : Q;
endmodule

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

// knurl__sdff_2: scan flip-flop: Q <= SCE ? SCD : D on the rising edge of CLK.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdff_2 (CLK, D, SCD, SCE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= SCE ? SCD : D;
endmodule
