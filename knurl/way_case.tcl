# The synthesiser's pin way-out rule (route.tcl way_out / pin_escapes) on one pin in an
# otherwise empty grid, for the gate cases of mk/gates.mk (gate `pinways`).
#   tclsh knurl/way_case.tcl WAYS_NEEDED DI:DJ ...
# The pin sits at column 5, track 3 of the lower half; each DI:DJ puts another net's met1
# DI columns and DJ tracks away from it.  Prints the ways out and exits 0 when the pin has at
# least WAYS_NEEDED, else prints "knurl: pin ... has N way(s) out, needs M" and exits 1.
# Offsets may be written with the column counts of the rule itself: pad, ns, ew (route.tcl
# way_cols, from tech m1.1, m1.2, ct.1, m1.5 and the track pitch), e.g. ns+1:1.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/knurl_tech.tcl
source $root/knurl/route.tcl
lassign $argv need
set knurl::route::ways_needed $need
lassign [knurl::route::way_cols] pad ns ew
set h 0; set i 5; set j 3
set pin "$h,$i,$j"
set owner [dict create $pin pinnet]
foreach off [lrange $argv 1 end] {
    lassign [split [string map [list pad $pad ns $ns ew $ew] $off] :] di dj
    dict set owner "m,$h,[expr $i + ($di)],[expr $j + ($dj)]" other
}
set n [knurl::route::way_out owner $h $i $j pinnet]
if {![knurl::route::pin_escapes owner pinnet [list [list $pin] {}] $pin]} {
    puts "knurl: pin at column $i track $j has $n way(s) out, needs $need (pad $pad, ns $ns, ew $ew columns)"
    exit 1
}
puts "pin at column $i track $j: $n way(s) out, needs $need (pad $pad, ns $ns, ew $ew columns)"
