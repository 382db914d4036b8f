* expect: SUM=1.260 V, model 1
* knurl bench test case: right logic, but SUM's high level is only 70 % of VDD (1.26 V at tt),
* above VDD/2 but below the bench's 0.8 VDD high threshold.  The bench must refuse such a
* reduced-swing output and name SUM; COUT is a clean full-swing output.
.subckt knurl__fa_dpl_1 A B CIN SUM COUT VPWR VGND VPB VNB
Bn n VGND V = (V(A) > 0.9 ? 1 : 0) + (V(B) > 0.9 ? 1 : 0) + (V(CIN) > 0.9 ? 1 : 0)
Bsum SUM VGND V = (V(n) > 0.5 && V(n) < 1.5) || V(n) > 2.5 ? 0.7 * V(VPWR) : 0
Bcout COUT VGND V = V(n) > 1.5 ? V(VPWR) : 0
.ends
