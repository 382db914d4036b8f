# Stage 3a: partition the legs between the lower and upper half of the double-height
# template.  Legs joined by a shared source/drain net (other than the supplies) belong
# together (they are the diffusion chains of one sub-circuit), so the unit of partition
# is such a cluster.  Each assignment is scored by the wider half (estimated gate columns:
# max of N and P legs) and then by the number of nets that must cross the middle rail;
# all assignments are tried when there are at most 14 clusters, otherwise clusters are
# placed greedily, largest first, on the side that scores best.
namespace eval knurl::partition {
    proc clusters {legs} {
        set n [llength $legs]
        for {set i 0} {$i < $n} {incr i} { set par($i) $i }
        set bynet [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set dv [lindex $legs $i]
            foreach t {s d} {
                set net [dict get $dv $t]
                if {$net in {VPWR VGND}} continue
                dict lappend bynet $net $i
            }
        }
        dict for {net is} $bynet {
            set r0 [find par [lindex $is 0]]
            foreach i [lrange $is 1 end] {
                set r [find par $i]
                if {$r ne $r0} { set par($r) $r0 }
            }
        }
        set cl [dict create]
        for {set i 0} {$i < $n} {incr i} { dict lappend cl [find par $i] $i }
        return [dict values $cl]
    }
    proc find {pv i} {
        upvar 1 $pv par
        while {$par($i) != $i} { set i $par($i) }
        return $i
    }
    # Score of an assignment (list of 0/1 per cluster).
    proc score {legs cls asg} {
        set cnt [dict create 0n 0 0p 0 1n 0 1p 0]
        set side [dict create]
        foreach c $cls a $asg {
            foreach i $c {
                set dv [lindex $legs $i]
                dict incr cnt $a[dict get $dv type]
                foreach t {s d g} {
                    set net [dict get $dv $t]
                    if {$net in {VPWR VGND}} continue
                    dict set side $net,$a 1
                }
            }
        }
        # Column estimate: a half needs about max(N, P) gate columns; the sum term lets
        # single-leg moves make progress where max() alone is flat.
        set w0 [expr {2 * max([dict get $cnt 0n], [dict get $cnt 0p]) + [dict get $cnt 0n] + [dict get $cnt 0p]}]
        set w1 [expr {2 * max([dict get $cnt 1n], [dict get $cnt 1p]) + [dict get $cnt 1n] + [dict get $cnt 1p]}]
        set w [expr {max($w0, $w1)}]
        set cut 0
        foreach k [dict keys $side *,0] {
            set net [string range $k 0 end-2]
            if {[dict exists $side $net,1]} { incr cut }
        }
        return [expr {$w * 2 + 4 * $cut}]
    }
    proc split {legs ni} {
        set cls [clusters $legs]
        set k [llength $cls]
        # Small cells stay in one half when that is no wider than a split would be.
        if {$k == 1} { return [list $legs {}] }
        if {$k <= 14} {
            set best ""; set bs 1e9
            # Cluster 0 fixed in the lower half (mirror symmetry).
            for {set m 0} {$m < (1 << ($k - 1))} {incr m} {
                set asg 0
                for {set b 0} {$b < $k - 1} {incr b} { lappend asg [expr {($m >> $b) & 1}] }
                set s [score $legs $cls $asg]
                if {$s < $bs} { set bs $s; set best $asg }
            }
        } else {
            set order [lsort -command [list bysize] $cls]
            set cls $order
            set best {}
            foreach c $cls {
                set s0 [score $legs [lrange $cls 0 [llength $best]] [concat $best 0]]
                set s1 [score $legs [lrange $cls 0 [llength $best]] [concat $best 1]]
                lappend best [expr {$s1 < $s0 ? 1 : 0}]
            }
        }
        # Refine leg by leg (Fiduccia-Mattheyses style, deterministic): move the single
        # leg that lowers the score most, until no move helps.  Clusters too big for
        # one half (pass-transistor logic joins everything by diffusion) get split here.
        # Three starts: the cluster assignment, everything low, and a half-half split in
        # netlist order; the best result wins.
        set n [llength $legs]
        set single {}
        for {set i 0} {$i < $n} {incr i} { lappend single [list $i] }
        set s0 [lrepeat $n 0]
        foreach c $cls a $best { foreach i $c { lset s0 $i $a } }
        set s2 {}
        for {set i 0} {$i < $n} {incr i} { lappend s2 [expr {$i >= $n / 2}] }
        set side ""; set bsc 1e9
        foreach start [list $s0 [lrepeat $n 0] $s2 [bygate $legs]] {
            set r [refine $legs $single $start]
            set sc [score $legs $single $r]
            if {$sc < $bsc} { set bsc $sc; set side $r }
        }
        set h0 {}; set h1 {}
        for {set i 0} {$i < [llength $legs]} {incr i} {
            if {[lindex $side $i]} { lappend h1 [lindex $legs $i] } else { lappend h0 [lindex $legs $i] }
        }
        if {![llength $h0]} { return [list $h1 {}] }
        return [list $h0 $h1]
    }
    # A fourth start: legs grouped by gate net (an inverter's N and P, the pass gates
    # driven by one signal), every split of the groups tried.  Single-leg moves cannot
    # leave the half-half start when pass-transistor logic joins everything by diffusion
    # (moving one leg first adds a crossing net); whole groups can, and keep the nets
    # driven from one place in one half.  Scored with bit masks (one bit per net), so
    # 2^(groups-1) assignments stay cheap; more than 14 groups: skipped (all zeros).
    proc bygate {legs} {
        set gnets [lsort -unique [lmap dv $legs {dict get $dv g}]]
        set k [llength $gnets]
        set n [llength $legs]
        if {$k < 2 || $k > 14} { return [lrepeat $n 0] }
        set bit [dict create]
        foreach dv $legs {
            foreach t {s d g} {
                set net [dict get $dv $t]
                if {$net in {VPWR VGND} || [dict exists $bit $net]} continue
                dict set bit $net [expr {1 << [dict size $bit]}]
            }
        }
        # Per group: N and P leg counts, mask of the nets it touches.
        foreach g $gnets { set cn($g) 0; set cp($g) 0; set mk($g) 0 }
        foreach dv $legs {
            set g [dict get $dv g]
            if {[dict get $dv type] eq "n"} { incr cn($g) } else { incr cp($g) }
            foreach t {s d g} {
                set net [dict get $dv $t]
                if {[dict exists $bit $net]} { set mk($g) [expr {$mk($g) | [dict get $bit $net]}] }
            }
        }
        set best 0; set bs 1e9
        for {set m 0} {$m < (1 << ($k - 1))} {incr m} {
            set n0 0; set p0 0; set n1 0; set p1 0; set m0 0; set m1 0
            for {set b 0} {$b < $k} {incr b} {
                set g [lindex $gnets $b]
                if {($m >> $b) & 1} {
                    incr n1 $cn($g); incr p1 $cp($g); set m1 [expr {$m1 | $mk($g)}]
                } else {
                    incr n0 $cn($g); incr p0 $cp($g); set m0 [expr {$m0 | $mk($g)}]
                }
            }
            # The same estimate as score: wider half, then crossing nets.
            set w [expr {max(2 * max($n0, $p0) + $n0 + $p0, 2 * max($n1, $p1) + $n1 + $p1)}]
            set cut 0
            for {set x [expr {$m0 & $m1}]} {$x} {set x [expr {$x & ($x - 1)}]} { incr cut }
            set s [expr {$w * 2 + 4 * $cut}]
            if {$s < $bs} { set bs $s; set best $m }
        }
        set side {}
        foreach dv $legs { lappend side [expr {($best >> [lsearch -exact $gnets [dict get $dv g]]) & 1}] }
        return $side
    }
    proc refine {legs single side} {
        set cur [score $legs $single $side]
        for {set pass 0} {$pass < 4 * [llength $legs]} {incr pass} {
            set bi -1; set bsc $cur
            for {set i 0} {$i < [llength $legs]} {incr i} {
                set t $side
                lset t $i [expr {1 - [lindex $side $i]}]
                set sc [score $legs $single $t]
                if {$sc < $bsc} { set bsc $sc; set bi $i }
            }
            if {$bi < 0} break
            lset side $bi [expr {1 - [lindex $side $bi]}]
            set cur $bsc
        }
        return $side
    }
    # Partitions worth placing: the scored best, everything in one half (small cells), and the refined
    # half-half split (the score only estimates width; main.tcl places each and keeps the
    # narrowest that routes).
    proc options {legs ni} {
        set opts [list [split $legs $ni]]
        # Everything in one half: only for small cells.  A large cell in one half is about
        # twice as wide as split (fa_dpl_1: 34 sites against 17), so it is never the
        # narrowest option, and ordering its 32 legs cost 23 s per pitch.
        if {[llength $legs] <= 12} { lappend opts [list $legs {}] }
        # Small cells: every split by gate nets (all legs of a gate net on one side, so
        # N/P pairs stay together), for up to 5 gate nets.
        set gates [lsort -unique [lmap dv $legs {dict get $dv g}]]
        set k [llength $gates]
        if {[llength $legs] <= 12 && $k >= 2 && $k <= 5} {
            for {set m 1} {$m < (1 << ($k - 1))} {incr m} {
                set up {}
                for {set b 0} {$b < $k - 1} {incr b} { if {($m >> $b) & 1} { lappend up [lindex $gates $b] } }
                set h0 {}; set h1 {}
                foreach dv $legs { if {[dict get $dv g] in $up} { lappend h1 $dv } else { lappend h0 $dv } }
                lappend opts [list $h0 $h1]
            }
        }
        set out {}
        foreach o $opts { if {$o ni $out} { lappend out $o } }
        return $out
    }
    proc bysize {a b} { expr {[llength $b] - [llength $a]} }
}
