# Sequential characterisation (positive-edge flip-flops, optional async clear / preset).
#   CLK->Q            table over clock slew x load, Q rise and Q fall (rising_edge)
#   clear / preset    async pin falling -> Q, table over the pin's slew x load
#   setup / hold      every synchronous pin, its rise and fall, over clock slew (3 points)
#   recovery/removal  async pins against CLK, over clock slew
#   min pulse width   CLK high and low, async pins low (scalars, at 0.15 ns slews)
# Constraints are found by bisection on the edge time; every constraint point of a cell is
# bisected at once, one deck per step (all points as separate instances), so a whole flop
# costs seven steps (a reference run and six bisection steps) for its constraints.
# Pass criterion of a constraint point: Q crosses 50 % towards the expected value no later
# than 10 % beyond the crossing seen with ample margin (step 0), and ends at that value.
# All times below are 50 %-crossing times of the edges, in ns.
namespace eval char {
    variable data_slew 0.15
    # Constraint search, per point: one reference run at an ample margin (ref_margin), then
    # bisection inside the kind's range: 8 steps, so the resolution is the range / 256 (setup
    # 8.8 ps, hold 4.9 ps, recovery/removal 15.6 ps, pulse widths 3.9 ps).  The reset/set flops
    # and the scan-enable flops need wide ranges, measured on their RC netlists:
    # - knurl__sdffr/sdffs: while CLK is low the master follows D whatever RESET_B does; at the
    #   rising edge a clocked keeper must flip it.  Releasing RESET_B 0.36 ns after the edge still
    #   lets D through at tt (removal > 0.375 ns); with a 1.5 ns clock slew at ss D is captured
    #   with RESET_B released 0.875 ns after the clock's 50 % point (recovery < -0.875 ns), and
    #   removal exceeds 1.125 ns.
    # - knurl__sedff_1/2 at ss: a falling D needs over 1.1 ns of setup (compare bench: 1.11, 1.30).
    variable bisect_steps 8
    variable bisect_ranges {setup {-0.125 2.125} recovery {-1.875 2.125} hold {-0.875 0.375} removal {-1.875 2.125}
                            mpw_high {0.0 1.0} mpw_low {0.0 1.0} mpw_async {0.0 1.0}}
    variable ref_margin 1.75
    # Constraint deck timeline (ns): the init clock pulse, the tested clock edge, and how long
    # the run goes on after it (Q settles; a late wrong capture shows).
    variable init_pulse {0.5 1.5}
    variable cons_tc 4.5
    variable cons_tail 3.0
    # .tran of the constraint decks: step and largest time step (ps), see views/README.md
    variable cons_tran {10 50}
    # CLK->Q decks: measured rising clock edge, the fast falling edge after it, second measured
    # edge; each energy window (1.5 ns before to 2.5 ns after a measured edge) opens 1 ns after
    # the last data change, as before (the supply current still settles for about 1 ns).
    variable clkq_times {4.5 7.25 10.0}

    proc ff_next {spec vals iq} {
        return [eval_function [dict get $spec next_state] [dict merge $vals [dict create IQ $iq]]]
    }
    proc async_pins {spec} {
        set a {}
        foreach k {clear preset} { if {[dict exists $spec $k]} { lappend a [dict get $spec ${k}_pin] } }
        return $a
    }
    # value Q takes while the async pin is active
    proc async_value {spec pin} {
        if {[dict exists $spec clear_pin] && [dict get $spec clear_pin] eq $pin} { return 0 }
        return 1
    }
    proc sync_pins {spec} {
        set skip [concat [list [dict get $spec clock]] [async_pins $spec]]
        return [lmap p [dict get $spec inputs] {expr {$p in $skip ? [continue] : $p}}]
    }
    # A state of the sync pins whose capture gives q whatever the present state.
    proc init_state {spec q} {
        foreach st [states [sync_pins $spec]] {
            if {[ff_next $spec $st 0] == $q && [ff_next $spec $st 1] == $q} { return $st }
        }
        error "no state of [sync_pins $spec] loads $q regardless of the present state"
    }

