# Stage 3: diffusion ordering.  Each row (N or P devices of one half) is a multigraph:
# nets are vertices, devices are edges (source-drain).  A chain of devices sharing
# diffusion is a trail in that graph (an Euler path when the row needs no break).  We
# enumerate trail decompositions of each row (bounded, deterministic), pair an N and a P
# decomposition, align their gate sequences (longest common subsequence: a column holds an
# N and a P gate only when both gates are the same net, so one poly serves both), place the
# result and keep the narrowest, then the one with the shortest total net span.
# Non-complementary rows (transmission gates, unequal P/N counts) simply leave columns
# with one gate.
namespace eval knurl::order {
    variable cap 300

    # devs: list of leg dicts of one type.  Returns a list of decompositions; each is a
    # list of chains; each chain a list of elements {leg-index leftnet rightnet}.
    proc decompositions {devs} {
        variable cap
        variable res {}
        variable D $devs
        if {![llength $devs]} { return [list {}] }
        set used [lrepeat [llength $devs] 0]
        dfs $used {} {} ""
        return $res
    }
    proc dfs {used chains cur end} {
        variable res; variable cap; variable D
        if {[llength $res] >= $cap} return
        set n [llength $D]
        if {$end ne ""} {
            set ext 0
            for {set i 0} {$i < $n} {incr i} {
                if {[lindex $used $i]} continue
                set dv [lindex $D $i]
                foreach {a b} [list [dict get $dv s] [dict get $dv d] [dict get $dv d] [dict get $dv s]] {
                    if {$a ne $end} continue
                    set ext 1
                    dfs [lreplace $used $i $i 1] $chains [concat $cur [list [list $i $a $b]]] $b
                    if {$a eq $b} break
                }
            }
            if {$ext} return
            lappend chains $cur
        }
        if {[lsearch $used 0] < 0} { lappend res $chains; return }
        # Start a new chain: any unused device, either orientation.
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $used $i]} continue
            set dv [lindex $D $i]
            set s [dict get $dv s]; set d [dict get $dv d]
            foreach {a b} [list $s $d $d $s] {
                dfs [lreplace $used $i $i 1] $chains [list [list $i $a $b]] $b
                if {$a eq $b} break
            }
        }
    }

    # Align two decompositions into columns: {n ELEM p ELEM} with ELEM {idx left right chain}
    # or {} ; gate nets must match where both are present.
    # fill = 1: where one row starts a new chain (a diffusion break, 5 columns), emit the
    # other row's unmatched gates first when that keeps the LCS length, so they fill the
    # break instead of widening the row elsewhere.
    proc align {ndevs nd pdevs pd {fill 0}} {
        lindex [align2 $ndevs $nd $pdevs $pd [list $fill]] 0
    }
    # align for several fill values at once: the LCS table is shared.
    proc align2 {ndevs nd pdevs pd fills} {
        set ns {}; set ci 0
        foreach ch $nd { foreach e $ch { lappend ns [concat $e $ci] }; incr ci }
        set ps {}; set ci 0
        foreach ch $pd { foreach e $ch { lappend ps [concat $e $ci] }; incr ci }
        set a [llength $ns]; set b [llength $ps]
        set gn {}; foreach e $ns { lappend gn [dict get [lindex $ndevs [lindex $e 0]] g] }
        set gp {}; foreach e $ps { lappend gp [dict get [lindex $pdevs [lindex $e 0]] g] }
        # LCS table L(i,j) over suffixes, one list per row i (row a and column b are 0).
        set below [lrepeat [expr {$b + 1}] 0]
        set rows [list $below]
        for {set i [expr {$a - 1}]} {$i >= 0} {incr i -1} {
            set g [lindex $gn $i]
            set row [lrepeat [expr {$b + 1}] 0]
            set right 0
            for {set j [expr {$b - 1}]} {$j >= 0} {incr j -1} {
                if {$g eq [lindex $gp $j]} {
                    set right [expr {[lindex $below [expr {$j + 1}]] + 1}]
                } else {
                    set x [lindex $below $j]
                    if {$x > $right} { set right $x }
                }
                lset row $j $right
            }
            lappend rows $row
            set below $row
        }
        # rows holds row a first: L(i,j) is [lindex $rows [expr {$a - $i}] $j].
        set out {}
        foreach fill $fills {
            lappend out [walk $ns $ps $gn $gp $rows $a $b $fill]
        }
        return $out
    }
    proc walk {ns ps gn gp rows a b fill} {
        set cols {}; set i 0; set j 0
        set lastn ""; set lastp ""
        while {$i < $a || $j < $b} {
            # Row of L for the current i (rows run from i = a down to 0).
            set ai [expr {$a - $i}]
            set nbrk [expr {$i < $a && $lastn ne "" && [lindex $ns $i 3] != $lastn}]
            set pbrk [expr {$j < $b && $lastp ne "" && [lindex $ps $j 3] != $lastp}]
            if {$fill && $nbrk && !$pbrk && $j < $b && [lindex $rows $ai [expr {$j+1}]] == [lindex $rows $ai $j]} {
                lappend cols [list n {} p [lindex $ps $j]]; set lastp [lindex $ps $j 3]; incr j
            } elseif {$fill && $pbrk && !$nbrk && $i < $a && [lindex $rows [expr {$ai-1}] $j] == [lindex $rows $ai $j]} {
                lappend cols [list n [lindex $ns $i] p {}]; set lastn [lindex $ns $i 3]; incr i
            } elseif {$i < $a && $j < $b && [lindex $gn $i] eq [lindex $gp $j]} {
                lappend cols [list n [lindex $ns $i] p [lindex $ps $j]]
                set lastn [lindex $ns $i 3]; set lastp [lindex $ps $j 3]; incr i; incr j
            } elseif {$j >= $b || ($i < $a && [lindex $rows [expr {$ai-1}] $j] >= [lindex $rows $ai [expr {$j+1}]])} {
                lappend cols [list n [lindex $ns $i] p {}]; set lastn [lindex $ns $i 3]; incr i
            } else {
                lappend cols [list n {} p [lindex $ps $j]]; set lastp [lindex $ps $j 3]; incr j
            }
        }
        return $cols
    }

    # Column orders for one half, best first (narrowest, then shortest total net span):
    # the router tries them in turn.  Returns up to $keep distinct placements.
    # The column sequences do not depend on the gate pitch: main.tcl retries the same half
    # at pitch 2, 3 and 4, so they are computed once per half and kept here.
    variable colcache [dict create]
    proc column_orders {ndevs pdevs} {
        variable colcache
        set key [list $ndevs $pdevs]
        if {[dict exists $colcache $key]} { return [dict get $colcache $key] }
        set nds [decompositions $ndevs]
        set pds [decompositions $pdevs]
        # Fewest chains first (fewest diffusion breaks), bounded for speed.
        set nds [lrange [lsort -command bychains $nds] 0 59]
        set pds [lrange [lsort -command bychains $pds] 0 59]
        set out {}
        foreach nd $nds {
            foreach pd $pds {
                lappend out {*}[align2 $ndevs $nd $pdevs $pd {0 1}]
            }
        }
        dict set colcache $key $out
        return $out
    }
    proc best {ndevs pdevs netinfo {keep 6}} {
        set all {}
        set seen [dict create]
        set seencols [dict create]
        # The keep narrowest widths so far.
        set wk {}
        foreach cols [column_orders $ndevs $pdevs] {
            # The same column sequence gives the same placement: seen already.
            if {[dict exists $seencols $cols]} continue
            dict set seencols $cols 1
            # An order wider than the keep-th narrowest distinct placement so far cannot
            # be among the best: its placement stops as soon as it is known to be wider.
            set wmax [expr {[llength $wk] < $keep ? "" : [lindex $wk end]}]
            set pl [knurl::place::columns $cols $ndevs $pdevs $netinfo $wmax]
            if {$pl eq ""} continue
            set sig [list [dict get $pl gates] [dict get $pl sd]]
            if {[dict exists $seen $sig]} continue
            dict set seen $sig 1
            lappend all [list [dict get $pl width] [dict get $pl span] [llength $all] $pl]
            set wk [lrange [lsort -integer [concat $wk [dict get $pl width]]] 0 [expr {$keep - 1}]]
        }
        if {[info exists ::env(KNURL_DEBUG)]} { puts stderr "order: [llength [column_orders $ndevs $pdevs]] orders, [dict size $seencols] distinct, [llength $all] placements, widths [lsort -integer -unique [lmap a $all {lindex $a 0}]]" }
        set all [lsort -integer -index 2 $all]
        set all [lsort -integer -index 1 $all]
        set all [lsort -integer -index 0 $all]
        set out {}
        foreach a [lrange $all 0 [expr {$keep - 1}]] { lappend out [lindex $a 3] }
        return $out
    }
    proc bychains {a b} { expr {[llength $a] - [llength $b]} }
}
