source [file join [file dirname [file dirname [file normalize [info script]]]] sizing spice.tcl]

namespace eval ac {
    variable fit_limit_db 0.05      ;# rms error of the fit over its band
    variable peak_limit 0.01        ;# peak reading against the fit, f0 and Q alike
    variable band [expr {sqrt(2.0)}] ;# the fit covers f0/band to band f0
    variable band_points 5          ;# fewest samples in the fit band
    variable rounds 30              ;# band updates before the fit is called unsettled
    variable db [expr {20 / log(10)}]
}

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

# SAMPLES
# Log frequency, level in dB and phase in radians of a response, with the sweep's own checks
proc ac::samples {frequency real imag} {
    if {[llength $frequency] != [llength $real] || [llength $frequency] != [llength $imag]} {
        error "response columns differ in length"
    }
    if {[llength $frequency] < 3} { error "response holds fewer than three samples" }
    set lnf {}
    set level {}
    set phase {}
    set previous ""
    foreach f $frequency x $real y $imag {
        foreach value [list $f $x $y] {
            if {![spice::number $value]} { error "response value is not a number: $value" }
        }
        if {$f <= 0} { error "sweep frequency $f is not positive" }
        if {$previous ne "" && $f <= $previous} { error "sweep frequencies do not rise at $f Hz" }
        set previous $f
        if {$x == 0 && $y == 0} { error "bandpass response is zero at $f Hz" }
        lappend lnf [expr {log($f)}]
        lappend level [expr {10 * log10($x * $x + $y * $y)}]
        lappend phase [expr {atan2($y, $x)}]
    }
    return [list $lnf $level $phase]
}

# SECOND-ORDER BANDPASS
# Level in dB of K (x/Q) / sqrt((1 - x^2)^2 + (x/Q)^2) at x = f/f0, and its derivatives in ln f0, ln Q
# and ln K
proc ac::model {lnf u v k} {
    variable db
    set x [expr {exp($lnf - $u)}]
    set q [expr {exp($v)}]
    set x2 [expr {$x * $x}]
    set d [expr {(1 - $x2) * (1 - $x2) + $x2 / ($q * $q)}]
    set level [expr {$db * ($k + log($x / $q) - 0.5 * log($d))}]
    set du [expr {$db * (-1 - (2 * $x2 * (1 - $x2) - $x2 / ($q * $q)) / $d)}]
    set dv [expr {$db * (-1 + $x2 / ($q * $q * $d))}]
    return [list $level $du $dv $db]
}

# Solution of a 3 x 3 system by Cramer's rule
proc ac::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc ac::solve3 {a b} {
    set det [det3 $a]
    if {$det == 0} { error "singular fit" }
    set x {}
    foreach column {0 1 2} {
        set m {}
        foreach row $a value $b { lappend m [lreplace $row $column $column $value] }
        lappend x [expr {[det3 $m] / $det}]
    }
    return $x
}

# Normal equations a and b of a least-squares fit with one more sample: its basis row g and value y
proc ac::accumulate {a b g y} {
    foreach row {0 1 2} {
        foreach column {0 1 2} {
            lset a $row $column [expr {[lindex $a $row $column] + [lindex $g $row] * [lindex $g $column]}]
        }
        lset b $row [expr {[lindex $b $row] + [lindex $g $row] * $y}]
    }
    return [list $a $b]
}

# Start of the fit from 1/|H|^2 = (1 + Q^2 (x - 1/x)^2) / K^2, which is linear in 1, w^2 and 1/w^2
proc ac::linear_start {lnf level indices centre} {
    set a {{0 0 0} {0 0 0} {0 0 0}}
    set b {0 0 0}
    foreach i $indices {
        set w [expr {exp([lindex $lnf $i] - $centre)}]
        set basis [list 1.0 [expr {$w * $w}] [expr {1 / ($w * $w)}]]
        lassign [accumulate $a $b $basis [expr {pow(10, -[lindex $level $i] / 10)}]] a b
    }
    lassign [solve3 $a $b] p0 p2 pm2
    if {$p2 <= 0 || $pm2 <= 0 || $p0 + 2 * sqrt($p2 * $pm2) <= 0} { return "" }
    set u [expr {$centre + 0.25 * log($pm2 / $p2)}]
    set gain2 [expr {1 / ($p0 + 2 * sqrt($p2 * $pm2))}]
    set q [expr {sqrt(sqrt($p2 * $pm2) * $gain2)}]
    return [list $u [expr {log($q)}] [expr {0.5 * log($gain2)}]]
}

# Damped Gauss-Newton steps on the level in dB; returns the parameters and the rms error
proc ac::refine {lnf level indices start} {
    lassign $start u v k
    set lambda 1e-3
    set error [rms $lnf $level $indices $u $v $k]
    for {set step 0} {$step < 100} {incr step} {
        set a {{0 0 0} {0 0 0} {0 0 0}}
        set b {0 0 0}
        foreach i $indices {
            lassign [model [lindex $lnf $i] $u $v $k] value du dv dk
            lassign [accumulate $a $b [list $du $dv $dk] [expr {[lindex $level $i] - $value}]] a b
        }
        set moved 0
        while {$lambda < 1e12} {
            set damped $a
            foreach row {0 1 2} { lset damped $row $row [expr {[lindex $a $row $row] * (1 + $lambda)}] }
            lassign [solve3 $damped $b] du dv dk
            set trial [rms $lnf $level $indices [expr {$u + $du}] [expr {$v + $dv}] [expr {$k + $dk}]]
            if {$trial <= $error} {
                set u [expr {$u + $du}]
                set v [expr {$v + $dv}]
                set k [expr {$k + $dk}]
                set change [expr {$error - $trial}]
                set error $trial
                set lambda [expr {max(1e-9, $lambda / 10)}]
                set moved 1
                break
            }
            set lambda [expr {$lambda * 10}]
        }
        if {!$moved || (abs($du) < 1e-12 && abs($dv) < 1e-12) || $change < 1e-14} { break }
    }
    return [list $u $v $k $error]
}

proc ac::rms {lnf level indices u v k} {
    set sum 0.0
    foreach i $indices {
        set r [expr {[lindex $level $i] - [lindex [model [lindex $lnf $i] $u $v $k] 0]}]
        set sum [expr {$sum + $r * $r}]
    }
    return [expr {sqrt($sum / [llength $indices])}]
}

# Indices of the samples from f0/band to band f0; the sweep must cover the band
proc ac::band_indices {lnf u} {
    variable band
    variable band_points
    set low [expr {$u - log($band)}]
    set high [expr {$u + log($band)}]
    if {$low < [lindex $lnf 0] || $high > [lindex $lnf end]} {
        error [format "the fit band %.4g to %.4g Hz lies outside the sweep from %.4g to %.4g Hz" \
            [expr {exp($low)}] [expr {exp($high)}] [expr {exp([lindex $lnf 0])}] [expr {exp([lindex $lnf end])}]]
    }
    set indices {}
    set i 0
    foreach x $lnf {
        if {$x >= $low && $x <= $high} { lappend indices $i }
        incr i
    }
    if {[llength $indices] < $band_points} { error "the fit band holds [llength $indices] samples, fewer than $band_points" }
    return $indices
}

# FIT
# f0, Q and the centre gain of the second-order bandpass magnitude fitted in dB over f0/sqrt(2) to
# sqrt(2) f0, the band following the fitted f0 until it holds still, and the rms error over it. It starts
# at the largest sample. The search steers on this alone.
proc ac::fit {frequency real imag} {
    variable rounds
    lassign [samples $frequency $real $imag] lnf level
    set top 0
    for {set i 1} {$i < [llength $level]} {incr i} {
        if {[lindex $level $i] > [lindex $level $top]} { set top $i }
    }
    set u [lindex $lnf $top]
    set indices [band_indices $lnf $u]
    set start [linear_start $lnf $level $indices $u]
    if {$start eq ""} { set start [list $u 0.0 [expr {[lindex $level $top] / $ac::db}]] }
    # A band that comes back is a cycle between neighbouring samples at its edges, which ends the search
    set seen {}
    for {set round 0} {$round < $rounds} {incr round} {
        lassign [refine $lnf $level $indices $start] u v k error
        set start [list $u $v $k]
        lappend seen $indices
        set next [band_indices $lnf $u]
        if {$next in $seen} {
            return [dict create f0_hz [expr {exp($u)}] q [expr {exp($v)}] gain [expr {exp($k)}] fit_db $error \
                band_low_hz [expr {exp([lindex $lnf [lindex $indices 0]])}] band_high_hz [expr {exp([lindex $lnf [lindex $indices end]])}]]
        }
        set indices $next
    }
    error "the fit band did not settle in $rounds rounds"
}

# PEAK READING
# The magnitude peak searched inside the fit band, on a parabola in log frequency through the largest
# sample and its neighbours, and its Q as f0 over the bandwidth between the half-power points.
proc ac::peak {frequency real imag fitted} {
    lassign [samples $frequency $real $imag] lnf level
    set low [expr {log([dict get $fitted band_low_hz])}]
    set high [expr {log([dict get $fitted band_high_hz])}]
    set inside {}
    set i 0
    foreach x $lnf {
        if {$x >= $low && $x <= $high} { lappend inside $i }
        incr i
    }
    if {[llength $inside] < 3} { error "the fit band holds fewer than three samples" }
    set top [lindex $inside 0]
    foreach i $inside {
        if {[lindex $level $i] > [lindex $level $top]} { set top $i }
    }
    if {$top == [lindex $inside 0] || $top == [lindex $inside end]} {
        error "the magnitude peak lies at an end of the fit band"
    }
    lassign [lrange $lnf [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $level [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set x [expr {$x1 - 0.5 * (($x1 - $x0) ** 2 * ($y1 - $y2) - ($x1 - $x2) ** 2 * ($y1 - $y0)) \
        / (($x1 - $x0) * ($y1 - $y2) - ($x1 - $x2) * ($y1 - $y0))}]
    set x [expr {min(max($x, $x0), $x2)}]
    set peak [parabola [list $x0 $x1 $x2] [list $y0 $y1 $y2] $x]
    set half [expr {$peak - 10 * log10(2.0)}]

    set lower ""
    for {set k $top} {$k > 0} {incr k -1} {
        if {[lindex $level [expr {$k - 1}]] < $half && [lindex $level $k] >= $half} {
            set lower [between [lindex $lnf [expr {$k - 1}]] [lindex $level [expr {$k - 1}]] [lindex $lnf $k] [lindex $level $k] $half]
            break
        }
    }
    set upper ""
    for {set k $top} {$k < [llength $lnf] - 1} {incr k} {
        if {[lindex $level $k] >= $half && [lindex $level [expr {$k + 1}]] < $half} {
            set upper [between [lindex $lnf $k] [lindex $level $k] [lindex $lnf [expr {$k + 1}]] [lindex $level [expr {$k + 1}]] $half]
            break
        }
    }
    if {$lower eq "" || $upper eq ""} { error "a half-power point of the bandpass lies outside the sweep" }
    set f0 [expr {exp($x)}]
    return [dict create f0_peak_hz $f0 q_peak [expr {$f0 / (exp($upper) - exp($lower))}]]
}

# PHASE
# The phase at the fitted f0 in degrees, a diagnostic of the loop's excess phase
proc ac::phase_at {frequency real imag f0} {
    lassign [samples $frequency $real $imag] lnf level phase
    set x [expr {log($f0)}]
    set j [lsearch -real -sorted -increasing -bisect $lnf $x]
    if {$j < 0 || $j >= [llength $lnf] - 1} { error "f0 $f0 Hz lies outside the sweep" }
    set p0 [lindex $phase $j]
    set p1 [lindex $phase [expr {$j + 1}]]
    set pi [expr {acos(-1)}]
    if {$p1 - $p0 > $pi} { set p1 [expr {$p1 - 2 * $pi}] }
    if {$p0 - $p1 > $pi} { set p1 [expr {$p1 + 2 * $pi}] }
    set p [expr {$p0 + ($p1 - $p0) * ($x - [lindex $lnf $j]) / ([lindex $lnf [expr {$j + 1}]] - [lindex $lnf $j])}]
    set degrees [expr {$p * 180 / $pi}]
    return [expr {fmod($degrees + 540.0, 360.0) - 180.0}]
}

# The frequency where the phase falls through zero, which is f0 only without excess phase
proc ac::phase_zero {frequency real imag} {
    lassign [samples $frequency $real $imag] lnf level phase
    set found ""
    set half [expr {acos(-1) / 2}]
    for {set i 0} {$i < [llength $phase] - 1} {incr i} {
        set p0 [lindex $phase $i]
        set p1 [lindex $phase [expr {$i + 1}]]
        if {$p0 > 0 && $p1 <= 0 && $p0 < $half && $p1 > -$half} {
            if {$found ne ""} { error "bandpass phase crosses zero more than once" }
            set found [expr {exp([between [lindex $lnf $i] $p0 [lindex $lnf [expr {$i + 1}]] $p1 0.0])}]
        }
    }
    if {$found eq ""} { error "bandpass phase does not cross zero in the sweep" }
    return $found
}

# READING
# Every figure of the response, unjudged: the fit, the peak reading, the phase at f0 and the phase
# zero. A part that cannot be read leaves its figures out and names itself in failures.
proc ac::reading {frequency real imag} {
    set result [fit $frequency $real $imag]
    set failures {}
    if {[catch {peak $frequency $real $imag $result} peak]} {
        lappend failures "peak reading: $peak"
    } else {
        set result [dict merge $result $peak]
    }
    dict set result excess_phase_deg [phase_at $frequency $real $imag [dict get $result f0_hz]]
    if {[catch {phase_zero $frequency $real $imag} zero]} {
        lappend failures "phase zero: $zero"
    } else {
        dict set result phase_zero_hz $zero
    }
    dict set result failures $failures
    return $result
}

# The gates of the reading: an upright bandpass, the fit within fit_limit_db, and the peak and its Q
# within peak_limit of the fit. The phase zero is no gate. Returns the failures, an empty list where every gate holds.
proc ac::gates {result} {
    variable fit_limit_db
    variable peak_limit
    set failures {}
    foreach failure [dict get $result failures] {
        if {![string match "phase zero:*" $failure]} { lappend failures $failure }
    }
    # A phase past 90 degrees at f0 is an inverted bandpass, whose magnitude alone would fit
    if {abs([dict get $result excess_phase_deg]) > 90} {
        lappend failures [format "phase %.1f degrees at f0: the bandpass is inverted" [dict get $result excess_phase_deg]]
    }
    if {[dict get $result fit_db] > $fit_limit_db} {
        lappend failures [format "fit error %.4g dB past %g dB" [dict get $result fit_db] $fit_limit_db]
    }
    foreach {peak fitted name} {f0_peak_hz f0_hz "peak f0" q_peak q "peak Q"} {
        if {![dict exists $result $peak]} { continue }
        set apart [expr {[dict get $result $peak] / [dict get $result $fitted] - 1}]
        if {abs($apart) > $peak_limit} {
            lappend failures [format "%s %.5g is %+.2f%% from the fit's %.5g (limit %g%%)" $name \
                [dict get $result $peak] [expr {100 * $apart}] [dict get $result $fitted] [expr {100 * $peak_limit}]]
        }
    }
    return $failures
}

# The judged reading: an error that names every failed gate
proc ac::response {frequency real imag} {
    set result [reading $frequency $real $imag]
    set failures [gates $result]
    if {[llength $failures]} { error "bandpass reading fails: [join $failures {; }]" }
    dict unset result failures
    return $result
}

# POLES OF A LOOP RESPONSE
# A closed-loop response H is fitted over a band with N(s)/D(s), N of second and D of third order in
# s/w0 (w0 the band's geometric centre), by Levy's linearised least squares H D - N = 0, reweighted
# by 1/|D| of the last round (Sanathanan and Koerner) for a fixed number of rounds.
namespace eval ac {
    variable pole_rounds 20
    variable pole_samples 8 ;# fewest samples in the band for six coefficients
}

# Solution of a square system by Gaussian elimination with partial pivoting
proc ac::solve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} { set pivot $i }
        }
        if {[lindex $a $pivot $k] == 0} { error "singular fit" }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
            set value [lindex $b $k]
            lset b $k [lindex $b $pivot]
            lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {double([lindex $a $i $k]) / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}] }
        lset x $i [expr {double($sum) / [lindex $a $i $i]}]
    }
    return $x
}

# Powers of x = j y as real and imaginary parts, up to the third
proc ac::powers {y} {
    return [list {1.0 0.0} [list 0.0 $y] [list [expr {-$y * $y}] 0.0] [list 0.0 [expr {-$y * $y * $y}]]]
}

proc ac::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Value of a polynomial in x = j y with real coefficients, lowest first
proc ac::polyval {coefficients y} {
    set re 0.0
    set im 0.0
    foreach c $coefficients power [lrange [powers $y] 0 [expr {[llength $coefficients] - 1}]] {
        set re [expr {$re + $c * [lindex $power 0]}]
        set im [expr {$im + $c * [lindex $power 1]}]
    }
    return [list $re $im]
}

# Roots of d3 x^3 + d2 x^2 + d1 x + 1, each as {real imaginary}: one real root by bisection, the other
# two from the quotient
proc ac::cubic_roots {d1 d2 d3} {
    if {$d3 == 0} { error "fitted denominator is not of third order" }
    set a [expr {double($d2) / $d3}]
    set b [expr {double($d1) / $d3}]
    set c [expr {1.0 / $d3}]
    set bound [expr {1 + max(abs($a), abs($b), abs($c))}]
    set low [expr {-$bound}]
    set high $bound
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set value [expr {(($middle + $a) * $middle + $b) * $middle + $c}]
        if {$value > 0} { set high $middle } else { set low $middle }
    }
    set r [expr {($low + $high) / 2}]
    # quotient x^2 + p x + q of the division by x - r
    set p [expr {$a + $r}]
    set q [expr {$b + $r * $p}]
    set discriminant [expr {$p * $p - 4 * $q}]
    set roots [list [list $r 0.0]]
    if {$discriminant >= 0} {
        lappend roots [list [expr {(-$p + sqrt($discriminant)) / 2}] 0.0] [list [expr {(-$p - sqrt($discriminant)) / 2}] 0.0]
    } else {
        set im [expr {sqrt(-$discriminant) / 2}]
        lappend roots [list [expr {-$p / 2}] $im] [list [expr {-$p / 2}] [expr {-$im}]]
    }
    return $roots
}

# The fit of a response over low to high Hz: its poles in rad/s as {real imaginary} and its rms error
# relative to the rms of the response over the band
proc ac::poles {frequency real imag low high} {
    variable pole_rounds
    variable pole_samples
    if {$low <= 0 || $high <= $low} { error "pole band $low to $high Hz is empty" }
    set samples {}
    foreach f $frequency re $real im $imag {
        if {$f >= $low && $f <= $high} { lappend samples $f $re $im }
    }
    if {[llength $samples] / 3 < $pole_samples} {
        error "pole band $low to $high Hz holds [expr {[llength $samples] / 3}] samples, fewer than $pole_samples"
    }
    set w0 [expr {2 * acos(-1) * sqrt($low * $high)}]
    set weights [lrepeat [expr {[llength $samples] / 3}] 1.0]
    set denominator {1.0 0.0 0.0 0.0}
    for {set round 0} {$round < $pole_rounds} {incr round} {
        set a [lrepeat 6 [lrepeat 6 0.0]]
        set b [lrepeat 6 0.0]
        set index 0
        foreach {f re im} $samples {
            set w [lindex $weights $index]
            incr index
            set x [powers [expr {2 * acos(-1) * $f / $w0}]]
            # unknowns n0 n1 n2 d1 d2 d3: sum n_k x^k - H sum d_k x^k = H
            set rows {{} {}}
            foreach k {0 1 2} {
                lassign [lindex $x $k] pr pi
                lset rows 0 end+1 [expr {$w * $pr}]
                lset rows 1 end+1 [expr {$w * $pi}]
            }
            foreach k {1 2 3} {
                lassign [cmul [list $re $im] [lindex $x $k]] pr pi
                lset rows 0 end+1 [expr {-$w * $pr}]
                lset rows 1 end+1 [expr {-$w * $pi}]
            }
            foreach row $rows value [list [expr {$w * $re}] [expr {$w * $im}]] {
                for {set i 0} {$i < 6} {incr i} {
                    for {set j 0} {$j < 6} {incr j} {
                        lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
                    }
                    lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $value}]
                }
            }
        }
        set p [solve $a $b]
        set numerator [lrange $p 0 2]
        set denominator [concat 1.0 [lrange $p 3 5]]
        set weights {}
        foreach {f re im} $samples {
            lassign [polyval $denominator [expr {2 * acos(-1) * $f / $w0}]] dr di
            set size [expr {hypot($dr, $di)}]
            if {$size == 0} { error "fitted denominator vanishes at $f Hz" }
            lappend weights [expr {1 / $size}]
        }
    }
    set error 0.0
    set level 0.0
    foreach {f re im} $samples {
        set y [expr {2 * acos(-1) * $f / $w0}]
        lassign [polyval $numerator $y] nr ni
        lassign [polyval $denominator $y] dr di
        set size [expr {$dr * $dr + $di * $di}]
        set hr [expr {($nr * $dr + $ni * $di) / $size}]
        set hi [expr {($ni * $dr - $nr * $di) / $size}]
        set error [expr {$error + ($hr - $re) ** 2 + ($hi - $im) ** 2}]
        set level [expr {$level + $re * $re + $im * $im}]
    }
    if {$level == 0} { error "response is zero over the pole band" }
    set poles {}
    foreach root [cubic_roots {*}[lrange $denominator 1 3]] {
        lappend poles [list [expr {[lindex $root 0] * $w0}] [expr {[lindex $root 1] * $w0}]]
    }
    return [dict create poles $poles fit_error [expr {sqrt($error / $level)}]]
}

# The dominant pair of a set of poles: the complex pair of least magnitude, or else the two real
# poles of least magnitude. Its frequency in Hz and damping; a pair in the right half plane has a
# damping below zero, and a real pole in the right half plane reads as a damping of -1.
proc ac::pair {poles} {
    set complex {}
    set real {}
    foreach pole $poles {
        lassign $pole re im
        if {abs($im) > 1e-6 * hypot($re, $im)} {
            if {$im > 0} { lappend complex $pole }
        } else {
            lappend real $re
        }
    }
    set tau [expr {2 * acos(-1)}]
    if {[llength $complex]} {
        set best ""
        foreach pole $complex {
            if {$best eq "" || hypot(abs([lindex $pole 0]), [lindex $pole 1]) < hypot(abs([lindex $best 0]), [lindex $best 1])} { set best $pole }
        }
        lassign $best re im
        set size [expr {hypot($re, $im)}]
        return [dict create pair_hz [expr {$size / $tau}] damping [expr {-$re / $size}]]
    }
    if {[llength $real] < 2} { error "fewer than two poles to pair" }
    set real [lsort -real -command {apply {{a b} { expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b) ? 1 : 0} }}} $real]
    lassign $real p1 p2
    if {$p1 >= 0 || $p2 >= 0} {
        return [dict create pair_hz [expr {sqrt(abs($p1 * $p2)) / $tau}] damping -1.0]
    }
    return [dict create pair_hz [expr {sqrt($p1 * $p2) / $tau}] damping [expr {-($p1 + $p2) / (2 * sqrt($p1 * $p2))}]]
}
