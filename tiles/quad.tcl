# Czarnul quad: four nfet_01v8_lvt devices in one common-centroid row A B C D D C B A with a
# dummy at each end, inside the guard ring. M1 INP-XP gate VA, M2 INP-XN gate VB,
# M3 INN-XP gate VB, M4 INN-XN gate VA. The right half is mirrored.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here guard.tcl]
source [file join $here row.tcl]

source [file join $here .. sizing params.tcl]
set out [expr {[info exists env(MAG_OUT)] ? $env(MAG_OUT) : "build/mag"}]
set cell [expr {[info exists env(QUAD_CELL)] ? $env(QUAD_CELL) : "quad"}]
set fingers [dict get [dict create quad $sizing(fingers_g) quad_q $sizing(fingers_q)] $cell]
if {$sizing(length) != 4 || $sizing(finger_width) != 1} {
    error "quad: the finger leaf is W = 1 um, L = 4 um, the sizing asks for W = $sizing(finger_width), L = $sizing(length)"
}
file mkdir $out
addpath [file join $here .. leaf]
addpath $out

# DEVICES AND BUSES
set devices {
    M1 {INP XP VA}
    M2 {INP XN VB}
    M3 {INN XP VB}
    M4 {INN XN VA}
}
set bus_y [row::buses {INP INN XP XN} {VA VB}]

# ROW ORDER
if {$fingers % 2} { error "quad: finger count $fingers is odd, the row is mirrored" }
set half {}
foreach name {M1 M2 M3 M4} {
    for {set i 0} {$i < $fingers / 2} {incr i} { lappend half $name }
}

# CORE, RING AND PINS
set width [row::core $cell n [row::slots $half] $devices $bus_y]
tile::write ${cell}_core $out
row::wrap $cell $width $bus_y
tile::write $cell $out
quit -noprompt
