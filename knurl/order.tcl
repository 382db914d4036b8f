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
        set ns {}; set ci 0
        foreach ch $nd { foreach e $ch { lappend ns [concat $e $ci] }; incr ci }
        set ps {}; set ci 0
        foreach ch $pd { foreach e $ch { lappend ps [concat $e $ci] }; incr ci }
        set a [llength $ns]; set b [llength $ps]
        set gn {}; foreach e $ns { lappend gn [dict get [lindex $ndevs [lindex $e 0]] g] }
        set gp {}; foreach e $ps { lappend gp [dict get [lindex $pdevs [lindex $e 0]] g] }
        # LCS table L(i,j) over suffixes.
        array set L {}
        for {set i $a} {$i >= 0} {incr i -1} {
            for {set j $b} {$j >= 0} {incr j -1} {
                if {$i == $a || $j == $b} { set L($i,$j) 0 } elseif {[lindex $gn $i] eq [lindex $gp $j]} {
                    set L($i,$j) [expr {$L([expr {$i+1}],[expr {$j+1}]) + 1}]
                } else {
                    set L($i,$j) [expr {max($L([expr {$i+1}],$j), $L($i,[expr {$j+1}]))}]
                }
            }
        }
        set cols {}; set i 0; set j 0
        set lastn ""; set lastp ""
        while {$i < $a || $j < $b} {
            set nbrk [expr {$i < $a && $lastn ne "" && [lindex $ns $i 3] != $lastn}]
            set pbrk [expr {$j < $b && $lastp ne "" && [lindex $ps $j 3] != $lastp}]
            if {$fill && $nbrk && !$pbrk && $j < $b && $L($i,[expr {$j+1}]) == $L($i,$j)} {
                lappend cols [list n {} p [lindex $ps $j]]; set lastp [lindex $ps $j 3]; incr j
            } elseif {$fill && $pbrk && !$nbrk && $i < $a && $L([expr {$i+1}],$j) == $L($i,$j)} {
                lappend cols [list n [lindex $ns $i] p {}]; set lastn [lindex $ns $i 3]; incr i
            } elseif {$i < $a && $j < $b && [lindex $gn $i] eq [lindex $gp $j]} {
                lappend cols [list n [lindex $ns $i] p [lindex $ps $j]]
                set lastn [lindex $ns $i 3]; set lastp [lindex $ps $j 3]; incr i; incr j
            } elseif {$j >= $b || ($i < $a && $L([expr {$i+1}],$j) >= $L($i,[expr {$j+1}]))} {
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
                foreach fill {0 1} { lappend out [align $ndevs $nd $pdevs $pd $fill] }
            }
        }
        dict set colcache $key $out
        return $out
    }
    proc best {ndevs pdevs netinfo {keep 6}} {
        set all {}
        set seen [dict create]
        foreach cols [column_orders $ndevs $pdevs] {
            set pl [knurl::place::columns $cols $ndevs $pdevs $netinfo]
            set sig [list [dict get $pl gates] [dict get $pl sd]]
            if {[dict exists $seen $sig]} continue
            dict set seen $sig 1
            lappend all [list [dict get $pl width] [dict get $pl span] [llength $all] $pl]
        }
        set all [lsort -integer -index 2 $all]
        set all [lsort -integer -index 1 $all]
        set all [lsort -integer -index 0 $all]
        set out {}
        foreach a [lrange $all 0 [expr {$keep - 1}]] { lappend out [lindex $a 3] }
        return $out
    }
    proc bychains {a b} { expr {[llength $a] - [llength $b]} }
}
