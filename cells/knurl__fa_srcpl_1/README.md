# knurl__fa_srcpl_1: full adder, SR-CPL XOR/XNOR, CIN-selected muxes

`SUM = A ^ B ^ CIN`, `COUT = AB + CIN(A + B)`. Pins: A, B, CIN (in); SUM, COUT (out); VPWR, VGND, VPB, VNB.
Same pins as sky130_fd_sc_hd__fa_1. 30 devices (16 n / 14 p), total gate width 15.84 um, L = 0.15.

## Structure (first reference paper, Fig. 2 scheme, SR-CPL variant)
Identical to knurl__fa_dpl_1 except the XOR/XNOR block: CIN selects between XNOR/XOR (SUM) and NAND/NOR (COUT),
each mux output drives an inverter that drives the pin (the paper's buffered form).

| nets | devices | what |
|---|---|---|
| an, bn, cn | MN1-3, MP1-3 | complements made inside (A, B inverters 0.65/1.0; CIN inverter 0.42/0.42) |
| x = A^B, xn | MN4-7, MP4-5 | SR-CPL: four nMOS pass devices (CPL) and a cross-coupled pMOS pair from VPWR that restores the high level the nMOS cannot pass |
| nand = B ? an : 1 | MP8, MN8, MP9 | powerless pass gate (pMOS and a transmission gate) |
| nor = B ? 0 : an | MN9, MN10, MP10 | groundless pass gate (nMOS and a transmission gate) |
| sb = CIN ? x : xn, cb = CIN ? nor : nand | MN11-14, MP11-14 | CIN / cn transmission-gate muxes |
| SUM = !sb, COUT = !cb | MN15-16, MP15-16 | output inverters 0.65 / 1.0 |

## Sizing rationale
Pass devices and the restoring pair at 0.42 um: the pMOS pair must lose against the nMOS pass device pulling
x or xn low (ratioed), and at equal width the hvt pMOS is several times weaker than the nMOS, so it does at both
corners. Other choices as in knurl__fa_dpl_1 (README there: why the muxes and NAND/NOR are full swing).

## Swing (measured, `make bench`, 5 fF on each output, inputs through x1 inverters with 100 ps edges)
Reduced-swing nodes: x and xn rise through an nMOS to VDD - Vtn first and reach the rail only when the
cross-coupled pMOS pair has flipped; at every sample all internal nodes sit at the rails. Coupling overshoot on
pass nodes up to 0.3 V beyond a rail during transitions.

| corner | SUM low / high (V) | COUT low / high (V) | worst tpd SUM / COUT (ps) | stated load |
|---|---|---|---|---|
| tt 1.8 V 25 C | 0.000 / 1.800 | 0.000 / 1.800 | 194 / 214 | 5 fF |
| ss 1.6 V 100 C | 0.000 / 1.600 | 0.000 / 1.600 | 326 / 369 | 5 fF |
