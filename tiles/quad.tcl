# Czarnul quad: four nfet_01v8_lvt devices in one common-centroid row A B C D D C B A with a
# dummy at each end, inside the guard ring. M1 INP-XP gate VA, M2 INP-XN gate VB,
# M3 INN-XP gate VB, M4 INN-XN gate VA. The right half is mirrored.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here guard.tcl]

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
set bus_y {INP -180 INN -340 XP -500 XN -660 VA 480 VB 640}
set bus_half 40
set strap_half 32
set column_half 23
set finger_width 920
set gate_centre 460

# ROW ORDER
if {$fingers % 2} { error "quad: finger count $fingers is odd, the row is mirrored" }
set half {}
foreach name {M1 M2 M3 M4} {
    for {set i 0} {$i < $fingers / 2} {incr i} { lappend half $name }
}
set row [concat dummy $half [lreverse $half] dummy]
set count [llength $row]
set row_width [expr {($count - 1) * $tile::pitch + $finger_width}]

# CORE
tile::open ${cell}_core
set slot 0
foreach name $row {
    set x [expr {$slot * $tile::pitch}]
    set mirrored [expr {$slot >= $count / 2}]
    set leaf [expr {$name eq "dummy" ? "nfet_dummy" : "nfet_finger"}]
    if {$mirrored} {
        tile::place $leaf [expr {$x + $finger_width}] 0 h
        set in_x [expr {$x + $finger_width - 29}]
        set out_x [expr {$x + 29}]
    } else {
        tile::place $leaf $x 0
        set in_x [expr {$x + 29}]
        set out_x [expr {$x + $finger_width - 29}]
    }
    if {$name ne "dummy"} {
        lassign [dict get $devices $name] in_net out_net gate_net
        foreach {column net} [list $in_x $in_net $out_x $out_net] {
            set y [dict get $bus_y $net]
            tile::rect metal1 [expr {$column - $column_half}] [expr {$y - $strap_half}] \
                [expr {$column + $column_half}] 0
            tile::place strap [expr {$column - $strap_half}] [expr {$y - $strap_half}]
        }
        set gate_x [expr {$x + $gate_centre}]
        set y [dict get $bus_y $gate_net]
        tile::rect metal1 [expr {$gate_x - 26}] 280 [expr {$gate_x + 26}] [expr {$y + $strap_half}]
        tile::place strap [expr {$gate_x - $strap_half}] [expr {$y - $strap_half}]
    }
    incr slot
}
dict for {net y} $bus_y {
    tile::rect metal2 0 [expr {$y - $bus_half}] $row_width [expr {$y + $bus_half}]
}
tile::write ${cell}_core $out

# RING, DUMMY TIES AND PINS
lassign [guard::wrap $cell ${cell}_core] pring nring
lassign $pring px1 py1 px2 py2
lassign $nring nx1 ny1 nx2 ny2
tile::rect metal1 $px1 60 6 140
tile::rect metal1 [expr {$row_width - 6}] 60 $px2 140

set edge [expr {$nx1 - $guard::segment}]
dict for {net y} $bus_y {
    tile::rect metal2 $edge [expr {$y - $bus_half}] 0 [expr {$y + $bus_half}]
    tile::pin $net metal2 $edge [expr {$y - $bus_half}] [expr {$edge + 80}] [expr {$y + $bus_half}]
}
tile::pin VSS metal1 [expr {$px1 - $guard::segment}] 0 $px1 100
tile::pin VDD metal1 [expr {$nx1 - $guard::segment}] 0 $nx1 100
tile::write $cell $out
quit -noprompt
