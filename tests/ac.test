package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks ac.tcl]
set scratch [file join $root build test ac]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

source [file join $root tests bandpass.tcl]

# COLUMNS
test ac-columns-garbled {a row that is no number is an error} -body {
    ac::columns [write_file [file join $scratch garbled.txt] "frequency bp_real bp_imag\n1e4 1 0\n2e4 nan 0\n"] {frequency}
} -returnCodes error -match glob -result {*line 3: bp_real is not a number: nan}
test ac-columns-short {a short row is an error} -body {
    ac::columns [write_file [file join $scratch short.txt] "frequency bp_real bp_imag\n1e4 1 0\n2e4 1\n"] {frequency}
} -returnCodes error -match glob -result {*line 3: 2 fields, expected 3}
test ac-columns-absent {a missing column is an error} -body {
    ac::columns [write_file [file join $scratch absent.txt] "frequency bp_real\n1e4 1\n2e4 1\n"] {frequency bp_imag}
} -returnCodes error -match glob -result {*has no column bp_imag}
# BANDPASS RESPONSE
# Its phase in degrees at f by hand: the bandpass's atan((1 - x^2) Q / x) less the pole's atan(f/fp)
proc third_phase {f0 q fp f} {
    set x [expr {$f / $f0}]
    expr {(atan((1 - $x * $x) * $q / $x) - atan($f / $fp)) * 180 / acos(-1)}
}

# The same bandpass with its level raised and lowered by delta dB on alternate samples, which no smooth
# response can follow, so the fit's rms error is delta
proc ripple {delta} {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    set outreal {}
    set outimag {}
    set n 0
    foreach x $real y $imag {
        set scale [expr {pow(10, ($n % 2 ? $delta : -$delta) / 20.0)}]
        lappend outreal [expr {$x * $scale}]
        lappend outimag [expr {$y * $scale}]
        incr n
    }
    return [list $frequency $outreal $outimag]
}

proc relative {value expected} {
    expr {abs($value / $expected - 1)}
}

