# Cell map: the knurl library, every cell that has committed views.  Each role lists its
# knurl cells, used in turn instance by instance among those with a MACRO in lef/knurl.lef
# and a cell in lib/knurl__tt_025C_1v80.lib (flow/adder4_netlist.tcl), so a cell joins the
# block when its views are committed, without an edit here; after the bar, the kit cell a
# role falls back to while none of its knurl cells has views.  The adders alternate between
# the two full-adder styles in both roles, so both are placed as soon as both have views; the
# drives of a flop alternate likewise.  The output-path inverters stay kit cells (no knurl
# inverter).
fa_a  knurl__fa_dpl_1 knurl__fa_srcpl_1   | sky130_fd_sc_hd__fa_1
fa_b  knurl__fa_srcpl_1 knurl__fa_dpl_1   | sky130_fd_sc_hd__fa_1
sdff  knurl__sdff_1 knurl__sdff_2         | sky130_fd_sc_hd__sdfxtp_1
sdffr knurl__sdffr_1 knurl__sdffr_2       | sky130_fd_sc_hd__sdfrtp_1
sdffs knurl__sdffs_1 knurl__sdffs_2       | sky130_fd_sc_hd__sdfstp_1
sedff knurl__sedff_1 knurl__sedff_2       | sky130_fd_sc_hd__sedfxtp_1
edff  knurl__edff_1 knurl__edff_2         | sky130_fd_sc_hd__edfxtp_1
inv                                       | sky130_fd_sc_hd__inv_1