    # PWL with edges at 50 %-crossing times: edges {{t v} ...}, slew sl (20-80 %, ns).
    # An edge {t v esl} has its own slew esl.
    proc pwl_mid {name node v0 edges sl vdd} {
        variable lo; variable hi
        set out {}
        foreach e $edges {
            lassign $e t v esl
            set full [expr {($esl eq "" ? $sl : $esl) / ($hi - $lo)}]
            lappend out [lreplace $e 0 0 [expr {$t - $full/2.0}]]
        }
        return [pwl $name $node $v0 $out $sl $vdd]
    }

    # One flop instance.  waves: pin -> {v0 edges}; slews: pin -> slew; Q on node q$i.
    proc ff_instance {spec netlist subckt corner i waves slews cl} {
        variable data_slew
        set vdd [corner $corner vdd]
        set conn [supply_conn $i]
        # each instance is one table point: marked for spice.tcl's deck cut
        set s "*@point\nVdd$i vpwr$i 0 {vdd}\n"
        foreach p [dict get $spec inputs] {
            lassign [dict get $waves $p] v0 edges
            set sl [expr {[dict exists $slews $p] ? [dict get $slews $p] : $data_slew}]
            append s [pwl_mid ${p}_$i ${p}_$i $v0 $edges $sl $vdd]
            dict set conn $p ${p}_$i
        }
        foreach o [dict get $spec outputs] { dict set conn $o [expr {$o eq "Q" ? "q$i" : "o${i}_$o"}] }
        append s [instance $i $subckt [subckt_ports $netlist $subckt] $conn]
        append s "Cl$i q$i 0 ${cl}p\n"
        return $s
    }
    # Waves: sync pins from state st0, changed to later states at given times; async idle
    # (high) unless given; clock edges as given.
    proc ff_waves {spec st0 changes clk_edges {async {}}} {
        set w [dict create]
        foreach p [dict get $spec inputs] {
            if {$p eq [dict get $spec clock]} { dict set w $p [list 0 $clk_edges]; continue }
            if {$p in [async_pins $spec]} {
                dict set w $p [expr {[dict exists $async $p] ? [dict get $async $p] : {1 {}}}]
                continue
            }
            set v [dict get $st0 $p]; set edges {}
            foreach c $changes {
                lassign $c t st
                if {[dict exists $st $p] && [dict get $st $p] != $v} {
                    set v [dict get $st $p]; lappend edges [list $t $v]
                }
            }
            dict set w $p [list [dict get $st0 $p] $edges]
        }
        return $w
    }

    # CLK -> Q: the init pulse loads 0, the edge at tc1 loads 1 (Q rise measured), a fast
    # falling edge and data back to the 0-state, the edge at tc2 loads 0 (Q fall measured).
    # Only the two measured edges have the table's clock slew.  Energy windows: from 1.5 ns
    # before to 2.5 ns after each measured edge, clear of every other edge's ramp.
    proc ff_clkq {spec netlist subckt corner dir} {
        variable slews; variable loads; variable lo; variable hi; variable init_pulse; variable data_slew
        set vdd [corner $corner vdd]
        set clk [dict get $spec clock]
        set s0 [init_state $spec 0]; set s1 [init_state $spec 1]
        lassign $init_pulse ta tb
        variable clkq_times
        lassign $clkq_times tc1 tfall tc2
        set clk_e [list [list $ta 1 $data_slew] [list $tb 0 $data_slew] [list $tc1 1] [list $tfall 0 $data_slew] [list $tc2 1]]
        set deck [deck_header $corner $netlist]
        set i 0; set pts {}
        foreach sl $slews {
            foreach cl $loads {
                set w [ff_waves $spec $s0 [list [list [expr {$tb + 0.5}] $s1] [list [expr {$tfall + 0.25}] $s0]] $clk_e]
                append deck [ff_instance $spec $netlist $subckt $corner $i $w [dict create $clk $sl] $cl]
                set t1 [expr {$tc1 - 1}]; set t2 [expr {$tc2 - 1}]
                append deck ".meas tran dr$i trig v(${clk}_$i) val='vdd/2' rise=2 targ v(q$i) val='vdd/2' rise=1 td=${t1}n\n"
                append deck ".meas tran df$i trig v(${clk}_$i) val='vdd/2' rise=3 targ v(q$i) val='vdd/2' fall=1 td=${t2}n\n"
                append deck ".meas tran tr$i trig v(q$i) val='$lo*vdd' rise=1 td=${t1}n targ v(q$i) val='$hi*vdd' rise=1 td=${t1}n\n"
                append deck ".meas tran tf$i trig v(q$i) val='$hi*vdd' fall=1 td=${t2}n targ v(q$i) val='$lo*vdd' fall=1 td=${t2}n\n"
                append deck ".meas tran qr$i integ i(vdd$i) from=[expr {$tc1 - 1.5}]n to=[expr {$tc1 + 2.5}]n\n"
                append deck ".meas tran qf$i integ i(vdd$i) from=[expr {$tc2 - 1.5}]n to=[expr {$tc2 + 2.5}]n\n"
                lappend pts [list $i $sl $cl]
                incr i
            }
        }
        append deck "*@end\n.tran 10p [expr {$tc2 + 2.6}]n\n"
        set res [run $dir clkq $deck]
        set out [dict create]
        foreach pt $pts {
            lassign $pt i sl cl
            set what "CLK->Q slew $sl load $cl ($dir/clkq.log)"
            dict set out $i [dict create \
                rise_delay [expr {[need $res dr$i $what]*1e9}] fall_delay [expr {[need $res df$i $what]*1e9}] \
                rise_tr [expr {[need $res tr$i $what]*1e9}] fall_tr [expr {[need $res tf$i $what]*1e9}] \
                rise_e [expr {-[need $res qr$i $what]*$vdd*1e12 - $cl*$vdd*$vdd}] \
                fall_e [expr {-[need $res qf$i $what]*$vdd*1e12}]]
        }
        return $out
    }