test ac-fit-q0707 {a second-order bandpass at Q = 0.707 is recovered within 0.1%} -body {
    lassign [bandpass 487.3e3 0.707 10e3 10e6 200] frequency real imag
    set result [ac::response $frequency $real $imag]
    list [expr {[relative [dict get $result f0_hz] 487.3e3] < 1e-3}] [expr {[relative [dict get $result q] 0.707] < 1e-3}] \
        [expr {[relative [dict get $result gain] 1.0] < 1e-3}] [expr {[dict get $result fit_db] < 1e-6}] \
        [expr {abs([dict get $result excess_phase_deg]) < 0.01}]
} -result {1 1 1 1 1}
test ac-fit-high-q {Q of 3 and of 10 are recovered within 0.1%} -body {
    set found {}
    foreach {f0 q perdecade} {512e3 3.0 200 500e3 10.0 100} {
        lassign [bandpass $f0 $q 10e3 10e6 $perdecade] frequency real imag
        set result [ac::response $frequency $real $imag]
        lappend found [expr {[relative [dict get $result f0_hz] $f0] < 1e-3}] [expr {[relative [dict get $result q] $q] < 1e-3}]
    }
    set found
} -result {1 1 1 1}
test ac-fit-low-q {a Q of 0.45 at code 0 is recovered within 0.1%} -body {
    lassign [bandpass 130e3 0.45 10e3 10e6 200] frequency real imag
    set result [ac::response $frequency $real $imag]
    list [expr {[relative [dict get $result f0_hz] 130e3] < 1e-3}] [expr {[relative [dict get $result q] 0.45] < 1e-3}]
} -result {1 1}
test ac-fit-step {a 0.2% shift of f0 is resolved} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    set low [dict get [ac::fit $frequency $real $imag] f0_hz]
    lassign [bandpass 501e3 0.707 10e3 10e6 200] frequency real imag
    set high [dict get [ac::fit $frequency $real $imag] f0_hz]
    near [expr {$high / $low}] 1.002 1e-5
} -result 1
test ac-fit-third-order {with a real pole at 4 MHz the fit reads the pole pair and the phase zero lies apart} -body {
    lassign [third_order 500e3 0.707 4e6 10e3 10e6 200] frequency real imag
    set result [ac::reading $frequency $real $imag]
    list [expr {[relative [dict get $result f0_hz] 500e3] < 0.01}] [expr {[relative [dict get $result q] 0.707] < 0.01}] \
        [expr {[dict get $result phase_zero_hz] < 0.95 * [dict get $result f0_hz]}] \
        [near [dict get $result excess_phase_deg] [third_phase 500e3 0.707 4e6 [dict get $result f0_hz]] 0.01]
} -result {1 1 1 1}
test ac-fit-third-order-gate {the pole at 4 MHz moves the peak Q past 1% of the fit, which fails} -body {
    lassign [third_order 500e3 0.707 4e6 10e3 10e6 200] frequency real imag
    ac::response $frequency $real $imag
} -returnCodes error -match glob -result {bandpass reading fails: peak Q * (limit 1%)}
test ac-fit-error-within {a fit error just within 0.05 dB passes} -body {
    lassign [ripple 0.0495] frequency real imag
    set result [ac::response $frequency $real $imag]
    near [dict get $result fit_db] 0.0495 5e-4
} -result 1
test ac-fit-error-past {a fit error just past 0.05 dB fails} -body {
    lassign [ripple 0.0505] frequency real imag
    ac::response $frequency $real $imag
} -returnCodes error -match glob -result {bandpass reading fails: fit error 0.0504* dB past 0.05 dB}
test ac-fit-error-probe {a probe reads the fit whatever its error} -body {
    lassign [ripple 0.2] frequency real imag
    set result [ac::fit $frequency $real $imag]
    list [expr {[relative [dict get $result f0_hz] 500e3] < 0.01}] [expr {[dict get $result fit_db] > 0.05}]
} -result {1 1}
test ac-fit-band-high {a sweep that ends below the fit band fails} -body {
    lassign [bandpass 500e3 0.707 10e3 650e3 200] frequency real imag
    ac::fit $frequency $real $imag
} -returnCodes error -match glob -result {the fit band * lies outside the sweep *}
test ac-fit-band-low {a sweep that starts above the fit band fails} -body {
    lassign [bandpass 500e3 0.707 400e3 10e6 200] frequency real imag
    ac::fit $frequency $real $imag
} -returnCodes error -match glob -result {the fit band * lies outside the sweep *}
test ac-fit-sparse {a fit band of fewer than five samples fails} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 10] frequency real imag
    ac::fit $frequency $real $imag
} -returnCodes error -match glob -result {the fit band holds * samples, fewer than 5}
test ac-fit-falling {frequencies that do not rise are an error} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    ac::fit [lreverse $frequency] [lreverse $real] [lreverse $imag]
} -returnCodes error -match glob -result {sweep frequencies do not rise*}
test ac-fit-lengths {columns of unequal length are an error} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    ac::fit $frequency [lrange $real 1 end] $imag
} -returnCodes error -result {response columns differ in length}
test ac-fit-zero {a response of zero is an error} -body {
    ac::fit {1e4 2e4 3e4} {0 1 1} {0 0 0}
} -returnCodes error -match glob -result {bandpass response is zero*}

