# The bench's stimulus and measurements: one deck per run, each a named dict
#   {name deck ...what the reader needs}
# and a reader per kind that turns the run's results into numbers (ns, pF, pJ, nW).
# Times in ns; all edge times are 50 % crossings; slews are 20-80 %.
namespace eval stim {
    variable fast 0.05        ;# init clock edges and pulse-width edges
    variable data_slew 0.15   ;# data edges of constraint tests (the Liberty's convention, views/README.md)
    variable cons_load 0.0034 ;# Q load of constraint tests (pF, idem)
    # Time from a change of the sync pins (a test's state) to the clock edge that loads it.
    # Measured on knurl__sdff_1 at ss (D hold, Q falling, 10 ps steps): with the state set
    # 1.8 ns before the edge Q crossed 0.619 ns after it, 2.3 ns before: 0.570, 2.8 and 3.8 ns
    # before: 0.567 (settled).  knurl__sedff_1 needs over 1.4 ns of setup at ss.
    variable settle 2.8

    # a state's name, pins in name order (the same state gives the same run, whatever order
    # its dict was built in)
    proc sname {st} { return [join [lmap {p v} [lsort -stride 2 -index 0 $st] {string cat $p $v}] ""] }
    proc full {sl} { return [expr {$sl / 0.6}] }
    # Settling time allowed after an edge: ramp + 2 ns + 60 ns/pF of load (at ss the slowest
    # output, 60 fF behind a x1 driver, settles to 1 % in about 4 ns).  Each reader checks the
    # output did settle (within 1 % of its rail) at the end of its window.
    proc window {sl cl} { return [expr {[full $sl] + 2.0 + 60.0 * $cl}] }
    # Time steps of the delay decks.  .meas interpolates linearly between time points, so a
    # fast output edge needs points a few ps apart; a largest step that small everywhere costs
    # as much in the quiet parts of the deck.  Measured on knurl__sdffr_1 CLK->Q (tt, 0.05 ns,
    # 0.5 fF; truth = 2 ps largest step, 5.1 s): 10 ps everywhere gives the 39.0 ps rise
    # transition as 40.6 (+4 %) in 1.2 s, 20 ps as 46.0; 50 ps with time points forced every
    # 8 ps for 1.5 ns after each measured input edge gives 39.1 in 1.1 s.  Heavy loads (slow
    # edges) are exact to 0.1 % at 20 ps everywhere.
    # The reference runs of the constraint tests (fine 0) need no such precision: 50 ps.
    proc tran {tend cl edges {fine 1}} {
        if {!$fine} { return [list $tend 50 {}] }
        if {$cl > 0.03} { return [list $tend 20 {}] }
        return [list $tend 50 [lmap t $edges {list $t [expr {$t + 1.5}] 0.008}]]
    }

    # Output measurements around one input edge at t (window [ws, we]): delay from the input's
    # 50 % to the output's first 50 % crossing, both transition variants (the reader keeps the
    # one the output's direction asks for), supply charge, input charge, output levels.
    proc edge_meas {tag in out ws we} {
        set v "n_$out"
        set m {}
        lappend m ".meas tran d$tag trig v(n_$in) val='vh' cross=1 td=${ws}n targ v($v) val='vh' cross=1 td=${ws}n"
        lappend m ".meas tran tr$tag trig v($v) val='vlo' rise=1 td=${ws}n targ v($v) val='vhi' rise=1 td=${ws}n"
        lappend m ".meas tran tf$tag trig v($v) val='vhi' fall=1 td=${ws}n targ v($v) val='vlo' fall=1 td=${ws}n"
        lappend m ".meas tran a$tag find v($v) at=${ws}n"
        lappend m ".meas tran b$tag find v($v) at=${we}n"
        lappend m ".meas tran e$tag integ i(vdd) from=${ws}n to=${we}n"
        lappend m ".meas tran c$tag integ i(v$in) from=${ws}n to=${we}n"
        return $m
    }
    proc params {vdd} {
        return [list ".param vh=[expr {$vdd / 2.0}] vlo=[expr {0.2 * $vdd}] vhi=[expr {0.8 * $vdd}]"]
    }
    # Read one edge: {dir delay transition energy_pJ input_charge_pC}; the output must have
    # switched and settled (within 1 % of the rail) by the window's end.
    proc edge_read {res tag vdd what} {
        foreach k [list a$tag b$tag e$tag c$tag] {
            if {![dict exists $res $k]} { error "$what: no $k" }
        }
        set a [dict get $res a$tag]; set b [dict get $res b$tag]
        if {$a < $vdd / 2 && $b > $vdd / 2} { set dir rise } elseif {$a > $vdd / 2 && $b < $vdd / 2} { set dir fall } else {
            error "$what: output did not switch ([format %.3f $a] V -> [format %.3f $b] V)"
        }
        set rail [expr {$dir eq "rise" ? $vdd : 0.0}]
        if {abs($b - $rail) > 0.01 * $vdd} { error "$what: output not settled at the window's end ([format %.4f $b] V)" }
        set t [expr {$dir eq "rise" ? "tr$tag" : "tf$tag"}]
        foreach k [list d$tag $t] { if {![dict exists $res $k]} { error "$what: no $k" } }
        return [list $dir [expr {[dict get $res d$tag] * 1e9}] [expr {[dict get $res $t] * 1e9}] \
                    [expr {-[dict get $res e$tag] * $vdd * 1e12}] [expr {-[dict get $res c$tag] * 1e12}]]
    }

