# Stage 5: routing on li1 over the template's track grid.
# Nodes are track crossings {h i j}: half h, column i (x = 0.23 i), track j (1..7 counted
# from that half's outer rail; j = 7 sits beside the middle VPWR rail, where the two halves
# meet: li1 passes under the met1 rail).  Columns are 0.23 apart but li1 needs 0.34 pitch,
# so a node may be used by net A only if its left and right neighbours are free or A's.
# Vertical neighbours (0.34 apart) never conflict.  The router is a Lee/Dijkstra maze
# router growing each net's tree terminal by terminal, with rip-up and reroute: a net that
# fails goes to the front of the order, its blockers gain history cost, all are rerouted.
# met1 is a second layer on the same columns and tracks ("m,h,i,j"), costlier than li1 so
# it is used only where li1 cannot pass (typically over the row of gate pads); an mcon
# (via) joins li1 and met1 at any track 1..6; its met1 pad is 0.29 wide and 0.23 tall
# (m1.5's 0.06 on the left/right sides) so it clears the rails and the tracks above and
# below.  met1 nodes block their left/right neighbours (0.23 < 0.28 pitch); two mcons may
# not be neighbours in any of the eight directions (ct.2), whatever their nets.
namespace eval knurl::route {
    variable maxiter 12
    # Last usable column and the contact-pad blocks of the current attempt (set by route
    # and by negotiate.tcl, which may run first).
    variable IMAX 0
    variable BLOCK {}

    proc key {h i j} { return "$h,$i,$j" }

    # terms: dict net -> list of terminal nodes (each a key) ; fixed: dict key -> net
    # (pre-owned nodes: terminals and supply straps).  imax: last usable column.
    # Returns dict net -> {nodes edges}; errors name the net and the terminals.
    proc route {terms fixed blocks imax termnames pinnets} {
        variable maxiter
        variable IMAX $imax
        variable BLOCK $blocks
        clear_cache
        set order [lsort -command [list bysize $terms] [dict keys $terms]]
        set hist [dict create]
        for {set it 1} {$it <= $maxiter} {incr it} {
            set owner $fixed
            set res [dict create]
            set failed {}
            foreach net $order {
                set r [route_net $net [dict get $terms $net] owner $hist]
                if {[lindex $r 0] eq "fail"} {
                    lappend failed [list $net [lindex $r 1]]
                    # History: make the nodes around the failed terminals costlier for others.
                    foreach k [dict get $terms $net] { dict incr hist $k 4 }
                    continue
                }
                # A port gets its pin as soon as its net is routed, so that later nets'
                # met1 keeps clear of it.
                if {$net in $pinnets} {
                    if {[catch {pin_node $net $r owner} pr]} {
                        lappend failed [list $net [list [lindex [dict get $terms $net] 0] pin]]
                        continue
                    }
                    lassign $pr pn r
                    dict set owner "p,$pn" $net
                    dict set res $net [list {*}$r $pn]
                    continue
                }
                dict set res $net $r
            }
            # A later net's met1 may have closed an earlier pin's last way out.
            if {![llength $failed] && [set net [no_way_out owner $res $pinnets]] ne ""} {
                lappend failed [list $net [list [lindex [dict get $terms $net] 0] pin]]
            }
            if {![llength $failed]} { return $res }
            set fn [lindex $failed 0 0]
            set order [concat [list $fn] [lsearch -all -inline -not -exact $order $fn]]
        }
        if {[info exists ::env(KNURL_DEBUG)]} { dump $owner $failed }
        lassign [lindex $failed 0] net pair
        lassign $pair a b
        if {$b eq "pin"} { error "net $net: no free li1 track crossing for its pin after $maxiter iterations" }
        error "net $net: no route after $maxiter iterations between [dict get $termnames $a] and [dict get $termnames $b]"
    }
    # Debug map (KNURL_DEBUG=1): per half, li1 and met1 owners as net-index letters.
    proc dump {owner failed} {
        variable IMAX
        set nets [lsort -unique [dict values $owner]]
        set sym "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789"
        set legend {}
        foreach n $nets { lappend legend "[string index $sym [lsearch $nets $n]]=$n" }
        puts stderr "failed: $failed\nlegend: $legend"
        foreach h {1 0} {
            set js [expr {$h ? {1 2 3 4 5 6 7} : {7 6 5 4 3 2 1}}]
            foreach j $js {
                set a ""; set b ""
                for {set i 1} {$i <= $IMAX} {incr i} {
                    set k "$h,$i,$j"
                    append a [expr {[dict exists $owner $k] ? [string index $sym [lsearch $nets [dict get $owner $k]]] : "."}]
                    set k "m,$h,$i,$j"
                    append b [expr {[dict exists $owner $k] ? [string index $sym [lsearch $nets [dict get $owner $k]]] : "."}]
                }
                puts stderr "h$h j$j  $a   $b"
            }
        }
    }
    proc bysize {terms a b} {
        set la [llength [dict get $terms $a]]; set lb [llength [dict get $terms $b]]
        if {$la != $lb} { return [expr {$la - $lb}] }
        return [string compare $a $b]
    }