    # Async arc: Q loaded with the opposite value by the clock, then the pin goes low at 6.
    proc ff_async_arc {spec netlist subckt corner dir ap} {
        variable slews; variable loads; variable lo; variable hi
        set qa [async_value $spec $ap]
        set st [init_state $spec [expr {1 - $qa}]]
        set edge [expr {$qa ? "rise" : "fall"}]
        if {$edge eq "rise"} { set a $lo; set b $hi } else { set a $hi; set b $lo }
        set deck [deck_header $corner $netlist]
        set i 0; set pts {}
        foreach sl $slews {
            foreach cl $loads {
                set w [ff_waves $spec $st {} {{2 1} {4 0}} [dict create $ap {1 {{6 0} {10 1}}}]]
                append deck [ff_instance $spec $netlist $subckt $corner $i $w [dict create $ap $sl] $cl]
                append deck ".meas tran d$i trig v(${ap}_$i) val='vdd/2' fall=1 targ v(q$i) val='vdd/2' $edge=1 td=5n\n"
                append deck ".meas tran t$i trig v(q$i) val='$a*vdd' $edge=1 td=5n targ v(q$i) val='$b*vdd' $edge=1 td=5n\n"
                lappend pts [list $i $sl $cl]
                incr i
            }
        }
        append deck "*@end\n.tran 10p 10n\n"
        set res [run $dir async_$ap $deck]
        set out [dict create]
        foreach pt $pts {
            lassign $pt i sl cl
            set what "$ap -> Q slew $sl load $cl ($dir/async_$ap.log)"
            dict set out $i [dict create delay [expr {[need $res d$i $what]*1e9}] tr [expr {[need $res t$i $what]*1e9}]]
        }
        return [list $edge $out]
    }

    # The state of the other sync pins and the present Q for a setup/hold test of pin P
    # changing vold -> vnew: {st qi expect stays}, or {} if none.  'expect' is the right
    # capture (setup: the new value's, hold: the old value's).  First choice: Q starts at the
    # other capture, so the right outcome makes Q move (setup: Q already holds the old-value
    # capture; hold: Q holds the new-value capture).  A pin that only chooses between loading
    # and keeping (an enable: with DE low the flop keeps IQ) has no such state for DE's hold
    # on its rise or setup on its fall: then Q starts at the expected value ('stays'), and a
    # point passes when Q ends there (a late or early DE edge flips it), as for removal.
    proc ff_sensitising {spec P vold vnew kind} {
        foreach mode {move stays} {
            foreach qi {0 1} {
                foreach st [states [lsearch -all -inline -not [sync_pins $spec] $P]] {
                    set a [ff_next $spec [dict merge $st [dict create $P $vold]] $qi]
                    set b [ff_next $spec [dict merge $st [dict create $P $vnew]] $qi]
                    if {$a == $b} continue
                    set want [expr {$kind eq "setup" ? $b : $a}]
                    set start [expr {$mode eq "stays" ? $want : ($kind eq "setup" ? $a : $b)}]
                    if {$qi == $start} { return [list $st $qi $want [expr {$mode eq "stays"}]] }
                }
            }
        }
        return {}
    }

