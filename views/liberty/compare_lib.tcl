#!/usr/bin/env tclsh
# Compare two Liberty files of the same cells value by value: the largest change per entry
# type, and whether every change lies inside its band:
#   delay (cell_rise/fall), transition (rise/fall_transition)        0.5 % of the old value
#   power (rise/fall_power), leakage, capacitance                     2 % of the old value
#   setup, hold, recovery, removal, min_pulse_width                   one search step of the
#       kind (views/liberty/seq.tcl: the kind's range / 2^bisect_steps), plus the last digit
# Every other attribute (functions, indices, areas, pins) must be equal; an entry of the old
# file missing from the new one fails; a cell only in the new file is listed, not compared.
# Flops (cells with an ff group), since issue 15's worst state: a setup, hold, recovery or
# removal may grow (the worst over more states) but not shrink by more than its band; internal
# power, leakage and pulse widths are not compared (energy windows now end with Q settled,
# leakage with Q held, pulses have 0.05 ns edges and must not slow Q: other quantities;
# libbench/ judges them against its own simulation).
# usage: tclsh views/liberty/compare_lib.tcl OLD.lib NEW.lib
# Prints one line per entry type and exits 1 when any change is outside its band.
set here [file dirname [file normalize [info script]]]
source $here/seq.tcl

# The Liberty text as a tree: each group {name args attrs children}; attrs a list of
# {key value} (simple "k : v;" and complex "k(...);" attributes alike).
proc parse {file} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set stack [list [list root {} {} {}]]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^([A-Za-z_0-9]+)\s*\(([^)]*)\)\s*\{$} $line -> name args]} {
            lappend stack [list $name [string trim $args] {} {}]
        } elseif {$line eq "\}"} {
            set g [lindex $stack end]; set stack [lrange $stack 0 end-1]
            set p [lindex $stack end]
            lset p 3 [concat [lindex $p 3] [list $g]]
            lset stack end $p
        } elseif {[regexp {^([A-Za-z_0-9]+)\s*:\s*(.*?)\s*;$} $line -> k v] ||
                  [regexp {^([A-Za-z_0-9]+)\s*\((.*)\)\s*;$} $line -> k v]} {
            set g [lindex $stack end]
            lset g 2 [concat [lindex $g 2] [list [list $k [string trim $v]]]]
            lset stack end $g
        } else {
            error "$file: cannot read line '$line'"
        }
    }
    if {[llength $stack] != 1} { error "$file: unbalanced braces" }
    return [lindex $stack 0]
}

# Flatten a tree into a dict: path -> value.  A group without a name argument (timing,
# internal_power, leakage_power) is named by the attributes that tell it apart.
proc flatten {g path out} {
    upvar $out d
    lassign $g name args attrs children
    set attr [dict create]
    foreach a $attrs { dict set attr {*}$a }
    set id $name
    if {$args ne ""} { append id "($args)" }
    if {$args eq "" && $name in {timing internal_power leakage_power}} {
        set keys {}
        foreach k {related_pin timing_type timing_sense when} {
            if {[dict exists $attr $k]} { lappend keys "$k=[dict get $attr $k]" }
        }
        append id "([join $keys ,])"
    }
    set p [expr {$path eq "" ? $id : "$path/$id"}]
    foreach a $attrs {
        # a repeated attribute (voltage_map) is numbered in order
        set k "$p/[lindex $a 0]"
        for {set n 2} {[dict exists $d $k]} {incr n} { set k "$p/[lindex $a 0]#$n" }
        dict set d $k [lindex $a 1]
    }
    foreach c $children { flatten $c $p d }
}

# Entry type of a path, and its timing type (for constraints).
proc entry_type {path} {
    set leaf [lindex [split $path /] end]
    set parent [lindex [split $path /] end-1]
    if {$leaf eq "values"} {
        switch -glob $parent {
            cell_rise* - cell_fall* { return delay }
            rise_transition* - fall_transition* { return transition }
            rise_power* - fall_power* { return power }
            rise_constraint* - fall_constraint* {
                regexp {timing_type="([a-z]+)_} $path -> kind
                return $kind
            }
        }
    }
    switch -glob $leaf {
        capacitance - rise_capacitance - fall_capacitance { return capacitance }
        cell_leakage_power { return leakage }
        min_pulse_width_* { return min_pulse_width }
    }
    if {$leaf eq "value" && [string match *leakage_power* $parent]} { return leakage }
    return ""
}

# the cell a flattened path belongs to ("" for the library's own attributes)
proc cell_of {path} { return [expr {[regexp {/cell\("?([A-Za-z0-9_]+)"?\)} $path -> c] ? $c : ""}] }

proc numbers {s} { return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s] }

