# Closed guard rings around a cell: a p+ tap ring and an n-well ring, each a chain of abutting
# square segments. The cell is placed at the origin of the wrapper.

namespace eval guard {
    variable segment 100
    variable gap 100
    variable ring_gap 200
}

proc guard::snap_down {value step} { expr {int(floor(double($value) / $step)) * $step} }
proc guard::snap_up {value step} { expr {int(ceil(double($value) / $step)) * $step} }

# Segments along the outside of the box x1 y1 x2 y2
proc guard::ring {leaf x1 y1 x2 y2} {
    variable segment
    for {set x [expr {$x1 - $segment}]} {$x <= $x2} {incr x $segment} {
        tile::place $leaf $x [expr {$y1 - $segment}]
        tile::place $leaf $x $y2
    }
    for {set y $y1} {$y < $y2} {incr y $segment} {
        tile::place $leaf [expr {$x1 - $segment}] $y
        tile::place $leaf $x2 $y
    }
}

# Returns the inner boxes of the inner and the outer ring. Around nfets the p+ ring is inner; around
# pfets (inner guard_ntap) an n-well covers the core and the inner ring, so the n+ ring ties the body.
proc guard::wrap {wrapper core {inner guard_ptap}} {
    variable segment
    variable gap
    variable ring_gap
    set outer [dict get {guard_ptap guard_ntap guard_ntap guard_ptap} $inner]
    lassign [tile::bbox $core] llx lly urx ury
    tile::open $wrapper
    tile::place $core 0 0

    set px1 [snap_down [expr {$llx - $gap}] $segment]
    set py1 [snap_down [expr {$lly - $gap}] $segment]
    set px2 [snap_up [expr {$urx + $gap}] $segment]
    set py2 [snap_up [expr {$ury + $gap}] $segment]
    ring $inner $px1 $py1 $px2 $py2
    if {$inner eq "guard_ntap"} {
        set edge [expr {$segment + 36}]
        tile::rect nwell [expr {$px1 - $edge}] [expr {$py1 - $edge}] [expr {$px2 + $edge}] [expr {$py2 + $edge}]
    }

    set offset [expr {$segment + $ring_gap}]
    set nx1 [expr {$px1 - $offset}]
    set ny1 [expr {$py1 - $offset}]
    set nx2 [expr {$px2 + $offset}]
    set ny2 [expr {$py2 + $offset}]
    ring $outer $nx1 $ny1 $nx2 $ny2

    return [list [list $px1 $py1 $px2 $py2] [list $nx1 $ny1 $nx2 $ny2]]
}