    proc m1 {k} { string match m,* $k }
    proc usable {ownervar k net} {
        upvar 1 $ownervar owner
        if {[m1 $k]} { return [usable_m1 owner $k $net] }
        if {[dict exists $owner $k] && [dict get $owner $k] ne $net} { return 0 }
        lassign [split $k ,] h i j
        variable IMAX
        variable BLOCK
        # Nodes near a contact pad: usable only by the pad's own net.
        if {[dict exists $BLOCK $k]} {
            foreach b [dict get $BLOCK $k] { if {$b ne $net} { return 0 } }
        }
        if {$i < 1 || $i > $IMAX || $j < 1 || $j > 7} { return 0 }
        # Beside the middle rail the outermost columns would come within li.3 of a
        # neighbour cell's li1 rail.
        if {$j == 7 && ($i == 1 || $i == $IMAX)} { return 0 }
        foreach di {-1 1} {
            set n [key $h [expr {$i + $di}] $j]
            if {[dict exists $owner $n] && [dict get $owner $n] ne $net} { return 0 }
        }
        return 1
    }
    proc usable_m1 {ownervar k net} {
        upvar 1 $ownervar owner
        variable IMAX
        lassign [split $k ,] - h i j
        if {$i < 1 || $i > $IMAX || $j < 1 || $j > 6} { return 0 }
        if {[dict exists $owner $k] && [dict get $owner $k] ne $net} { return 0 }
        foreach di {-1 1} {
            set n "m,$h,[expr {$i + $di}],$j"
            if {[dict exists $owner $n] && [dict get $owner $n] ne $net} { return 0 }
        }
        foreach di {-1 0 1} {
            set v "v,$h,[expr {$i + $di}],$j"
            if {[dict exists $owner $v] && [dict get $owner $v] ne $net} { return 0 }
            set p "p,$h,[expr {$i + $di}],$j"
            if {[dict exists $owner $p] && [dict get $owner $p] ne $net} { return 0 }
        }
        return 1
    }
    # Leaving met1 at column vi, track vj: is the via where this met1 run began (walk back
    # through `from`) one of the eight neighbours?  Two such mcons break ct.2 even on one net.
    proc via_too_close {from k vi vj} {
        while {[string match m,* $k] && [dict exists $from $k]} { set k [dict get $from $k] }
        if {[string match m,* $k]} { return 0 }
        lassign [split $k ,] h i j
        expr {abs($i - $vi) <= 1 && abs($j - $vj) <= 1}
    }
    proc neighbours {k} {
        if {[m1 $k]} {
            lassign [split $k ,] - h i j
            set out [list "m,$h,[expr {$i-1}],$j" "m,$h,[expr {$i+1}],$j" "$h,$i,$j"]
            if {$j > 1} { lappend out "m,$h,$i,[expr {$j-1}]" }
            if {$j < 6} { lappend out "m,$h,$i,[expr {$j+1}]" }
            return $out
        }
        lassign [split $k ,] h i j
        if {$j >= 1 && $j <= 6} { lappend out0 "m,$h,$i,$j" } else { set out0 {} }
        set out [list [key $h [expr {$i-1}] $j] [key $h [expr {$i+1}] $j]]
        if {$j > 1} { lappend out [key $h $i [expr {$j-1}]] }
        if {$j < 7} { lappend out [key $h $i [expr {$j+1}]] } else { lappend out [key [expr {1-$h}] $i 7] }
        return [concat $out $out0]
    }

