#!/usr/bin/env tclsh
# Check one routed run of flow/pnr.tcl: detailed routing ended with 0 violations, no pin
# without an access point, both power nets' grids connected (check_power_grid), and at least
# MIN_DH double-height instances placed (so a run that silently dropped the knurl cells or
# their rows fails).
# usage: tclsh flow/check_route.tcl RUN_DIR MIN_DH
lassign $argv dir min_dh
set fh [open $dir/metrics.tcl]; set m [read $fh]; close $fh
set fh [open $dir/pnr.log]; set log [read $fh]; close $fh
set errs {}
if {[dict get $m drt_violations] != 0} { lappend errs "[dict get $m drt_violations] detailed-route violations" }
if {[set n [regexp -all {DRT-0073} $log]]} { lappend errs "$n pins without an access point" }
if {![regexp {DRT-0078\]\s+Complete (\d+) pins} $log -> pins] || $pins == 0} { lappend errs "no pin access report" }
foreach net {VGND VPWR} {
    if {![regexp "All shapes on net $net are connected" $log]} { lappend errs "check_power_grid $net not clean" }
}
if {[dict get $m double_height] < $min_dh} { lappend errs "[dict get $m double_height] double-height instances, want >= $min_dh" }
puts "$dir: [dict get $m drt_violations] DRT violations, $pins pins accessed, [dict get $m double_height] double-height, WNS [dict get $m wns_ns] ns"
if {[llength $errs]} { puts "FAIL: [join $errs {; }]"; exit 1 }