    # Constraint points of a cell: list of dicts
    #   pin kind(setup|hold|recovery|removal|mpw_high|mpw_low|mpw_async) edge cslew
    #   + the waves builder inputs.  'off' is the bisected margin (ns).
    proc ff_points {spec} {
        set pts {}
        foreach P [sync_pins $spec] {
            foreach edge {rise fall} {
                set vnew [expr {$edge eq "rise"}]; set vold [expr {!$vnew}]
                foreach kind {setup hold} {
                    set found [ff_sensitising $spec $P $vold $vnew $kind]
                    if {$found eq ""} { error "no state sensitises $kind of $P $edge" }
                    lassign $found st qi expect stays
                    foreach cs [constraint_slews] {
                        lappend pts [dict create pin $P kind $kind edge $edge cslew $cs st $st qi $qi \
                            expect $expect vold $vold vnew $vnew stays $stays]
                    }
                }
            }
        }
        foreach ap [async_pins $spec] {
            set qa [async_value $spec $ap]
            set st [init_state $spec [expr {1 - $qa}]]
            foreach kind {recovery removal} {
                foreach cs [constraint_slews] {
                    lappend pts [dict create pin $ap kind $kind edge rise cslew $cs st $st \
                        expect [expr {$kind eq "recovery" ? 1 - $qa : $qa}]]
                }
            }
            lappend pts [dict create pin $ap kind mpw_async edge fall cslew 0.15 st $st expect $qa]
        }
        set clk [dict get $spec clock]
        lappend pts [dict create pin $clk kind mpw_high edge rise cslew 0.15 expect 1]
        lappend pts [dict create pin $clk kind mpw_low edge fall cslew 0.15 expect 1]
        return $pts
    }

