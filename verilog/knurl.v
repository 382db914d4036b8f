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

// knurl__fa_dpl_1: full adder, functional model (no timing).  SUM = A^B^CIN, COUT = majority.
// Supply ports are present so the model has the cell's pin list; they are not modelled.
module knurl__fa_dpl_1 (A, B, CIN, SUM, COUT, VPWR, VGND, VPB, VNB);
    input  A, B, CIN;
    output SUM, COUT;
    inout  VPWR, VGND, VPB, VNB;
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (CIN & (A | B));
endmodule

// knurl__fa_srcpl_1: full adder, functional model (no timing).  SUM = A^B^CIN, COUT = majority.
// Supply ports are present so the model has the cell's pin list; they are not modelled.
module knurl__fa_srcpl_1 (A, B, CIN, SUM, COUT, VPWR, VGND, VPB, VNB);
    input  A, B, CIN;
    output SUM, COUT;
    inout  VPWR, VGND, VPB, VNB;
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (CIN & (A | B));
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

// knurl__sdffr_2: scan flip-flop with asynchronous active-low reset.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdffr_2 (CLK, D, SCD, SCE, RESET_B, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE, RESET_B;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK or negedge RESET_B)
      if (!RESET_B) Q <= 1'b0;
      else          Q <= SCE ? SCD : D;
endmodule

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

// knurl__sdffs_2: scan flip-flop with asynchronous active-low set.
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sdffs_2 (CLK, D, SCD, SCE, SET_B, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, SCD, SCE, SET_B;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK or negedge SET_B)
      if (!SET_B) Q <= 1'b1;
      else        Q <= SCE ? SCD : D;
endmodule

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

// knurl__sedff_2: scan flip-flop with data enable (scan overrides enable).
// Behavioural model (functional reference for the benches). Initial Q is unknown.
`timescale 1ns/1ps
module knurl__sedff_2 (CLK, D, DE, SCD, SCE, Q, VPWR, VGND, VPB, VNB);
  input  CLK, D, DE, SCD, SCE;
  output reg Q;
  inout  VPWR, VGND, VPB, VNB;
  always @(posedge CLK)
      Q <= SCE ? SCD : (DE ? D : Q);
endmodule