    # ---- combinational arc: P rises then falls, the other inputs at 'side', output O loaded ----
    # (other outputs unloaded, or all loaded with cl when 'all' is set)
    proc comb_arc {ctx P O side sl cl {all 0}} {
        set vdd [dict get $ctx vdd]
        set W [window $sl $cl]
        set h [expr {[full $sl] / 2.0}]
        set t1 [expr {0.1 + $h}]; set t2 [expr {$t1 + $W}]; set tend [expr {$t2 + $W - $h}]
        set waves [dict create $P [list 0 [list [list $t1 1 $sl] [list $t2 0 $sl]]]]
        dict for {p v} $side { dict set waves $p [list $v {}] }
        set loads [dict create]
        foreach o [dict get $ctx outputs] { dict set loads $o [expr {$o eq $O || $all ? $cl : 0}] }
        set m [params $vdd]
        set w1 [expr {$t1 - $h - 0.05}]; set w2 [expr {$t2 - $h - 0.05}]
        lappend m {*}[edge_meas 1 $P $O $w1 $w2] {*}[edge_meas 2 $P $O $w2 $tend]
        set name [format "arc_%s_%s_%s_s%g_l%g%s" $P $O [sname $side] $sl $cl [expr {$all ? "_all" : ""}]]
        return [dict create name $name deck [sp::deck $ctx $waves $loads $m [tran $tend $cl [list $w1 $w2]]] cl $cl]
    }
    # -> dict rise/fall -> {delay tr energy} for the output's rise and fall, plus in_dir
    # (output direction after the input rise) and cin_r/cin_f (pin charge / VDD, pF)
    proc comb_read {ctx run res} {
        set vdd [dict get $ctx vdd]
        set e1 [edge_read $res 1 $vdd [dict get $run name]]
        set e2 [edge_read $res 2 $vdd [dict get $run name]]
        if {[lindex $e1 0] eq [lindex $e2 0]} { error "[dict get $run name]: output moved the same way twice" }
        set out [dict create in_dir [lindex $e1 0] cin_r [expr {[lindex $e1 4] / $vdd}] cin_f [expr {-[lindex $e2 4] / $vdd}]]
        set cl [dict get $run cl]
        foreach e [list $e1 $e2] {
            lassign $e dir d t en
            # internal energy: the rising output's load charge (C V^2 from the supply) is not in it
            if {$dir eq "rise"} { set en [expr {$en - $cl * $vdd * $vdd}] }
            dict set out $dir [list $d $t $en]
        }
        return $out
    }

    # ---- flip-flop: sync pins, clock and async pins as waves -----------------------------------
    # waves for: sync pins from state st0 changed to later states (changes {{t state slew}}),
    # the clock's edges, async pins inactive unless given (async: pin -> {v0 edges})
    proc ff_waves {ctx st0 changes clk_edges {async {}}} {
        set w [dict create [dict get $ctx clock] [list 0 $clk_edges]]
        foreach ap [dict keys [dict get $ctx async]] {
            if {[dict exists $async $ap]} { dict set w $ap [dict get $async $ap] } else { dict set w $ap [list [cellm::inactive $ctx $ap] {}] }
        }
        foreach p [dict get $ctx sync] {
            set v [dict get $st0 $p]; set edges {}
            foreach c $changes {
                lassign $c t st sl
                if {[dict exists $st $p] && [dict get $st $p] != $v} { set v [dict get $st $p]; lappend edges [list $t $v $sl] }
            }
            dict set w $p [list [dict get $st0 $p] $edges]
        }
        return $w
    }

