package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing dac.tcl]
set dac_folder [file join $root build test dac]
file delete -force $dac_folder
file mkdir $dac_folder

# HELPERS
proc dac_write {name text} {
    set path [file join $::dac_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc dac_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of a table with one field replaced in the row of CORNER at TEMP
proc dac_edit {path name corner temp column value} {
    set lines [split [string trim [dac_read $path]] \n]
    set columns [split [lindex $lines 1] ,]
    set index [lsearch -exact $columns $column]
    if {$index < 0} { error "no column $column in $path" }
    set number [dac_line $lines $corner $temp]
    set fields [lreplace [split [lindex $lines $number] ,] $index $index $value]
    return [dac_write $name [join [lreplace $lines $number $number [join $fields ,]] \n]]
}

proc dac_field {path corner temp column} {
    set lines [split [string trim [dac_read $path]] \n]
    set index [lsearch -exact [split [lindex $lines 1] ,] $column]
    return [lindex [split [lindex $lines [dac_line $lines $corner $temp]] ,] $index]
}

proc dac_line {lines corner temp} {
    set columns [split [lindex $lines 1] ,]
    set corner_index [lsearch -exact $columns corner]
    set temp_index [lsearch -exact $columns temp]
    for {set number 2} {$number < [llength $lines]} {incr number} {
        set fields [split [lindex $lines $number] ,]
        if {[lindex $fields $corner_index] eq $corner && [lindex $fields $temp_index] == $temp} { return $number }
    }
    error "no row for $corner at $temp C"
}

proc rising {start percents} {
    set values [list $start]
    foreach percent $percents {
        lappend values [expr {[lindex $values end] * (1 + $percent / 100.0)}]
    }
    return $values
}

# f0 codes: four coarse steps to 349 kHz, 24 fine steps, three to the top
proc f0_codes {fine {code0 130e3} {code31 1.5e6}} {
    set low [rising $code0 [lrepeat 4 [expr {100 * (pow(349e3 / $code0, 0.25) - 1)}]]]
    set middle [lrange [rising 349e3 $fine] 1 end]
    return [concat $low $middle 900e3 1.2e6 $code31]
}

proc fine {steps position percent} {
    lreplace [lrepeat $steps 2.9] $position $position $percent
}

# Q codes fall from code 0: 21 coarse steps to 0.85, then 10 fine steps
proc q_codes {fine {code0 10.5}} {
    set values [list $code0]
    set ratio [expr {pow($code0 / 0.85, 1 / 21.0)}]
    for {set code 1} {$code <= 21} {incr code} { lappend values [expr {[lindex $values end] / $ratio}] }
    foreach percent $fine { lappend values [expr {[lindex $values end] / (1 + $percent / 100.0)}] }
    return $values
}

# f0 LIMITS
test dac-f0-step-under {a fine step of 2.99% passes} -body {
    dac::check_f0 [f0_codes [fine 24 11 2.99]]
} -result {}
test dac-f0-step-past {a fine step of 3.01% fails} -body {
    dac::check_f0 [f0_codes [fine 24 11 3.01]]
} -result {{f0 step to code 16 is 3.010%, above 3.0%}}
test dac-f0-step-past-last {a step past 3% into the first code above 690 kHz fails} -body {
    dac::check_f0 [f0_codes [fine 24 23 3.01]]
} -result {{f0 step to code 28 is 3.010%, above 3.0%}}
test dac-f0-code0-high {code 0 at 134 kHz fails} -body {
    dac::check_f0 [f0_codes [fine 24 0 2.9] 134e3]
} -result {{f0 code 0 at 134.0 kHz, above 133 kHz}}
test dac-f0-code31-low {code 31 at 1.40 MHz fails} -body {
    dac::check_f0 [f0_codes [fine 24 0 2.9] 130e3 1.40e6]
} -result {{f0 code 31 at 1400.0 kHz, below 1410 kHz}}
test dac-f0-window-short {fine codes that stop short of 690 kHz fail} -body {
    dac::check_f0 [concat [lrange [f0_codes [fine 24 0 2.9]] 0 27] 680e3 900e3 1.2e6 1.5e6]
} -result {{f0 step to code 29 is 32.353%, above 3.0%}}
test dac-f0-count {31 codes fail} -body {
    dac::check_f0 [lrange [f0_codes [fine 24 0 2.9]] 0 30]
} -result {{31 codes, expected 32}}
test dac-f0-garbled {a code value that is no number fails} -body {
    dac::check_f0 [lreplace [f0_codes [fine 24 0 2.9]] 7 7 3.5e5x]
} -result {{code value 3.5e5x is not a positive number}}

# Q LIMITS
test dac-q-step-under {a fine Q step of 4.99% passes} -body {
    dac::check_q [q_codes [lreplace [lrepeat 10 4.5] 4 4 4.99]]
} -result {}
test dac-q-step-past {a fine Q step of 5.01% fails} -body {
    dac::check_q [q_codes [lreplace [lrepeat 10 4.5] 4 4 5.01]]
} -result {{Q step to code 26 is 5.010%, above 5.0%}}
test dac-q-code0-low {Q code 0 under 10 fails} -body {
    dac::check_q [q_codes [lrepeat 10 4.5] 9.9]
} -result {{Q code 0 at 9.900, below 10.0}}
test dac-q-window-short {Q codes that stop above 0.5657 fail} -body {
    dac::check_q [q_codes [lrepeat 10 4.0]]
} -match glob -result {{Q code 31 at 0.574*, above 0.5657} {no Q codes around the fine window}}

# WORST STEP IN BOTH ORDERS
test dac-worst-larger-first {the larger step first is found} -body {
    lassign [dac::worst_step {100.0 103.0 105.06} 0 2] code worst
    list $code [format %.2f $worst]
} -result {1 3.00}
test dac-worst-larger-last {the larger step last is found} -body {
    lassign [dac::worst_step {100.0 102.0 105.06} 0 2] code worst
    list $code [format %.2f $worst]
} -result {2 3.00}
test dac-worst-falling {a falling list gives the same step as a rising one} -body {
    lassign [dac::worst_step {105.06 102.0 100.0} 0 2] code worst
    list $code [format %.2f $worst]
} -result {1 3.00}

# TAP PLACEMENT
test dac-place-ends {taps start and end on the given units} -body {
    set taps [dac::place 630 992 24]
    list [llength $taps] [lindex $taps 0] [lindex $taps end]
} -result {25 630 992}
test dac-place-worst {no step exceeds the even step by more than one unit} -body {
    set taps [dac::place 630 992 24]
    set even [expr {pow(992.0 / 630, 1 / 24.0)}]
    set over {}
    foreach before [lrange $taps 0 end-1] after [lrange $taps 1 end] {
        if {$after > $before * $even + 1} { lappend over $before $after }
    }
    set over
} -result {}
test dac-place-crowded {more steps than units is an error} -body {
    dac::place 10 15 6
} -returnCodes error -result {6 steps do not fit between units 10 and 15}

# RESISTOR TEMPERATURE FIT
test dac-fit-quadratic {a quadratic through three points gives back its coefficients} -body {
    set points {}
    foreach temp {-40 27 85} {
        set d [expr {$temp - 25.0}]
        lappend points $temp [expr {2000 * (1 - 2.5e-3 * $d + 2.7e-6 * $d * $d)}]
    }
    set fit [dac::fit_tc $points]
    format "%.2f %.4g %.4g" [dict get $fit r25] [dict get $fit tc1] [dict get $fit tc2]
} -result {2000.00 -0.0025 2.7e-06}
test dac-fit-repeated {a repeated temperature is an error} -body {
    dac::fit_tc {27 2000 27 2001 85 1900}
} -returnCodes error -result {temperature fit needs three distinct temperatures}
test dac-hand-typical {the hand value of the typical unit} -body {
    format %.1f [dict get [dac::hand_tc typical 0.69 0.69] r25]
} -result 2174.1
test dac-compare-flat {a flat body fails against the model} -body {
    llength [dac::compare_tc [dac::hand_tc typical 0.69 0.69 1] [dac::hand_tc typical 0.69 0.69]]
} -result 2
test dac-compare-same {the model agrees with itself} -body {
    dac::compare_tc [dac::hand_tc high 0.69 0.69] [dac::hand_tc high 0.69 0.69]
} -result {}

# INPUT TABLES
set kit_table [file join $root sizing tables kit.csv]
set res_table [file join $root sizing tables kit_res.csv]
test dac-design-stored {the stored kit tables give a design that meets every limit} -body {
    set design [dac::design $kit_table $res_table 0.16 0.87 1.3]
    list [dict get $design failures] [dict get $design units] [dict get $design master]
} -result {{} 1100 1000}
test dac-table-missing {a missing kit table is an error} -body {
    dac::design [file join $dac_folder absent.csv] $res_table 0.16 0.87 1.3
} -returnCodes error -match glob -result {*not readable}
test dac-table-garbled {a garbled capacitance is an error} -body {
    dac::design [dac_edit $kit_table garbled.csv tt -40 c_unit_pf 0.2O6045] $res_table 0.16 0.87 1.3
} -returnCodes error -match glob -result {*row 1: c_unit_pf is not a number: 0.2O6045}
test dac-table-short-row {a row with a field missing is an error} -body {
    set lines [split [string trim [dac_read $res_table]] \n]
    set text [join [lreplace $lines 3 3 [join [lrange [split [lindex $lines 3] ,] 0 end-1] ,]] \n]
    dac::design $kit_table [dac_write short.csv $text] 0.16 0.87 1.3
} -returnCodes error -match glob -result {*row 2 has 4 fields, expected 5}
test dac-table-no-corner {a resistor table without the typical corner at 27 C is an error} -body {
    set lines [split [string trim [dac_read $res_table]] \n]
    set kept {}
    foreach line $lines {
        if {![string match tt,*,27,* $line]} { lappend kept $line }
    }
    dac::design $kit_table [dac_write nott.csv [join $kept \n]] 0.16 0.87 1.3
} -returnCodes error -result {0 rows for tt at 27 C, expected 1}
test dac-table-slow-quad {a quad twice as slow at ss, 85 C misses the top of the range} -body {
    set slow [expr {[dac_field $kit_table ss_low_supply_high_rc 85 ucox_ua_v2] / 2}]
    set design [dac::design [dac_edit $kit_table slow.csv ss_low_supply_high_rc 85 ucox_ua_v2 $slow] $res_table 0.16 0.87 1.3]
    dict get $design failures
} -match glob -result {*ss_low_supply_high_rc at 85 C: master tap above VDD*f0 code 31 at*}

cleanupTests
