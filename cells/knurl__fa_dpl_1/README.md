# knurl__fa_dpl_1: full adder, DPL XOR/XNOR, CIN-selected muxes

`SUM = A ^ B ^ CIN`, `COUT = AB + CIN(A + B)`. Pins: A, B, CIN (in); SUM, COUT (out); VPWR, VGND, VPB, VNB.
Same pins as sky130_fd_sc_hd__fa_1, so it drops in. 32 devices (16 n / 16 p), total gate width 16.68 um, L = 0.15.

## Structure (first reference paper, Fig. 2 scheme, DPL variant)
CIN is the select of two multiplexers and drives gates only: SUM picks XOR / XNOR of A, B; COUT picks AND / OR.
Buffered form from the paper's remark: the muxes pick the *complements* (XNOR/XOR, NAND/NOR) and an output inverter
drives each pin, so the load never sits on a pass-transistor node.

| nets | devices | what |
|---|---|---|
| an, bn, cn | MN1-3, MP1-3 | complements made inside (A, B inverters 0.65/1.0 since they also source the pass networks; CIN inverter 0.42/0.42 drives gates only) |
| x = A^B, xn | MN4-7, MP4-7 | DPL: each output has two branches, each an nMOS and a pMOS gated by different inputs, so one branch always passes the level strongly |
| nand = B ? an : 1 | MP8, MN8, MP9 | powerless (no VPWR): pMOS passes bn (=1) when B=0; a transmission gate passes an when B=1 |
| nor = B ? 0 : an | MN9, MN10, MP10 | groundless (no VGND): nMOS passes bn (=0) when B=1; a transmission gate passes an when B=0 |
| sb = CIN ? x : xn, cb = CIN ? nor : nand | MN11-14, MP11-14 | CIN / cn transmission-gate muxes |
| SUM = !sb, COUT = !cb | MN15-16, MP15-16 | output inverters 0.65 / 1.0 (drive of an x1 kit inverter) |

## Sizing rationale (SKY130, re-sized from the paper's 0.18 um)
All internal pass devices are minimum width 0.42 um: the pass networks only drive one transmission gate and an
inverter gate, and wider devices cost input charge. A first version (2-transistor NAND/NOR, nMOS-only muxes with
pMOS keepers, 28 devices) was measured and dropped: the mux nodes rose only to VDD - Vtn (0.93 V at ss), which made
COUT 1.28 ns slow at ss. Full-swing pass networks cost 4 devices and bring it to 0.39 ns.

## Swing (measured, `make bench`, 5 fF on each output, inputs through x1 inverters with 100 ps edges)
Reduced-swing nodes: none at steady state. Every internal node (an bn cn x xn nand nor sb cb) settles to the rails
at every sample; during transitions capacitive coupling takes pass nodes up to 0.3 V beyond a rail (nand to 2.05 V
at tt), which is normal for pass logic.

| corner | SUM low / high (V) | COUT low / high (V) | worst tpd SUM / COUT (ps) | stated load |
|---|---|---|---|---|
| tt 1.8 V 25 C | 0.000 / 1.800 | 0.000 / 1.800 | 199 / 226 | 5 fF |
| ss 1.6 V 100 C | 0.000 / 1.600 | 0.000 / 1.600 | 346 / 387 | 5 fF |

Same bench on the kit's fa_1 schematic: 363 / 276 ps at tt, 612 / 460 ps at ss (reports/cells.md).
