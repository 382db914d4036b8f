* expect: FAIL knurl__fa_dpl_1
* knurl bench test case: right pins, wrong function (SUM = NOT A, COUT = NOT B) must FAIL.
.subckt knurl__fa_dpl_1 A B CIN SUM COUT VPWR VGND VPB VNB
XM1 SUM A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM2 SUM A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XM3 COUT B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM4 COUT B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XM5 CIN CIN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