    # Waves of one constraint point with margin 'off'.  The tested clock edge is at tc and
    # has the point's clock slew; the clock pulse that loads the initial state (init_pulse)
    # has fast edges (data_slew), so a slow tested edge never overlaps it.
    proc ff_point_waves {spec pt off tc} {
        variable init_pulse; variable data_slew
        lassign $init_pulse ta tb
        set init_clk [list [list $ta 1 $data_slew] [list $tb 0 $data_slew]]
        set told [expr {$tb + 0.5}]   ;# the old value of the sync pins, after the init pulse
        set kind [dict get $pt kind]
        switch $kind {
            setup - hold {
                set P [dict get $pt pin]; set st [dict get $pt st]; set qi [dict get $pt qi]
                set vold [dict get $pt vold]; set vnew [dict get $pt vnew]
                set init [init_state $spec $qi]
                set clk_e [concat $init_clk [list [list $tc 1]]]
                # setup: new value 'off' before the clock; hold: 'off' after it
                set t [expr {$kind eq "setup" ? $tc - $off : $tc + $off}]
                return [ff_waves $spec $init [list [list $told [dict merge $st [dict create $P $vold]]] \
                    [list $t [dict create $P $vnew]]] $clk_e]
            }
            recovery - removal {
                # Q held by the async pin (low from the start); it releases 'off' before
                # (recovery) or after (removal) the clock edge that would load the opposite.
                set ap [dict get $pt pin]
                set t [expr {$kind eq "recovery" ? $tc - $off : $tc + $off}]
                return [ff_waves $spec [dict get $pt st] {} [list [list $tc 1]] [dict create $ap [list 0 [list [list $t 1]]]]]
            }
            mpw_async {
                # clock loads the opposite value; async pulse of width 'off' must set Q
                set ap [dict get $pt pin]
                return [ff_waves $spec [dict get $pt st] {} $init_clk \
                    [dict create $ap [list 1 [list [list $tc 0] [list [expr {$tc + $off}] 1]]]]]
            }
            mpw_high {
                # init pulse loads 0, then a high pulse of width 'off' at tc must load 1
                set s0 [init_state $spec 0]; set s1 [init_state $spec 1]
                return [ff_waves $spec $s0 [list [list $told $s1]] [concat $init_clk [list [list $tc 1] [list [expr {$tc + $off}] 0]]]]
            }
            mpw_low {
                # clock high loading 0, low pulse of width 'off', rising again must load 1
                set s0 [init_state $spec 0]; set s1 [init_state $spec 1]
                return [ff_waves $spec $s0 [list [list [expr {$tc - 1.5}] $s1]] [list [list [expr {$tc - 2}] 1] [list $tc 0] [list [expr {$tc + $off}] 1]]]
            }
        }
    }
    # Search all points together: each step is one deck per point (spice.tcl: run).  Step 0
    # runs every point at ref_margin (it must pass; its Q crossing is the reference), steps
    # 1..bisect_steps bisect the kind's range, whose ends are never simulated: a point that
    # never passed (result at the range's top) or never failed (result one resolution above
    # its bottom) was not bracketed and stops the characterisation.  Returns per point the
    # smallest passing margin.
    proc ff_constraints {spec netlist subckt corner dir pts} {
        variable bisect_steps; variable bisect_ranges; variable ref_margin
        variable cons_tc; variable cons_tail; variable cons_tran
        set clk [dict get $spec clock]
        set tc $cons_tc; set tend [expr {$tc + $cons_tail}]
        set n [llength $pts]
        set lo {}; set hi {}
        foreach pt $pts {
            lassign [dict get $bisect_ranges [dict get $pt kind]] a b
            lappend lo $a; lappend hi $b
        }
        set lo0 $lo; set hi0 $hi
        set dref {}
        for {set step 0} {$step <= $bisect_steps} {incr step} {
            set deck [deck_header $corner $netlist]
            set offs {}
            for {set i 0} {$i < $n} {incr i} {
                set pt [lindex $pts $i]
                set off [expr {$step == 0 ? $ref_margin : ([lindex $lo $i] + [lindex $hi $i]) / 2.0}]
                lappend offs $off
                set w [ff_point_waves $spec $pt $off $tc]
                set sl [dict create $clk [dict get $pt cslew]]
                append deck [ff_instance $spec $netlist $subckt $corner $i $w $sl 0.0034]
                set dirn [expr {[dict get $pt expect] ? "rise" : "fall"}]
                append deck ".meas tran x$i when v(q$i)='vdd/2' $dirn=1 td=[expr {$tc - 0.5}]n\n"
                append deck ".meas tran e$i find v(q$i) at=[expr {$tend - 0.1}]n\n"
            }
            lassign $cons_tran tstep tmax
            append deck "*@end\n.meas tran vref param='vdd'\n.tran ${tstep}p ${tend}n 0 ${tmax}p\n"
            set res [run $dir constraints_$step $deck]
            set vh [expr {[need $res vref "vdd"] / 2.0}]
            for {set i 0} {$i < $n} {incr i} {
                set pt [lindex $pts $i]
                set e [need $res e$i "constraint $i end value"]
                set ok_end [expr {[dict get $pt expect] ? $e > $vh : $e < $vh}]
                set x [expr {[dict exists $res x$i] ? [dict get $res x$i] * 1e9 - $tc : ""}]
                set stays [expr {[dict get $pt kind] eq "removal" || ([dict exists $pt stays] && [dict get $pt stays])}]
                if {$step == 0} {
                    if {!$ok_end || ($x eq "" && !$stays)} {
                        error "constraint [dict get $pt kind] of [dict get $pt pin] ([dict get $pt edge]): fails even with margin $ref_margin ns ($dir/constraints_0.log)"
                    }
                    lappend dref $x
                    continue
                }
                # removal (and 'stays' points): Q must simply stay; minimum pulse widths move the loading edge, so
                # only the outcome counts; the others must also not be slowed by over 10 %.
                if {$stays} { set kind_rule stays } else { set kind_rule [dict get $pt kind] }
                switch -glob $kind_rule {
                    stays - removal { set pass $ok_end }
                    mpw*    { set pass [expr {$ok_end && $x ne ""}] }
                    default { set pass [expr {$ok_end && $x ne "" && $x <= 1.1 * [lindex $dref $i] + 0.001}] }
                }
                if {$pass} { lset hi $i [lindex $offs $i] } else { lset lo $i [lindex $offs $i] }
            }
        }
        for {set i 0} {$i < $n} {incr i} {
            set pt [lindex $pts $i]
            set what "constraint [dict get $pt kind] of [dict get $pt pin] ([dict get $pt edge], clock slew [dict get $pt cslew])"
            set res [expr {([lindex $hi0 $i] - [lindex $lo0 $i]) / 2.0**$bisect_steps}]
            if {[lindex $hi $i] == [lindex $hi0 $i]} {
                error "$what: fails at every margin tried up to [lindex $hi0 $i] ns, the top of its search range ($dir)"
            }
            if {[lindex $hi $i] - [lindex $lo0 $i] < 1.5 * $res} {
                error "$what: passes at every margin tried down to [lindex $lo0 $i] ns, the bottom of its search range ($dir)"
            }
        }
        # setup/recovery: how long before the clock edge the pin must have changed;
        # hold/removal: how long after it the pin must not yet change (Liberty's meaning).
        return $hi
    }

