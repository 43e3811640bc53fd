# f0 and Q taps of the 5-bit string DAC, and the res_xhigh_po unit over the corners

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval dac {
    variable temperatures {-40 27 85}
    variable unit_width 0.69
    variable unit_length 0.69

    # Units from Vb to the 500 kHz tap of G4, and from the master tap to VDD
    variable calibration_units 800
    variable upper_units 100

    variable f0_calibration 500e3
    variable q_calibration [expr {1 / sqrt(2)}]
    variable f0_code0_max 133e3
    variable f0_code31_min 1.41e6
    variable f0_fine_low 350e3
    variable f0_fine_high 690e3
    variable f0_step_max 3.0
    variable q_code0_min 10.0
    variable q_fine_high [expr {1.2 / sqrt(2)}]
    variable q_fine_low [expr {0.8 / sqrt(2)}]
    variable q_step_max 5.0

    # Steps of each stretch of codes, from code 0 upwards
    variable f0_low_steps 4
    variable f0_fine_steps 24
    variable f0_high_steps 3
    variable q_coarse_steps 21
    variable q_fine_steps 10

    # Rows f0_range_low and f0_range_high of the limits file
    variable corner_f0_min_max 200e3
    variable corner_f0_max_min 1e6

    variable res_columns {corner process res temp r_unit_kohm}
    variable f0_columns {code segment_units tap_units master_fraction f0_khz step_pct quantisation_pct}
    variable q_columns {code segment_units tap_units master_fraction q step_pct quantisation_pct}
    variable corner_columns {corner temp vdd vb_v rc_factor dv_calibration_v dv_master_v servo_headroom_v f0_code0_khz f0_code31_khz calibration_code calibration_error_pct}
}

# UNIT RESISTOR OVER THE CORNERS
proc dac::measure {folder} {
    variable temperatures
    variable unit_width
    variable unit_length
    set rows {}
    foreach corner [spice::corners] {
        foreach temp $temperatures {
            set name [dict get $corner name]
            set deck [spice::deck [file join $folder $name$temp] kit_res $corner $temp \
                [file join $spice::root benches kit_res.sp] {} [list unit_width $unit_width unit_length $unit_length]]
            set row [spice::figures [spice::run $deck] r_unit_kohm]
            foreach key {process res} { dict set row $key [dict get $corner $key] }
            dict set row corner $name
            dict set row temp $temp
            lappend rows $row
        }
    }
    return $rows
}

proc dac::row {rows corner temp} {
    set found {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row temp] == $temp} { lappend found $row }
    }
    if {[llength $found] != 1} { error "[llength $found] rows for $corner at $temp C, expected 1" }
    return [lindex $found 0]
}

# R(T) = R25 (1 + tc1 (T - 25) + tc2 (T - 25)^2) through three points
proc dac::fit_tc {points} {
    if {[llength $points] != 6} { error "temperature fit needs three points, got [expr {[llength $points] / 2}]" }
    lassign $points t1 r1 t2 r2 t3 r3
    lassign [list [expr {$t1 - 25.0}] [expr {$t2 - 25.0}] [expr {$t3 - 25.0}]] d1 d2 d3
    if {$d1 == $d2 || $d2 == $d3 || $d1 == $d3} { error "temperature fit needs three distinct temperatures" }
    set slope12 [expr {($r2 - $r1) / ($d2 - $d1)}]
    set slope23 [expr {($r3 - $r2) / ($d3 - $d2)}]
    set c2 [expr {($slope23 - $slope12) / ($d3 - $d1)}]
    set c1 [expr {$slope12 - $c2 * ($d1 + $d2)}]
    set c0 [expr {$r1 - $slope12 * $d1 + $c2 * $d1 * $d2}]
    if {$c0 <= 0} { error "temperature fit gives R25 of $c0" }
    return [dict create r25 $c0 tc1 [expr {$c1 / $c0}] tc2 [expr {$c2 / $c0}]]
}

