# knurl cells: devices and pre-layout bench

Produced by `make cells-report` (bench/report_cells.tcl over `bench/sim.sh --cell C --netlist build/netlist/C.spice --subckt C --corner tt|ss`).
Schematic netlists, no layout parasitics: delays are optimistic (see ../shared/notes/toolchain.md), compare rows with each other.
Swing: worst low level / worst high level seen at the output samples, all outputs (V); tt 1.8 V 25 C, ss 1.6 V 100 C.
tpd: worst 50 %-50 % input-pin to output-pin delay over the vectors. E: energy from VPWR plus from the input drivers
(x1 inverters, which also supply the charge that pass-transistor inputs draw) over the whole .vec run.

| cell | transistors (n/p) | gate W (um) | bench tt / ss | swing tt low / high (V) | swing ss low / high (V) | worst tpd tt / ss (ps) | E tt / ss (fJ) |
|---|---|---|---|---|---|---|---|
| knurl__edff_1 | 32 (16/16) | 14.69 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 241 / 405 | 434 / 363 |
| knurl__edff_2 | 32 (16/16) | 16.34 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 263 / 432 | 451 / 381 |
| knurl__fa_dpl_1 | 32 (16/16) | 16.68 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 226 / 387 | 523 / 413 |
| knurl__fa_srcpl_1 | 30 (16/14) | 15.84 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 214 / 369 | 522 / 411 |
| knurl__sdff_1 | 32 (16/16) | 14.69 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 226 / 369 | 549 / 431 |
| knurl__sdff_2 | 32 (16/16) | 16.34 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 252 / 412 | 588 / 462 |
| knurl__sdffr_1 | 36 (18/18) | 16.37 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 234 / 394 | 942 / 740 |
| knurl__sdffr_2 | 36 (18/18) | 18.02 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 256 / 419 | 1008 / 791 |
| knurl__sdffs_1 | 36 (18/18) | 16.37 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 269 / 442 | 1017 / 799 |
| knurl__sdffs_2 | 36 (18/18) | 18.02 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 270 / 447 | 1093 / 857 |
| knurl__sedff_1 | 40 (20/20) | 18.05 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 243 / 408 | 997 / 783 |
| knurl__sedff_2 | 40 (20/20) | 19.70 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 266 / 437 | 1055 / 828 |
| sky130_fd_sc_hd__fa_1 (kit, knurl__fa_dpl_1 vectors) | 28 (14/14) | 13.38 | PASS / PASS | 0.000 / 1.800 | 0.000 / 1.600 | 363 / 612 | 436 / 339 |
