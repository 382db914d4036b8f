# Sign-off STA of the routed proof block at one corner, in OpenSTA (sta): the kit's hd
# Liberty and knurl's Liberty of that corner, the routed netlist and its OpenRCX parasitics.
# usage: sta -exit -no_init flow/sta.tcl   with the environment:
#   STA_CORNER  tt or ss;  STA_DIR  build/block/<map> (reads routed/adder4_sta.v, adder4.spef)
#   KNURL_LIB_DIR  folder of knurl__<corner>.lib files (lib/), empty for the kit-only map
# Ends with "worst slack max", "worst slack min" and "tns" lines; a Liberty or linking warning about a knurl cell makes the
# check (flow/check_sta.sh) fail, so read errors never pass as a timing number.
set corner $::env(STA_CORNER)
set hd $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib
set files {tt {sky130_fd_sc_hd__tt_025C_1v80 knurl__tt_025C_1v80} ss {sky130_fd_sc_hd__ss_100C_1v60 knurl__ss_100C_1v60}}
lassign [dict get $files $corner] hdlib klib
read_liberty $hd/$hdlib.lib
if {$::env(KNURL_LIB_DIR) ne ""} { read_liberty $::env(KNURL_LIB_DIR)/$klib.lib }
read_verilog $::env(STA_DIR)/routed/adder4_sta.v
link_design adder4
read_sdc [file dirname [file normalize [info script]]]/adder4.sdc
read_spef $::env(STA_DIR)/routed/adder4.spef
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