# Hand values from sky130_fd_pr__res_xhigh_po in models_resistors.spice. With flat set the
# body carries no temperature coefficient, which is what ngspice does with it.
proc dac::hand_tc {res width length {flat 0}} {
    set sheet [dict get {typical 2000.0 high 2300.0 low 1700.0} $res]
    set head [dict get {typical 1.0 high 1.125 low 0.875} $res]
    set crowding [expr {0.0672 * max(0.69 - $width, 0)}]
    set weff [expr {$width - 0.056 - $crowding}]
    set body [expr {$sheet * ($length - 0.0592) / $weff}]
    set heads [expr {2 * 188.2 * $head / ($weff + 1.41)}]
    set body_tc1 [expr {$flat ? 0.0 : -1.47e-3 - 5e-7 * $sheet}]
    set body_tc2 [expr {$flat ? 0.0 : 2.7e-6}]
    set total [expr {$body + $heads}]
    return [dict create r25 $total \
        tc1 [expr {($body * $body_tc1 + $heads * -4.3e-4) / $total}] \
        tc2 [expr {($body * $body_tc2 + $heads * -1.3e-5) / $total}]]
}

# Tolerances: 0.5% on R25, 1e-5 per K on tc1 and 1e-7 per K2 on tc2, which over 65 K
# is 0.07% of R against the 2% that the servo may leave in the master conductance
proc dac::compare_tc {fit hand} {
    set failures {}
    set r [expr {[dict get $fit r25] / [dict get $hand r25] - 1}]
    if {abs($r) > 0.005} { lappend failures [format "R25 off the hand value by %.2f%%" [expr {100 * $r}]] }
    foreach {key tolerance} {tc1 1e-5 tc2 1e-7} {
        set difference [expr {[dict get $fit $key] - [dict get $hand $key]}]
        if {abs($difference) > $tolerance} {
            lappend failures [format "%s %.4g against %.4g by hand" $key [dict get $fit $key] [dict get $hand $key]]
        }
    }
    return $failures
}

proc dac::check_res {rows} {
    variable temperatures
    variable unit_width
    variable unit_length
    set report {}
    set failures {}
    foreach corner [spice::corners] {
        set name [dict get $corner name]
        set points {}
        foreach temp $temperatures {
            lappend points $temp [expr {1000.0 * [dict get [row $rows $name $temp] r_unit_kohm]}]
        }
        set fit [fit_tc $points]
        set res [dict get $corner res]
        set model [hand_tc $res $unit_width $unit_length]
        set flat [hand_tc $res $unit_width $unit_length 1]
        lappend report [format "%-22s R25 %7.1f ohm  tc1 %.4g  tc2 %.4g  model %.4g %.4g  flat body %.4g %.4g" \
            $name [dict get $fit r25] [dict get $fit tc1] [dict get $fit tc2] \
            [dict get $model tc1] [dict get $model tc2] [dict get $flat tc1] [dict get $flat tc2]]
        foreach failure [compare_tc $fit $model] { lappend failures "$name: $failure" }
    }
    return [list $report $failures]
}

# TAP PLACEMENT
# Whole-unit taps from LOW to HIGH in STEPS steps with the smallest worst ratio, found by
# bisection on the ratio with greedy placement that leaves a unit for each step to come
proc dac::place {low high steps} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $low < 1} {
        error "taps need whole positive units, got $low and $high"
    }
    if {$high - $low < $steps} { error "$steps steps do not fit between units $low and $high" }
    set bottom 1.0
    set top [expr {double($high) / $low}]
    for {set round 0} {$round < 60} {incr round} {
        set ratio [expr {($bottom + $top) / 2}]
        if {[lindex [greedy $low $high $steps $ratio] end] == $high} { set top $ratio } else { set bottom $ratio }
    }
    set taps [greedy $low $high $steps $top]
    if {[lindex $taps end] != $high} { error "no placement from $low to $high in $steps steps" }
    return $taps
}

proc dac::greedy {low high steps ratio} {
    set taps [list $low]
    set tap $low
    for {set step 1} {$step <= $steps} {incr step} {
        set next [expr {min(int(floor($tap * $ratio + 1e-9)), $high - ($steps - $step))}]
        if {$next <= $tap} { return $taps }
        set tap $next
        lappend taps $tap
    }
    return $taps
}

# STEPS AND CHECKS
proc dac::step {before after} {
    expr {100.0 * (max($after / $before, $before / $after) - 1)}
}

# Largest step between codes FIRST and LAST, as code and percent
proc dac::worst_step {values first last} {
    set worst_code ""
    set worst -1.0
    for {set code [expr {$first + 1}]} {$code <= $last} {incr code} {
        set value [step [lindex $values [expr {$code - 1}]] [lindex $values $code]]
        if {$value > $worst} {
            set worst $value
            set worst_code $code
        }
    }
    if {$worst_code eq ""} { error "no step between codes $first and $last" }
    return [list $worst_code $worst]
}

proc dac::check_codes {values} {
    if {[llength $values] != 32} { return [list "[llength $values] codes, expected 32"] }
    foreach value $values {
        if {![spice::number $value] || $value <= 0} { return [list "code value $value is not a positive number"] }
    }
    return {}
}

proc dac::check_f0 {f0s} {
    variable f0_code0_max
    variable f0_code31_min
    variable f0_fine_low
    variable f0_fine_high
    variable f0_step_max
    set failures [check_codes $f0s]
    if {[llength $failures]} { return $failures }
    for {set code 1} {$code < 32} {incr code} {
        if {[lindex $f0s $code] <= [lindex $f0s [expr {$code - 1}]]} { lappend failures "f0 code $code does not rise" }
    }
    if {[lindex $f0s 0] > $f0_code0_max} { lappend failures [format "f0 code 0 at %.1f kHz, above %.0f kHz" [expr {[lindex $f0s 0] / 1e3}] [expr {$f0_code0_max / 1e3}]] }
    if {[lindex $f0s 31] < $f0_code31_min} { lappend failures [format "f0 code 31 at %.1f kHz, below %.0f kHz" [expr {[lindex $f0s 31] / 1e3}] [expr {$f0_code31_min / 1e3}]] }
    return [concat $failures [fine_steps $f0s $f0_fine_low $f0_fine_high 1 f0 $f0_step_max]]
}

# The codes that bracket a fine window from low to high: the last code at or before its near end
# and the first code at or past its far end, for a rising or a falling sequence; empty where none is
proc dac::window {values low high rising} {
    set first ""
    set last ""
    for {set code 0} {$code < 32} {incr code} {
        set value [lindex $values $code]
        if {$rising ? $value <= $low : $value >= $high} { set first $code }
        if {$last eq "" && ($rising ? $value >= $high : $value <= $low)} { set last $code }
    }
    return [list $first $last]
}

proc dac::fine_steps {values low high rising name limit} {
    lassign [window $values $low $high $rising] first last
    if {$first eq "" || $last eq ""} { return [list "no $name codes around the fine window"] }
    lassign [worst_step $values $first $last] code worst
    if {$worst > $limit} { return [list [format "%s step to code %d is %.3f%%, above %.1f%%" $name $code $worst $limit]] }
    return {}
}

# Q falls as the code rises, since the Q taps rise along the string like the f0 taps
proc dac::check_q {qs} {
    variable q_code0_min
    variable q_fine_high
    variable q_fine_low
    variable q_step_max
    set failures [check_codes $qs]
    if {[llength $failures]} { return $failures }
    for {set code 1} {$code < 32} {incr code} {
        if {[lindex $qs $code] >= [lindex $qs [expr {$code - 1}]]} { lappend failures "Q code $code does not fall" }
    }
    if {[lindex $qs 0] < $q_code0_min} { lappend failures [format "Q code 0 at %.3f, below %.1f" [lindex $qs 0] $q_code0_min] }
    if {[lindex $qs 31] > $q_fine_low} { lappend failures [format "Q code 31 at %.4f, above %.4f" [lindex $qs 31] $q_fine_low] }
    return [concat $failures [fine_steps $qs $q_fine_low $q_fine_high 0 Q $q_step_max]]
}

