# Common-centroid pair in ABBA order, repeated for more fingers, with a dummy at each row end,
# inside the guard ring. MA runs S to DA with gate GA, MB runs S to DB with gate GB.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here guard.tcl]
source [file join $here row.tcl]
source [file join $here .. sizing primitives.tcl]

lassign [row::setup abba] cell kind out
set fingers $primitive(pair_fingers)
if {$fingers % 2 || $fingers < 2} { error "abba: finger count $fingers is not even" }

# DEVICES AND BUSES
set devices {
    MA {S DA GA}
    MB {S DB GB}
}
set bus_y [row::buses {S DA DB} {GA GB}]

# ROW ORDER
# The first half holds the first half of ABBA ABBA ..., and the mirrored half completes it.
set half {}
for {set i 0} {$i < $fingers} {incr i} { lappend half [lindex {MA MB MB MA} [expr {$i % 4}]] }

# CORE, RING AND PINS
set width [row::core $cell $kind [row::slots $half] $devices $bus_y]
tile::write ${cell}_core $out
row::wrap $cell $width $bus_y $kind
tile::write $cell $out
quit -noprompt