    # Grow one net: start from its first terminal, repeatedly connect the nearest
    # unconnected terminal by Dijkstra from the whole tree.
    proc route_net {net tlist ownervar hist} {
        upvar 1 $ownervar owner
        set tree [list [lindex $tlist 0]]
        set edges {}
        dict set owner [lindex $tlist 0] $net
        set todo [lrange $tlist 1 end]
        while {[llength $todo]} {
            set path [dijkstra $net $tree $todo owner $hist]
            if {$path eq ""} { return [list fail [list [lindex $tlist 0] [lindex $todo 0]]] }
            set tgt [lindex $path end]
            set todo [lsearch -all -inline -not -exact $todo $tgt]
            set prev ""
            foreach k $path {
                if {$k ni $tree} { lappend tree $k }
                dict set owner $k $net
                if {$prev ne ""} {
                    lappend edges [list $prev $k]
                    if {[m1 $prev] != [m1 $k]} {
                        set lk [expr {[m1 $k] ? $prev : $k}]
                        dict set owner "v,$lk" $net
                    }
                }
                set prev $k
            }
        }
        return [list $tree $edges]
    }
    # Per-node geometry for the search, computed once per node key: neighbours (NB),
    # met1 or not (M1), and the keys that another net's presence makes the node unusable
    # (UK: the node and its left/right neighbours; for met1 also the vias and pins under
    # and beside it).  Per net and node, the rules that do not depend on the routes so
    # far (column range, contact-pad blocks, the middle-rail ends) are kept in SOK, which
    # route/negotiate clear when IMAX and BLOCK change.  Same answers as usable and
    # the via rules (vgeom), without a proc call and a key split per step.
    variable NB; variable M1; variable UK; variable VK; variable SOK
    array set NB {}; array set M1 {}; array set UK {}; array set VK {}; array set SOK {}
    proc clear_cache {} {
        variable SOK
        array unset SOK
        array set SOK {}
    }
    proc geom {k} {
        variable NB; variable M1; variable UK
        set NB($k) [neighbours $k]
        if {[string match m,* $k]} {
            set M1($k) 1
            lassign [split $k ,] - h i j
            set u [list $k "m,$h,[expr {$i-1}],$j" "m,$h,[expr {$i+1}],$j"]
            foreach di {-1 0 1} { lappend u "v,$h,[expr {$i+$di}],$j" "p,$h,[expr {$i+$di}],$j" }
            set UK($k) $u
        } else {
            set M1($k) 0
            lassign [split $k ,] h i j
            set UK($k) [list $k "$h,[expr {$i-1}],$j" "$h,[expr {$i+1}],$j"]
        }
    }
    # The owner-independent part of usable.
    proc static_ok {k net} {
        variable IMAX
        variable BLOCK
        if {[m1 $k]} {
            lassign [split $k ,] - h i j
            return [expr {$i >= 1 && $i <= $IMAX && $j >= 1 && $j <= 6}]
        }
        if {[dict exists $BLOCK $k]} {
            foreach b [dict get $BLOCK $k] { if {$b ne $net} { return 0 } }
        }
        lassign [split $k ,] h i j
        if {$i < 1 || $i > $IMAX || $j < 1 || $j > 7} { return 0 }
        if {$j == 7 && ($i == 1 || $i == $IMAX)} { return 0 }
        return 1
    }
    # A via at li1 node LK: its met1 pad must clear other nets' met1, any via and other
    # nets' pins in the eight neighbours (ct.2).  {i j met1-beside vias-around pins-around}.
    proc vgeom {lk} {
        variable VK
        lassign [split $lk ,] h i j
        set mk [list "m,$h,[expr {$i-1}],$j" "m,$h,[expr {$i+1}],$j"]
        set vk {}; set pk {}
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                if {$di == 0 && $dj == 0} continue
                lappend vk "v,$h,[expr {$i+$di}],[expr {$j+$dj}]"
                lappend pk "p,$h,[expr {$i+$di}],[expr {$j+$dj}]"
            }
        }
        set VK($lk) [list $i $j $mk $vk $pk]
    }
    # Dijkstra with integer costs on a bucket queue (Dial's algorithm): costs are small
    # integers, so buckets indexed by cost beat a sorted list by far.
    proc dijkstra {net sources targets ownervar hist} {
        upvar 1 $ownervar owner
        variable NB; variable M1; variable UK; variable VK; variable SOK
        set dist [dict create]; set from [dict create]
        set tset [dict create]
        foreach t $targets { dict set tset $t 1 }
        array set bucket {}
        foreach s $sources { dict set dist $s 0; lappend bucket(0) $s }
        set d 0; set left [llength $sources]
        while {$left > 0} {
            if {![info exists bucket($d)]} { incr d; continue }
            set ks $bucket($d); unset bucket($d)
            foreach k $ks {
                incr left -1
                if {$d > [dict get $dist $k]} continue
                if {[dict exists $tset $k]} {
                    set path [list $k]
                    while {[dict exists $from $k]} { set k [dict get $from $k]; set path [linsert $path 0 $k] }
                    return $path
                }
                if {![info exists NB($k)]} { geom $k }
                set km $M1($k)
                foreach n $NB($k) {
                    # Every step costs at least 10: a node reached at or below d + 10
                    # (every settled node among them) cannot improve.
                    if {[dict exists $dist $n] && [dict get $dist $n] <= $d + 10} continue
                    # usable, with the static part cached
                    if {![info exists SOK($net|$n)]} { set SOK($net|$n) [static_ok $n $net] }
                    if {!$SOK($net|$n)} continue
                    if {![info exists UK($n)]} { geom $n }
                    set ok 1
                    foreach q $UK($n) { if {[dict exists $owner $q] && [dict get $owner $q] ne $net} { set ok 0; break } }
                    if {!$ok} continue
                    set step 10
                    set nm $M1($n)
                    if {$nm != $km} {
                        set lk [expr {$km ? $n : $k}]
                        if {![info exists VK($lk)]} { vgeom $lk }
                        lassign $VK($lk) vi vj mk vk pk
                        if {$vj < 1 || $vj > 6} continue
                        foreach q $mk { if {[dict exists $owner $q] && [dict get $owner $q] ne $net} { set ok 0; break } }
                        if {!$ok} continue
                        foreach q $vk { if {[dict exists $owner $q]} { set ok 0; break } }
                        if {!$ok} continue
                        foreach q $pk { if {[dict exists $owner $q] && [dict get $owner $q] ne $net} { set ok 0; break } }
                        if {!$ok} continue
                        if {$km && [via_too_close $from $k $vi $vj]} continue
                        set step 60
                    } elseif {$nm} { set step 30 }
                    set c [expr {$d + $step + ([dict exists $hist $n] ? [dict get $hist $n] : 0)}]
                    if {![dict exists $dist $n] || $c < [dict get $dist $n]} {
                        dict set dist $n $c; dict set from $n $k
                        lappend bucket($c) $n; incr left
                    }
                }
            }
            incr d
        }
        return ""
    }

    # Pin access: a signal port needs one node on an odd column (a vertical li1 track)
    # in rows 2..5 of a half (far enough from the rails for an mcon and its met1).
    proc pin_node {net routed ownervar} {
        upvar 1 $ownervar owner
        set nodes [lindex $routed 0]
        set ok {}
        foreach k [lsort -dictionary $nodes] {
            if {[m1 $k]} continue
            lassign [split $k ,] h i j
            if {[pin_ok owner $h $i $j $net]} { lappend ok $k }
        }
        if {[llength $ok]} { return [list [lindex $ok 0] $routed] }
        # Extend the net to the nearest free pin node.
        set targets {}
        variable IMAX
        foreach h {0 1} {
            for {set i 1} {$i <= $IMAX} {incr i 2} {
                foreach j {2 3 4 5} {
                    set k [key $h $i $j]
                    if {[usable owner $k $net] && [pin_ok owner $h $i $j $net]} { lappend targets $k }
                }
            }
        }
        # A pin reached from met1 through a via is an li1 island of one node (0.17 x 0.17,
        # below li.6's 0.0561 um2): such a target is dropped and the next tried.  When every
        # target is so dropped, the first is taken after all: draw.tcl stretches the island
        # (lonely_li) where its track or the next one has room, and sign-off DRC judges it.
        set first ""
        while 1 {
            set path [dijkstra $net $nodes $targets owner {}]
            if {$path eq "" && $first ne ""} { set path $first; break }
            if {$path eq ""} { error "net $net: no free li1 track crossing for its pin" }
            if {[llength $path] < 2 || ![m1 [lindex $path end-1]]} break
            if {$first eq ""} { set first $path }
            set targets [lsearch -all -inline -not -exact $targets [lindex $path end]]
        }
        set edges [lindex $routed 1]; set prev ""
        foreach k $path {
            if {$k ni $nodes} { lappend nodes $k }
            dict set owner $k $net
            if {$prev ne ""} {
                lappend edges [list $prev $k]
                if {[m1 $prev] != [m1 $k]} { dict set owner "v,[expr {[m1 $k] ? $prev : $k}]" $net }
            }
            set prev $k
        }
        return [list [lindex $path end] [list $nodes $edges]]
    }
    # Way out (views/lef/check_lef.py judges the same on the LEF): OpenROAD drops a via on a
    # pin only where a met1 wire can leave it (measured: a pin whose via had in-cell met1 on
    # every way out got no access point, DRT-0073, in any placement).  For a via at h,i,j: its
    # met1 pad (the tech LEF's L1M1_PR: mcon + m1.5 enclosure either side, + m1.2) must have
    # no other net's met1 on its own track within `pad` columns either side (its height with
    # m1.2 stays clear of the next track's wire); then a way:
    # north or south to the next track (1..6: tracks 0 and 7 lie under the rails), the wire
    # (m1.1) and its m1.2 clear there within `ns` columns, or east or west along its own track
    # to the next pin column (li.track.dx), `ew` columns that way.  A column's met1 wire
    # counts when its near edge (m1.1 / 2 in from the column) comes inside the area.  OWNER may
    # map a key to a net or to a list of nets.
    proc way_cols {} {
        variable WAYC
        if {[info exists WAYC]} { return $WAYC }
        set col [expr {[knurl::tmpl site.w] / 2.0}]
        set hw [expr {[knurl::rule m1.w] / 2.0}]
        set s [knurl::rule m1.s]
        # columns (beyond the via's own) whose wire reaches within x of the via's centre
        set reach {{x col hw} {
            set n 0
            while {($n + 1) * $col - $hw < $x - 1e-9} { incr n }
            return $n
        }}
        set pad [apply $reach [expr {[knurl::rule mcon.w] / 2.0 + [knurl::rule m1.mcon.encl2] + $s}] $col $hw]
        set ns [apply $reach [expr {$hw + $s}] $col $hw]
        set ew [apply $reach [expr {[knurl::tmpl li.track.dx] + $hw + $s}] $col $hw]
        set WAYC [list $pad $ns $ew]
        return $WAYC
    }
    # Nets other than NET at key K of OWNER (a dict key -> net, or key -> list of nets as
    # negotiate.tcl's present routes): how many.
    proc others {ownervar k net} {
        upvar 1 $ownervar owner
        if {![dict exists $owner $k]} { return 0 }
        set n 0
        foreach x [dict get $owner $k] { if {$x ne $net} { incr n } }
        return $n
    }
    # Returns the number of ways out (0 when the pad is blocked).
    proc way_out {ownervar h i j net} {
        upvar 1 $ownervar owner
        if {$j < 1 || $j > 6} { return 0 }
        lassign [way_cols] pad ns ew
        for {set di -$pad} {$di <= $pad} {incr di} { if {[others owner "m,$h,[expr {$i + $di}],$j" $net]} { return 0 } }
        set n 0
        foreach jj [list [expr {$j - 1}] [expr {$j + 1}]] {
            if {$jj < 1 || $jj > 6} continue
            set free 1
            for {set di -$ns} {$di <= $ns} {incr di} { if {[others owner "m,$h,[expr {$i + $di}],$jj" $net]} { set free 0; break } }
            incr n $free
        }
        foreach s {1 -1} {
            set free 1
            for {set d 1} {$d <= $ew} {incr d} { if {[others owner "m,$h,[expr {$i + $s * $d}],$j" $net]} { set free 0; break } }
            incr n $free
        }
        return $n
    }
    # Ways a pin needs (pin_escapes): 1 under the reference rule (main.tcl; its cells have all
    # routed in the proof block), 2 under the others.  One way is not always enough: measured
    # 2026-12-17, knurl__sedff_2 from a one-column spread had its D pin's one crossing with only
    # the way south free (grid and LEF alike), and OpenROAD found no access point for it in any
    # orientation (DRT-0073); freeing the way north or east, either one, gave one.  Which single
    # ways OpenROAD takes is not modelled here; two are asked for instead.
    variable ways_needed 1
    # Does the pin at node PN have a way out anywhere on its li1?  OpenROAD tries every track
    # crossing (odd column) of the pin's shape, which is the li1 joined to PN (the LEF port is
    # the label's li1, not what met1 joins to it): the route's li1 edges from PN.
    proc pin_escapes {ownervar net routed pn} {
        upvar 1 $ownervar owner
        variable ways_needed
        foreach e [lindex $routed 1] {
            lassign $e a b
            if {![m1 $a] && ![m1 $b]} { lappend adj($a) $b; lappend adj($b) $a }
        }
        set seen [dict create $pn 1]; set todo [list $pn]
        while {[llength $todo]} {
            set k [lindex $todo end]; set todo [lrange $todo 0 end-1]
            lassign [split $k ,] h i j
            if {$i % 2 == 1 && [way_out owner $h $i $j $net] >= $ways_needed} { return 1 }
            if {[info exists adj($k)]} {
                foreach n $adj($k) { if {![dict exists $seen $n]} { dict set seen $n 1; lappend todo $n } }
            }
        }
        return 0
    }
    # The first of PINNETS (in that order) whose pin in RES (net -> {nodes edges pin}) has no
    # way out once every pin is placed, or "": a later net's met1 can close an earlier pin's
    # last way.  Both routers judge their result with it.
    proc no_way_out {ownervar res pinnets} {
        upvar 1 $ownervar owner
        foreach net $pinnets {
            if {![dict exists $res $net]} continue
            set r [dict get $res $net]
            if {![pin_escapes owner $net [lrange $r 0 1] [lindex $r 2]]} { return $net }
        }
        return ""
    }
    # A pin: li1 on a vertical track (odd column), tracks 2..5 (an mcon and its met1 pad
    # clear the rails), and no other net's met1 within a pad's reach, so the block router
    # lands on it from met1 without crossing in-cell met1.  Pin via mcons would also need
    # ct.2 from in-cell mcons: no other via in the 8 neighbours.
    proc pin_ok {ownervar h i j net} {
        upvar 1 $ownervar owner
        if {$i % 2 != 1 || $j < 2 || $j > 5} { return 0 }
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                set v "v,$h,[expr {$i + $di}],[expr {$j + $dj}]"
                if {[dict exists $owner $v] && [dict get $owner $v] ne $net} { return 0 }
            }
        }
        # The block router's via on the pin has a met1 pad 0.29 wide, 0.23 tall: other
        # met1 must stay off the pin node and its left/right neighbours.
        foreach di {-1 0 1} {
            set m "m,$h,[expr {$i + $di}],$j"
            if {[dict exists $owner $m] && [dict get $owner $m] ne $net} { return 0 }
        }
        return 1
    }
}
