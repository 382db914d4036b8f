# Cell map: the proof block's roles -> sky130_fd_sc_hd cells (the kit-only anchor).
# Roles (flow/adder4_netlist.tcl): fa_a/fa_b full adders (alternate bits), sdff plain scan
# flop, sdffr scan flop with RESET_B, sdffs scan flop with SET_B, sedff scan flop with data
# enable, edff enable flop (the scan chain's hold registers), inv the output-path inverter pairs (double-height knurl cells in the knurl map).
fa_a  sky130_fd_sc_hd__fa_1
fa_b  sky130_fd_sc_hd__fa_1
sdff  sky130_fd_sc_hd__sdfxtp_1
sdffr sky130_fd_sc_hd__sdfrtp_1
sdffs sky130_fd_sc_hd__sdfstp_1
sedff sky130_fd_sc_hd__sedfxtp_1
edff  sky130_fd_sc_hd__edfxtp_1
inv   sky130_fd_sc_hd__inv_1
