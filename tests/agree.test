package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks agree.tcl]
source [file join $root tests bandpass.tcl]
set scratch [file join $root build test agree]
file delete -force $scratch
file mkdir $scratch
set values [file join $root tests cases agree_values.sp]

proc agree_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# wrdata columns of a bandpass at f0 and Q
proc agree_data {name f0 q} {
    lassign [bandpass $f0 $q 10e3 10e6 100] frequency real imag
    set lines [list "frequency bp_real bp_imag"]
    foreach f $frequency x $real y $imag { lappend lines "$f $x $y" }
    agree_file $name [join $lines \n]\n
}

proc agree_run {data} {
    lassign [agree::judge [agree::hand $::values] [agree::measured $data]] lines failed
    return $failed
}

# HAND FIGURES
test agree-hand {the hand analysis reads the values file} -body {
    set hand [agree::hand $values]
    list [format %.1f [dict get $hand f0_hz]] [format %.5f [dict get $hand q]] [dict get $hand bp_sign]
} -result {500000.0 0.70711 1}
test agree-hand-missing {a missing values file is an error} -body {
    agree::hand [file join $scratch none.sp]
} -returnCodes error -match glob -result {values file * not readable}
test agree-hand-empty {an empty values file is an error} -body {
    agree::hand [agree_file empty.sp ""]
} -returnCodes error -match glob -result {hand analysis failed*no value for g1 g2 g3 g4 g5 g6 c1 c2*}
test agree-hand-garbled {a garbled value is an error} -body {
    agree::hand [agree_file garbled.sp ".param g1=44.4x g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p\n"]
} -returnCodes error -match glob -result {hand analysis failed*44.4x is not a number*}
test agree-hand-no-python {a missing Python is an error} -setup {
    set saved [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : ""}]
    set ::env(PYTHON) [file join $scratch no_python]
} -body {
    agree::hand $values
} -cleanup {
    set ::env(PYTHON) $saved
} -returnCodes error -match glob -result {hand analysis failed*}

# TOLERANCE OF 3%
test agree-f0-high-inside {f0 2.9% high agrees} -body {
    agree_run [agree_data f0_p29.txt [expr {500e3 * 1.029}] 0.70711]
} -result {}
test agree-f0-high-outside {f0 3.1% high differs} -body {
    agree_run [agree_data f0_p31.txt [expr {500e3 * 1.031}] 0.70711]
} -result f0_hz
test agree-f0-low-inside {f0 2.9% low agrees} -body {
    agree_run [agree_data f0_m29.txt [expr {500e3 * 0.971}] 0.70711]
} -result {}
test agree-f0-low-outside {f0 3.1% low differs} -body {
    agree_run [agree_data f0_m31.txt [expr {500e3 * 0.969}] 0.70711]
} -result f0_hz
test agree-q-high-inside {Q 2.9% high agrees} -body {
    agree_run [agree_data q_p29.txt 500e3 [expr {0.70711 * 1.029}]]
} -result {}
test agree-q-high-outside {Q 3.1% high differs} -body {
    agree_run [agree_data q_p31.txt 500e3 [expr {0.70711 * 1.031}]]
} -result q
test agree-q-low-inside {Q 2.9% low agrees} -body {
    agree_run [agree_data q_m29.txt 500e3 [expr {0.70711 * 0.971}]]
} -result {}
test agree-q-low-outside {Q 3.1% low differs} -body {
    agree_run [agree_data q_m31.txt 500e3 [expr {0.70711 * 0.969}]]
} -result q
test agree-both-outside {both figures outside are both named} -body {
    agree_run [agree_data both.txt [expr {500e3 * 0.95}] [expr {0.70711 * 1.05}]]
} -result {f0_hz q}