# STRING
# Lower taps count units from Vb; an upper tap counts units above the master tap
proc dac::string_taps {dv vb vdd} {
    variable calibration_units
    variable upper_units
    variable f0_calibration
    variable q_calibration
    variable f0_code0_max
    variable f0_fine_low
    variable f0_fine_high
    variable q_code0_min
    variable q_fine_high
    variable q_fine_low
    variable f0_low_steps
    variable f0_fine_steps
    variable f0_high_steps
    variable q_coarse_steps
    variable q_fine_steps
    set units $calibration_units

    set code0 [expr {int(floor($units * pow($f0_code0_max / $f0_calibration, 2 / 3.0)))}]
    set fine_low [expr {int(floor($units * pow($f0_fine_low / $f0_calibration, 2 / 3.0)))}]
    set fine_high [expr {int(ceil($units * pow($f0_fine_high / $f0_calibration, 2 / 3.0)))}]
    set f0_lower [concat [place $code0 $fine_low $f0_low_steps] [lrange [place $fine_low $fine_high $f0_fine_steps] 1 end]]

    set q0 [expr {int(floor($units * $q_calibration / $q_code0_min))}]
    set q_low [expr {int(floor($units * $q_calibration / $q_fine_high))}]
    set q_high [expr {int(ceil($units * $q_calibration / $q_fine_low))}]
    set q_taps [concat [place $q0 $q_low $q_coarse_steps] [lrange [place $q_low $q_high $q_fine_steps] 1 end]]

    # The master sits at the highest tap that must track the servo
    set master [expr {max($fine_high, $q_high)}]
    set dv_master [expr {$dv * $master / $units}]
    set span [expr {$vdd - $vb - $dv_master}]
    if {$span <= 0} { error "master tap at [format %.3f $dv_master] V above Vb reaches VDD" }

    # Upper codes at even ratios from the fine window to VDD, the last one at VDD
    set f0_vdd [expr {$f0_calibration * pow(($vdd - $vb) / $dv, 1.5)}]
    set upper {}
    for {set step 1} {$step < $f0_high_steps} {incr step} {
        set f0 [expr {$f0_fine_high * pow($f0_vdd / $f0_fine_high, double($step) / $f0_high_steps)}]
        set dv_code [expr {$dv * pow($f0 / $f0_calibration, 2 / 3.0)}]
        set tap [expr {int(round($upper_units * ($dv_code - $dv_master) / $span))}]
        if {$tap < 1} { error "upper code $step lies below the master tap" }
        lappend upper $tap
    }
    lappend upper $upper_units
    return [dict create f0_lower $f0_lower f0_upper $upper q $q_taps master $master]
}

# Ideal continuous value of each code, to which each step's quantisation error refers
proc dac::ideal_f0 {f0_vdd} {
    variable f0_code0_max
    variable f0_fine_low
    variable f0_fine_high
    variable f0_low_steps
    variable f0_fine_steps
    variable f0_high_steps
    set values {}
    foreach {from to steps} [list $f0_code0_max $f0_fine_low $f0_low_steps $f0_fine_low $f0_fine_high $f0_fine_steps $f0_fine_high $f0_vdd $f0_high_steps] {
        set start [expr {[llength $values] ? 1 : 0}]
        for {set step $start} {$step <= $steps} {incr step} {
            lappend values [expr {$from * pow(double($to) / $from, double($step) / $steps)}]
        }
    }
    return $values
}

proc dac::ideal_q {} {
    variable q_code0_min
    variable q_fine_high
    variable q_fine_low
    variable q_coarse_steps
    variable q_fine_steps
    set values {}
    foreach {from to steps} [list $q_code0_min $q_fine_high $q_coarse_steps $q_fine_high $q_fine_low $q_fine_steps] {
        set start [expr {[llength $values] ? 1 : 0}]
        for {set step $start} {$step <= $steps} {incr step} {
            lappend values [expr {$from * pow(double($to) / $from, double($step) / $steps)}]
        }
    }
    return $values
}

# TABLES
proc dac::tables {dv vb vdd} {
    variable calibration_units
    variable upper_units
    variable f0_calibration
    variable q_calibration
    set taps [string_taps $dv $vb $vdd]
    set master [dict get $taps master]
    set dv_master [expr {$dv * $master / $calibration_units}]
    set span [expr {$vdd - $vb - $dv_master}]

    # f0 codes below the master follow the servo, those above follow VDD
    set positions {}
    set fractions {}
    foreach tap [dict get $taps f0_lower] {
        lappend positions $tap
        lappend fractions [expr {double($tap) / $master}]
    }
    foreach tap [dict get $taps f0_upper] {
        lappend positions [expr {$master + $tap}]
        lappend fractions [expr {($dv_master + $span * $tap / $upper_units) / $dv_master}]
    }
    set f0s {}
    foreach fraction $fractions {
        lappend f0s [expr {$f0_calibration * pow($fraction * $dv_master / $dv, 1.5)}]
    }
    set ideal [ideal_f0 [expr {$f0_calibration * pow(($vdd - $vb) / $dv, 1.5)}]]
    set f0_rows [rows $positions $fractions $f0s $ideal f0_khz 1e-3]

    set qs {}
    set fractions {}
    foreach tap [dict get $taps q] {
        lappend fractions [expr {double($tap) / $master}]
        lappend qs [expr {$q_calibration * $calibration_units / $tap}]
    }
    set q_rows [rows [dict get $taps q] $fractions $qs [ideal_q] q 1]

    return [dict create f0 $f0s q $qs f0_rows $f0_rows q_rows $q_rows master $master \
        dv_master $dv_master units [expr {$master + $upper_units}]]
}

