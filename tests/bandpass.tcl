# Bandpass of centre gain one sampled like the bench's sweep, as three columns
proc bandpass {f0 q from to perdecade} {
    set frequency {}
    set real {}
    set imag {}
    set count [expr {int(round(log10($to / $from) * $perdecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$from * pow(10, double($i) / $perdecade)}]
        set x [expr {$f / $f0}]
        set a [expr {1.0 - $x * $x}]
        set b [expr {$x / $q}]
        set d [expr {$a * $a + $b * $b}]
        lappend frequency $f
        lappend real [expr {$b * $b / $d}]
        lappend imag [expr {$b * $a / $d}]
    }
    return [list $frequency $real $imag]
}
