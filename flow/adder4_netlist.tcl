#!/usr/bin/env tclsh
# Structural Verilog of the proof block, a pipelined 4-bit adder with one scan chain, from a
# cell map (flow/map_*.tcl: role -> cell).  Structural rather than yosys-mapped: the block
# is 4 adders and 38 flops, and the same structure must map one-to-one onto kit or knurl
# cells (same pin names), which a map file states more plainly than a techmap.
# usage: tclsh flow/adder4_netlist.tcl MAP OUT.v [LEF LIB]
#        tclsh flow/adder4_netlist.tcl MAP -cells [LEF LIB]   prints `cell count` per cell used
#
# A map line is `role cell ...` or `role knurl_cell ... | fallback_cell`.  Cells before the
# bar are used in turn (instance by instance of that role) among those that have views: a
# MACRO in LEF and a cell in LIB (the committed lef/knurl.lef and lib/ Liberty), so the map
# picks up every cell that gets views without an edit.  A role none of whose cells has views
# takes the fallback.  Without LEF and LIB every listed cell counts as having views (the
# pre-layout simulation on the cells' Verilog models).
#
# Pipeline (one clock per bit, carry registered between bits):
#   stage 0  input registers a_q[i], b_q[i] (reset flops), cin_q (set flop: comes up as 1)
#   bit i    adds a and b delayed by i more cycles (skew registers) with the registered
#            carry of bit i-1; its sum is delayed 3-i cycles (deskew) so all bits align
#   output   SUM[3:0], COUT in scan+enable flops whose enable is EN registered in en_q
#            (a set flop: the outputs follow the pipeline from reset; en_q = 0 holds them)
# Latency: inputs set up before clock edge k appear on SUM/COUT after edge k+4; EN before
# edge k freezes the outputs from edge k+1 on.
# Scan chain, SCAN_IN first: the scan-in hold register, A[0] B[0] A[1] B[1] A[2] B[2] A[3] B[3]
# CIN, EN, then the skew, carry, deskew and output registers, then the scan-out hold
# register: 38 flops.  The two hold registers are enable flops (edff role, DE = SCAN_EN):
# they retime the chain's ends and hold in functional mode, so SCAN_OUT does not toggle
# while the block adds.  SCAN_OUT leaves through an inverter pair.
lassign $argv mapfile out lef lib
set fh [open $mapfile]; set map [dict create]
foreach line [split [read $fh] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    set parts [split [join [lrange $line 1 end]] |]
    dict set map [lindex $line 0] [list [string trim [lindex $parts 0]] [string trim [lindex $parts 1]]]
}
close $fh
# the cells with views: MACROs of the LEF that are also cells of the Liberty
set viewed {}
if {$lef ne ""} {
    set fh [open $lef]; set l [read $fh]; close $fh
    set fh [open $lib]; set b [read $fh]; close $fh
    foreach {- c} [regexp -all -inline -line {^MACRO\s+(\S+)} $l] {
        if {[regexp "cell\\s*\\(\\s*\"?$c\"?\\s*\\)" $b]} { lappend viewed $c }
    }
}
# role -> the cells it will use in turn
set use [dict create]
dict for {role cands} $map {
    lassign $cands cells fallback
    set ok {}
    foreach c $cells {
        if {$fallback eq "" || $lef eq "" || $c in $viewed} { lappend ok $c }
    }
    dict set use $role [expr {[llength $ok] ? $ok : [list $fallback]}]
}
set turn [dict create]
proc pick {role} {
    global use turn
    set cs [dict get $use $role]
    dict incr turn $role
    return [lindex $cs [expr {([dict get $turn $role] - 1) % [llength $cs]}]]
}

set insts {}   ;# verilog text of instances
set chain  SCAN_IN
set nflop 0
set wires {}
proc wire {n} { lappend ::wires $n; return $n }
# one scan flop of ROLE: D -> Q, linked into the chain
proc flop {role d q {extra {}}} {
    global map insts chain nflop
    set name [format "r%02d_%s" $nflop [string map {[ _ ] ""} $q]]
    incr nflop
    set pins [list CLK CLK D $d SCD $chain SCE SCAN_EN]
    switch $role {
        sdffr { lappend pins RESET_B RESET_B }
        sdffs { lappend pins SET_B RESET_B }
        sedff { lappend pins DE en_q }
    }
    lappend pins Q $q
    lappend insts [list [pick $role] $name $pins]
    set chain $q
}
proc cell {role name pins} { global insts; lappend insts [list [pick $role] $name $pins] }
# a hold register of the chain (edff role): shifts when SCAN_EN = 1, holds otherwise
proc hold {name d q} {
    global chain
    cell edff $name [list CLK CLK D $d DE SCAN_EN Q $q]
    set chain $q
}

# stage 0: the scan-in hold register, input registers, the registered output enable
hold hold_in SCAN_IN [wire scan_in_q]
for {set i 0} {$i < 4} {incr i} {
    flop sdffr A\[$i\] [wire a_d${i}_0]
    flop sdffr B\[$i\] [wire b_d${i}_0]
}
flop sdffs CIN [wire c_0]
flop sdffs EN [wire en_q]
# skew registers: a_d<i>_<k> is A[i] delayed k extra cycles
for {set i 1} {$i < 4} {incr i} {
    for {set k 1} {$k <= $i} {incr k} {
        set p [expr {$k - 1}]
        flop sdff a_d${i}_$p [wire a_d${i}_$k]
        flop sdff b_d${i}_$p [wire b_d${i}_$k]
    }
}
# the ripple: bit i adds with the carry registered after bit i-1
for {set i 0} {$i < 4} {incr i} {
    set role [expr {$i % 2 ? "fa_b" : "fa_a"}]
    cell $role fa$i [list A a_d${i}_$i B b_d${i}_$i CIN c_$i SUM [wire s${i}_0] COUT [wire co_$i]]
    if {$i < 3} { flop sdff co_$i [wire c_[expr {$i + 1}]] }
}
# deskew: s<i>_<k>, sum of bit i delayed k cycles; bit i needs 3-i
for {set i 0} {$i < 3} {incr i} {
    for {set k 1} {$k <= 3 - $i} {incr k} {
        flop sdff s${i}_[expr {$k - 1}] [wire s${i}_$k]
    }
}
# output registers (bit 3's sum and carry go straight in, aligned with the deskewed sums);
# outputs held when EN = 0
for {set i 0} {$i < 4} {incr i} {
    flop sedff s${i}_[expr {3 - $i}] [expr {$i ? "SUM\[$i\]" : [wire sum_q0]}]
}
flop sedff co_3 [wire cout_q]
hold hold_out $chain [wire scan_out_q]
# output paths: inverter pairs (buffers) on SCAN_OUT, COUT and SUM[0]
set k 0
foreach {from to} [list $chain SCAN_OUT cout_q COUT sum_q0 SUM\[0\]] {
    set mid [wire inv_mid$k]
    cell inv inv${k}a [list A $from Y $mid]
    cell inv inv${k}b [list A $mid Y $to]
    incr k
}

if {$out eq "-cells"} {
    set n [dict create]
    foreach inst $insts { dict incr n [lindex $inst 0] }
    dict for {c k} $n { puts "$c $k" }
    exit
}
set v "// generated by flow/adder4_netlist.tcl from [file tail $mapfile]: do not edit\n"
append v "module adder4 (CLK, RESET_B, EN, SCAN_IN, SCAN_EN, A, B, CIN, SUM, COUT, SCAN_OUT);\n"
append v "  input CLK, RESET_B, EN, SCAN_IN, SCAN_EN, CIN;\n  input \[3:0\] A, B;\n"
append v "  output \[3:0\] SUM;\n  output COUT, SCAN_OUT;\n"
foreach w [lsort -unique $wires] { if {![string match {*\[*} $w]} { append v "  wire $w;\n" } }
foreach inst $insts {
    lassign $inst c n pins
    set conns {}
    foreach {p net} $pins { lappend conns ".$p\($net\)" }
    append v "  $c $n ([join $conns {, }]);\n"
}
append v "endmodule\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $v; close $fh
