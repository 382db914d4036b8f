# Combinational characterisation: delay, transition and internal-energy tables per arc,
# pin capacitance, leakage per input state.  An arc (input P -> output O) is measured under
# every side-input state that makes O depend on P, and each state gets its own timing group
# with a 'when' condition and its timing_sense (O follows P: positive_unate, or inverts it):
# STA without conditions takes the worst group, as the kit's worst-case arcs give.
namespace eval char {

    # Evaluate a Liberty function string ("(A&B) | !C", "A^B") with pin values from dict vals.
    proc eval_function {func vals} {
        set e $func
        regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $vals &]} e
        return [expr "($e) ? 1 : 0"]
    }

    # Every assignment of 0/1 to the pins in list 'pins', as dicts, in binary order.
    proc states {pins} {
        set out {}
        set n [llength $pins]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set d [dict create]
            set i 0
            foreach p $pins {
                dict set d $p [expr {($k >> ($n - 1 - $i)) & 1}]
                incr i
            }
            lappend out $d
        }
        return $out
    }

    # Supply and bias connections of one instance with its own VPWR source (for energy).
    proc supply_conn {i} {
        return [dict create VPWR vpwr$i VPB vpwr$i VGND 0 VNB 0]
    }

    # Measure one arc P -> O under side state 'side' at every (slew, load) point.
    # Returns a dict: per point "i" -> {rise_delay fall_delay rise_tr fall_tr rise_e fall_e cin_r cin_f}.
    proc measure_arc {spec netlist subckt corner dir P O side} {
        variable slews; variable loads; variable lo; variable hi
        set vdd [corner $corner vdd]
        set ports [subckt_ports $netlist $subckt]
        set func [dict get $spec functions $O]
        set f0 [eval_function $func [dict merge $side [dict create $P 0]]]
        set f1 [eval_function $func [dict merge $side [dict create $P 1]]]
        if {$f0 == $f1} { error "arc $P->$O is not sensitised by $side" }
        # After the input rises the output goes to f1; after it falls, back to f0.
        set after_rise [expr {$f1 ? "rise" : "fall"}]
        set after_fall [expr {$f1 ? "fall" : "rise"}]
        set t1 1.0; set win 6.0; set t2 [expr {$t1 + $win}]; set tend [expr {$t2 + $win}]
        set deck [deck_header $corner $netlist]
        append deck "Vhi hi 0 {vdd}\n"
        set i 0
        set pts {}
        foreach sl $slews {
            foreach cl $loads {
                set conn [supply_conn $i]
                foreach p [dict get $spec inputs] {
                    if {$p eq $P} { dict set conn $p in$i } else {
                        dict set conn $p [expr {[dict get $side $p] ? "hi" : "0"}]
                    }
                }
                foreach o [dict get $spec outputs] { dict set conn $o [expr {$o eq $O ? "out$i" : "oth${i}_$o"}] }
                append deck "*@point\nVdd$i vpwr$i 0 {vdd}\n"
                append deck [pwl in$i in$i 0 [list [list $t1 1] [list $t2 0]] $sl $vdd]
                append deck [instance $i $subckt $ports $conn]
                append deck "Cl$i out$i 0 ${cl}p\n"
                set tr1 [format %.4gn $t1]; set tr2 [format %.4gn $t2]; set te [format %.4gn $tend]
                # delays: input 50 % to output 50 %, searching only after each input edge
                append deck ".meas tran dr$i trig v(in$i) val='vdd/2' rise=1 targ v(out$i) val='vdd/2' $after_rise=1 td=$tr1\n"
                append deck ".meas tran df$i trig v(in$i) val='vdd/2' fall=1 targ v(out$i) val='vdd/2' $after_fall=1 td=$tr2\n"
                foreach {tag edge td} [list r $after_rise $tr1 f $after_fall $tr2] {
                    if {$edge eq "rise"} { set a $lo; set b $hi } else { set a $hi; set b $lo }
                    append deck ".meas tran t$tag$i trig v(out$i) val='$a*vdd' $edge=1 td=$td targ v(out$i) val='$b*vdd' $edge=1 td=$td\n"
                    set from [expr {$tag eq "r" ? $tr1 : $tr2}]
                    set to [expr {$tag eq "r" ? $tr2 : $te}]
                    append deck ".meas tran q$tag$i integ i(vdd$i) from=$from to=$to\n"
                    append deck ".meas tran c$tag$i integ i(vin$i) from=$from to=$to\n"
                }
                lappend pts [list $i $sl $cl]
                incr i
            }
        }
        append deck "*@end\n.tran 10p ${tend}n\n"
        set tag [join [list $P $O {*}[dict values $side]] _]
        set res [run $dir arc_$tag $deck]
        set out [dict create]
        foreach pt $pts {
            lassign $pt i sl cl
            set what "arc $P->$O side {$side} slew $sl load $cl ($dir/arc_$tag.log)"
            # which measured edge is the output rise / fall
            if {$after_rise eq "rise"} { set rk r; set fk f } else { set rk f; set fk r }
            set d [dict create]
            dict set d rise_delay [expr {[need $res d$rk$i $what] * 1e9}]
            dict set d fall_delay [expr {[need $res d$fk$i $what] * 1e9}]
            dict set d rise_tr [expr {[need $res t$rk$i $what] * 1e9}]
            dict set d fall_tr [expr {[need $res t$fk$i $what] * 1e9}]
            # energy drawn from VPWR (pJ); the output-rise window also charges the load,
            # C*V^2 of which is switching energy, not internal: subtract it.
            set erise [expr {-[need $res q$rk$i $what] * $vdd * 1e12 - $cl * $vdd * $vdd}]
            set efall [expr {-[need $res q$fk$i $what] * $vdd * 1e12}]
            dict set d rise_e $erise
            dict set d fall_e $efall
            # input charge per edge -> capacitance (pF); input rise window is "r"
            dict set d cin_r [expr {abs([need $res cr$i $what]) / $vdd * 1e12}]
            dict set d cin_f [expr {abs([need $res cf$i $what]) / $vdd * 1e12}]
            dict set out $i $d
        }
        return [list $after_rise $out]
    }

    # Leakage per input state from .op (one instance per state in one deck), in nW.
    # Pins in 'fixed' (pin -> 0/1) are held there and left out of the states.
    proc measure_leakage {spec netlist subckt corner dir {fixed {}}} {
        set ports [subckt_ports $netlist $subckt]
        set deck [deck_header $corner $netlist]
        append deck "Vhi hi 0 {vdd}\n"
        set i 0
        set sts [states [lmap p [dict get $spec inputs] {expr {[dict exists $fixed $p] ? [continue] : $p}}]]
        foreach st $sts {
            set conn [supply_conn $i]
            dict for {p v} [dict merge $st $fixed] { dict set conn $p [expr {$v ? "hi" : "0"}] }
            foreach o [dict get $spec outputs] { dict set conn $o o${i}_$o }
            append deck "Vdd$i vpwr$i 0 {vdd}\n"
            append deck [instance $i $subckt $ports $conn]
            incr i
        }
        append deck ".control\nop\n"
        for {set j 0} {$j < $i} {incr j} { append deck "print i(vdd$j)\n" }
        append deck ".endc\n"
        set res [run $dir leakage $deck]
        set vdd [corner $corner vdd]
        set out {}
        for {set j 0} {$j < $i} {incr j} {
            lappend out [list [lindex $sts $j] [expr {-[need $res i(vdd$j) "leakage state $j"] * $vdd * 1e9}]]
        }
        return $out
    }
}
