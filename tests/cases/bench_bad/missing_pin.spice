* expect: has no pin 'CIN'
* knurl bench test case: a full-adder-like subckt without the CIN pin must be refused.
.subckt knurl__fa_dpl_1 A B SUM COUT VPWR VGND VPB VNB
XM1 SUM A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM2 SUM A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XM3 COUT B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM4 COUT B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends
