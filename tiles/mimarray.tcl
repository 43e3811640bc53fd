# Common-centroid array of the grounded integrating capacitors C1 (columns A) and C2 (columns B) in
# cap_mim_m3_1 units, with one trim each, inside a ring of dummy units and the guard ring. The bottom
# plates are one metal 3 sheet on VSS. Each column's top plates are chained in metal 4 and reach the
# C1 bus above or the C2 bus below through one via4 and a metal 5 strap.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here guard.tcl]

source [file join $here .. sizing mim_params.tcl]
set out [expr {[info exists env(MAG_OUT)] ? $env(MAG_OUT) : "build/mag"}]
set cell mimarray
file mkdir $out
addpath [file join $here .. leaf]
addpath $out

# UNIT AND PITCH
# The unit's metal 3 fills its pitch, so its bounding box is the pitch of the array.
lassign [tile::bbox mim_unit] left bottom right top
set pitch_x [expr {$right - $left}]
set pitch_y [expr {$top - $bottom}]
set plate [expr {round($mim(side) / 0.005)}]
if {$plate != 2000} { error "mimarray: the unit leaf is 10 um, the sizing asks for $mim(side) um" }
foreach name {c1 c2} {
    if {$mim(${name}_trim_width) != $mim(side)} {
        error "mimarray: the $name trim is $mim(${name}_trim_width) um wide, a column holds $mim(side) um"
    }
    set trim_height($name) [expr {round($mim(${name}_trim_length) / 0.005)}]
}

# COLUMN ORDER
# Columns rather than a checkerboard, so that each metal 4 chain and metal 5 strap carries one net and
# never crosses the other capacitor's plates. In each order the column indices of A and B add up to the
# same sum, which puts both centroids on the vertical axis, no run is longer than two, and the two middle
# columns differ, so the trims sit there in the middle row as mirror images.
set orders {8 ABBABAAB 12 ABBABABAABAB 16 ABBAABBABAABBAAB}
set slots [expr {$mim(units) + 1}]
set best ""
foreach {count order} $orders {
    if {$slots % ($count / 2)} { continue }
    set rows [expr {$slots / ($count / 2)}]
    if {$rows < 2} { continue }
    set aspect [expr {abs(log(double($count * $pitch_x) / ($rows * $pitch_y)))}]
    if {$best eq "" || $aspect < $best} {
        set best $aspect
        set columns $count
        set column_order $order
        set unit_rows $rows
    }
}
if {$best eq ""} { error "mimarray: no column order holds $mim(units) units and a trim of each capacitor in whole rows" }

# SLOTS
# Grid positions include the dummy ring: g from 0 to columns + 1, q from 0 to unit_rows + 1.
set trim_row [expr {$unit_rows / 2 + 1}]
set middle [expr {$columns / 2}]
foreach g [list $middle [expr {$middle + 1}]] {
    set net [dict get {A c1 B c2} [string index $column_order [expr {$g - 1}]]]
    set trim_column($net) $g
}
set tallest [expr {max($plate, $trim_height(c1), $trim_height(c2))}]

set y 0
for {set q 0} {$q <= $unit_rows + 1} {incr q} {
    set row_y($q) $y
    incr y [expr {$q == $trim_row ? $tallest - $plate + $pitch_y : $pitch_y}]
}
set array_top [expr {$y + $bottom}]
set array_right [expr {($columns + 2) * $pitch_x + $left}]

proc slot {g q} {
    global columns unit_rows column_order trim_row trim_column
    if {$g == 0 || $q == 0 || $g == $columns + 1 || $q == $unit_rows + 1} { return dummy }
    set net [dict get {A c1 B c2} [string index $column_order [expr {$g - 1}]]]
    if {$q == $trim_row && $g == $trim_column($net)} { return trim_$net }
    return $net
}

proc plate_height {kind} {
    global plate trim_height
    if {[string match trim_* $kind]} { return $trim_height([string range $kind 5 end]) }
    return $plate
}

# TRIM CELLS
# Contact strip, via3 column and enclosures as in leaf/mim_unit.mag
foreach name {c1 c2} {
    set height $trim_height($name)
    tile::open ${cell}_trim_$name
    tile::rect metal3 $left $bottom $right [expr {$height + $top - $plate}]
    tile::rect mimcap 0 0 $plate $height
    tile::rect metal4 880 39 1120 [expr {$height - 39}]
    tile::rect mimcc 881 40 1119 [expr {$height - 40}]
    tile::rect via3 2160 0 2224 $height
    tile::rect metal4 2144 -16 2240 [expr {$height + 16}]
    tile::write ${cell}_trim_$name $out
}