proc dac::rows {positions fractions values ideal name scale} {
    set rows {}
    set previous 0
    for {set code 0} {$code < [llength $values]} {incr code} {
        set position [lindex $positions $code]
        set row [dict create code $code segment_units [expr {$position - $previous}] tap_units $position \
            master_fraction [format %.5f [lindex $fractions $code]] $name [format %.4f [expr {[lindex $values $code] * $scale}]] \
            step_pct "" quantisation_pct ""]
        if {$code > 0} {
            set before [expr {$code - 1}]
            set actual [step [lindex $values $before] [lindex $values $code]]
            set wanted [step [lindex $ideal $before] [lindex $ideal $code]]
            dict set row step_pct [format %.3f $actual]
            dict set row quantisation_pct [format %.3f [expr {$actual - $wanted}]]
        }
        lappend rows $row
        set previous $position
    }
    return $rows
}

# CORNERS
# The servo holds the master conductance at I_test/V_test with V_test tracking the typical
# resistor over temperature, so a code's conductance scales with R_tt(T)/R(T) and f0 with
# R_tt(T) C_tt / (R(T) C). Codes above the master follow VDD - Vb instead.
proc dac::corners {kit res design dv} {
    variable temperatures
    variable calibration_units
    variable upper_units
    variable f0_calibration
    variable corner_f0_min_max
    variable corner_f0_max_min
    set typical [row $kit tt 27]
    set rows {}
    set failures {}
    set f0s [dict get $design f0]
    set master [dict get $design master]
    foreach corner [spice::corners] {
        set name [dict get $corner name]
        foreach temp $temperatures {
            set point [row $kit $name $temp]
            set resistance [expr {[dict get [row $res tt $temp] r_unit_kohm] / [dict get [row $res $name $temp] r_unit_kohm]}]
            set factor [expr {$resistance * [dict get [row $kit tt $temp] c_unit_pf] / [dict get $point c_unit_pf]}]
            set dv_calibration [expr {$dv * [dict get $typical ucox_ua_v2] / [dict get $point ucox_ua_v2] * $resistance}]
            set dv_master [expr {$dv_calibration * $master / $calibration_units}]
            set vdd [dict get $point vdd]
            set vb [dict get $point vb_v]
            set headroom [expr {$vdd - $vb - $dv_master}]
            set code0 [expr {[lindex $f0s 0] * $factor}]
            set code31 [expr {$f0_calibration * $factor * pow(($vdd - $vb) / $dv_calibration, 1.5)}]

            # Calibration code: the tracking code nearest 500 kHz
            set best ""
            for {set code 0} {$code < 32} {incr code} {
                if {[dict get [lindex [dict get $design f0_rows] $code] tap_units] > $master} { break }
                set error [expr {[lindex $f0s $code] * $factor / $f0_calibration - 1}]
                if {$best eq "" || abs(log(1 + $error)) < abs(log(1 + $best_error))} {
                    set best $code
                    set best_error $error
                }
            }
            lappend rows [dict create corner $name temp $temp vdd $vdd vb_v $vb rc_factor [format %.4f $factor] \
                dv_calibration_v [format %.4f $dv_calibration] dv_master_v [format %.4f $dv_master] \
                servo_headroom_v [format %.4f $headroom] f0_code0_khz [format %.1f [expr {$code0 / 1e3}]] \
                f0_code31_khz [format %.1f [expr {$code31 / 1e3}]] calibration_code $best \
                calibration_error_pct [format %.3f [expr {100 * $best_error}]]]
            set where "$name at $temp C"
            if {$headroom <= 0} { lappend failures "$where: master tap above VDD" }
            if {$code0 > $corner_f0_min_max} { lappend failures [format "%s: f0 code 0 at %.1f kHz" $where [expr {$code0 / 1e3}]] }
            if {$code31 < $corner_f0_max_min} { lappend failures [format "%s: f0 code 31 at %.1f kHz" $where [expr {$code31 / 1e3}]] }
            if {abs($best_error) > 0.015} { lappend failures [format "%s: nearest code %d misses 500 kHz by %.2f%%" $where $best [expr {100 * $best_error}]] }
        }
    }
    return [list $rows $failures]
}

