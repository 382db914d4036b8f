* expect: pin 'EXTRA' is neither
* knurl bench test case: a subckt pin the stimulus does not name must be refused, not left floating.
.subckt knurl__fa_dpl_1 A B CIN EXTRA SUM COUT VPWR VGND VPB VNB
XM1 SUM A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM2 SUM A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XM3 COUT B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XM4 COUT B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends
