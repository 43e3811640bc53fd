source [file join [file dirname [file dirname [file normalize [info script]]]] sizing spice.tcl]

namespace eval ac {}

# COLUMNS WRITTEN BY WRDATA
proc ac::columns {path names} {
    if {![file readable $path]} { error "data file $path not readable" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    foreach name $names {
        if {$name ni $header} { error "data file $path has no column $name" }
    }
    set data {}
    foreach name $header { dict set data $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} { error "$path line $number: [llength $line] fields, expected [llength $header]" }
        foreach name $header value $line {
            if {![spice::number $value]} { error "$path line $number: $name is not a number: $value" }
            dict lappend data $name $value
        }
    }
    if {$number < 3} { error "data file $path holds fewer than two rows" }
    return $data
}

# BANDPASS RESPONSE
proc ac::between {x0 y0 x1 y1 y} {
    return [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# Lagrange parabola through three points, evaluated at x
proc ac::parabola {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# f0 is the phase zero and Q comes from the half-power points around it, both interpolated in log frequency
proc ac::response {frequency real imag} {
    set phase {}
    set level {}
    foreach x $real y $imag {
        if {$x == 0 && $y == 0} { error "bandpass response is zero" }
        lappend phase [expr {atan2($y, $x)}]
        lappend level [expr {10 * log10($x * $x + $y * $y)}]
    }
    set lnf {}
    foreach f $frequency { lappend lnf [expr {log($f)}] }
    set count [llength $frequency]

    set centre -1
    for {set i 0} {$i < $count - 1} {incr i} {
        set p0 [lindex $phase $i]
        set p1 [lindex $phase [expr {$i + 1}]]
        if {$p0 > 0 && $p1 <= 0 && $p0 < acos(-1) / 2 && $p1 > -acos(-1) / 2} {
            if {$centre >= 0} { error "bandpass phase crosses zero more than once" }
            set centre $i
        }
    }
    if {$centre < 0} { error "bandpass phase does not cross zero in the sweep" }
    set i $centre
    set j [expr {$i + 1}]
    set x [between [lindex $lnf $i] [lindex $phase $i] [lindex $lnf $j] [lindex $phase $j] 0.0]
    # A chord under a sharp peak reads it low and Q with it (2% at Q = 10 and 100 points a decade),
    # so the peak level comes from a parabola through the nearest sample and its neighbours.
    set near [expr {$x - [lindex $lnf $i] < [lindex $lnf $j] - $x ? $i : $j}]
    if {$near < 1 || $near > $count - 2} { error "bandpass peak lies at the end of the sweep" }
    set peak [parabola [lrange $lnf [expr {$near - 1}] [expr {$near + 1}]] [lrange $level [expr {$near - 1}] [expr {$near + 1}]] $x]
    set half [expr {$peak - 10 * log10(2.0)}]

    set low ""
    for {set k $i} {$k > 0} {incr k -1} {
        if {[lindex $level [expr {$k - 1}]] < $half && [lindex $level $k] >= $half} {
            set low [between [lindex $lnf [expr {$k - 1}]] [lindex $level [expr {$k - 1}]] [lindex $lnf $k] [lindex $level $k] $half]
            break
        }
    }
    set high ""
    for {set k $j} {$k < $count - 1} {incr k} {
        if {[lindex $level $k] >= $half && [lindex $level [expr {$k + 1}]] < $half} {
            set high [between [lindex $lnf $k] [lindex $level $k] [lindex $lnf [expr {$k + 1}]] [lindex $level [expr {$k + 1}]] $half]
            break
        }
    }
    if {$low eq "" || $high eq ""} { error "a half-power point of the bandpass lies outside the sweep" }
    set f0 [expr {exp($x)}]
    return [dict create f0_hz $f0 gain [expr {pow(10, $peak / 20)}] q [expr {$f0 / (exp($high) - exp($low))}]]
}