# AC DATA
test agree-data-missing {a missing AC file is an error} -body {
    agree::measured [file join $scratch none.txt]
} -returnCodes error -match glob -result {data file * not readable}
test agree-data-empty {an empty AC file is an error} -body {
    agree::measured [agree_file empty.txt ""]
} -returnCodes error -match glob -result {*has no column frequency}
test agree-data-garbled {a garbled AC row is an error} -body {
    agree::measured [agree_file garbled.txt "frequency bp_real bp_imag\n1e4 1 0\n2e4 x 0\n"]
} -returnCodes error -match glob -result {*bp_real is not a number: x}

# IDEAL BENCH
test agree-params-signed {a negative conductance becomes a sign and a magnitude} -body {
    agree::params [file join $root tests cases agree_signed.sp]
} -result {g1 44.42882938u s2 -1 g2 31.41592654u s3 -1 g3 31.41592654u g4 31.41592654u s5 -1 g5 44.42882938u g6 31.41592654u c1 10p c2 10p}
test agree-params-missing {a values file without c2 is an error} -body {
    agree::params [agree_file no_c2.sp ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p\n"]
} -returnCodes error -match glob -result {no value for c2 in *}
test agree-params-twice {a value given twice is an error} -body {
    agree::params [agree_file twice.sp ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p\n.param g4=2u\n"]
} -returnCodes error -match glob -result {g4 given twice in *}
test agree-params-garbled {a word without a value is an error} -body {
    agree::params [agree_file word.sp ".param g1 g2=1u\n"]
} -returnCodes error -match glob -result {garbled parameter g1 in *}
test agree-params-negative-capacitor {a negative capacitor is an error} -body {
    agree::params [agree_file negative.sp ".param g1=1u g2=1u g3=1u g4=1u g5=1u g6=1u c1=-1p c2=1p\n"]
} -returnCodes error -match glob -result {c1 is negative in *}
test agree-params-bad-number {a garbled number reaches the bench's override and is an error} -body {
    agree::simulate [agree_file bad.sp ".param g1=1x2 g2=1u g3=1u g4=1u g5=1u g6=1u c1=1p c2=1p\n"] [file join $scratch bad]
} -returnCodes error -match glob -result {parameter g1 has a garbled value 1x2}
test agree-simulate-signed {row 3 of Table 1 agrees with its own hand analysis in ngspice} -body {
    set data [agree::simulate [file join $root tests cases agree_signed.sp] [file join $scratch signed]]
    set hand [agree::hand [file join $root tests cases agree_signed.sp]]
    list [dict get $hand bp_sign] [lindex [agree::judge $hand [agree::measured $data [dict get $hand bp_sign]]] 1]
} -result {-1 {}}
test agree-simulate-wrong-sign {a BP of the other sign than the hand analysis is an error} -body {
    agree::measured [file join $scratch signed khn_ideal_ac.txt] 1
} -returnCodes error -result {bandpass reading fails: phase 180.0 degrees at f0: the bandpass is inverted}
test agree-sign-garbled {a BP sign other than 1 or -1 is an error} -body {
    agree::measured [file join $scratch signed khn_ideal_ac.txt] 0
} -returnCodes error -result {BP sign 0 is neither 1 nor -1}

# COMMAND
test agree-command-pass {the command exits 0 and says PASS on agreement} -body {
    set data [agree_data command_pass.txt 500e3 0.70711]
    list [catch {exec tclsh [file join $root checks agree.tcl] $values $data} output] [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) agree}]
} -result {0 {PASS agree: f0 and Q within 3.0% of the hand analysis}}
test agree-command-fail {the command exits 1 and says FAIL on a difference} -body {
    set data [agree_data command_fail.txt [expr {500e3 * 1.031}] 0.70711]
    list [catch {exec tclsh [file join $root checks agree.tcl] $values $data} output] [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) agree}]
} -result {1 {FAIL agree: f0_hz outside 3.0% of the hand analysis}}
test agree-command-usage {the command fails without its two files} -body {
    list [catch {exec tclsh [file join $root checks agree.tcl] $values} output] [lsearch -inline -regexp [split $output \n] {^(PASS|FAIL) agree}]
} -result {1 {FAIL agree: usage: agree.tcl VALUES AC_DATA, or agree.tcl -simulate VALUES FOLDER}}

cleanupTests
