# Cell map: the kit-only anchor with the output-path inverters replaced by the knurl
# synthesiser's double-height inverter case (tests/cases/synth/inv.spice, cell "inv"):
# exercises -additional_sites rows, the pdngen row fix and pin access to knurl li1 pins
# until the library cells are clean.
fa_a  sky130_fd_sc_hd__fa_1
fa_b  sky130_fd_sc_hd__fa_1
sdff  sky130_fd_sc_hd__sdfxtp_1
sdffr sky130_fd_sc_hd__sdfrtp_1
sdffs sky130_fd_sc_hd__sdfstp_1
sedff sky130_fd_sc_hd__sedfxtp_1
edff  sky130_fd_sc_hd__edfxtp_1
inv   inv
