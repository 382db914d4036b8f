// knurl__fa_dpl_1: full adder, functional model (no timing).  SUM = A^B^CIN, COUT = majority.
// Supply ports are present so the model has the cell's pin list; they are not modelled.
module knurl__fa_dpl_1 (A, B, CIN, SUM, COUT, VPWR, VGND, VPB, VNB);
    input  A, B, CIN;
    output SUM, COUT;
    inout  VPWR, VGND, VPB, VNB;
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (CIN & (A | B));
endmodule
