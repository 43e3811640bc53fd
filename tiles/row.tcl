# One row of fingers with a dummy at each end, mirrored about its centre, and its buses.
# Diffusion buses run below the row and gate buses above it, each joined to its fingers by straps.

namespace eval row {
    variable bus_half 40
    variable strap_half 32
    variable column_half 23
    variable finger_width 920
    variable gate_centre 460
    variable below_first -180
    variable above_first 480
    variable bus_step 160
    variable leaf [file join [file dirname [file dirname [file normalize [info script]]]] leaf]
}

# Device type from ROW_DEVICE and the output folder from MAG_OUT, with the search path set;
# returns the cell name, the device type and the folder
proc row::setup {tiler} {
    global env
    variable leaf
    set out [expr {[info exists env(MAG_OUT)] ? $env(MAG_OUT) : "build/mag"}]
    set kind [expr {[info exists env(ROW_DEVICE)] ? $env(ROW_DEVICE) : "n"}]
    if {$kind ni {n p}} { error "$tiler: device $kind is neither n nor p" }
    file mkdir $out
    addpath $leaf
    addpath $out
    return [list ${tiler}_$kind $kind $out]
}

# Half a row, mirrored: the right half repeats the left in reverse with its fingers flipped
proc row::slots {half} {
    return [concat dummy $half [lreverse $half] dummy]
}

# Bus heights: diffusion nets below the row in the order given, gate nets above it
proc row::buses {below above} {
    variable below_first
    variable above_first
    variable bus_step
    set bus_y [dict create]
    set y $below_first
    foreach net $below {
        dict set bus_y $net $y
        incr y -$bus_step
    }
    set y $above_first
    foreach net $above {
        dict set bus_y $net $y
        incr y $bus_step
    }
    return $bus_y
}

# DEVICES are name {source drain gate}; a drain of "gate" ties the drain to the gate in the finger
proc row::core {cell kind slots devices bus_y} {
    variable bus_half
    variable strap_half
    variable column_half
    variable finger_width
    variable gate_centre
    set count [llength $slots]
    set width [expr {($count - 1) * $tile::pitch + $finger_width}]
    tile::open ${cell}_core
    set slot 0
    foreach name $slots {
        set x [expr {$slot * $tile::pitch}]
        set mirrored [expr {$slot >= $count / 2}]
        set leaf [expr {$name eq "dummy" ? "${kind}fet_dummy" : "${kind}fet_finger"}]
        if {$mirrored} {
            tile::place $leaf [expr {$x + $finger_width}] 0 h
            set source_x [expr {$x + $finger_width - 29}]
            set drain_x [expr {$x + 29}]
        } else {
            tile::place $leaf $x 0
            set source_x [expr {$x + 29}]
            set drain_x [expr {$x + $finger_width - 29}]
        }
        if {$name ne "dummy"} {
            lassign [dict get $devices $name] source drain gate
            set columns [list $source_x $source]
            if {$drain eq "gate"} {
                # Diode: a metal 1 bridge from the drain column up to the gate contact's metal
                set top [dict get {n 228 p 236} $kind]
                if {$mirrored} {
                    tile::rect metal1 [expr {$x + 6}] 200 [expr {$x + 140}] $top
                } else {
                    tile::rect metal1 [expr {$x + $finger_width - 140}] 200 [expr {$x + $finger_width - 6}] $top
                }
            } else {
                lappend columns $drain_x $drain
            }
            foreach {column net} $columns {
                set y [dict get $bus_y $net]
                tile::rect metal1 [expr {$column - $column_half}] [expr {$y - $strap_half}] \
                    [expr {$column + $column_half}] 0
                tile::place strap [expr {$column - $strap_half}] [expr {$y - $strap_half}]
            }
            set gate_x [expr {$x + $gate_centre}]
            set y [dict get $bus_y $gate]
            tile::rect metal1 [expr {$gate_x - 26}] 280 [expr {$gate_x + 26}] [expr {$y + $strap_half}]
            tile::place strap [expr {$gate_x - $strap_half}] [expr {$y - $strap_half}]
        }
        incr slot
    }
    dict for {net y} $bus_y {
        tile::rect metal2 0 [expr {$y - $bus_half}] $width [expr {$y + $bus_half}]
    }
    return $width
}

# Guard rings, dummy ties to the inner ring (the body's), and pins on the buses' left ends
proc row::wrap {cell width bus_y {kind n}} {
    variable bus_half
    set inner [dict get {n guard_ptap p guard_ntap} $kind]
    lassign [guard::wrap $cell ${cell}_core $inner] pring nring
    lassign $pring px1 py1 px2 py2
    lassign $nring nx1 ny1 nx2 ny2
    tile::rect metal1 $px1 60 6 140
    tile::rect metal1 [expr {$width - 6}] 60 $px2 140

    set edge [expr {$nx1 - $guard::segment}]
    dict for {net y} $bus_y {
        tile::rect metal2 $edge [expr {$y - $bus_half}] 0 [expr {$y + $bus_half}]
        tile::pin $net metal2 $edge [expr {$y - $bus_half}] [expr {$edge + 80}] [expr {$y + $bus_half}]
    }
    lassign [dict get {n {VSS VDD} p {VDD VSS}} $kind] inner_net outer_net
    tile::pin $inner_net metal1 [expr {$px1 - $guard::segment}] 0 $px1 100
    tile::pin $outer_net metal1 [expr {$nx1 - $guard::segment}] 0 $nx1 100
}
