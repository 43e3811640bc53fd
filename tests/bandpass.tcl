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

# The same bandpass through a real pole at fp
proc third_order {f0 q fp from to perdecade} {
    lassign [bandpass $f0 $q $from $to $perdecade] frequency real imag
    set outreal {}
    set outimag {}
    foreach f $frequency x $real y $imag {
        set b [expr {$f / $fp}]
        set d [expr {1 + $b * $b}]
        lappend outreal [expr {($x + $y * $b) / $d}]
        lappend outimag [expr {($y - $x * $b) / $d}]
    }
    return [list $frequency $outreal $outimag]
}
