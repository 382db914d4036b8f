#!/usr/bin/env tclsh
# The comparison bench: the same measurements on a knurl cell and on a kit cell, both
# RC-extracted by Magic, with the same input slew, load, models, supply and temperature.
# usage: tclsh compare/bench.tcl KIND NETLIST SUBCKT CORNER OUTFILE
#   KIND  ff (flip-flop, D captured on CLK rise) or fa (full adder A B CIN -> SUM COUT)
# OUTFILE gets "key value" lines (times in ns, energies in fJ, capacitance in fF); the run
# folder OUTFILE.d keeps the decks and ngspice logs.
#
# Reuses the views stage's ngspice driver (views/liberty/spice.tcl: decks cut at *@point
# into parallel ngspice runs, .meas parsing; seq.tcl: edges placed at their 50 % time) and
# its thresholds: delays 50 % -> 50 %, slews 20-80 %, as in the kit's Liberty.
set here [file dirname [file normalize [info script]]]
foreach f {spice.tcl comb.tcl seq.tcl} { source $here/../views/liberty/$f }
source $here/models.tcl

namespace eval cmp {
    # One slew and one load for every input and output (stated in the report):
    # 0.15 ns 20-80 % input slew; 8.8 fF, about a fanout of four of the kit's inv_1
    # (A pin 2.2-2.4 fF).
    variable slew 0.15
    variable load 0.0088
    # Level that lets D reach Q on a flop: scan off, enable on, set and reset inactive.
    # A flop pin not named here (or CLK, D) stops the bench: a new pin needs a decision.
    variable ff_idle {SCE 0 SCD 0 DE 1 RESET_B 1 SET_B 1}
    variable power {VPWR VGND VPB VNB}
    # Setup/hold: bisection of the D edge's distance to the clock edge, 'steps' runs over
    # 'range' ns (8 steps over 3.5 ns: 13.7 ps; wide because knurl__sedff_1 at ss did not
    # capture a D fall 1 ns before the edge and knurl__sedff_2's ss hold lies below -0.5 ns).  A point passes when Q reaches 50 % of its new
    # value no later than 10 % beyond the CLK->Q delay with ample margin and keeps it to
    # the end (the views characteriser's rule, views/liberty/seq.tcl).
    variable steps 8
    variable range {-1.5 2.0}
    # Full adder: the eight input vectors in a Gray cycle (each step toggles one input), so
    # the energy per vector covers every input state once and every input toggling.
    variable gray {{0 0 0} {1 0 0} {1 1 0} {0 1 0} {0 1 1} {1 1 1} {1 0 1} {0 0 1}}

    proc header {corner netlist} {
        set s "* knurl compare deck\n"
        append s ".include [model_file [char::corner $corner section]]\n"
        append s ".temp [char::corner $corner temp]\n"
        append s ".include [file normalize $netlist]\n"
        append s ".param vdd=[char::corner $corner vdd]\n"
        append s ".option method=gear\n"
        return $s
    }

    # One instance i: sources for each input from 'waves' (pin -> {v0 {{t50 v} ...}}), a
    # supply of its own, 'load' on every output (output O on node <O>_<i>).
    proc inst {ports subckt corner i waves outputs} {
        variable slew; variable load; variable power
        set vdd [char::corner $corner vdd]
        set conn [char::supply_conn $i]
        set s "*@point\nVdd$i vpwr$i 0 {vdd}\n"
        foreach p $ports {
            if {$p in $power || $p in $outputs} continue
            if {![dict exists $waves $p]} { error "$subckt: input $p has no wave" }
            lassign [dict get $waves $p] v0 edges
            append s [char::pwl_mid ${p}_$i ${p}_$i $v0 $edges $slew $vdd]
            dict set conn $p ${p}_$i
        }
        foreach o $outputs {
            dict set conn $o ${o}_$i
            append s "Cl${o}_$i ${o}_$i 0 ${load}p\n"
        }
        append s [char::instance $i $subckt $ports $conn]
        return $s
    }

    # .meas lines: energy from instance i's supply and, per input, the energy its driver
    # draws from its own supply (vdd times the charge it sources; the charge an input
    # returns while falling goes to the driver's ground, it pays nothing back).
    proc energy_meas {i ports from to {inputs {}}} {
        set s ".meas tran es$i integ i(Vdd$i) from=${from}n to=${to}n\n"
        foreach p $inputs {
            append s ".meas tran ei${i}_[string tolower $p] integ par('max(-i(V${p}_$i),0)') from=${from}n to=${to}n\n"
        }
        return $s
    }
    proc joules {res key vdd what} { return [expr {-[char::need $res $key $what] * $vdd * 1e15}] }
    proc in_energy {res i inputs vdd what} {
        set e 0.0
        foreach p $inputs { set e [expr {$e + [char::need $res ei${i}_[string tolower $p] $what] * $vdd * 1e15}] }
        return $e
    }

    # ---- flip-flop ------------------------------------------------------------------------
    proc ff_waves {ports d_wave clk_edges} {
        variable ff_idle; variable power
        set w [dict create CLK [list 0 $clk_edges] D $d_wave]
        foreach p $ports {
            if {$p in $power || $p in {CLK D Q}} continue
            if {![dict exists $ff_idle $p]} { error "flop pin $p: no idle level in compare/bench.tcl" }
            dict set w $p [list [dict get $ff_idle $p] {}]
        }
        return $w
    }