    # Input capacitance: each input toggles alone (clock low, async idle), 0.05 ns slews.
    proc ff_caps {spec netlist subckt corner dir} {
        set vdd [corner $corner vdd]
        set deck [deck_header $corner $netlist]
        set st [init_state $spec 0]
        set i 0
        foreach p [dict get $spec inputs] {
            set w [ff_waves $spec $st {} {}]
            lassign [dict get $w $p] v0 -
            dict set w $p [list $v0 [list [list 2 [expr {1 - $v0}]] [list 4 $v0]]]
            append deck [ff_instance $spec $netlist $subckt $corner $i $w [dict create $p 0.05] 0.0005]
            append deck ".meas tran ca$i integ i(v${p}_$i) from=1.5n to=3.5n\n"
            append deck ".meas tran cb$i integ i(v${p}_$i) from=3.5n to=5.5n\n"
            incr i
        }
        append deck "*@end\n.tran 10p 6n\n"
        set res [run $dir caps $deck]
        set out [dict create]
        set i 0
        foreach p [dict get $spec inputs] {
            lassign [dict get [ff_waves $spec $st {} {}] $p] v0 -
            set a [expr {abs([need $res ca$i "cap $p"]) / $vdd * 1e12}]
            set b [expr {abs([need $res cb$i "cap $p"]) / $vdd * 1e12}]
            # window a is the pin's rise when it idles low
            if {$v0 == 0} { dict set out $p [list $a $b] } else { dict set out $p [list $b $a] }
            incr i
        }
        return $out
    }

    # Leakage averaged over the states of the other inputs with the clock low, in nW.
    proc ff_leakage {spec netlist subckt corner dir} {
        set leak [measure_leakage $spec $netlist $subckt $corner $dir [dict create [dict get $spec clock] 0]]
        set sum 0.0
        foreach l $leak { set sum [expr {$sum + [lindex $l 1]}] }
        return [expr {$sum / [llength $leak]}]
    }
}

