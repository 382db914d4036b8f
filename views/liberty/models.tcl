# The two device models knurl uses, cut from the kit's combined SPICE library, per corner.
#
# Why: ngspice spends about 15 s of CPU parsing libs.tech/combined/sky130.lib.spice's corner
# section (every device of the process, the legacy discrete models) and about 0.03 s on the
# same corner restricted to what a knurl cell contains: sky130_fd_pr__nfet_01v8 and
# sky130_fd_pr__pfet_01v8_hvt.  With model loading that cheap, every table point can be its
# own deck (spice.tcl: run), and the points run in parallel.  The text is the kit's own,
# unchanged: the corner section's .param lines and parameter files, models_global.spice,
# and the two .subckt ... .ends blocks of models_fet.spice (measured: the same .meas values
# to the last printed digit as the full library on a knurl__sdff_1 CLK->Q deck).
# Written under build/ at run time, never committed (it is the kit's text).
namespace eval char {
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    # build/views/models of this checkout, unless KNURL_MODELS names another folder
    variable models_dir [file normalize [file join [file dirname [info script]] ../../build/views/models]]

    # Path of the trimmed model file of corner section 'section' (tt, ss, ...), written on
    # first use.  Parallel characterisations may race to write it: each writes a private
    # temporary file and renames it into place, so a reader never sees a partial file.
    proc model_file {section} {
        variable devices; variable models_dir
        set dir [expr {[info exists ::env(KNURL_MODELS)] ? $::env(KNURL_MODELS) : $models_dir}]
        set out $dir/sky130_${section}.spice
        if {[file exists $out]} { return $out }
        set comb $::env(PDK_ROOT)/sky130A/libs.tech/combined
        set fh [open $comb/sky130.lib.spice]; set lines [split [read $fh] \n]; close $fh
        set from [lsearch -exact $lines ".lib $section"]
        set to [lsearch -exact $lines ".endl $section"]
        if {$from < 0 || $to < $from} { error "$comb/sky130.lib.spice: no section '$section'" }
        set body [lrange $lines [expr {$from + 1}] [expr {$to - 1}]]
        set s "* knurl: sky130 corner '$section' restricted to [join $devices {, }]\n"
        append s "* cut from $comb/sky130.lib.spice by views/liberty/models.tcl\n"
        set have_fet 0
        foreach line $body {
            if {[string match ".param *" $line]} { append s $line\n; continue }
            if {![regexp {^\.include\s+(\S+)} $line -> f]} continue
            switch -glob $f {
                continuous/parameters_* - continuous/models_global.spice { append s ".include $comb/$f\n" }
                continuous/models_fet.spice { append s [fet_models $comb/$f]; set have_fet 1 }
            }
        }
        if {!$have_fet} { error "$comb/sky130.lib.spice section '$section' includes no models_fet.spice" }
        file mkdir $dir
        set tmp $out.[pid].tmp
        set fh [open $tmp w]; puts -nonewline $fh $s; close $fh
        file rename -force $tmp $out
        return $out
    }

    # The .subckt ... .ends blocks of the knurl devices in a models file; each must be found.
    proc fet_models {file} {
        variable devices
        set fh [open $file]; set lines [split [read $fh] \n]; close $fh
        set s ""
        foreach d $devices {
            # from the line ".subckt <d> ..." to the first ".ends" after it
            set from [lsearch -regexp $lines "^\\.subckt\\s+$d\\s"]
            if {$from < 0} { error "$file: no .subckt $d" }
            set to [lsearch -start $from -regexp $lines {^\.ends}]
            if {$to < 0} { error "$file: .subckt $d has no .ends" }
            append s [join [lrange $lines $from $to] \n]\n
        }
        return $s
    }
}
