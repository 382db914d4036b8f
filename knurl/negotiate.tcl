# Stage 5b: negotiated-congestion routing (PathFinder, McMurchie & Ebeling 1995), the
# fallback when the plain rip-up-and-reroute router (route.tcl) cannot finish.  Every net is
# routed with the others' wires allowed but priced: entering a node that conflicts with
# other nets (same node, li1/met1 side neighbour, via spacing) costs
#   (step + history) * (1 + pf * conflicts);
# after each pass the conflicted nodes gain history and pf grows, until a pass has no
# conflict.  The legality rules are route.tcl's (they say why); terminals, supply straps,
# contact-pad blocks and other nets' pins stay hard.
namespace eval knurl::negotiate {
    variable maxiter 80
    # Conflicted keys of the last pass of a failed negotiation (main.tcl spreads there).
    variable lastbad {}
    # Cap of the present-congestion factor (see route below).
    variable pfmax 20.0
    # Passes left to this cell's attempts (main.tcl: the rules after the reference one share a
    # budget), -1 for no limit.  A negotiation that spends the last one fails as one that ran
    # out of passes.
    variable budget -1
    # Early stop (main.tcl sets it for the rules after the reference one): pairs {pass most};
    # a negotiation whose fewest conflicts by that pass are more than that many gives up there,
    # as one that ran out of passes.  Empty: every negotiation runs its maxiter passes.
    variable early_stop {}

    proc m1 {k} { string match m,* $k }
    proc hard_ok {k net} {
        upvar #0 knurl::route::IMAX IMAX
        upvar #0 knurl::route::BLOCK BLOCK
        variable FIXED
        if {[m1 $k]} {
            lassign [split $k ,] - h i j
            if {$i < 1 || $i > $IMAX || $j < 1 || $j > 6} { return 0 }
            if {[dict exists $FIXED $k] && [dict get $FIXED $k] ne $net} { return 0 }
            foreach di {-1 0 1} {
                set p "p,$h,[expr {$i+$di}],$j"
                if {[dict exists $FIXED $p] && [dict get $FIXED $p] ne $net} { return 0 }
            }
            return 1
        }
        lassign [split $k ,] h i j
        if {$i < 1 || $i > $IMAX || $j < 1 || $j > 7} { return 0 }
        if {$j == 7 && ($i == 1 || $i == $IMAX)} { return 0 }
        if {[dict exists $BLOCK $k]} { foreach b [dict get $BLOCK $k] { if {$b ne $net} { return 0 } } }
        foreach di {-1 0 1} {
            set n "$h,[expr {$i+$di}],$j"
            if {[dict exists $FIXED $n] && [dict get $FIXED $n] ne $net} { return 0 }
        }
        return 1
    }
    # Binary heap of {cost key}.
    proc hpush {hv item} {
        upvar 1 $hv H
        lappend H $item
        set i [expr {[llength $H] - 1}]
        while {$i > 0} {
            set p [expr {($i - 1) / 2}]
            if {[lindex $H $p 0] <= [lindex $H $i 0]} break
            set t [lindex $H $p]; lset H $p [lindex $H $i]; lset H $i $t
            set i $p
        }
    }
    # Per-attempt geometry, computed once per node (route below clears it): the node's
    # neighbours (NB), whether it is met1 (M1), the keys whose other nets it conflicts with
    # (CK), and per net the hard rules (HOK) and a via's legality (VOK).  These depend only
    # on the placement (FIXED, BLOCK, IMAX), never on the present routes; the search below
    # then costs array look-ups instead of proc calls and key splitting per step.
    proc geom {k} {
        variable NB; variable M1; variable CK; variable COL
        set NB($k) [knurl::route::neighbours $k]
        set COL($k) [kcol $k]
        if {[string match m,* $k]} {
            set M1($k) 1
            lassign [split $k ,] - h i j
            set CK($k) [list $k "m,$h,[expr {$i-1}],$j" "m,$h,[expr {$i+1}],$j" \
                "v,$h,[expr {$i-1}],$j" "v,$h,$i,$j" "v,$h,[expr {$i+1}],$j"]
        } else {
            set M1($k) 0
            lassign [split $k ,] h i j
            set CK($k) [list $k "$h,[expr {$i-1}],$j" "$h,[expr {$i+1}],$j"]
        }
    }
    # Via at li1 node LK for NET: -1 when illegal outright (track or a pin), else the keys
    # whose nets it conflicts with: met1 beside it (other nets), vias around it (any net).
    proc via_geom {lk net} {
        variable FIXED
        lassign [split $lk ,] h i j
        if {$j < 1 || $j > 6} { return -1 }
        set mk [list "m,$h,[expr {$i-1}],$j" "m,$h,[expr {$i+1}],$j"]
        set vk {}
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                set p "p,$h,[expr {$i+$di}],[expr {$j+$dj}]"
                if {[dict exists $FIXED $p] && [dict get $FIXED $p] ne $net} { return -1 }
                if {$di == 0 && $dj == 0} continue
                lappend vk "v,$h,[expr {$i+$di}],[expr {$j+$dj}]"
            }
        }
        return [list $mk $vk]
    }

    # Dijkstra on a binary heap of {cost key} (push as hpush, pop inlined).  Cost of a
    # step into node n: (base + history) * (1 + pf * conflicts), where conflicts counts
    # the other nets at n and beside it (CK) and, for a via, other nets' met1 beside it and
    # any via around it (ct.2).
    proc dijkstra {net sources targets pv hist pf} {
        upvar 1 $pv pres
        variable NB; variable M1; variable CK; variable HOK; variable VOK; variable COL
        variable WLO; variable WHI
        set dist [dict create]; set from [dict create]
        set tset [dict create]
        foreach t $targets { dict set tset $t 1 }
        set H {}
        foreach s $sources { dict set dist $s 0; hpush H [list 0 $s] }
        while {[set hn [llength $H]]} {
            # Pop (as hpop).
            lassign [lindex $H 0] d k
            set last [lindex $H end]
            set H [lreplace $H[set H {}] end end]
            incr hn -1
            if {$hn} {
                lset H 0 $last
                set i 0
                set lc [lindex $last 0]
                while 1 {
                    set l [expr {2*$i+1}]; set r [expr {$l+1}]; set m $i; set mc $lc
                    if {$l < $hn && [set x [lindex $H $l 0]] < $mc} { set m $l; set mc $x }
                    if {$r < $hn && [lindex $H $r 0] < $mc} { set m $r }
                    if {$m == $i} break
                    lset H $i [lindex $H $m]; lset H $m $last
                    set i $m
                }
            }
            if {$d > [dict get $dist $k]} continue
            if {[dict exists $tset $k]} {
                set path [list $k]
                while {[dict exists $from $k]} { set k [dict get $from $k]; set path [linsert $path 0 $k] }
                return $path
            }
            if {![info exists NB($k)]} { geom $k }
            # Window of columns this search reads (see unchanged).
            set ci $COL($k)
            if {$ci < $WLO} { set WLO $ci }
            if {$ci > $WHI} { set WHI $ci }
            set km $M1($k)
            foreach n $NB($k) {
                # A step costs at least its base (10, met1 30, via 60) plus the node's
                # history: a node already reached at or below that cannot improve (this
                # skips every settled node before any conflict is counted).
                if {[dict exists $dist $n] && [dict get $dist $n] <= $d + 10} continue
                if {![info exists HOK($net|$n)]} { set HOK($net|$n) [hard_ok $n $net] }
                if {!$HOK($net|$n)} continue
                if {![info exists CK($n)]} { geom $n }
                set step 10
                set nm $M1($n)
                if {$nm != $km} {
                    set lk [expr {$km ? $n : $k}]
                    if {![info exists VOK($net|$lk)]} { set VOK($net|$lk) [via_geom $lk $net] }
                    set vg $VOK($net|$lk)
                    # An illegal via (track, or another net's pin around it).
                    if {$vg eq "-1"} continue
                    if {$km} {
                        lassign [split $lk ,] vh vi vj
                        if {[knurl::route::via_too_close $from $k $vi $vj]} continue
                    }
                    set step 60
                } elseif {$nm} { set step 30 }
                set hc [expr {[dict exists $hist $n] ? [dict get $hist $n] : 0}]
                if {[dict exists $dist $n] && [dict get $dist $n] <= $d + $step + $hc} continue
                set c 0
                foreach q $CK($n) {
                    if {[dict exists $pres $q]} { foreach x [dict get $pres $q] { if {$x ne $net} { incr c } } }
                }
                if {$step == 60} {
                    lassign $vg mk vk
                    foreach q $mk {
                        if {[dict exists $pres $q]} { foreach x [dict get $pres $q] { if {$x ne $net} { incr c } } }
                    }
                    foreach q $vk { if {[dict exists $pres $q]} { incr c [llength [dict get $pres $q]] } }
                }
                set cost [expr {$d + int(($step + $hc) * (1 + $pf * $c))}]
                if {![dict exists $dist $n] || $cost < [dict get $dist $n]} {
                    dict set dist $n $cost; dict set from $n $k
                    # Push (as hpush).
                    set i $hn
                    lappend H [list $cost $n]
                    incr hn
                    while {$i > 0} {
                        set p [expr {($i - 1) / 2}]
                        set pi [lindex $H $p]
                        if {[lindex $pi 0] <= $cost} break
                        lset H $i $pi; lset H $p [list $cost $n]
                        set i $p
                    }
                }
            }
        }
        return ""
    }

    proc add {pv net nodes edges} {
        upvar 1 $pv pres
        foreach k $nodes { dict lappend pres $k $net; touch $k }
        foreach e $edges {
            lassign $e a b
            if {[m1 $a] != [m1 $b]} { set v "v,[expr {[m1 $a] ? $b : $a}]"; dict lappend pres $v $net; touch $v }
        }
    }
    # Change stamps per column (COLT), for unchanged below: every change of the present
    # routes or of the history at a key stamps the key's column.
    proc kcol {k} { lindex [split $k ,] [expr {[string match {[mvp],*} $k] ? 2 : 1}] }
    proc touch {k} {
        variable COLT; variable MODC; variable KCOL
        if {![info exists KCOL($k)]} { set KCOL($k) [kcol $k] }
        set COLT($KCOL($k)) [incr MODC]
    }
    # A net's search reads only keys within two columns of the nodes it expanded (the
    # neighbours, their conflict keys and via keys are at most two columns away).  When no
    # key in that window changed since the net was last routed, and the congestion factor
    # is the same, rerouting it would read the same values and return the same route: it
    # is kept as it is (the result is the same, without the search).
    proc unchanged {net pf} {
        variable WIN; variable COLT
        if {![info exists WIN($net)]} { return 0 }
        lassign $WIN($net) lo hi st p
        if {$p != $pf} { return 0 }
        for {set c [expr {$lo - 2}]} {$c <= $hi + 2} {incr c} {
            if {[info exists COLT($c)] && $COLT($c) > $st} { return 0 }
        }
        return 1
    }
    proc remove {pv net nodes edges} {
        upvar 1 $pv pres
        set keys $nodes
        foreach e $edges {
            lassign $e a b
            if {[m1 $a] != [m1 $b]} { lappend keys "v,[expr {[m1 $a] ? $b : $a}]" }
        }
        foreach k $keys {
            if {![dict exists $pres $k]} continue
            set l [dict get $pres $k]
            set i [lsearch -exact $l $net]
            if {$i >= 0} { set l [lreplace $l $i $i]; touch $k }
            if {[llength $l]} { dict set pres $k $l } else { dict unset pres $k }
        }
    }

    proc route_net {net tlist pv hist pf} {
        upvar 1 $pv pres
        set tree [list [lindex $tlist 0]]
        set edges {}
        set todo [lrange $tlist 1 end]
        while {[llength $todo]} {
            set path [dijkstra $net $tree $todo pres $hist $pf]
            if {$path eq ""} { return [list fail [list [lindex $tlist 0] [lindex $todo 0]]] }
            set tgt [lindex $path end]
            set todo [lsearch -all -inline -not -exact $todo $tgt]
            graft pres $net tree edges $path
        }
        return [list $tree $edges]
    }
    # Join PATH to a net's TREE and EDGES (the caller's variables); the new nodes and edges
    # enter pres at once: the net's own wires count from now on (its later vias must keep
    # ct.2 to these).
    proc graft {pv net tv ev path} {
        upvar 1 $pv pres $tv tree $ev edges
        set prev ""; set newn {}; set newe {}
        foreach k $path {
            if {$k ni $tree} { lappend tree $k; lappend newn $k }
            if {$prev ne ""} { lappend edges [list $prev $k]; lappend newe [list $prev $k] }
            set prev $k
        }
        add pres $net $newn $newe
    }

    # All conflicted keys of the present state.
    proc conflicted {pv} {
        upvar 1 $pv pres
        set bad {}
        dict for {k nets} $pres {
            if {[string match v,* $k]} {
                lassign [split $k ,] - h i j
                foreach di {-1 0 1} {
                    foreach dj {-1 0 1} {
                        if {$di == 0 && $dj == 0} continue
                        if {[dict exists $pres "v,$h,[expr {$i+$di}],[expr {$j+$dj}]"]} { lappend bad $k }
                    }
                }
                foreach n $nets { foreach di {-1 1} { if {[knurl::route::others pres "m,$h,[expr {$i+$di}],$j" $n]} { lappend bad $k } } }
                continue
            }
            if {[llength [lsort -unique $nets]] > 1} { lappend bad $k; continue }
            set n [lindex $nets 0]
            if {[m1 $k]} {
                lassign [split $k ,] - h i j
                set r "m,$h,[expr {$i+1}],$j"
            } else {
                lassign [split $k ,] h i j
                set r "$h,[expr {$i+1}],$j"
            }
            if {[knurl::route::others pres $r $n]} { lappend bad $k $r }
        }
        return [lsort -unique $bad]
    }

    # Pin reach: a port net whose pin found no free crossing after a conflict-free pass
    # gets one more target in the following passes: the nearest node where a pin could
    # go (odd column, tracks 2..5, no other net's met1 beside it or via around it, as
    # route.tcl's pin_ok), so the negotiation prices the way there like any other wire.
    proc pin_free {pv h i j net} {
        upvar 1 $pv pres
        foreach di {-1 0 1} {
            set m "m,$h,[expr {$i + $di}],$j"
            if {[dict exists $pres $m]} { foreach x [dict get $pres $m] { if {$x ne $net} { return 0 } } }
            foreach dj {-1 0 1} {
                set v "v,$h,[expr {$i + $di}],[expr {$j + $dj}]"
                if {[dict exists $pres $v]} { foreach x [dict get $pres $v] { if {$x ne $net} { return 0 } } }
            }
        }
        return 1
    }
    proc reach_pin {net r pv hist pf} {
        upvar 1 $pv pres
        lassign $r tree edges
        set cands {}
        foreach h {0 1} {
            for {set i 1} {$i <= $knurl::route::IMAX} {incr i 2} {
                foreach j {2 3 4 5} {
                    set k "$h,$i,$j"
                    if {[hard_ok $k $net] && [pin_free pres $h $i $j $net]} { lappend cands $k }
                }
            }
        }
        foreach k $tree { if {$k in $cands} { return $r } }
        set path [dijkstra $net $tree $cands pres $hist $pf]
        if {$path eq ""} { return fail }
        graft pres $net tree edges $path
        return [list $tree $edges]
    }

    proc route {terms fixed blocks imax termnames pinnets} {
        variable maxiter
        variable pfmax
        variable lastbad {}
        variable FIXED $fixed
        foreach a {NB M1 CK HOK VOK COL COLT KCOL WIN} { variable $a; array unset $a; array set $a {} }
        variable MODC 0
        variable WLO; variable WHI
        set knurl::route::IMAX $imax
        set knurl::route::BLOCK $blocks
        knurl::route::clear_cache
        set order [lsort -command [list knurl::route::bysize $terms] [dict keys $terms]]
        set pres [dict create]
        dict for {k n} $fixed { if {![string match p,* $k]} { dict lappend pres $k $n } }
        set routes [dict create]
        set hist [dict create]
        set pf 0.5
        if {[info exists ::env(KNURL_DEBUG)]} { puts stderr "negotiate: fixed-only conflicts: [conflicted pres]" }
        # Port nets given a pin target (reach_pin), the first pin failure {lastbad message}
        # and the last pass allowed once pins are chased.
        set pinreach {}; set firstfail ""; set last $maxiter
        set bad {}; set ran 0
        for {set it 1} {$it <= $last} {incr it} {
            variable budget
            if {$budget == 0} break
            if {$budget > 0} { incr budget -1 }
            foreach net $order {
                if {$net ni $pinreach && [unchanged $net $pf]} continue
                if {[dict exists $routes $net]} { remove pres $net {*}[dict get $routes $net] }
                # The first terminal enters pres with the net (route_net adds the rest).
                set t0 [lindex [dict get $terms $net] 0]
                add pres $net [list $t0] {}
                set WLO 1000000; set WHI -1000000
                set r [route_net $net [dict get $terms $net] pres $hist $pf]
                if {[lindex $r 0] eq "fail"} {
                    lassign [lindex $r 1] a b
                    # No conflicts to spread around: the two terminals that cannot be
                    # joined are where main.tcl spreads.
                    variable lastbad [list $a $b]
                    error "net $net: no route between [dict get $termnames $a] and [dict get $termnames $b] (blocked by terminals)"
                }
                if {$net in $pinreach} {
                    set r [reach_pin $net $r pres $hist $pf]
                    if {$r eq "fail"} { variable lastbad [lindex $firstfail 0]; error [lindex $firstfail 1] }
                }
                dict set routes $net $r
                variable MODC
                set WIN($net) [list $WLO $WHI $MODC $pf]
            }
            set bad [conflicted pres]
            set ran $it
            if {$it == 1 || [llength $bad] < $fewest} { set fewest [llength $bad] }
            variable early_stop
            if {[dict exists $early_stop $it] && $fewest > [dict get $early_stop $it]} break
            if {[info exists ::env(KNURL_DEBUG)]} { puts stderr "negotiate pass $it: [llength $bad] conflicts [lrange $bad 0 5], pf $pf, [::tcl::clock::milliseconds]" }
            if {![llength $bad]} {
                if {[catch {finish $routes $fixed $pinnets} res]} {
                    variable pinfail
                    if {$firstfail eq ""} {
                        set firstfail [list [dict get $terms $pinfail] $res]
                        # At most 25 more passes to bring the pins in.
                        set last [expr {min($maxiter, $it + 25)}]
                    }
                    # Route the net to a free pin crossing in the next passes (once per net).
                    if {$pinfail ni $pinreach && $it < $last} {
                        lappend pinreach $pinfail
                        if {[info exists ::env(KNURL_DEBUG)]} { puts stderr "negotiate: $res: $pinfail reaches for a pin" }
                        continue
                    }
                    # A pin with no free crossing: main.tcl spreads around the terminals of
                    # the first net that failed.
                    variable lastbad [lindex $firstfail 0]
                    error [lindex $firstfail 1]
                }
                return $res
            }
            # History on the routing nodes themselves (a via conflict charges the li1 and
            # met1 nodes under it, which is where the router pays).
            foreach k $bad {
                if {[string match v,* $k]} {
                    set l [string range $k 2 end]
                    dict incr hist $l 5; dict incr hist "m,$l" 5; touch $l
                } else { dict incr hist $k 5; touch $k }
            }
            # The present-congestion factor grows, but is capped: unbounded (it reached 1e8
            # after 80 passes) it makes every net minimise conflicts strictly first, so a
            # few nets settle in a deadlock that history cannot price away (fa_dpl_1 stayed
            # at 2-6 conflicts for 60 passes); capped, history keeps weighing in.
            set pf [expr {min($pfmax, $pf * 1.3)}]
        }
        # Pins chased without success: the attempt fails as at the first pin failure.
        if {$firstfail ne ""} { variable lastbad [lindex $firstfail 0]; error [lindex $firstfail 1] }
        variable lastbad $bad
        if {[info exists ::env(KNURL_DEBUG)]} { dump $pres $bad }
        set nets {}
        foreach k [lrange $bad 0 3] { if {[dict exists $pres $k]} { lappend nets {*}[dict get $pres $k] } }
        error "nets [join [lsort -unique $nets] {, }]: no conflict-free route after $ran negotiation passes (around [lrange $bad 0 3])"
    }

    # Debug map (KNURL_DEBUG=1) of the last pass: net letters as in route.tcl's map,
    # '*' where a node holds two nets or is listed as conflicted.
    proc dump {pres bad} {
        upvar #0 knurl::route::IMAX IMAX
        set nets {}
        dict for {k ns} $pres { lappend nets {*}$ns }
        set nets [lsort -unique $nets]
        set sym "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"
        set legend {}
        foreach n $nets { lappend legend "[string index $sym [lsearch $nets $n]]=$n" }
        set conf {}
        foreach k $bad { if {[dict exists $pres $k]} { lappend conf "$k:[join [lsort -unique [dict get $pres $k]] /]" } }
        puts stderr "negotiate legend: $legend\nconflicts: $conf"
        foreach h {1 0} {
            foreach j [expr {$h ? {1 2 3 4 5 6 7} : {7 6 5 4 3 2 1}}] {
                set a ""; set b ""
                for {set i 1} {$i <= $IMAX} {incr i} {
                    foreach lay {"" m,} {
                        set k "$lay$h,$i,$j"
                        if {[dict exists $pres $k]} {
                            set ns [lsort -unique [dict get $pres $k]]
                            set c [expr {[llength $ns] > 1 || $k in $bad ? "*" : [string index $sym [lsearch $nets $ns]]}]
                        } else { set c "." }
                        if {$lay eq ""} { append a $c } else { append b $c }
                    }
                }
                puts stderr "h$h j$j  $a   $b"
            }
        }
    }
    # Pins on the legal result, with route.tcl's hard rules.
    # A pin placed first can take the last free crossing of a later one: a net whose pin
    # fails moves to the front of the pin order and all pins are placed again (once per net).
    proc finish {routes fixed pinnets} {
        set owner0 $fixed
        dict for {net r} $routes {
            foreach k [lindex $r 0] { dict set owner0 $k $net }
            foreach e [lindex $r 1] {
                lassign $e a b
                if {[m1 $a] != [m1 $b]} { dict set owner0 "v,[expr {[m1 $a] ? $b : $a}]" $net }
            }
        }
        set order [lsearch -all -inline -regexp $pinnets .]
        set tried {}
        while 1 {
            set owner $owner0
            set res $routes
            set failed ""
            foreach net $order {
                if {![dict exists $routes $net]} continue
                if {[catch {knurl::route::pin_node $net [dict get $routes $net] owner} pr]} { set failed $net; set err $pr; break }
                lassign $pr pn r
                dict set owner "p,$pn" $net
                dict set res $net [list {*}$r $pn]
            }
            # A later pin's met1 may have closed an earlier pin's last way out.
            if {$failed eq "" && [set failed [knurl::route::no_way_out owner $res $order]] ne ""} {
                set err "net $failed: its pin has no way out on met1"
            }
            if {$failed eq ""} { return $res }
            if {$failed in $tried} { variable pinfail $failed; error $err }
            lappend tried $failed
            set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
        }
    }
}
