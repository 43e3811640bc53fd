# Ratioed current mirror 1:N, interdigitated and mirrored about the row centre, with a dummy at
# each row end, inside the guard ring. MA is the diode from S to G, MB the output from S to OUT.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here guard.tcl]
source [file join $here row.tcl]
source [file join $here .. sizing primitives.tcl]

lassign [row::setup mirror] cell kind out
set unit $primitive(mirror_unit)
set ratio $primitive(mirror_ratio)
if {$unit % 2 || $unit < 2} { error "mirror: diode finger count $unit is not even" }
if {$ratio < 1 || $ratio > 4} { error "mirror: ratio $ratio is outside 1 to 4" }

# DEVICES AND BUSES
set devices {
    MA {S gate G}
    MB {S OUT G}
}
set bus_y [row::buses {S OUT} {G}]

# ROW ORDER
# Each half spreads its diode fingers evenly among the output fingers.
set diodes [expr {$unit / 2}]
set length [expr {$diodes * (1 + $ratio)}]
set half [lrepeat $length MB]
for {set k 0} {$k < $diodes} {incr k} {
    lset half [expr {int(($k + 0.5) * $length / $diodes)}] MA
}

# CORE, RING AND PINS
set width [row::core $cell $kind [row::slots $half] $devices $bus_y]
tile::write ${cell}_core $out
row::wrap $cell $width $bus_y $kind
tile::write $cell $out
quit -noprompt
