# Cell map: the kit anchor with every plain scan register (role sdff, 21 of the 38 flops) on
# the knurl library's signed-off knurl__sdff_1, read through the committed views
# (lef/knurl.lef, lib/knurl__*.lib).  Roles whose knurl cells are not clean yet stay on
# kit cells; this map grows as cells join SYNTH_CELLS (mk/synth.mk).
fa_a  sky130_fd_sc_hd__fa_1
fa_b  sky130_fd_sc_hd__fa_1
sdff  knurl__sdff_1
sdffr sky130_fd_sc_hd__sdfrtp_1
sdffs sky130_fd_sc_hd__sdfstp_1
sedff sky130_fd_sc_hd__sedfxtp_1
edff  sky130_fd_sc_hd__edfxtp_1
inv   sky130_fd_sc_hd__inv_1