# GATES OF THE PEAK READING
proc judged {f0_peak q_peak} {
    ac::gates [dict create f0_hz 500e3 q 0.707 fit_db 0.001 excess_phase_deg 0.0 f0_peak_hz $f0_peak q_peak $q_peak failures {}]
}
test ac-gates-within {a peak reading within 1% of the fit passes, above and below} -body {
    list [judged 504.9e3 0.707] [judged 495.1e3 0.707] [judged 500e3 [expr {0.707 * 1.0099}]] [judged 500e3 [expr {0.707 * 0.9901}]]
} -result {{} {} {} {}}
test ac-gates-f0-apart {a peak f0 just past 1% above or below the fit fails} -body {
    list [llength [judged 505.1e3 0.707]] [llength [judged 494.9e3 0.707]]
} -result {1 1}
test ac-gates-q-apart {a peak Q just past 1% above or below the fit fails} -body {
    list [llength [judged 500e3 [expr {0.707 * 1.0101}]]] [llength [judged 500e3 [expr {0.707 * 0.9899}]]]
} -result {1 1}
test ac-gates-unread {a peak that could not be read fails the gates} -body {
    ac::gates [dict create f0_hz 500e3 q 0.707 fit_db 0.001 excess_phase_deg 0.0 failures {{peak reading: the magnitude peak lies at an end of the fit band}}]
} -result {{peak reading: the magnitude peak lies at an end of the fit band}}
test ac-gates-phase-zero {a missing phase zero is no gate} -body {
    ac::gates [dict create f0_hz 500e3 q 0.707 fit_db 0.001 excess_phase_deg 0.0 f0_peak_hz 500e3 q_peak 0.707 failures {{phase zero: bandpass phase does not cross zero in the sweep}}]
} -result {}
test ac-peak-half-power {a half-power point outside the sweep fails the peak reading} -body {
    lassign [bandpass 500e3 0.707 300e3 10e6 200] frequency real imag
    ac::peak $frequency $real $imag [dict create band_low_hz 353.6e3 band_high_hz 707.1e3]
} -returnCodes error -match glob -result {a half-power point*}
test ac-peak-edge {a magnitude that rises through the fit band has its peak at the band's end} -body {
    lassign [bandpass 2e6 0.707 10e3 10e6 200] frequency real imag
    ac::peak $frequency $real $imag [dict create band_low_hz 353.6e3 band_high_hz 707.1e3]
} -returnCodes error -result {the magnitude peak lies at an end of the fit band}
test ac-gates-inverted {an inverted bandpass fails, as does one turned by more than 90 degrees} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    set inverted [ac::reading $frequency [lmap x $real {expr {-$x}}] [lmap y $imag {expr {-$y}}]]
    list [ac::gates $inverted] [llength [ac::gates [dict create f0_hz 500e3 q 0.707 fit_db 0.001 excess_phase_deg -90.5 failures {}]]] \
        [llength [ac::gates [dict create f0_hz 500e3 q 0.707 fit_db 0.001 excess_phase_deg -89.5 failures {}]]]
} -result {{{phase 180.0 degrees at f0: the bandpass is inverted}} 1 0}
test ac-phase-zero-none {a phase that never crosses zero is an error} -body {
    lassign [bandpass 5e6 0.707 10e3 1e6 200] frequency real imag
    ac::phase_zero $frequency $real $imag
} -returnCodes error -match glob -result {*does not cross zero*}
test ac-parabola {the parabola meets its three points and a hand value between} -body {
    lmap x {0 1.5 2} { format %.6f [ac::parabola {0 1 2} {1 0 1} $x] }
} -result {1.000000 0.250000 1.000000}


# POLES OF A LOOP RESPONSE
# A loop response with a pole pair of f_n and damping z, a real pole at f_p and a zero at f_z, at 40
# points a decade from 100 kHz to 100 MHz
proc loop_response {f_n z f_p f_z} {
    set frequency {}
    set real {}
    set imag {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e5 * pow(10, $i / 40.0)}]
        set x [expr {$f / $f_n}]
        set y [expr {$f / $f_p}]
        # denominator (1 - x^2 + j 2 z x)(1 + j y), numerator 1 + j f / f_z
        set dr [expr {(1 - $x * $x) - 2 * $z * $x * $y}]
        set di [expr {2 * $z * $x + (1 - $x * $x) * $y}]
        set nr 1.0
        set ni [expr {$f / $f_z}]
        set size [expr {$dr * $dr + $di * $di}]
        lappend frequency $f
        lappend real [expr {($nr * $dr + $ni * $di) / $size}]
        lappend imag [expr {($ni * $dr - $nr * $di) / $size}]
    }
    return [list $frequency $real $imag]
}

