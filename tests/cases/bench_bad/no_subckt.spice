* expect: no .subckt knurl__fa_dpl_1
* knurl bench test case: the named subckt is absent.
.subckt other A Y VPWR VGND VPB VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