    # CLK -> Q at one point: a fast init edge loads 0, the sync pins go to the 1-loading state
    # while the clock is high, the measured edge loads 1 (Q rises); the sync pins back to the
    # 0-loading state while the clock is high, a fast falling edge, the second measured edge (Q
    # falls).  Each energy window starts 0.8 ns after the last other event and ends when Q has
    # settled.  Every data change comes $settle ns before the edge that loads it (see settle).
    proc ff_clkq {ctx sl cl {fine 1}} {
        variable fast; variable data_slew
        set vdd [dict get $ctx vdd]
        set clk [dict get $ctx clock]; set q [dict get $ctx q]
        set l0 [cellm::loader $ctx 0]; set l1 [cellm::loader $ctx 1]
        set W [window $sl $cl]; set h [expr {[full $sl] / 2.0}]
        variable settle
        set t1 [expr {0.6 + $settle}]; set ws1 [expr {$t1 - $h - 0.1}]; set we1 [expr {$t1 - $h + $W}]
        set td2 [expr {$we1 + 0.1}]; set tf [expr {$td2 + 0.4}]
        set t2 [expr {$td2 + $settle}]; set ws2 [expr {$t2 - $h - 0.1}]
        set tend [expr {$t2 - $h + $W}]
        set clk_e [list [list 0.2 1 $fast] [list 1.0 0 $fast] [list $t1 1 $sl] [list $tf 0 $fast] [list $t2 1 $sl]]
        set waves [ff_waves $ctx $l0 [list [list 0.6 $l1 $data_slew] [list $td2 $l0 $data_slew]] $clk_e]
        set m [params $vdd]
        lappend m {*}[edge_meas 1 $clk $q $ws1 $we1] {*}[edge_meas 2 $clk $q $ws2 $tend]
        set name [format "clkq_s%g_l%g%s" $sl $cl [expr {$fine ? "" : "_ref"}]]
        return [dict create name $name deck [sp::deck $ctx $waves [dict create $q $cl] $m [tran $tend $cl [list $ws1 $ws2] $fine]] cl $cl]
    }
    # -> dict rise/fall -> {delay tr energy}
    proc ff_clkq_read {ctx run res} {
        set vdd [dict get $ctx vdd]
        set e1 [edge_read $res 1 $vdd [dict get $run name]]
        set e2 [edge_read $res 2 $vdd [dict get $run name]]
        set want [list [cellm::qlevel $ctx 1] [cellm::qlevel $ctx 0]]
        set got [list [expr {[lindex $e1 0] eq "rise"}] [expr {[lindex $e2 0] eq "rise"}]]
        if {$got ne $want} { error "[dict get $run name]: Q moved [lindex $e1 0], [lindex $e2 0] loading 1, 0" }
        set out [dict create]
        foreach e [list $e1 $e2] {
            lassign $e dir d t en
            if {$dir eq "rise"} { set en [expr {$en - [dict get $run cl] * $vdd * $vdd}] }
            dict set out $dir [list $d $t $en]
        }
        return $out
    }