# CORE
# The metal 3 sheet under the whole array also closes the gap above the units of a taller trim row.
tile::open ${cell}_core
tile::rect metal3 $left $bottom $array_right $array_top
for {set g 0} {$g <= $columns + 1} {incr g} {
    for {set q 0} {$q <= $unit_rows + 1} {incr q} {
        set kind [slot $g $q]
        set leaf [dict get [list dummy mim_dummy c1 mim_unit c2 mim_unit trim_c1 ${cell}_trim_c1 trim_c2 ${cell}_trim_c2] $kind]
        tile::place $leaf [expr {$g * $pitch_x}] $row_y($q)
    }
}

# TOP PLATE CHAINS, VIAS AND STRAPS
# Chains follow the 1.2 um contact strip of the units; via4 is 1.2 um, the straps and buses 3 um.
set bus_width 600
set c1_bus [list $array_top [expr {$array_top + $bus_width}]]
set c2_bus [list [expr {$bottom - $bus_width}] $bottom]
for {set g 1} {$g <= $columns} {incr g} {
    set x [expr {$g * $pitch_x}]
    set net [dict get {A c1 B c2} [string index $column_order [expr {$g - 1}]]]
    for {set q 1} {$q < $unit_rows} {incr q} {
        set lower_top [expr {$row_y($q) + [plate_height [slot $g $q]]}]
        set upper_bottom $row_y([expr {$q + 1}])
        tile::rect metal4 [expr {$x + 880}] [expr {$lower_top - 100}] [expr {$x + 1120}] [expr {$upper_bottom + 100}]

        # one via4 a column, in the gap nearest its bus
        if {($net eq "c1" && $q == $unit_rows - 1) || ($net eq "c2" && $q == 1)} {
            set centre [expr {($lower_top + $upper_bottom) / 2}]
            tile::rect via4 [expr {$x + 880}] [expr {$centre - 120}] [expr {$x + 1120}] [expr {$centre + 120}]
            if {$net eq "c1"} {
                tile::rect metal5 [expr {$x + 700}] [expr {$centre - 180}] [expr {$x + 1300}] [lindex $c1_bus 1]
            } else {
                tile::rect metal5 [expr {$x + 700}] [lindex $c2_bus 0] [expr {$x + 1300}] [expr {$centre + 180}]
            }
        }
    }
}
tile::rect metal5 $left [lindex $c1_bus 0] $array_right [lindex $c1_bus 1]
tile::rect metal5 $left [lindex $c2_bus 0] $array_right [lindex $c2_bus 1]
tile::write ${cell}_core $out

# RING, GROUND TIES AND PINS
lassign [guard::wrap $cell ${cell}_core] pring nring
lassign $pring px1 py1 px2 py2
lassign $nring nx1 ny1 nx2 ny2
set segment $guard::segment

# The bottom plate sheet reaches the p+ ring in metal 3 and steps down to it through via2 and via1.
set tie_y [guard::snap_down [expr {$row_y($trim_row) + $plate / 2}] $segment]
foreach {ring_x sheet_x} [list [expr {$px1 - $segment}] [expr {$left + 100}] $px2 [expr {$array_right - 100}]] {
    set x2 [expr {$ring_x + $segment}]
    tile::rect metal2 $ring_x $tie_y $x2 [expr {$tie_y + $segment}]
    tile::rect metal3 [expr {min($ring_x, $sheet_x)}] $tie_y [expr {max($x2, $sheet_x)}] [expr {$tie_y + $segment}]
    tile::rect via1 [expr {$ring_x + 10}] [expr {$tie_y + 10}] [expr {$x2 - 10}] [expr {$tie_y + 90}]
    tile::rect via2 [expr {$ring_x + 10}] [expr {$tie_y + 10}] [expr {$x2 - 10}] [expr {$tie_y + 90}]
}

set edge [expr {$nx1 - $segment}]
foreach {net bus} [list C1 $c1_bus C2 $c2_bus] {
    lassign $bus y1 y2
    tile::rect metal5 $edge $y1 [expr {$left + 100}] $y2
    tile::pin $net metal5 $edge $y1 [expr {$edge + $bus_width}] $y2
}
tile::pin VSS metal1 [expr {$px1 - $segment}] 0 $px1 100
tile::pin VDD metal1 [expr {$nx1 - $segment}] 0 $nx1 100
tile::write $cell $out
quit -noprompt