proc cell_ff {spec netlist subckt corner dir area} {
    set name [dict get $spec name]
    set clk [dict get $spec clock]
    set clkq [char::ff_clkq $spec $netlist $subckt $corner $dir]
    set pts [char::ff_points $spec]
    set margins [char::ff_constraints $spec $netlist $subckt $corner $dir $pts]
    set caps [char::ff_caps $spec $netlist $subckt $corner $dir]
    set leak [char::ff_leakage $spec $netlist $subckt $corner $dir]
    set asyncs {}
    foreach ap [char::async_pins $spec] { dict set asyncs $ap [char::ff_async_arc $spec $netlist $subckt $corner $dir $ap] }
    # constraint values per pin/kind/edge, over the constraint slews
    set cons [dict create]; set mpw [dict create]
    foreach pt $pts m $margins {
        set k [dict get $pt kind]
        if {[string match mpw* $k]} { dict set mpw [dict get $pt pin] $k $m; continue }
        # Liberty hold/removal: how long after the clock the pin must stay -> the margin
        dict lappend cons [dict get $pt pin] [list $k [dict get $pt edge] [dict get $pt cslew] $m]
    }
    set s "    cell (\"$name\") \{\n"
    append s "        area : [char::num $area];\n"
    append s "        cell_leakage_power : [char::num $leak];\n"
    append s "        ff (\"IQ\",\"IQ_N\") \{\n            clocked_on : \"$clk\";\n"
    append s "            next_state : \"[dict get $spec next_state]\";\n"
    if {[dict exists $spec clear]} { append s "            clear : \"[dict get $spec clear]\";\n" }
    if {[dict exists $spec preset]} { append s "            preset : \"[dict get $spec preset]\";\n" }
    if {[dict exists $spec clear] && [dict exists $spec preset]} {
        append s "            clear_preset_var1 : \"L\";\n            clear_preset_var2 : \"H\";\n"
    }
    append s "        \}\n"
    append s [char::pg_pins]
    foreach P [lsort [dict get $spec inputs]] {
        lassign [dict get $caps $P] cr cf
        append s "        pin (\"$P\") \{\n            direction : \"input\";\n"
        if {$P eq $clk} { append s "            clock : \"true\";\n" }
        append s "            capacitance : [char::num [expr {($cr + $cf) / 2}]];\n"
        append s "            rise_capacitance : [char::num $cr];\n            fall_capacitance : [char::num $cf];\n"
        append s "            max_transition : 1.500000;\n"
        append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        if {$P eq $clk} {
            append s "            min_pulse_width_high : [char::num [dict get $mpw $clk mpw_high]];\n"
            append s "            min_pulse_width_low : [char::num [dict get $mpw $clk mpw_low]];\n"
        }
        if {[dict exists $mpw $P mpw_async]} {
            append s "            min_pulse_width_low : [char::num [dict get $mpw $P mpw_async]];\n"
        }
        if {[dict exists $cons $P]} {
            foreach kind {setup hold recovery removal} {
                set rows [lsearch -all -inline -index 0 [dict get $cons $P] $kind]
                if {$rows eq ""} continue
                append s "            timing () \{\n                related_pin : \"$clk\";\n"
                append s "                timing_type : \"${kind}_rising\";\n"
                foreach edge {rise fall} {
                    set vals [lmap r [lsearch -all -inline -index 1 $rows $edge] {lindex $r 3}]
                    if {$vals eq ""} continue
                    append s "                ${edge}_constraint (\"knurl_constraint_3\") \{\n"
                    append s "                    index_1(\"[char::numlist [char::constraint_slews]]\");\n"
                    append s "                    values(\"[char::numlist $vals]\");\n                \}\n"
                }
                append s "            \}\n"
            }
        }
        append s "        \}\n"
    }
    # output Q
    append s "        pin (\"Q\") \{\n            direction : \"output\";\n            function : \"IQ\";\n"
    append s "            max_capacitance : [char::num [lindex $char::loads end]];\n"
    append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append s [char::arc_groups $clk non_unate rising_edge $clkq]
    dict for {ap r} $asyncs {
        lassign $r edge pts2
        set d [lmap i [lsort -integer [dict keys $pts2]] {dict get $pts2 $i delay}]
        set t [lmap i [lsort -integer [dict keys $pts2]] {dict get $pts2 $i tr}]
        set type [expr {$edge eq "fall" ? "clear" : "preset"}]
        append s "            timing () \{\n                related_pin : \"$ap\";\n"
        append s "                timing_sense : \"[expr {$edge eq "fall" ? "positive_unate" : "negative_unate"}]\";\n"
        append s "                timing_type : \"$type\";\n"
        append s [char::table cell_$edge knurl_5x5 $d 16]
        append s [char::table ${edge}_transition knurl_5x5 $t 16]
        append s "            \}\n"
    }
    append s "        \}\n"
    if {[dict exists $spec test]} {
        set tst [dict get $spec test]
        append s "        test_cell () \{\n"
        append s "            ff (\"IQ\",\"IQ_N\") \{\n                clocked_on : \"$clk\";\n"
        append s "                next_state : \"[dict get $tst next_state]\";\n"
        if {[dict exists $spec clear]} { append s "                clear : \"[dict get $spec clear]\";\n" }
        if {[dict exists $spec preset]} { append s "                preset : \"[dict get $spec preset]\";\n" }
        append s "            \}\n"
        foreach P [lsort [dict get $spec inputs]] {
            append s "            pin (\"$P\") \{\n                direction : \"input\";\n"
            if {[dict exists $tst signals $P]} { append s "                signal_type : \"[dict get $tst signals $P]\";\n" }
            append s "            \}\n"
        }
        append s "            pin (\"Q\") \{\n                direction : \"output\";\n                function : \"IQ\";\n"
        append s "                signal_type : \"test_scan_out\";\n            \}\n"
        append s "        \}\n"
    }
    append s "    \}\n"
    return $s
}