test ac-solve-known {a 3 x 3 system that needs a row exchange is solved} -body {
    lmap value [ac::solve {{0 2 1} {1 1 1} {2 1 0}} {7 6 4}] { format %.9f $value }
} -result {1.000000000 2.000000000 3.000000000}
test ac-solve-singular {a singular system is an error} -body {
    ac::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {singular fit}
test ac-cubic-roots {the roots of (1 + x)(1 + x + x^2) are -1 and -0.5 +- 0.866j} -body {
    lmap root [ac::cubic_roots 2 2 1] { lmap part $root { format %.6f $part } }
} -result {{-1.000000 0.000000} {-0.500000 0.866025} {-0.500000 -0.866025}}
test ac-cubic-three-real {three real roots come out real} -body {
    lsort -real [lmap root [ac::cubic_roots [expr {1 + 0.5 + 0.25}] [expr {0.5 + 0.25 + 0.125}] 0.125] { format %.6f [lindex $root 0] }]
} -result {-4.000000 -2.000000 -1.000000}
test ac-cubic-not-third {a denominator without its third-order term is an error} -body {
    ac::cubic_roots 1 1 0
} -returnCodes error -match glob -result {*not of third order*}
test ac-poles-pair {a pair at 7 MHz with damping 0.55, a pole at 20 MHz and a zero at 40 MHz are recovered} -body {
    set fit [ac::poles {*}[loop_response 7e6 0.55 20e6 40e6] 0.5e6 30e6]
    set pair [ac::pair [dict get $fit poles]]
    list [near [dict get $pair pair_hz] 7e6 7e3] [near [dict get $pair damping] 0.55 1e-3] [expr {[dict get $fit fit_error] < 1e-6}]
} -result {1 1 1}
test ac-poles-right-half {a pair in the right half plane reads as a damping below zero} -body {
    set pair [ac::pair [dict get [ac::poles {*}[loop_response 8.6e6 -0.25 14e6 18e6] 0.5e6 30e6] poles]]
    list [near [dict get $pair pair_hz] 8.6e6 9e3] [near [dict get $pair damping] -0.25 1e-3]
} -result {1 1}
test ac-poles-damping-step {dampings of 0.59 and 0.61 read apart, in both orders} -body {
    set low [dict get [ac::pair [dict get [ac::poles {*}[loop_response 7e6 0.59 20e6 40e6] 0.5e6 30e6] poles]] damping]
    set high [dict get [ac::pair [dict get [ac::poles {*}[loop_response 7e6 0.61 20e6 40e6] 0.5e6 30e6] poles]] damping]
    list [expr {$low < 0.6}] [expr {$high > 0.6}]
} -result {1 1}
test ac-poles-few-samples {a band with fewer than eight samples is an error} -body {
    ac::poles {*}[loop_response 7e6 0.55 20e6 40e6] 1e6 1.4e6
} -returnCodes error -match glob -result {*fewer than 8*}
test ac-poles-empty-band {a band whose top lies below its bottom is an error} -body {
    ac::poles {*}[loop_response 7e6 0.55 20e6 40e6] 30e6 0.5e6
} -returnCodes error -match glob -result {*is empty*}
test ac-poles-zero-response {a response of zero over the band is an error} -body {
    lassign [loop_response 7e6 0.55 20e6 40e6] frequency real imag
    ac::poles $frequency [lrepeat [llength $real] 0.0] [lrepeat [llength $imag] 0.0] 0.5e6 30e6
} -returnCodes error -match glob -result {*}
test ac-pair-least-complex {of two complex pairs the one of least magnitude is taken, in both orders} -body {
    set slow {-1e6 2e6}
    set fast {-1e7 1e7}
    list [dict get [ac::pair [list $slow {-1e6 -2e6} $fast {-1e7 -1e7}]] pair_hz] \
        [dict get [ac::pair [list $fast {-1e7 -1e7} $slow {-1e6 -2e6}]] pair_hz]
} -match glob -result {355881.* 355881.*}
test ac-pair-real {without a complex pair, the two slowest real poles pair, in any order} -body {
    set one [ac::pair {{-1e6 0} {-4e6 0} {-1e9 0}}]
    set two [ac::pair {{-1e9 0} {-4e6 0} {-1e6 0}}]
    list [format %.4f [dict get $one damping]] [format %.4f [dict get $two damping]]
} -result {1.2500 1.2500}
test ac-pair-real-right {a real pole in the right half plane reads as a damping of -1} -body {
    dict get [ac::pair {{2e6 0} {-4e6 0} {-1e9 0}}] damping
} -result -1.0
test ac-pair-too-few {a single real pole cannot pair} -body {
    ac::pair {{-1e6 0}}
} -returnCodes error -match glob -result {fewer than two*}

cleanupTests
