# knurl: synthesise one cell layout inside Magic (run by bin/knurl).
# Environment: KNURL_SPICE (one .subckt), KNURL_OUT (output folder), KNURL_ROOT (repo).
# Writes OUT/<cell>.mag and OUT/<cell>.gds, via a temporary folder renamed at the end,
# so a failure leaves earlier outputs untouched.  Prints "knurl: error: ..." and exits 1
# on bad input.
set root $::env(KNURL_ROOT)
source $root/tech/knurl_tech.tcl
foreach stage {template netlist fold order place route negotiate partition draw} {
    source $root/knurl/$stage.tcl
}

# Contact pad rule of the current attempt (see place_route).
namespace eval knurl { variable padrule alternate; variable plain 1 }
# 1 while the first rule (the reference cell, main.tcl rules) runs: set by knurl::judge.
namespace eval knurl { variable reference 1 }
# In-cell met1 shapes of the reference cell ("" before it is made): the most a later rule's
# cell may have (place_route).
namespace eval knurl { variable met1_most "" }
# Negotiation passes that the rules after the reference one may spend, together, on a cell
# (a count, so the cell is the same on any machine): a cap on what the density search costs.
# Measured 2026-12-17 on the twelve library cells with the early stop below: the later rules
# spent 47 (edff_2) to 769 (sdffs_1) passes, at about 0.15-0.3 s a pass; none reaches the cap,
# which keeps a new cell's search within about five CPU minutes.
namespace eval knurl { variable extra_passes 1000 }
# Early stop of the later rules' negotiations (judge, negotiate.tcl early_stop): {pass most},
# a negotiation with more than MOST conflicts at its best by PASS gives up there.  Measured
# 2026-12-17 on all 176 negotiations of the twelve library cells' rules without it: each of
# the 25 that came out conflict-free had at most 10 conflicts by pass 15 and 5 by pass 25,
# while 72 of the failures, with 53 % of all passes, were above 12 and 6 there (most of them
# at 20 to 100 conflicts for 80 passes).  With it the twelve took 1200 CPU s against 1840 s
# without it, at 271 sites against 269 (the search takes other spreads then); with the met1
# rule of place_route as well, 1480 s and 268 sites.
namespace eval knurl { variable early_stop {15 12 25 6} }
# The dense pad rule (place.tcl tiers 2-3, issue 14) runs after the legacy one (below); 0 runs
# the legacy rule alone.  Its cells once had a pin OpenROAD could not reach (DRT-0073: other
# nets' met1 on every way out of the via); route.tcl's way_out now refuses such a pin.
namespace eval knurl { variable dense_rule 1 }
# CPU time of this process in ms (Linux: the first field of /proc/self/schedstat, in ns);
# on a shared machine the wall time says more about the load than about the synthesiser.
proc knurl::cpu_ms {} {
    if {[catch {set fh [open /proc/self/schedstat r]; set v [lindex [read $fh] 0]; close $fh}]} { return -1 }
    return [expr {$v / 1000000}]
}
# How the attempts of a rule are judged.  The reference rule (the first) as its cells were
# proved in the proof block: one way out per pin, every negotiation its full passes, no pass
# budget.  The later rules harder and cheaper: no lone li1 node below li.6 (place_route), two
# ways out per pin (route.tcl ways_needed), an early stop for negotiations that are far from
# conflict-free (early_stop below) and POOL passes left for all of them together.
proc knurl::judge {reference pool} {
    set knurl::reference $reference
    set knurl::route::ways_needed [expr {$reference ? 1 : 2}]
    set knurl::negotiate::early_stop [expr {$reference ? {} : $knurl::early_stop}]
    set knurl::negotiate::budget [expr {$reference ? -1 : $pool}]
}
proc knurl::run {spice out} {
    set t0 [::tcl::clock::milliseconds]
    set c0 [knurl::cpu_ms]
    set nl [knurl::netlist::read $spice]
    set cell [dict get $nl name]
    set ports [dict get $nl ports]
    set legs [knurl::fold::legs $nl]
    set ni [knurl::place::netinfo $ports $legs]
    set legsby [dict create]
    foreach dv $legs { dict set legsby [dict get $dv name] $dv }
    # Place and route at the densest gate pitch, trying the best few column orders; if
    # none routes, spread the gates and try again.  The first error is reported.
    set done 0; set firsterr ""
    # Small cells have many cheap alternatives: negotiate briefly on each.
    set knurl::negotiate::maxiter [expr {[llength $legs] > 12 ? 80 : 15}]
    # Large cells go straight to negotiation: the plain router's rip-up never finished one
    # (measured 2026-12-16 on all twelve library cells, every attempt), and its twelve
    # iterations cost about a fifth of each attempt.
    set knurl::plain [expr {[llength $legs] <= 12}]
    # Partition options do not depend on the pitch: computed once.
    set parts [knurl::partition::options $legs $ni]
    # Rules, each {legacy nround step}: the pad rule (place.tcl legacy: 1 legacy, 0 dense),
    # the spread rounds of a large cell and the free columns each round adds before a gate
    # beside a conflict.  The first rule is the reference cell (legacy pads, two columns per
    # round, through every pitch); each later rule tries only attempts narrower than the
    # narrowest cell so far, and its cell is kept when it is narrower and has no more in-cell
    # met1 shapes than the reference (each one is an obstruction to the block's met1 routing).
    # So no cell is wider, nor has more met1, than under the legacy rule alone; a later rule's
    # attempt with more met1 than the reference fails (place_route), so its rule searches on.
    # The later rules are judged harder than the reference (whose cells have all been through
    # the proof block) and stop hopeless negotiations early (judge).  Measured 2026-12-17 on
    # the twelve library cells (295 sites under the first rule alone): dense pads take edff_2
    # 23 -> 16, sedff_2 25 -> 22, sdffs_2 28 -> 25 and sdff_2 18 -> 17; one-column spreads
    # sdffr_2 32 -> 26, sedff_1 25 -> 22, fa_dpl_1 29 -> 27, sdffr_1 29 -> 28 and fa_srcpl_1
    # 24 -> 23: 268 sites (knurl/README.md, Status).  A fourth rule, dense pads with two-column
    # spreads, measured before the harder judgements: one site (sdffr_1) for 22 % more CPU;
    # not run.
    # place_route leaves the pad choices and fixed nodes for draw.tcl in knurl::draw: kept
    # with each result and restored for the one drawn.
    set best ""; set knurl::met1_most ""
    set rules {1 2 2  1 4 1}
    if {$knurl::dense_rule} { lappend rules 0 4 1 }
    # Passes the later rules have left (shared among them).
    set pool $knurl::extra_passes
    set first 1
    foreach {legacy nround step} $rules {
        knurl::judge $first $pool
        set knurl::place::legacy $legacy
        set done 0
        # Pitch 2 = staggered pads (0.46 um where the pads allow it, else 0.69).
        set pitches [expr {$legacy ? {2 alternate 2 sparse 3 alternate 3 sparse 4 alternate 4 sparse} : {2 alternate 2 sparse}}]
        foreach {pitch padrule} $pitches {
            if {$knurl::negotiate::budget == 0} break
            set knurl::padrule $padrule
            set knurl::place::stagger [expr {$pitch == 2}]
            set knurl::place::pitch [expr {max(3, $pitch)}]
            # Each partition option placed; the narrowest (by its best column order) first.
            # Placements depend on the pitch only, not on the pad rule: computed once per pitch.
            set tp [::tcl::clock::milliseconds]
            if {![info exists placed($legacy,$pitch)]} { set placed($legacy,$pitch) [knurl::place_options $parts $legs $ni] }
            set opts $placed($legacy,$pitch)
            if {[info exists ::env(KNURL_DEBUG)]} {
                puts stderr "knurl: pitch $pitch: [llength $opts] partition options placed in [expr {[::tcl::clock::milliseconds] - $tp}] ms"
            }
            # Attempts: each option at its own width and with one or two spare sites (room for
            # detours), narrowest first.
            set tries {}
            foreach opt $opts {
                foreach extra {0 1 2} { lappend tries [list [expr {[lindex $opt 0] + $extra}] [lindex $opt 1] $extra [lindex $opt 2] [lindex $opt 3]] }
            }
            set opts [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $tries]]]
            foreach opt $opts {
                if {$knurl::negotiate::budget == 0} break
                # Only narrower than the legacy cell.
                if {$best ne "" && [lindex $opt 0] >= [lindex $best 0]} break
                set knurl::place::extra [lindex $opt 2]
                set cands [lindex $opt 3]
                # Pairs of candidates for the two halves, best first along the diagonals.
                set n0 [llength [lindex $cands 0]]; set n1 [llength [lindex $cands 1]]
                set pairs {}
                for {set s 0} {$s < $n0 + $n1} {incr s} {
                    for {set a 0} {$a <= $s} {incr a} {
                        set b [expr {$s - $a}]
                        if {$a < $n0 && $b < $n1} { lappend pairs [list $a $b] }
                    }
                }
                # Large cells: the best pair only (each attempt may negotiate for a while).
                set ntry [expr {[llength $legs] > 12 ? 1 : 6}]
                foreach pr [lrange $pairs 0 [expr {$ntry - 1}]] {
                    if {$knurl::negotiate::budget == 0} break
                    lassign $pr a b
                    set t1 [::tcl::clock::milliseconds]
                    # The same attempt under an earlier rule of the same pad rule (the spread
                    # steps differ, not the first attempt) failed the same way: not run again.
                    set akey [list $legacy $pitch $padrule [lindex $opt 0] [lindex $opt 2] $a $b]
                    if {[info exists failed_attempt($akey)]} {
                        set ok 0
                        lassign $failed_attempt($akey) res knurl::negotiate::lastbad
                    } else {
                        set ok [expr {![catch {knurl::place_route [list [lindex $cands 0 $a] [lindex $cands 1 $b]] $ni $ports} res]}]
                        if {!$ok} { set failed_attempt($akey) [list $res $knurl::negotiate::lastbad] }
                    }
                    if {[info exists ::env(KNURL_DEBUG)]} {
                        puts stderr "knurl: try pitch $pitch $padrule width [lindex $opt 0] (+[lindex $opt 2] spare) pair $a $b: [expr {$ok ? "routed" : "failed"}] in [expr {[::tcl::clock::milliseconds] - $t1}] ms"
                        if {!$ok} { puts stderr "knurl:   $res" }
                    }
                    if {$ok} { set done 1; break }
                    if {$firsterr eq ""} { set firsterr $res }
                    # Large cells: spread where the negotiation left its conflicts (free columns
                    # before the gates there) and try again (rounds: see below).
                    if {[llength $legs] > 12} {
                        set pl2 [list [lindex $cands 0 $a] [lindex $cands 1 $b]]
                        # An attempt that failed before negotiating (a terminal boxed in) leaves
                        # no conflicts: spread again around the previous ones, now read against
                        # the spread placement (its gates there are further right: more room).
                        # Rounds and columns per round: see the pad rules above.
                        set bad {}
                        for {set sp 1} {$sp <= $nround && !$done && $knurl::negotiate::budget != 0} {incr sp} {
                            if {[llength $knurl::negotiate::lastbad]} { set bad $knurl::negotiate::lastbad }
                            set pl2 [knurl::spread $pl2 [lindex $opt 4] $ni $bad $step]
                            if {$pl2 eq ""} break
                            set wsp [expr {max([dict get [lindex $pl2 0] width], [dict get [lindex $pl2 1] width]) + [lindex $opt 2]}]
                            if {$best ne "" && $wsp >= [lindex $best 0]} break
                            set t1 [::tcl::clock::milliseconds]
                            set ok [expr {![catch {knurl::place_route $pl2 $ni $ports} res]}]
                            if {[info exists ::env(KNURL_DEBUG)]} {
                                puts stderr "knurl: try pitch $pitch $padrule spread $sp width [expr {max([dict get [lindex $pl2 0] width], [dict get [lindex $pl2 1] width])}]: [expr {$ok ? "routed" : "failed"}] in [expr {[::tcl::clock::milliseconds] - $t1}] ms"
                                if {!$ok} { puts stderr "knurl:   $res" }
                            }
                            if {$ok} { set done 1 }
                        }
                        if {$done} break
                    }
                }
                if {$done} break
                # Large cells: only the narrowest partition.
                if {[llength $legs] > 12} break
            }
            if {$done} break
        }
        if {!$first} { set pool $knurl::negotiate::budget }
        set first 0
        if {$done} {
            set m1n [knurl::draw::m1_count [lindex $res 2]]
            if {[info exists ::env(KNURL_DEBUG)]} { puts stderr "knurl: pad rule [expr {$legacy ? "legacy" : "dense"}]: [lindex $res 0] sites, $m1n met1 shapes" }
            if {$knurl::met1_most eq ""} { set knurl::met1_most $m1n }
            if {$best eq "" || ([lindex $res 0] < [lindex $best 0] && $m1n <= $knurl::met1_most)} {
                set best [list [lindex $res 0] $m1n $res $knurl::draw::hpad $knurl::draw::fixed]
            }
        }
    }
    if {$best eq ""} { error $firsterr }
    lassign $best - - res knurl::draw::hpad knurl::draw::fixed
    lassign $res W pls routed pinnets owner
    # Pins (chosen by the router).  Their Magic port class, and so the LEF DIRECTION, is
    # the schematic's *.PININFO direction (netlist.tcl): what the cell does, not which
    # device terminals the pin touches.
    set pinnodes [dict create]; set dirs [dict create]
    foreach p $pinnets {
        set r [dict get $routed $p]
        dict set pinnodes $p [lindex $r 2]
        dict set routed $p [lrange $r 0 1]
        dict set dirs $p [dict get {input input output output inout bidirectional} [dict get $nl dirs $p]]
    }
    # Draw.
    set Wum [expr {$W * [knurl::tmpl site.w]}]
    # Work in an empty temporary folder: `load` must create a new cell, never pick up
    # an earlier result from the output folder.
    file mkdir $out
    set tmp [file join $out .knurl_tmp]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    cd $tmp
    load $cell -silent
    knurl::draw::template $Wum
    foreach h {0 1} { if {[lindex $pls $h] ne ""} { knurl::draw::devices $h [lindex $pls $h] } }
    knurl::draw::routes $routed $owner
    knurl::draw::li_flush
    knurl::draw::pins $ports $pinnodes $Wum $dirs
    # Magic takes the FIXED_BBOX property in lambda (0.01 um in sky130A) and writes it in
    # file units (0.005 um with magscale 1 2); finish_mag checks what was written.
    property FIXED_BBOX "0 0 [expr {round($Wum * 100)}] [expr {round([knurl::tmpl cell.h] * 100)}]"
    property LEFclass CORE
    property LEFsite [knurl::tmpl site.name]
    property LEFsymmetry "X Y"
    # Write into a temporary folder, then move into place.
    select top cell
    save $cell
    # Implant hints go into the .mag text; re-read it (flush) so the GDS carries them too.
    knurl::add_maskhints $cell.mag [knurl::draw::maskhints $Wum]
    flush $cell
    select top cell
    gds write $cell
    cd $here
    set g [knurl::rule grid]
    knurl::finish_mag $tmp/$cell.mag [list 0 0 [expr {round($Wum / $g)}] [expr {round([knurl::tmpl cell.h] / $g)}]]
    knurl::finish_gds $tmp/$cell.gds
    set ms [expr {[::tcl::clock::milliseconds] - $t0}]
    set cpums [expr {$c0 < 0 ? -1 : [knurl::cpu_ms] - $c0}]
    # Metrics for the report.
    set li 0.0; set m1len 0.0
    set m1 [knurl::draw::m1_count $routed]
    dict for {net r} $routed {
        foreach e [lindex $r 1] {
            lassign [knurl::draw::nodexy [lindex $e 0]] xa ya
            lassign [knurl::draw::nodexy [lindex $e 1]] xb yb
            set d [expr {abs($xa - $xb) + abs($ya - $yb)}]
            if {[string match m,* [lindex $e 0]] && [string match m,* [lindex $e 1]]} { set m1len [expr {$m1len + $d}] } else { set li [expr {$li + $d}] }
        }
    }
    # Where the sites go (reports/synth.md): per half, the bound from the rules alone and
    # the columns above it (place.tcl budget); the cell's bound is the wider half's.
    set bud ""; set bound 0
    foreach h {0 1} {
        set pl [lindex $pls $h]
        if {$pl eq ""} continue
        set nd {}; set pd {}
        foreach lg [dict get $pl legs] {
            set dv [dict get $legsby [lindex $lg 3]]
            if {[lindex $lg 0] eq "n"} { lappend nd $dv } else { lappend pd $dv }
        }
        set b [knurl::place::budget $pl $nd $pd]
        set bound [expr {max($bound, [dict get $b bound])}]
        append bud "[expr {$h ? "," : ""}]h$h:[join [lmap k {bound width gates pairs pitch breaks spread} {dict get $b $k}] /]"
    }
    set fh [open $tmp/$cell.metrics w]
    puts $fh "cell $cell sites $W bound $bound budget $bud width_um [format %.2f $Wum] area_um2 [format %.2f [expr {$Wum * [knurl::tmpl cell.h]}]] li_um [format %.2f $li] m1_um [format %.2f $m1len] met1_shapes $m1 devices [llength $legs] ms $ms cpu_ms $cpums"
    close $fh
    foreach ext {mag gds metrics} { file rename -force $tmp/$cell.$ext $out/$cell.$ext }
    file delete -force $tmp
    puts "knurl: $cell: $W sites ([format %.2f $Wum] x [knurl::tmpl cell.h] um), [llength $legs] devices, $ms ms -> $out/$cell.mag"
}
# Every partition option placed at the current pitch: a list of {width index cands devs},
# cands the best column orders of each half, devs its N and P legs.
proc knurl::place_options {parts legs ni} {
    set opts {}
    set wbest ""
    foreach halves $parts {
        # Large cells route only the narrowest option (below): an option that cannot
        # be as narrow as one already placed is not placed at all (placing a flop's
        # 36 legs in one half took 20 s per pitch, for a width never tried).
        if {[llength $legs] > 12 && $wbest ne ""} {
            set lb 0
            foreach hl $halves {
                set nn 0; foreach dv $hl { if {[dict get $dv type] eq "n"} { incr nn } }
                set lb [expr {max($lb, [knurl::place::min_width $nn [expr {[llength $hl] - $nn}]])}]
            }
            if {$lb > $wbest} continue
        }
        set cands {}
        set devs {}
        set w 0
        foreach h {0 1} {
            set hl [lindex $halves $h]
            set nd {}; set pd {}
            foreach dv $hl { if {[dict get $dv type] eq "n"} { lappend nd $dv } else { lappend pd $dv } }
            set c [expr {[llength $hl] ? [knurl::order::best $nd $pd $ni] : [list {}]}]
            if {[lindex $c 0] ne ""} { set w [expr {max($w, [dict get [lindex $c 0] width])}] }
            lappend cands $c
            lappend devs [list $nd $pd]
        }
        lappend opts [list $w [llength $opts] $cands $devs]
        if {$wbest eq "" || $w < $wbest} { set wbest $w }
    }
    return $opts
}
# Re-place both halves with step (2; dense rule 1) free columns before every gate next to a conflicted node
# of the last failed negotiation (conflicted keys h,i,j or m,h,i,j).  Returns "" when there
# is nothing to spread.
proc knurl::spread {pls devs ni bad {step 2}} {
    if {![llength $bad]} { return "" }
    set out {}
    foreach h {0 1} {
        set pl [lindex $pls $h]
        if {$pl eq ""} { lappend out $pl; continue }
        set gaps [dict create]
        if {[dict exists $pl gaps]} { set gaps [dict get $pl gaps] }
        set gs [lmap gt [dict get $pl gates] { lindex $gt 0 }]
        # Gates to spread before, each once per round: the first gate at or right of a
        # conflict (or the last gate).  A conflict on tracks 6-7 (the middle-rail crossing)
        # needs a free column in both halves: the other half spreads at the same x too.
        set hit [dict create]
        foreach k $bad {
            set f [split [string map {m, "" v, ""} $k] ,]
            lassign $f kh i j
            if {$kh != $h && $j < 6} continue
            set ci [expr {[llength $gs] - 1}]
            for {set c 0} {$c < [llength $gs]} {incr c} { if {[lindex $gs $c] >= $i} { set ci $c; break } }
            dict set hit $ci 1
        }
        # step more free columns per round: a second round at the same conflicts widens there.
        foreach ci [dict keys $hit] { dict incr gaps $ci $step }
        set knurl::place::gaps $gaps
        lassign [lindex $devs $h] nd pd
        set np [knurl::place::columns [dict get $pl cols] $nd $pd $ni]
        set knurl::place::gaps {}
        dict set np gaps $gaps
        lappend out $np
    }
    return $out
}
proc knurl::place_route {pls ni ports} {
    set W 0
    foreach pl $pls { if {$pl ne ""} { set W [expr {max($W, [dict get $pl width])}] } }
    incr W $knurl::place::extra
    # Terminals and pre-owned nodes.
    set imax [expr {2 * $W - 1}]
    set terms [dict create]; set fixed [dict create]; set tnames [dict create]
    # blocks: nodes that a contact's li1 pad comes too close to (li.3) for any other net.
    set blocks [dict create]
    set knurl::draw::hpad [dict create]
    set knurl::draw::fixed [dict create]
    set cpos [dict create 0,n {} 0,p {} 1,n {} 1,p {}]
    foreach h {0 1} {
        set pl [lindex $pls $h]
        if {$pl eq ""} continue
        foreach sd [dict get $pl sd] {
            lassign $sd t pos net con
            if {$con} { dict lappend cpos $h,$t [list $pos $net] }
        }
    }
    # li.5 pads: left/right ("horizontal", 0.33 wide, in the contact's own track) keeps the
    # tracks above and below free; up/down ("vertical") takes them for three columns (for
    # P contacts: track 7, the only way across the middle rail).  Two horizontal pads of
    # different nets two columns apart would be 0.13 apart (< li.3); a horizontal pad
    # beside a vertical one is 0.21 apart.  So, left to right in each row, a contact gets a
    # horizontal pad unless a different net's contact two columns to its left has one:
    # every second contact of a dense row then leaves track 7 (and 2, 5) free.
    # That is the "alternate" pad rule.  The "sparse" rule gives a horizontal pad only to a
    # contact with no other contact within two columns: fewer horizontal pads, but the
    # vertical ones then free the contact's own track at its neighbours; some cells (the
    # SR-CPL adder) route only under it, the flops only under "alternate": main.tcl tries both.
    set hpadset [dict create]
    dict for {ht cs} $cpos {
        set prev {}
        foreach c [lsort -integer -index 0 $cs] {
            lassign $c pos net
            set horiz 1
            if {$knurl::padrule eq "sparse"} {
                foreach o $cs { set o [lindex $o 0]; if {$o != $pos && abs($o - $pos) <= 2} { set horiz 0 } }
            } else {
                foreach p $prev {
                    lassign $p ppos pnet
                    if {$pos - $ppos <= 2 && $pnet ne $net} { set horiz 0 }
                }
            }
            if {$horiz} { dict set hpadset $ht,$pos 1; lappend prev $c }
        }
    }
    foreach h {0 1} {
        set pl [lindex $pls $h]
        if {$pl eq ""} continue
        foreach sd [dict get $pl sd] {
            lassign $sd t pos net con
            if {!$con} continue
            set k [knurl::route::key $h $pos [knurl::tmpl::jcont $t]]
            set bad [expr {($net eq "VGND" && $t eq "p") || ($net eq "VPWR" && $t eq "n")}]
            if {$bad} { error "net $net on [expr {$t eq "n" ? "an N" : "a P"}]-diffusion: the template ties only N to VGND and P to VPWR" }
            claim fixed $k $net
            # li.5: the contact's li1 pad extends 0.08 past the licon on one pair of sides:
            # left/right where chosen above (the pad stays within the node's own track);
            # otherwise up/down, and the tracks on either side (within li.3) become the
            # pad net's only, for three columns.
            set jc [knurl::tmpl::jcont $t]
            if {![dict exists $hpadset $h,$t,$pos]} {
                foreach jb [list [expr {$jc - 1}] [expr {$jc + 1}]] {
                    if {$jb < 1} continue
                    foreach di {-1 0 1} { dict lappend blocks [knurl::route::key $h [expr {$pos + $di}] $jb] $net }
                }
            } else {
                dict set knurl::draw::hpad $h,$t,$pos 1
            }
            if {$net eq "VPWR"} {
                # VPWR reaches the middle met1 rail through an mcon on the contact and a met1
                # stub, which leaves track 7 (li1 under the rail) to the nets that cross.
                claim fixed "m,$h,$pos,$jc" VPWR
                claim fixed "v,$h,$pos,$jc" VPWR
            }
            if {$net ni {VGND VPWR}} {
                dict lappend terms $net $k
                dict set tnames $k "diffusion contact x=[format %.2f [expr {$pos * [knurl::tmpl::dx]}]]"
            }
        }
        set tierof [dict create]
        foreach gt [dict get $pl gates] {
            lassign $gt g net tier
            dict set tierof $g $tier
            set k [knurl::route::key $h $g [knurl::tmpl::jpad $tier]]
            claim fixed $k $net
            # The pad's li1 comes within li.3 of the nodes next to its own (low pad: j2,
            # high pad: j5, ...; template.tcl pad_blocks): those are the gate net's only.
            foreach b [knurl::tmpl::pad_blocks $tier] {
                lassign $b di jb
                dict lappend blocks [knurl::route::key $h [expr {$g + $di}] $jb] $net
            }
            dict lappend terms $net $k
            dict set tnames $k "gate x=[format %.2f [expr {$g * [knurl::tmpl::dx]}]]"
        }
        foreach lg [dict get $pl legs] {
            lassign $lg t g w name gnet
            dict set tnames [knurl::route::key $h $g [knurl::tmpl::jpad [dict get $tierof $g]]] "$name.G"
        }
    }
    foreach {net ks} $terms { dict set terms $net [lsort -unique $ks] }
    set pinnets {}
    foreach p $ports { if {$p ni {VPWR VGND VPB VNB}} { lappend pinnets $p } }
    # The plain rip-up router first (fast on small cells); negotiated congestion when it
    # cannot finish.
    if {!$knurl::plain} {
        set routed [knurl::negotiate::route $terms $fixed $blocks $imax $tnames $pinnets]
    } elseif {[catch {knurl::route::route $terms $fixed $blocks $imax $tnames $pinnets} routed]} {
        set err1 $routed
        if {[catch {knurl::negotiate::route $terms $fixed $blocks $imax $tnames $pinnets} routed]} {
            error "$err1; negotiated routing: $routed"
        }
    }
    # A legacy placement may join N legs of different widths 2 columns apart (poly.7):
    # routed or not, it is no cell (place.tcl jog_ok).
    if {![knurl::place::jog_ok $pls]} { error "N legs of different widths 2 columns apart (poly.7)" }
    set knurl::draw::fixed $fixed
    set owner $fixed
    dict for {net r} $routed {
        foreach k [lindex $r 0] { dict set owner $k $net }
        foreach e [lindex $r 1] {
            lassign $e a b
            if {[string match m,* $a] != [string match m,* $b]} { dict set owner "v,[expr {[string match m,* $a] ? $b : $a}]" $net }
        }
    }
    # A lone li1 node that draw.tcl could not stretch to li.6 is no cell either (measured
    # 2026-12-16: sedff_1 dense with one-column spreads, li.6 x2 tap / x16 array; 2026-12-17:
    # sdffr_2 legacy with one-column spreads, x2 / x16).  The reference rule's cells, clean as
    # they are, are not re-judged (they stay byte for byte).
    if {!$knurl::reference && [knurl::draw::lonely_bad $routed $owner]} { error "a lone li1 node below li.6 that cannot be stretched" }
    # The later rules keep a cell only with no more in-cell met1 shapes than the reference
    # (run): an attempt with more fails here, so that its rule searches on (wider, or spread
    # where its met1 runs: li1 was short of room there) instead of stopping at a cell that
    # would be refused.
    if {!$knurl::reference && $knurl::met1_most ne ""} {
        set m1n [knurl::draw::m1_count $routed]
        if {$m1n > $knurl::met1_most} {
            set ms {}
            dict for {net r} $routed { foreach k [lindex $r 0] { if {[string match m,* $k]} { lappend ms $k } } }
            set knurl::negotiate::lastbad $ms
            error "$m1n in-cell met1 shapes, more than the reference cell's $knurl::met1_most"
        }
    }
    return [list $W $pls $routed $pinnets $owner]
}
proc claim {var k net} {
    upvar 1 $var fixed
    if {[dict exists $fixed $k] && [dict get $fixed $k] ne $net} {
        error "placement conflict: nets [dict get $fixed $k] and $net both need track crossing $k"
    }
    dict set fixed $k $net
}
# Magic stamps the library and structure records of the GDS with the write time: set them
# to a fixed date (BGNLIB 0x01 and BGNSTR 0x05 records hold two 6-word dates).
proc knurl::finish_gds {file} {
    set fh [open $file r]; fconfigure $fh -translation binary; set b [read $fh]; close $fh
    set fixed [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out ""; set p 0; set n [string length $b]
    while {$p + 4 <= $n} {
        binary scan $b @${p}Sucuc len type dt
        if {$len < 4} break
        set rec [string range $b $p [expr {$p + $len - 1}]]
        if {($type == 1 || $type == 5) && $len == 28} { set rec "[string range $rec 0 3]$fixed" }
        append out $rec
        incr p $len
    }
    append out [string range $b $p end]
    set fh [open $file w]; fconfigure $fh -translation binary; puts -nonewline $fh $out; close $fh
}
proc knurl::add_maskhints {file lines} {
    set fh [open $file r]; set t [read $fh]; close $fh
    if {![regsub {\n<< end >>\n} $t "\n[join $lines \n]\n<< end >>\n" t]} { error "internal: no << end >> in $file" }
    set fh [open $file w]; fconfigure $fh -translation lf; puts -nonewline $fh $t; close $fh
}
# Magic stamps the save time into the .mag: replace it so rebuilds are byte-identical.
proc knurl::finish_mag {file bbox} {
    set fh [open $file r]; set t [read $fh]; close $fh
    if {![regexp -line {^magscale 1 2$} $t] || ![regexp -line "^string FIXED_BBOX $bbox\$" $t]} {
        error "internal: $file was not written at 0.005 um with FIXED_BBOX $bbox"
    }
    regsub -line {^timestamp [0-9]+$} $t {timestamp 0} t
    set fh [open $file w]; fconfigure $fh -translation lf; puts -nonewline $fh $t; close $fh
}

if {[catch {knurl::run $::env(KNURL_SPICE) $::env(KNURL_OUT)} msg]} {
    puts stderr "knurl: error: $msg"
    if {[info exists ::env(KNURL_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
exit 0