    # Async arc: the clock loads the value opposite to the one pin ap forces, the clock stays
    # at level c, then ap goes active with the point's slew (measured) and is released.  The
    # active edge's 50 % point comes $settle ns after the clock's last edge: the cell must have
    # settled from it.  Measured on knurl__sdffr_1 (268-site library, ss, RESET_B 0.5 ns into
    # 60.1 fF, clock low from 0.8 ns): RESET_B->Q 0.695 ns with the edge starting at 1.7 ns (as
    # this bench had it), 0.735 at 2.0, 0.756 at 2.3, 0.775 at 3.0, 0.778 at 3.5 and 0.780 at
    # 7.6 ns; the Liberty's 0.779 was outside the band of the 0.695.
    proc ff_async {ctx ap sl cl c {fine 1}} {
        variable fast; variable data_slew; variable settle
        set vdd [dict get $ctx vdd]
        set q [dict get $ctx q]
        set qa [cellm::async_q $ctx $ap]
        set W [window $sl $cl]; set h [expr {[full $sl] / 2.0}]
        set clk_e [list [list 0.2 1 $fast]]
        if {!$c} { lappend clk_e [list 0.8 0 $fast] }
        set t1 [expr {[lindex $clk_e end 0] + $settle}]; set ws [expr {$t1 - $h - 0.1}]; set we [expr {$t1 - $h + $W}]
        set act [cellm::active $ctx $ap]
        set aw [list [expr {1 - $act}] [list [list $t1 $act $sl] [list [expr {$we + 0.1}] [expr {1 - $act}] $data_slew]]]
        set waves [ff_waves $ctx [cellm::loader $ctx [expr {1 - $qa}]] {} $clk_e [dict create $ap $aw]]
        set m [params $vdd]
        lappend m {*}[edge_meas 1 $ap $q $ws $we]
        set name [format "async_%s_s%g_l%g_c%d%s" $ap $sl $cl $c [expr {$fine ? "" : "_ref"}]]
        return [dict create name $name deck [sp::deck $ctx $waves [dict create $q $cl] $m [tran [expr {$we + 0.3}] $cl [list $ws] $fine]] \
                    cl $cl pin_edge [expr {$act ? "rise" : "fall"}]]
    }
    # -> {pin_edge qdir delay tr}
    proc ff_async_read {ctx run res} {
        lassign [edge_read $res 1 [dict get $ctx vdd] [dict get $run name]] dir d t
        return [list [dict get $run pin_edge] $dir $d $t]
    }

    # ---- constraint tests ----------------------------------------------------------------------
    # One test: entry (dict kind pin edge), state {A iq expect [clk]}, offset o (ns, the entry's
    # meaning: setup/recovery before the clock edge, hold/removal after it, a pulse's width),
    # clock slew cs.  Returns the run with the event time (t_ev: Q's deadline counts from it),
    # the expected Q level and whether Q must move.
    proc cons {ctx entry st o cs refs {load ""}} {
        variable fast; variable data_slew; variable cons_load; variable settle
        if {$load eq ""} { set load $cons_load }
        set vdd [dict get $ctx vdd]
        set clk [dict get $ctx clock]; set q [dict get $ctx q]
        lassign $st A iq expect c
        set kind [dict get $entry kind]; set P [dict get $entry pin]
        set async {}
        # refs: the reference delays (ns) the deadline is taken from; tail: time after the
        # event for Q to settle and for a late wrong capture to show
        set tail [expr {2.0 * [dict get $refs max] + 0.5}]
        switch $kind {
            setup - hold {
                set new [expr {[dict get $entry edge] eq "rise"}]; set old [expr {1 - $new}]
                set t0c [expr {0.6 + $settle}]
                set tc [expr {$kind eq "setup" ? max($t0c, 1.0 + $o) : max($t0c, 1.0 - $o)}]
                set tp [expr {$kind eq "setup" ? $tc - $o : $tc + $o}]
                set clk_e [list [list 0.2 1 $fast] [list 1.0 0 $fast] [list $tc 1 $cs]]
                set waves [ff_waves $ctx [cellm::loader $ctx $iq] [list [list 0.6 [dict merge $A [dict create $P $old]] $data_slew] \
                               [list $tp [dict create $P $new] $data_slew]] $clk_e]
                set tev $tc; set t0 [expr {$tc - [full $cs] / 2.0 - 0.05}]
                set tend [expr {max($tc, $tp) + $tail}]
            }
            recovery - removal {
                set act [cellm::active $ctx $P]
                set tc [expr {$kind eq "recovery" ? max(1.0, 0.6 + $o) : max(1.0, 0.6 - $o)}]
                set tr [expr {$kind eq "recovery" ? $tc - $o : $tc + $o}]
                set waves [ff_waves $ctx $A {} [list [list $tc 1 $cs]] [dict create $P [list $act [list [list $tr [expr {1 - $act}] $data_slew]]]]]
                set tev $tc; set t0 [expr {$tc - [full $cs] / 2.0 - 0.05}]
                set tend [expr {max($tc, $tr) + $tail}]
            }
            mpw_high {
                set tc [expr {0.6 + $settle}]
                set clk_e [list [list 0.2 1 $fast] [list 1.0 0 $fast] [list $tc 1 $fast] [list [expr {$tc + $o}] 0 $fast]]
                set waves [ff_waves $ctx [cellm::loader $ctx $iq] [list [list 0.6 $A $data_slew]] $clk_e]
                set tev $tc; set t0 [expr {$tc - 0.1}]
                set tend [expr {$tc + max($o + 1.0, $tail)}]
            }
            mpw_low {
                set tf [expr {0.6 + $settle}]
                set clk_e [list [list 0.2 1 $fast] [list $tf 0 $fast] [list [expr {$tf + $o}] 1 $fast]]
                set waves [ff_waves $ctx [cellm::loader $ctx $iq] [list [list 0.6 $A $data_slew]] $clk_e]
                set tev [expr {$tf + $o}]; set t0 [expr {$tf - 0.1}]
                set tend [expr {$tev + $tail}]
            }
            mpw_async {
                set act [cellm::active $ctx $P]
                set clk_e [list [list 0.2 1 $fast]]
                if {!$c} { lappend clk_e [list 0.9 0 $fast] }
                set tp [expr {0.6 + $settle}]
                set waves [ff_waves $ctx [cellm::loader $ctx $iq] [list [list 0.6 $A $data_slew]] $clk_e \
                               [dict create $P [list [expr {1 - $act}] [list [list $tp $act $fast] [list [expr {$tp + $o}] [expr {1 - $act}] $fast]]]]]
                set tev $tp; set t0 [expr {$tp - 0.1}]
                set tend [expr {$tp + max($o + 1.0, $tail)}]
            }
            default { error "constraint kind $kind" }
        }
        set m [params $vdd]
        lappend m ".meas tran q0 find v(n_$q) at=${t0}n"
        lappend m ".meas tran x1 when v(n_$q)='vh' cross=1 td=${t0}n"
        lappend m ".meas tran x2 when v(n_$q)='vh' cross=2 td=${t0}n"
        lappend m ".meas tran qe find v(n_$q) at=${tend}n"
        set name [format "%s_%s_%s_%s_o%.4f" $kind $P [dict get $entry edge] [sname [concat $A [list IQ $iq] [expr {$c eq "" ? {} : [list CLK $c]}]]] $o]
        if {$load != $cons_load} { append name [format "_l%g" $load] }
        return [dict create name $name deck [sp::deck $ctx $waves [dict create $q $load] $m [list $tend 50 {}]] \
                    tev $tev qstart [cellm::qlevel $ctx $iq] qend [cellm::qlevel $ctx $expect]]
    }
    # -> {ok crossing}: Q starts where it should (else the stimulus is wrong: an error); ok when
    # a moving Q crosses 50 % once towards its expected level no later than 'deadline' ns after
    # the event and ends there, or a staying Q never crosses.  crossing: ns after the event or "".
    proc cons_read {ctx run res deadline} {
        set vdd [dict get $ctx vdd]
        foreach k {q0 qe} { if {![dict exists $res $k]} { error "[dict get $run name]: no $k" } }
        set q0 [expr {[dict get $res q0] > $vdd / 2}]
        if {$q0 != [dict get $run qstart]} { error "[dict get $run name]: Q starts at $q0, the stimulus meant [dict get $run qstart]" }
        set qe [expr {[dict get $res qe] > $vdd / 2}]
        set x ""
        if {[dict exists $res x1]} { set x [expr {[dict get $res x1] * 1e9 - [dict get $run tev]}] }
        set ok [expr {$qe == [dict get $run qend] && ![dict exists $res x2]}]
        if {[dict get $run qstart] != [dict get $run qend]} {
            set ok [expr {$ok && $x ne "" && $x <= $deadline}]
        } else {
            set ok [expr {$ok && $x eq ""}]
        }
        return [list $ok $x]
    }