# WHOLE DESIGN FROM THE KIT TABLES
proc dac::design {kit_path res_path dv vb vdd} {
    variable upper_units
    set kit [table::read $kit_path {vdd temp ucox_ua_v2 vt_v vb_v c_unit_pf}]
    set res [table::read $res_path {temp r_unit_kohm}]
    set design [tables $dv $vb $vdd]
    set failures [concat [check_f0 [dict get $design f0]] [check_q [dict get $design q]]]
    lassign [corners $kit $res $design $dv] corner_rows corner_failures
    set unit [expr {1e3 * [dict get [row $res tt 27] r_unit_kohm]}]
    set lower_current [expr {[dict get $design dv_master] / ([dict get $design master] * $unit)}]
    set upper_current [expr {($vdd - $vb - [dict get $design dv_master]) / ($upper_units * $unit)}]
    dict set design corner_rows $corner_rows
    dict set design failures [concat $failures $corner_failures]
    dict set design lower_current $lower_current
    dict set design upper_current $upper_current
    return $design
}

proc dac::summary {design dv} {
    variable calibration_units
    set lines {}
    set f0_rows [dict get $design f0_rows]
    set q_rows [dict get $design q_rows]
    lappend lines [format "units %d, master tap at unit %d (dV %.4f V for dV_cal %.3f V), G4 tap at unit %d" \
        [dict get $design units] [dict get $design master] [dict get $design dv_master] $dv $calibration_units]
    lappend lines [format "string current %.1f nA from the master tap to Vb, %.1f nA from VDD to the master tap" \
        [expr {1e9 * [dict get $design lower_current]}] [expr {1e9 * [dict get $design upper_current]}]]
    lappend lines [format "f0 code 0 %.1f kHz, code 31 %.1f kHz" [dict get [lindex $f0_rows 0] f0_khz] [dict get [lindex $f0_rows 31] f0_khz]]
    lappend lines [format "Q code 0 %.3f, code 31 %.4f" [dict get [lindex $q_rows 0] q] [dict get [lindex $q_rows 31] q]]
    set heads {}
    foreach row [dict get $design corner_rows] {
        lappend heads [dict get $row servo_headroom_v]
    }
    lappend lines [format "least servo headroom %.4f V" [tcl::mathfunc::min {*}$heads]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set part all
    if {[llength $argv] % 2} {
        set argv [lassign $argv part]
    }
    if {$part ni {all res tables}} {
        puts "usage: tclsh sizing/dac.tcl ?all|res|tables? ?-dv volts? ?-vb volts? ?-vdd volts?"
        exit 2
    }
    source [file join $spice::root sizing params.tcl]
    set options [dict create -dv $sizing(dv_cal) -vb $sizing(vb) -vdd 1.3]
    foreach {key value} $argv {
        if {![dict exists $options $key] || ![spice::number $value]} {
            puts "unknown option or value: $key $value"
            exit 2
        }
        dict set options $key $value
    }
    set folder [file join $spice::root sizing tables]
    set kit_path [file join $folder kit.csv]
    set res_path [file join $folder kit_res.csv]
    set status 0

    if {$part in {all res}} {
        if {[catch {
            set rows [dac::measure [file join $spice::root build sizing dac]]
            table::write $res_path $dac::res_columns $rows "sizing/dac.tcl from benches/kit_res.sp"
            puts "wrote $res_path"
            lassign [dac::check_res $rows] report failures
            puts [join $report \n]
        } message]} {
            puts "FAIL res: $message"
            exit 1
        }
        foreach failure $failures {
            puts "FAIL res: $failure"
            set status 1
        }
    }

    if {$part in {all tables}} {
        set outputs [list [file join $folder dac_f0.csv] [file join $folder dac_q.csv] [file join $folder dac_corners.csv]]
        if {[catch {dac::design $kit_path $res_path [dict get $options -dv] [dict get $options -vb] [dict get $options -vdd]} design]} {
            puts "FAIL tables: $design"
            file delete {*}$outputs
            exit 1
        }
        puts [join [dac::summary $design [dict get $options -dv]] \n]
        if {[llength [dict get $design failures]]} {
            foreach failure [dict get $design failures] { puts "FAIL tables: $failure" }
            file delete {*}$outputs
            exit 1
        }
        set generator "sizing/dac.tcl from sizing/tables/kit.csv and sizing/tables/kit_res.csv"
        table::write [lindex $outputs 0] $dac::f0_columns [dict get $design f0_rows] $generator
        table::write [lindex $outputs 1] $dac::q_columns [dict get $design q_rows] $generator
        table::write [lindex $outputs 2] $dac::corner_columns [dict get $design corner_rows] $generator
        puts "wrote [join $outputs {, }]"
    }
    exit $status
}
