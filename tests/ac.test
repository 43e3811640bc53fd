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
test ac-response-f0 {f0 and Q of a hand-computed second-order bandpass} -body {
    lassign [bandpass 487.3e3 0.707 10e3 10e6 200] frequency real imag
    set result [ac::response $frequency $real $imag]
    list [near [dict get $result f0_hz] 487.3e3 10.0] [near [dict get $result q] 0.707 1e-3] [near [dict get $result gain] 1.0 1e-3]
} -result {1 1 1}
test ac-response-high-q {a Q of 3 is read as well} -body {
    lassign [bandpass 512e3 3.0 10e3 10e6 200] frequency real imag
    set result [ac::response $frequency $real $imag]
    list [near [dict get $result f0_hz] 512e3 10.0] [near [dict get $result q] 3.0 3e-3]
} -result {1 1}
test ac-response-q10 {a Q of 10 at 100 points a decade is read within 0.3%} -body {
    lassign [bandpass 500e3 10.0 10e3 10e6 100] frequency real imag
    set result [ac::response $frequency $real $imag]
    list [near [dict get $result f0_hz] 500e3 100.0] [near [dict get $result q] 10.0 0.03]
} -result {1 1}
test ac-response-peak-at-end {a peak at the last sample is an error} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 100] frequency real imag
    set last [expr {[lsearch -real -sorted -increasing -bisect $frequency 500e3] + 1}]
    ac::response [lrange $frequency 0 $last] [lrange $real 0 $last] [lrange $imag 0 $last]
} -returnCodes error -result {bandpass peak lies at the end of the sweep}
test ac-parabola {the parabola meets its three points and a hand value between} -body {
    lmap x {0 1.5 2} { format %.6f [ac::parabola {0 1 2} {1 0 1} $x] }
} -result {1.000000 0.250000 1.000000}
test ac-response-step {a 0.2% shift of f0 is resolved} -body {
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    set low [dict get [ac::response $frequency $real $imag] f0_hz]
    lassign [bandpass 501e3 0.707 10e3 10e6 200] frequency real imag
    set high [dict get [ac::response $frequency $real $imag] f0_hz]
    near [expr {$high / $low}] 1.002 1e-4
} -result 1
test ac-response-no-crossing {a phase that never crosses zero is an error} -body {
    lassign [bandpass 5e6 0.707 10e3 1e6 200] frequency real imag
    ac::response $frequency $real $imag
} -returnCodes error -match glob -result {*does not cross zero*}
test ac-response-narrow {a half-power point outside the sweep is an error} -body {
    lassign [bandpass 500e3 0.707 300e3 10e6 200] frequency real imag
    ac::response $frequency $real $imag
} -returnCodes error -match glob -result {a half-power point*}

cleanupTests
