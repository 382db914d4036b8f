# knurl cells: devices and pre-layout bench

Produced by `make cells-report` (bench/report_cells.tcl over `bench/sim.sh --cell C --netlist build/netlist/C.spice --subckt C --corner tt|ss`).
Schematic netlists, no layout parasitics: delays are optimistic (see ../shared/notes/toolchain.md), compare rows with each other.
Swing: worst low level / worst high level seen at the output samples, all outputs (V); tt 1.8 V 25 C, ss 1.6 V 100 C.
tpd: worst 50 %-50 % input-pin to output-pin delay over the vectors. E: energy from VPWR plus from the input drivers
(x1 inverters, which also supply the charge that pass-transistor inputs draw) over the whole .vec run.

| cell | transistors (n/p) | gate W (um) | bench tt / ss | swing tt low / high (V) | swing ss low / high (V) | worst tpd tt / ss (ps) | E tt / ss (fJ) |
|---|---|---|---|---|---|---|---|
| knurl__edff_1 | 32 (16/16) | 15.90 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 243 / 400 | 467 / 367 |
| sky130_fd_sc_hd__edfxtp_1 (kit, same vectors) | 30 (13/17) | 15.72 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 274 / 460 | 454 / 354 |
| knurl__edff_2 | 32 (16/16) | 17.55 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 245 / 406 | 489 / 384 |
| knurl__fa_dpl_1 | 32 (16/16) | 16.68 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 226 / 387 | 523 / 413 |
| sky130_fd_sc_hd__fa_1 (kit, same vectors) | 28 (14/14) | 13.38 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 363 / 612 | 436 / 339 |
| knurl__fa_srcpl_1 | 30 (16/14) | 15.84 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 214 / 369 | 522 / 411 |
| knurl__sdff_1 | 32 (16/16) | 15.90 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 215 / 349 | 562 / 441 |
| sky130_fd_sc_hd__sdfxtp_1 (kit, same vectors) | 28 (12/16) | 15.47 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 212 / 342 | 589 / 460 |
| knurl__sdff_2 | 32 (16/16) | 17.55 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 214 / 352 | 602 / 473 |
| knurl__sdffr_1 | 36 (18/18) | 18.35 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 229 / 369 | 984 / 773 |
| sky130_fd_sc_hd__sdfrtp_1 (kit, same vectors) | 32 (14/18) | 17.11 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 209 / 341 | 1111 / 870 |
| knurl__sdffr_2 | 36 (18/18) | 20.00 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 229 / 371 | 1052 / 826 |
| knurl__sdffs_1 | 36 (18/18) | 18.24 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 292 / 478 | 1060 / 832 |
| sky130_fd_sc_hd__sdfstp_1 (kit, same vectors) | 40 (20/20) | 20.65 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 255 / 409 | 1208 / 949 |
| knurl__sdffs_2 | 36 (18/18) | 19.89 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 293 / 484 | 1136 / 892 |
| knurl__sedff_1 | 40 (20/20) | 19.92 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 244 / 403 | 999 / 785 |
| sky130_fd_sc_hd__sedfxtp_1 (kit, same vectors) | 38 (17/21) | 19.96 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 274 / 460 | 1042 / 813 |
| knurl__sedff_2 | 40 (20/20) | 21.57 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 247 / 409 | 1053 / 827 |
