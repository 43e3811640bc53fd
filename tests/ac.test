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

cleanupTests