    # ---- pin capacitance of a flop's inputs: each pin toggles alone, in turn, with the clock low,
    # the async pins inactive and the sync pins at the 0-loading state; 0.05 ns edges.
    proc ff_caps {ctx} {
        variable fast
        set vdd [dict get $ctx vdd]
        set q [dict get $ctx q]
        set l0 [cellm::loader $ctx 0]
        set waves [dict create]
        set m [params $vdd]
        set t 1.0
        foreach p [dict get $ctx inputs] {
            if {$p eq [dict get $ctx clock]} { set v0 0 } elseif {[dict exists $ctx async $p]} { set v0 [cellm::inactive $ctx $p] } else { set v0 [dict get $l0 $p] }
            dict set waves $p [list $v0 [list [list $t [expr {1 - $v0}] $fast] [list [expr {$t + 1.5}] $v0 $fast]]]
            set a [expr {$t - 0.2}]; set b [expr {$t + 1.3}]; set e [expr {$t + 2.8}]
            lappend m ".meas tran ca_$p integ i(v$p) from=${a}n to=${b}n" ".meas tran cb_$p integ i(v$p) from=${b}n to=${e}n"
            dict set ctx capv0 $p $v0
            set t [expr {$t + 3.0}]
        }
        return [dict create name caps deck [sp::deck $ctx $waves [dict create $q 0.0005] $m [list [expr {$t - 0.5}] 20 {}]] v0 [dict get $ctx capv0]]
    }
    # -> pin -> {rise_cap fall_cap} (pF)
    proc ff_caps_read {ctx run res} {
        set vdd [dict get $ctx vdd]
        set out [dict create]
        dict for {p v0} [dict get $run v0] {
            set ka [string tolower ca_$p]; set kb [string tolower cb_$p]
            foreach k [list $ka $kb] { if {![dict exists $res $k]} { error "caps: no $k" } }
            set a [expr {abs([dict get $res $ka]) / $vdd * 1e12}]
            set b [expr {abs([dict get $res $kb]) / $vdd * 1e12}]
            dict set out $p [expr {$v0 ? [list $b $a] : [list $a $b]}]
        }
        return $out
    }

    # ---- leakage: .op per state.  Combinational cells: every input state.  Flops: every state of
    # the non-clock inputs with the clock low, each with Q stored low and high (a .nodeset on Q
    # and on the nets driving it picks it; the reader checks Q came out so).  The driving nets
    # alone were not enough: knurl__sdff_1 (17 sites) at ss came out at Q = 0 for Q held high.
    proc leak {ctx} {
        set pins [dict get $ctx inputs]
        set sts {}; set meta {}
        if {[dict get $ctx kind] eq "ff"} {
            set q [dict get $ctx q]
            set gates [sp::driver_gates [dict get $ctx netlist] [dict get $ctx cell] $q]
            foreach a [logic::assignments [lsearch -all -inline -not -exact $pins [dict get $ctx clock]]] {
                foreach qv {0 1} {
                    # a value forced by an active async pin is the only one it can hold
                    set forced ""
                    dict for {ap av} [dict get $ctx async] { if {[dict get $a $ap] == [lindex $av 0]} { set forced [cellm::qlevel $ctx [lindex $av 1]] } }
                    if {$forced ne "" && $forced != $qv} continue
                    set ns [dict create]
                    foreach n $gates { dict set ns $n [expr {1 - $qv}] }
                    lappend sts [dict merge $a [dict create [dict get $ctx clock] 0 nodeset $ns outset [dict create $q $qv]]]
                    lappend meta [list $a $qv]
                }
            }
        } else {
            foreach a [logic::assignments $pins] { lappend sts $a; lappend meta [list $a ""] }
        }
        return [dict create name leak deck [sp::op_deck $ctx $sts] states $meta]
    }
    # -> list of {state nW}; a flop's Q must have come out at the level asked for
    proc leak_read {ctx run res} {
        set out {}
        set k 0
        foreach sm [dict get $run states] {
            lassign $sm st qv
            if {![dict exists $res i(vdd$k)]} { error "leakage: no i(vdd$k)" }
            if {$qv ne ""} {
                set v [dict get $res [string tolower v(n_${k}_[dict get $ctx q])]]
                if {($v > [dict get $ctx vdd] / 2) != $qv} { error "leakage: state $k ([logic::when $st]) did not hold Q=$qv (Q at $v V)" }
            }
            lappend out [list $st [expr {-[dict get $res i(vdd$k)] * [dict get $ctx vdd] * 1e9}]]
            incr k
        }
        return $out
    }
}