    proc bench_ff {netlist subckt corner dir} {
        variable steps; variable range
        set ports [char::subckt_ports $netlist $subckt]
        foreach p {CLK D Q} { if {$p ni $ports} { error "$subckt has no pin $p" } }
        set vdd [char::corner $corner vdd]
        # Clock: period 4 ns, 50 % rises at 2 6 10 14 18.  Instance 0: D toggles at 3 7 11 15
        # (3 ns before the next edge: knurl__sedff_1 at ss did not capture a D fall 1 ns before
        # the edge), so Q loads 0 (2), 1 (6), 0 (10), 1 (14), 0 (18).
        # Instance 1: D steady low.
        set clk {{2 1} {4 0} {6 1} {8 0} {10 1} {12 0} {14 1} {16 0} {18 1} {20 0}}
        set deck [header $corner $netlist]
        append deck [inst $ports $subckt $corner 0 [ff_waves $ports {0 {{3 1} {7 0} {11 1} {15 0}}} $clk] Q]
        append deck ".meas tran dr0 trig v(CLK_0) val='vdd/2' rise=1 td=5.5n targ v(Q_0) val='vdd/2' rise=1 td=5.5n\n"
        append deck ".meas tran df0 trig v(CLK_0) val='vdd/2' rise=1 td=9.5n targ v(Q_0) val='vdd/2' fall=1 td=9.5n\n"
        # energy over two whole clock cycles (9.5 .. 17.5 ns), each with one D and one Q edge
        append deck [energy_meas 0 $ports 9.5 17.5 {CLK D}]
        append deck [inst $ports $subckt $corner 1 [ff_waves $ports {0 {}} $clk] Q]
        append deck [energy_meas 1 $ports 9.5 17.5 {CLK D}]
        # clock pin charge on one rise (10 ns) and one fall (12 ns)
        append deck ".meas tran qcr1 integ i(VCLK_1) from=9.5n to=11n\n"
        append deck ".meas tran qcf1 integ i(VCLK_1) from=11.5n to=13n\n"
        append deck "*@end\n.tran 20p 21n\n"
        set res [char::run $dir meas $deck]
        set what "$subckt $corner ($dir)"
        set out [dict create]
        dict set out clkq_rise [expr {[char::need $res dr0 $what] * 1e9}]
        dict set out clkq_fall [expr {[char::need $res df0 $what] * 1e9}]
        dict set out e_toggle [expr {([joules $res es0 $vdd $what] + [in_energy $res 0 {CLK D} $vdd $what]) / 2.0}]
        dict set out e_steady [expr {([joules $res es1 $vdd $what] + [in_energy $res 1 {CLK D} $vdd $what]) / 2.0}]
        dict set out e_toggle_in [expr {[in_energy $res 0 {CLK D} $vdd $what] / 2.0}]
        dict set out e_steady_in [expr {[in_energy $res 1 {CLK D} $vdd $what] / 2.0}]
        set cr [expr {abs([char::need $res qcr1 $what]) / $vdd * 1e15}]
        set cf [expr {abs([char::need $res qcf1 $what]) / $vdd * 1e15}]
        dict set out clk_cap [expr {($cr + $cf) / 2.0}]
        dict set out clk_cap_rise $cr
        dict set out clk_cap_fall $cf

        # Setup and hold of D, rise and fall: a first clock rise at 1 ns, the tested one at
        # tc = 5.5 ns (D edges from tc - 1.0 to tc + 1.0 stay clear of the first pulse).
        #  setup: D at 'old' from the start (loaded at 1), 'new' at tc - off; Q must take 'new'
        #  hold : D at 'new' from the start (loaded at 1), 'old' at 3, 'new' again at tc + off;
        #         Q must take 'old'
        set tc 5.5
        set pts {}
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set new [expr {$edge eq "rise"}]; set old [expr {1 - $new}]
                set expect [expr {$kind eq "setup" ? $new : $old}]
                lappend pts [list $kind $edge $old $new $expect]
            }
        }
        set lo [lrepeat 4 [lindex $range 0]]; set hi [lrepeat 4 [lindex $range 1]]
        # The ends of the range are not simulated: a point that never passed (or never
        # failed) in the bisection has its constraint outside the range, which is an error.
        set passed [lrepeat 4 0]; set failed [lrepeat 4 0]
        for {set step 1} {$step <= $steps} {incr step} {
            set tries {}
            for {set k 0} {$k < 4} {incr k} {
                lappend tries [list $k [expr {([lindex $lo $k] + [lindex $hi $k]) / 2.0}]]
            }
            set deck [header $corner $netlist]
            set i 0
            foreach t $tries {
                lassign $t k off
                lassign [lindex $pts $k] kind edge old new expect
                if {$kind eq "setup"} {
                    set dw [list $old [list [list [expr {$tc - $off}] $new]]]
                } else {
                    set dw [list $new [list [list 3 $old] [list [expr {$tc + $off}] $new]]]
                }
                append deck [inst $ports $subckt $corner $i [ff_waves $ports $dw [list {1 1} {2.5 0} [list $tc 1] [list [expr {$tc + 2}] 0]]] Q]
                set dirn [expr {$expect ? "rise" : "fall"}]
                append deck ".meas tran x$i when v(Q_$i)='vdd/2' $dirn=1 td=[expr {$tc - 0.5}]n\n"
                append deck ".meas tran e$i find v(Q_$i) at=[expr {$tc + 2.7}]n\n"
                incr i
            }
            append deck "*@end\n.tran 20p [expr {$tc + 2.8}]n\n"
            set res [char::run $dir constraint_$step $deck]
            set i 0
            foreach t $tries {
                lassign $t k off
                lassign [lindex $pts $k] kind edge old new expect
                set e [char::need $res e$i "$what constraint end value"]
                set ok_end [expr {$expect ? $e > $vdd / 2 : $e < $vdd / 2}]
                set dref [dict get $out [expr {$expect ? "clkq_rise" : "clkq_fall"}]]
                set pass [expr {$ok_end && [dict exists $res x$i] &&
                                [dict get $res x$i] * 1e9 - $tc <= 1.1 * $dref + 0.001}]
                if {$pass} { lset hi $k $off; lset passed $k 1 } else { lset lo $k $off; lset failed $k 1 }
                incr i
            }
        }
        foreach p $pts ps $passed fs $failed {
            if {!$ps} { error "[lindex $p 0] [lindex $p 1] of D: no pass in $range ns ($what)" }
            if {!$fs} { error "[lindex $p 0] [lindex $p 1] of D: no failure in $range ns ($what)" }
        }
        foreach p $pts h $hi { dict set out [lindex $p 0]_[lindex $p 1] $h }
        return $out
    }

    # ---- full adder ---------------------------------------------------------------------
    proc bench_fa {netlist subckt corner dir} {
        variable gray
        set ports [char::subckt_ports $netlist $subckt]
        foreach p {A B CIN SUM COUT} { if {$p ni $ports} { error "$subckt has no pin $p" } }
        set vdd [char::corner $corner vdd]
        set deck [header $corner $netlist]
        # arcs: the toggling input rises at 2 ns and falls at 6 ns, the others held so that
        # the output follows it: CIN -> COUT with A=1 B=0; A -> SUM and B -> SUM with the
        # other two low.
        set arcs {{CIN COUT {A 1 B 0}} {A SUM {B 0 CIN 0}} {B SUM {A 0 CIN 0}}}
        set i 0
        foreach a $arcs {
            lassign $a P O side
            set w [dict create $P {0 {{2 1} {6 0}}}]
            dict for {q v} $side { dict set w $q [list $v {}] }
            append deck [inst $ports $subckt $corner $i $w {SUM COUT}]
            append deck ".meas tran dr$i trig v(${P}_$i) val='vdd/2' rise=1 targ v(${O}_$i) val='vdd/2' rise=1 td=1n\n"
            append deck ".meas tran df$i trig v(${P}_$i) val='vdd/2' fall=1 targ v(${O}_$i) val='vdd/2' fall=1 td=5n\n"
            incr i
        }
        # energy: the Gray cycle twice, a vector every 2 ns; measured over the second pass
        # (8 transitions at 18 .. 32 ns)
        set w [dict create]
        foreach p {A B CIN} k {0 1 2} {
            set v0 [lindex $gray 0 $k]; set edges {}; set v $v0
            for {set n 1} {$n <= 16} {incr n} {
                set nv [lindex $gray [expr {$n % 8}] $k]
                if {$nv != $v} { lappend edges [list [expr {2.0 * $n}] $nv]; set v $nv }
            }
            dict set w $p [list $v0 $edges]
        }
        append deck [inst $ports $subckt $corner 3 $w {SUM COUT}]
        append deck [energy_meas 3 $ports 17 33 {A B CIN}]
        append deck "*@end\n.tran 20p 34n\n"
        set res [char::run $dir meas $deck]
        set what "$subckt $corner ($dir)"
        set out [dict create]
        foreach a $arcs n {0 1 2} {
            set key [string tolower [lindex $a 0]]_[string tolower [lindex $a 1]]
            dict set out ${key}_rise [expr {[char::need $res dr$n $what] * 1e9}]
            dict set out ${key}_fall [expr {[char::need $res df$n $what] * 1e9}]
        }
        dict set out e_supply [expr {[joules $res es3 $vdd $what] / 8.0}]
        dict set out e_inputs [expr {[in_energy $res 3 {A B CIN} $vdd $what] / 8.0}]
        return $out
    }
}

proc main {argv} {
    if {[llength $argv] != 5} { error "usage: bench.tcl ff|fa NETLIST SUBCKT tt|ss OUTFILE" }
    lassign $argv kind netlist subckt corner outfile
    set dir $outfile.d
    file delete -force $dir
    switch $kind {
        ff { set out [cmp::bench_ff $netlist $subckt $corner $dir] }
        fa { set out [cmp::bench_fa $netlist $subckt $corner $dir] }
        default { error "unknown kind '$kind' (ff, fa)" }
    }
    set s "# compare/bench.tcl $kind $subckt $corner: slew $cmp::slew ns, load $cmp::load pF\n"
    dict for {k v} $out { append s [format "%s %.4f\n" $k $v] }
    set fh [open $outfile.tmp w]; puts -nonewline $fh $s; close $fh
    file rename -force $outfile.tmp $outfile
}
# run as a script (the report sources this file for its settings only)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} err]} {
        puts stderr "compare bench: $err"
        exit 1
    }
}