proc main {argv} {
    lassign $argv oldf newf
    if {$newf eq ""} { error "usage: compare_lib.tcl OLD.lib NEW.lib" }
    set old [dict create]; set new [dict create]
    flatten [parse $oldf] "" old
    flatten [parse $newf] "" new
    set bands {delay {rel 0.005} transition {rel 0.005} power {rel 0.02} leakage {rel 0.02} capacitance {rel 0.02}}
    foreach kind {setup hold recovery removal} {
        lassign [dict get $char::bisect_ranges $kind] a b
        dict set bands $kind [list abs [expr {($b - $a) / 2.0**$char::bisect_steps}]]
    }
    lassign [dict get $char::bisect_ranges mpw_high] a b
    dict set bands min_pulse_width [list abs [expr {($b - $a) / 2.0**$char::bisect_steps}]]
    set worst [dict create]
    set count [dict create]
    set outside [dict create]
    set bad {}
    set cells_old [lsort -unique [lmap k [dict keys $old] {cell_of $k}]]
    set flops [lsort -unique [lmap k [dict keys $old] {expr {[string match */ff(*/* $k] ? [cell_of $k] : [continue]}}]]
    set skipped [dict create]
    set cells_new [lsort -unique [lmap k [dict keys $new] {cell_of $k}]]
    foreach c $cells_new { if {$c ni $cells_old} { puts "not compared (only in $newf): $c" } }
    dict for {k vo} $old {
        if {![dict exists $new $k]} { lappend bad "missing in new: $k"; continue }
        set vn [dict get $new $k]
        set t [entry_type $k]
        if {$t eq ""} {
            if {$vo ne $vn} { lappend bad "differs: $k: '$vo' -> '$vn'" }
            continue
        }
        set no [numbers $vo]; set nn [numbers $vn]
        if {[llength $no] != [llength $nn]} { lappend bad "differs in length: $k"; continue }
        set flop [expr {[cell_of $k] in $flops}]
        if {$flop && $t in {power leakage min_pulse_width}} { dict incr skipped $t [llength $no]; continue }
        lassign [dict get $bands $t] mode band
        if {$flop && $mode eq "abs"} { set mode grow }
        set i 0
        foreach a $no b $nn {
            # relative bands: the change over the old value; absolute: the change in ns
            # over one step, plus the last printed digit
            if {$mode eq "rel"} {
                set x [expr {$a == 0 ? ($b == 0 ? 0.0 : 1e9) : abs($b - $a) / abs($a)}]
                set over [expr {$x > $band}]
            } elseif {$mode eq "grow"} {
                # how far below the old value (a flop's worst state can only add)
                set x [expr {max(0.0, $a - $b)}]
                set over [expr {$x > $band + 1.5e-6}]
            } else {
                set x [expr {abs($b - $a)}]
                set over [expr {$x > $band + 1.5e-6}]
            }
            if {![dict exists $worst $t] || $x > [lindex [dict get $worst $t] 0]} {
                regsub {^root/library\("[^"]*"\)/} $k {} where
                dict set worst $t [list $x "$where\[$i\]" $a $b]
            }
            dict incr count $t
            if {$over} { dict incr outside $t }
            incr i
        }
    }
    set fail 0
    foreach t {delay transition power leakage capacitance setup hold recovery removal min_pulse_width} {
        if {![dict exists $worst $t]} continue
        lassign [dict get $worst $t] x where a b
        lassign [dict get $bands $t] mode band
        set n [expr {[dict exists $outside $t] ? [dict get $outside $t] : 0}]
        if {$mode eq "rel"} {
            set change [format "%.3f %% (band %.1f %%)" [expr {100 * $x}] [expr {100 * $band}]]
        } else {
            set change [format "%.4f ns = %.2f steps (band 1 step, %.4f ns)" $x [expr {$x / $band}] $band]
        }
        set verdict [expr {$n ? "FAIL" : "ok"}]
        if {$n} { set fail 1 }
        puts [format "%-4s %-15s %5d values, largest change %s: %s %s -> %s%s" $verdict $t [dict get $count $t] \
            $change $where $a $b [expr {$n ? ", $n outside the band" : ""}]]
    }
    dict for {t n} $skipped { puts "not compared: $n $t values of flops (issue 15: judged by libbench/)" }
    # An entry type with no value on either list is said, not passed over in silence: the
    # reference may hold no cell with it any more (its cells' layouts changed since).
    foreach t {delay transition power leakage capacitance setup hold recovery removal min_pulse_width} {
        if {![dict exists $count $t] && ![dict exists $skipped $t]} { puts "none $t: no value of the reference's cells to compare" }
    }
    foreach b [lrange $bad 0 19] { puts "FAIL $b" }
    if {[llength $bad] > 20} { puts "FAIL ... [expr {[llength $bad] - 20}] more" }
    if {[llength $bad]} { set fail 1 }
    return $fail
}
if {[catch {main $argv} rc]} { puts stderr "compare_lib: $rc\n$::errorInfo"; exit 2 }
exit $rc
