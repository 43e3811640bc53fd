source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks agree.tcl]

namespace eval loop {
    variable bench [file join $spice::root benches khn_loop.sp]
    variable kit [file join $spice::root sizing tables kit.csv]
    variable sizing [file join $spice::root sizing params.tcl]
    variable folder [file join $spice::root build sizing loop]
    variable settable {vcm ibias vovb w_loop l_loop nf_loop w_q l_q nf_q g2_m2_ratio c dv_g4 g2_scale g3_scale g4_scale g6_scale}
    variable temperatures {-40 27 85}
    variable f0_target 500e3
    variable q_target 0.707
    variable f0_tolerance 1e-3
    variable q_tolerance 5e-3
    variable bp_peak 0.1
    variable peak_tolerance 0.005
    variable tone_runs 4 ;# transients that may rescale the tone
    variable sweep {10e3 10e6}
    variable wide_sweep {1e3 100e6} ;# for a probe whose fit band leaves the sweep
    variable periods 20
    variable settle_periods 10
    variable samples 200
    variable offset 0.9e-3
    variable settle_limit 2.0
    variable netlists {}
    variable tolerated {} ;# messages that the transistor CDBAs' bench accepts, see loop::use_cdba
    variable runs 0
    variable solved {} ;# folder to the nodesets of its last working operating point
    variable last {}
    variable columns {
        corner process vdd temp c_pf dv_g4_v dv_f0_v dv_q_v va_f0_v r_f0 f0_hz q
        fit_db f0_peak_hz q_peak excess_phase_deg phase_zero_hz reading f0_model_hz q_model
        f0_top_hz q_top top_fit_db tone_mv tone_runs bp_mv hd2_dbc hd3_dbc noise_uvrms settle_mv hp_swing_mv lp_swing_mv
        hp_dc_mv bp_dc_mv lp_dc_mv
        xp1_ua xn1_ua out1_ua xp2_ua xn2_ua out2_ua xp3_ua xn3_ua out3_ua
        xcm1_high_mv xcm1_low_mv xcm1_shift_mv xcm2_high_mv xcm2_low_mv xcm2_shift_mv
        xcm3_high_mv xcm3_low_mv xcm3_shift_mv runs
    }
    # Columns that only the transistor CDBAs' bench prints: supply current, DC levels at rest, Rx in the
    # loop at 1 MHz and the noise at BP split between the CDBAs, the quads and the bench's bias
    variable cdba_columns {
        idd_rest_ua idd_tone_ua hp_rest_mv bp_rest_mv lp_rest_mv rx1_ohm rx2_ohm rx3_ohm
        quads_uvrms cdba1_uvrms cdba2_uvrms cdba3_uvrms bench_uvrms int_gain f0_model_gain_hz
        overshoot_pct g4_mhz g4_damping g4_fit_error g4_low_mhz g4_low_damping g4_low_fit_error g4_low_overshoot_pct
        g4_high_mhz g4_high_damping g4_high_fit_error g4_high_overshoot_pct g4_reading
    }
    # G4 LOOP
    # The summer's G4 loop is read from HP over the summer's ideal output, fitted over g4_band; a fit
    # error past g4_fit_limit fails the reading. The low end of the f0 control is code 0's tap.
    variable g4_band {0.5e6 30e6}
    variable g4_fit_limit 0.10
    variable g4_step_stop 250e-9
    variable cdba_table [file join $spice::root sizing tables cdba.csv]
}

# NUMBERS WITH SPICE SCALE SUFFIXES
proc loop::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        error "$text is not a number"
    }
    if {$suffix eq ""} { return $number }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# BENCH DEFAULTS
proc loop::defaults {{bench ""}} {
    if {$bench eq ""} { set bench $loop::bench }
    if {![file readable $bench]} { error "bench $bench not readable" }
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    foreach line $lines {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} { continue }
        foreach pair $body {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} { error "unreadable parameter $pair in $bench" }
            if {[catch {value $value} number]} { error "parameter $name in $bench: $number" }
            dict set values $name $number
        }
    }
    return $values
}

# SIZING CHOICE
proc loop::chosen {{path ""}} {
    if {$path eq ""} { set path $loop::sizing }
    if {![file readable $path]} { error "parameter file $path not readable" }
    set reader [interp create -safe]
    $reader invokehidden source $path
    set values [$reader eval {array get sizing}]
    interp delete $reader
    foreach key {vcm vovb length finger_width fingers_g fingers_q c_pf} {
        if {![dict exists $values $key] || ![spice::number [dict get $values $key]]} {
            error "parameter file $path has no number for $key"
        }
    }
    set width [dict get $values finger_width]
    return [dict create vcm [dict get $values vcm] vovb [dict get $values vovb] \
        l_loop [dict get $values length] l_q [dict get $values length] \
        nf_loop [dict get $values fingers_g] w_loop [expr {[dict get $values fingers_g] * $width}] \
        nf_q [dict get $values fingers_q] w_q [expr {[dict get $values fingers_q] * $width}] \
        c [expr {[dict get $values c_pf] * 1e-12}]]
}

proc loop::parameter {text} {
    variable settable
    if {![regexp {^(\w+)=(.*)$} $text -> name value]} { error "parameter $text is not name=value" }
    if {$name eq "xfloat"} { error "parameter xfloat is set by -float alone" }
    if {$name ni $settable} { error "parameter $name cannot be set, only: $settable" }
    if {[catch {value $value} number]} { error "parameter $name: $number" }
    if {$name in {nf_loop nf_q} && (![string is integer -strict $number] || $number < 1)} {
        error "parameter $name: $number is not a whole number of fingers"
    }
    return [list $name $number]
}

# KIT ROW
proc loop::kit_row {corner temp} {
    variable kit
    set rows [table::read $kit {temp ucox_ua_v2 c_unit_pf}]
    set nominal ""
    set found ""
    foreach row $rows {
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27} { set nominal [dict get $row c_unit_pf] }
        if {[dict get $row corner] eq $corner && [dict get $row temp] == $temp} { set found $row }
    }
    if {$nominal eq ""} { error "kit table $kit has no tt 27 C row" }
    if {$found eq ""} { error "kit table $kit has no row for $corner at $temp C" }
    dict set found c_ratio [expr {[dict get $found c_unit_pf] / $nominal}]
    return $found
}

# DECK AND RUN
proc loop::deck {folder name corner temp params {extra {}}} {
    variable bench
    set values {}
    dict for {key value} $params {
        if {![spice::number $value]} { error "deck parameter $key: $value is not a number" }
        lappend values $key [format %.10g $value]
    }
    return [spice::deck $folder $name $corner $temp $bench [concat $loop::netlists $extra] $values]
}

proc loop::simulate {folder name corner temp params} {
    variable runs
    incr runs
    set extra {}
    if {[llength $loop::netlists]} { set extra [list [operating_point $folder $corner $temp $params]] }
    set deck [deck $folder $name $corner $temp $params $extra]
    foreach file {khn_loop_ac.txt khn_loop_tran.txt cdba_loop_noise.txt g4_loop_ac.txt} { file delete [file join $folder $file] }
    return [spice::run $deck $loop::tolerated]
}

# The transistor CDBAs' loop first finds its working point in a run of its own, whose solution is the
# nodesets of the run that follows (see benches/cdba_loop.sp). Each run starts from the last working
# solution in its folder, because from the cells' levels the search ended on the second operating point
# or failed at some steps of the calibration (ss, 1.235 V, 27 C and sf, -40 C); where that start fails,
# the run is repeated from the cells' levels.
proc loop::operating_point {folder corner temp params} {
    variable start
    variable solved
    dict set params oponly 1
    set solution [file join $folder khn_loop_op.txt]
    set begins [list $start]
    if {[dict exists $solved $folder]} { set begins [list [dict get $solved $folder] $start] }
    set messages {}
    foreach begin $begins {
        file delete $solution
        if {![catch {
            set output [spice::run [deck $folder khn_op $corner $temp $params [list $begin]] $loop::tolerated]
            working $output
        } message]} {
            set nodesets [cdba::nodesets $solution [file join $folder khn_loop_nodeset.spice]]
            set kept [file join $folder khn_loop_solved.spice]
            file copy -force $nodesets $kept
            dict set solved $folder $kept
            return $nodesets
        }
        lappend messages "from [file tail $begin]: $message"
    }
    error [join $messages "; "]
}

# The transistor CDBAs' bench has a second operating point with HP far from Vcm, which it reports
proc loop::working {output} {
    set hp [dict get [spice::figures $output op_hp_mv] op_hp_mv]
    if {abs($hp) > 50} { error [format "operating point is not the working one: HP %.4g mV from Vcm" $hp] }
}

# COHERENT DFT
# The values must span whole periods of the fundamental, or its leakage lands in the harmonics.
proc loop::harmonic {values cycles} {
    set count [llength $values]
    set step [expr {2 * acos(-1) * $cycles / $count}]
    set a 0.0
    set b 0.0
    set i 0
    foreach value $values {
        set a [expr {$a + $value * sin($step * $i)}]
        set b [expr {$b + $value * cos($step * $i)}]
        incr i
    }
    return [expr {2 * hypot($a, $b) / $count}]
}

proc loop::distortion {values periods} {
    set fundamental [harmonic $values $periods]
    if {$fundamental <= 1e-9 * [peak $values]} { error "no fundamental in the waveform" }
    set second [harmonic $values [expr {2 * $periods}]]
    set third [harmonic $values [expr {3 * $periods}]]
    foreach value [list $second $third] {
        if {$value <= 0} { error "a harmonic of exactly zero cannot be expressed in dBc" }
    }
    return [dict create fundamental $fundamental \
        hd2_dbc [expr {20 * log10($second / $fundamental)}] \
        hd3_dbc [expr {20 * log10($third / $fundamental)}]]
}

proc loop::bandpass_distortion {values periods} {
    variable bp_peak
    variable peak_tolerance
    set harmonics [distortion $values $periods]
    set fundamental [dict get $harmonics fundamental]
    if {abs($fundamental / $bp_peak - 1) > $peak_tolerance} {
        error [format "BP fundamental %.2f mV is not within %g%% of %g mV" \
            [expr {$fundamental * 1e3}] [expr {$peak_tolerance * 100}] [expr {$bp_peak * 1e3}]]
    }
    return $harmonics
}

# Highest and lowest value relative to the centre, each with its sign
proc loop::excursion {values centre} {
    if {![llength $values]} { error "no values for an excursion" }
    set high [expr {[lindex $values 0] - $centre}]
    set low $high
    foreach value $values {
        set high [expr {max($high, $value - $centre)}]
        set low [expr {min($low, $value - $centre)}]
    }
    return [list $high $low]
}

proc loop::mean {values} {
    if {![llength $values]} { error "no values for a mean" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# X COMMON MODE OF EACH CDBA
proc loop::common_mode {window vcm} {
    set row {}
    foreach cdba {1 2 3} {
        set name xcm${cdba}_v
        if {![dict exists $window $name]} { error "no waveform $name" }
        set values [dict get $window $name]
        lassign [excursion $values $vcm] high low
        dict set row xcm${cdba}_high_mv [expr {$high * 1e3}]
        dict set row xcm${cdba}_low_mv [expr {$low * 1e3}]
        dict set row xcm${cdba}_shift_mv [expr {([mean $values] - $vcm) * 1e3}]
    }
    return $row
}

proc loop::peak {values {centre 0.0}} {
    if {![llength $values]} { error "no values for a peak" }
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value - $centre))}]
    }
    return $largest
}

# NOISE SUMMARY
# The lines of ngspice's print all after a noise analysis, as name value pairs
proc loop::summary {path} {
    if {![file readable $path]} { error "noise summary $path not readable" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { error "unreadable noise summary line: $line" }
        if {![spice::number $value]} { error "noise summary $name is not a number: $value" }
        lappend pairs $name $value
    }
    return $pairs
}

# NOISE SHARES OF THE TRANSISTOR CDBAS' LOOP
# The noise summary at BP names each MOS finger onoise_total.m.PATH.MODEL, with its parts (.id, .1overf
# and others) after the model, and each resistor onoise_total_r.PATH, with its parts ending _thermal and
# _1overf. Whole devices are grouped by the first instance of their path: xc1 to xc3 are the CDBAs, xg1
# to xg6 the quads, and the rest belongs to the bench. The groups must add up to the total in power.
proc loop::noise_shares {path} {
    set groups [dict create quads 0.0 cdba1 0.0 cdba2 0.0 cdba3 0.0 bench 0.0]
    set total ""
    foreach {name value} [summary $path] {
        if {[string match inoise_total* $name]} { continue }
        if {$name eq "onoise_total"} { set total $value; continue }
        if {[regexp {^onoise_total\.m\.(.+)$} $name -> rest]} {
            set parts [split $rest .]
            if {![string match msky130_* [lindex $parts end]]} { continue }
            set first [lindex $parts 0]
        } elseif {[regexp {^onoise_total_r\.(.+)$} $name -> rest]} {
            if {[regexp {_(thermal|1overf)$} $rest]} { continue }
            set first [lindex [split $rest .] 0]
        } else {
            error "noise summary entry $name is neither a MOS nor a resistor"
        }
        switch -regexp -matchvar found -- $first {
            {^xc([123])$} { set group cdba[lindex $found 1] }
            {^xg[1-6]$} { set group quads }
            default { set group bench }
        }
        dict set groups $group [expr {[dict get $groups $group] + $value * $value}]
    }
    if {$total eq ""} { error "noise summary $path has no onoise_total" }
    set sum 0.0
    dict for {group power} $groups { set sum [expr {$sum + $power}] }
    if {$total <= 0 || abs(sqrt($sum) / $total - 1) > 0.01} {
        error [format "noise summary %s: the devices add up to %.4g V, the total is %.4g V" $path [expr {sqrt($sum)}] $total]
    }
    set result {}
    dict for {group power} $groups { dict set result ${group}_uvrms [expr {sqrt($power) * 1e6}] }
    return $result
}

# SECANT SEARCH
# Searches ln(x) for measure(x) = target; steps are held to a factor of two either way.
proc loop::solve {measure x0 x1 target tolerance {limit 12}} {
    set history {}
    set points {}
    foreach x [list $x0 $x1] {
        set value [{*}$measure $x]
        lappend history $x $value
        if {abs($value / $target - 1) <= $tolerance} { return [dict create x $x value $value history $history] }
        lappend points [expr {log($x)}] [expr {log($value / $target)}]
    }
    while {[llength $history] / 2 < $limit} {
        lassign [lrange $points end-3 end] u0 e0 u1 e1
        if {$e1 == $e0} { error "search stalled at [expr {exp($u1)}]: the measured value does not move" }
        set step [expr {-$e1 * ($u1 - $u0) / ($e1 - $e0)}]
        set step [expr {max(-log(2.0), min(log(2.0), $step))}]
        set x [expr {exp($u1 + $step)}]
        set value [{*}$measure $x]
        lappend history $x $value
        if {abs($value / $target - 1) <= $tolerance} { return [dict create x $x value $value history $history] }
        lappend points [expr {log($x)}] [expr {log($value / $target)}]
    }
    error "search did not converge to $target within $tolerance in $limit runs: $history"
}

# TUNING
proc loop::place {corner temp} {
    variable folder
    return [file join $folder [dict get $corner name]$temp]
}

# The BP response of a run's AC sweep as the three columns that checks/ac.tcl reads
proc loop::bp_response {place output} {
    if {[llength $loop::netlists]} { working $output }
    set data [ac::columns [file join $place khn_loop_ac.txt] {frequency bp_real bp_imag}]
    return [list [dict get $data frequency] [dict get $data bp_real] [dict get $data bp_imag]]
}

# The fitted f0, Q and gain of a probe, which steer the search unjudged
proc loop::read_ac {place output} {
    set result [ac::fit {*}[bp_response $place $output]]
    return [dict merge $result [spice::figures $output vb_v]]
}

# Every figure of the response at the final controls, with the fit's gates judged in reading: ok, or
# the failed gates, which the table and the command line print
proc loop::read_final {place output} {
    set result [ac::reading {*}[bp_response $place $output]]
    set failures [ac::gates $result]
    dict unset result failures
    foreach name {f0_peak_hz q_peak phase_zero_hz} {
        if {![dict exists $result $name]} { dict set result $name none }
    }
    dict set result reading [expr {[llength $failures] ? [string map {, ""} [join $failures "; "]] : "ok"}]
    return [dict merge $result [spice::figures $output vb_v]]
}

# The bench parameters with the AC sweep from the first to the second frequency of sweep
proc loop::swept {params sweep} {
    lassign $sweep start stop
    dict set params ac_start $start
    dict set params ac_stop $stop
    return $params
}

# A probe whose fit band leaves the sweep is run once more on the wide sweep
proc loop::measure_ac {corner temp params} {
    variable sweep
    variable wide_sweep
    set place [place $corner $temp]
    if {![catch {read_ac $place [simulate $place khn_tune $corner $temp [swept $params $sweep]]} result options]} { return $result }
    if {![string match "the fit band * lies outside the sweep *" $result]} { return -options $options $result }
    return [read_ac $place [simulate $place khn_tune $corner $temp [swept $params $wide_sweep]]]
}

proc loop::f0_at {corner temp params tied dv} {
    variable last
    dict set params dv_f0 $dv
    if {$tied} { dict set params dv_g4 $dv }
    set last [measure_ac $corner $temp $params]
    return [dict get $last f0_hz]
}

proc loop::q_at {corner temp params dv} {
    variable last
    dict set params dv_q $dv
    set last [measure_ac $corner $temp $params]
    return [dict get $last q]
}

# Tunes dV_f0 to a fitted f0 of 500 kHz, then dV_Q to a fitted Q of 0.707, and repeats while f0 has
# moved. With tied set, G4 takes the f0 quads' dV at every step, which is how its fixed dV is found at
# tt, 27 C. No probe is judged by the fit's gates; the report judges the final controls.
proc loop::calibrate {corner temp params {tied 0}} {
    variable f0_target
    variable q_target
    variable f0_tolerance
    variable q_tolerance
    variable last
    set kit [kit_row [dict get $corner name] $temp]
    set ucox [expr {[dict get $kit ucox_ua_v2] * 1e-6}]
    set c [dict get $params c]
    set omega [expr {2 * acos(-1) * $f0_target}]
    set slope [expr {$ucox * [dict get $params w_loop] / [dict get $params l_loop]}]
    if {$tied} {
        set g [expr {$omega * $c}]
    } else {
        set g [expr {pow($omega * $omega * $slope * [dict get $params dv_g4] * $c * $c, 1.0 / 3)}]
    }
    set dv_f0 [expr {$g / $slope}]
    set g4 [expr {$tied ? $g : $slope * [dict get $params dv_g4]}]
    set dv_q [expr {sqrt($g * $g4) / $q_target / ($ucox * [dict get $params w_q] / [dict get $params l_q])}]

    for {set round 1} {$round <= 3} {incr round} {
        dict set params dv_q $dv_q
        set found [solve [list loop::f0_at $corner $temp $params $tied] $dv_f0 [expr {$dv_f0 * 1.05}] $f0_target $f0_tolerance]
        set dv_f0 [dict get $found x]
        dict set params dv_f0 $dv_f0
        if {$tied} { dict set params dv_g4 $dv_f0 }
        set found [solve [list loop::q_at $corner $temp $params] $dv_q [expr {$dv_q * 1.05}] $q_target $q_tolerance]
        set dv_q [dict get $found x]
        dict set params dv_q $dv_q
        if {abs([dict get $last f0_hz] / $f0_target - 1) <= $f0_tolerance} { return $params }
    }
    error "f0 and Q did not settle together in three rounds"
}

# TOP OF THE F0 CONTROL
# Va of G2, G3 and G6 at the supply, G4 on the tap that it was calibrated on and the Q control as
# calibrated. The figure is the fitted f0, since the fit's gates are for the calibrated point.
proc loop::top {corner temp params vb} {
    dict set params dv_f0 [expr {[dict get $corner vdd] - $vb}]
    set result [measure_ac $corner $temp $params]
    return [dict create f0_top_hz [dict get $result f0_hz] q_top [dict get $result q] top_fit_db [dict get $result fit_db]]
}

# G4 LOOP
# The dominant pair of the summer's G4 loop from a run's HP over the summer's ideal output, as columns
# named from prefix
proc loop::g4_reading {place prefix} {
    variable g4_band
    set data [ac::columns [file join $place g4_loop_ac.txt] {frequency g4_real g4_imag}]
    set fit [ac::poles [dict get $data frequency] [dict get $data g4_real] [dict get $data g4_imag] {*}$g4_band]
    set pair [ac::pair [dict get $fit poles]]
    return [dict create ${prefix}_mhz [expr {[dict get $pair pair_hz] / 1e6}] ${prefix}_damping [dict get $pair damping] \
        ${prefix}_fit_error [dict get $fit fit_error]]
}

# The f0 control of code 0: its tap over G4's calibrated tap, from the string DAC's table
proc loop::code0_ratio {} {
    source [file join $spice::root sizing dac.tcl]
    set rows [table::read [file join $spice::root sizing tables dac_f0.csv] {code tap_units}]
    foreach row $rows {
        if {[dict get $row code] == 0} { return [expr {double([dict get $row tap_units]) / $dac::calibration_units}] }
    }
    error "sizing/tables/dac_f0.csv has no code 0"
}

# The G4 loop at both ends of the f0 control, G4 and the Q quads on their calibrated taps: code 0's
# tap, and Va of the f0 quads at the supply
proc loop::g4_ends {corner temp params vb} {
    variable g4_step_stop
    set place [place $corner $temp]
    dict set params g4only 1
    dict set params step_stop $g4_step_stop
    set row {}
    foreach end {low high} dv [list [expr {[dict get $params dv_g4] * [code0_ratio]}] [expr {[dict get $corner vdd] - $vb}]] {
        dict set params dv_f0 $dv
        set output [simulate $place khn_g4$end $corner $temp $params]
        working $output
        set row [dict merge $row [g4_reading $place g4_$end] \
            [dict create g4_${end}_overshoot_pct [dict get [spice::figures $output overshoot_pct] overshoot_pct]]]
    }
    return $row
}

# The fit errors of the three G4 readings against the limit: ok, or the failures
proc loop::g4_gates {row} {
    variable g4_fit_limit
    set failures {}
    foreach prefix {g4 g4_low g4_high} {
        set error [dict get $row ${prefix}_fit_error]
        if {$error > $g4_fit_limit} { lappend failures [format "%s fit error %.3g past %g" $prefix $error $g4_fit_limit] }
    }
    return [expr {[llength $failures] ? [join $failures "; "] : "ok"}]
}

# MODEL OF THE SAME POINT
# f0 and Q of the sympy analysis with ideal CDBAs from the quads' conductances at the report's operating
# point and the loop's C1 and C2
proc loop::model {place output c} {
    set names {g1_s g2_s g3_s g4_s g5_s g6_s}
    set figures [spice::figures $output $names]
    set words {}
    foreach name $names { lappend words [format "%s=%.10g" [string range $name 0 1] [dict get $figures $name]] }
    lappend words [format c1=%.10g $c] [format c2=%.10g $c]
    set values [file join $place model_values.sp]
    set channel [open $values w]
    puts $channel "* quad conductances of the loop's operating point, written by sizing/loop.tcl"
    puts $channel ".param [join $words]"
    close $channel
    set hand [agree::hand $values]
    return [dict create f0_model_hz [dict get $hand f0_hz] q_model [dict get $hand q]]
}

# Mean of Z/Xp and Z/Xn of the integrator cell at 500 kHz from the CDBA table, which sets both
# integrators' gain, so the ideal model's f0 scales by it
proc loop::int_gain {corner temp} {
    variable cdba_table
    foreach row [table::read $cdba_table {temp gain_p_500k gain_n_500k}] {
        if {[dict get $row variant] eq "int" && [dict get $row corner] eq $corner && [dict get $row temp] == $temp} {
            return [expr {([dict get $row gain_p_500k] + abs([dict get $row gain_n_500k])) / 2}]
        }
    }
    error "CDBA table $cdba_table has no integrator row for $corner at $temp C"
}

# REPORT RUN
# The tone transient of a report or tone run, over its last periods
proc loop::tone_window {place step} {
    variable periods
    variable settle_periods
    variable samples
    set names {time hp_v bp_v lp_v xp1_a xn1_a out1_a xp2_a xn2_a out2_a xp3_a xn3_a out3_a xcm1_v xcm2_v xcm3_v}
    set tran [ac::columns [file join $place khn_loop_tran.txt] $names]
    set first [expr {$settle_periods * $samples}]
    set last [expr {$periods * $samples - 1}]
    set times [dict get $tran time]
    if {[llength $times] < $last + 1} { error "transient holds [llength $times] samples, expected [expr {$last + 1}]" }
    if {abs([lindex $times $last] - $last * $step) > 1e-3 * $step} {
        error "transient samples are not on the grid: [lindex $times $last] s at sample $last"
    }
    set window {}
    foreach name $names { dict set window $name [lrange [dict get $tran $name] $first $last] }
    return $window
}

# The tone scaled by the ratio of 100 mV to the BP fundamental, or nothing where it is within tolerance
proc loop::rescale {tone fundamental} {
    variable bp_peak
    variable peak_tolerance
    if {![spice::number $fundamental] || $fundamental <= 0} { error "BP fundamental $fundamental is not positive" }
    if {abs($fundamental / $bp_peak - 1) <= $peak_tolerance} { return "" }
    return [expr {$tone * $bp_peak / $fundamental}]
}

proc loop::report {corner temp params check} {
    variable bp_peak
    variable periods
    variable settle_periods
    variable samples
    variable offset
    variable tone_runs
    set place [place $corner $temp]

    # The control script substitutes the time step with six digits, so the tone moves by a few ppm at
    # most to a frequency whose step has six digits, and the samples stay on whole periods.
    set step [format %.6g [expr {1.0 / ([dict get $check f0_hz] * $samples)}]]
    set f0 [expr {1.0 / ($step * $samples)}]
    dict set params ftone $f0
    dict set params tone [expr {$bp_peak / [dict get $check gain]}]
    dict set params periods $periods
    dict set params samples $samples
    dict set params vos_test $offset
    dict set params report 1
    set params [swept $params $loop::sweep]
    set output [simulate $place khn_report $corner $temp $params]
    set figures [spice::figures $output {noise_uvrms settle_mv hp_offset_mv bp_offset_mv lp_offset_mv}]
    # The ideal loop must settle. The transistor CDBAs' loop records the figure, and the generator of
    # its table lists every point that does not settle.
    if {![llength $loop::netlists] && [dict get $figures settle_mv] > $loop::settle_limit} {
        error [format "the summer does not settle: HP moves by %.3g mV in the window after a 10 mV input step" [dict get $figures settle_mv]]
    }
    set response [read_final $place $output]
    set model [model $place $output [dict get $params c]]
    set supply {}
    if {[llength $loop::netlists]} {
        set supply [spice::figures $output {idd_rest_ua hp_rest_mv bp_rest_mv lp_rest_mv rx1_ohm rx2_ohm rx3_ohm overshoot_pct}]
        set supply [dict merge $supply [noise_shares [file join $place cdba_loop_noise.txt]]]
        set supply [dict merge $supply [g4_reading $place g4]]
    }

    # The tone is set from the fitted gain. The large-signal gain differs from it by up to a few percent,
    # so tone runs rescale it until the BP fundamental is within tolerance of 100 mV.
    set window [tone_window $place $step]
    set tone_output $output
    set runs 1
    while {$runs < $tone_runs} {
        set scaled [rescale [dict get $params tone] [harmonic [dict get $window bp_v] [expr {$periods - $settle_periods}]]]
        if {$scaled eq ""} { break }
        dict set params tone $scaled
        dict set params toneonly 1
        set tone_output [simulate $place khn_tone $corner $temp $params]
        set window [tone_window $place $step]
        incr runs
    }
    set harmonics [bandpass_distortion [dict get $window bp_v] [expr {$periods - $settle_periods}]]
    set fundamental [dict get $harmonics fundamental]
    if {[llength $loop::netlists]} {
        set supply [dict merge $supply [spice::figures $tone_output idd_tone_ua]]
    }

    set vcm [dict get $params vcm]
    set row [dict merge $response $model [dict create \
        tone_mv [expr {[dict get $params tone] * 1e3}] tone_runs $runs bp_mv [expr {$fundamental * 1e3}] \
        hd2_dbc [dict get $harmonics hd2_dbc] hd3_dbc [dict get $harmonics hd3_dbc] \
        noise_uvrms [dict get $figures noise_uvrms] settle_mv [dict get $figures settle_mv] \
        hp_swing_mv [expr {[peak [dict get $window hp_v] $vcm] * 1e3}] \
        lp_swing_mv [expr {[peak [dict get $window lp_v] $vcm] * 1e3}] \
        hp_dc_mv [dict get $figures hp_offset_mv] bp_dc_mv [dict get $figures bp_offset_mv] \
        lp_dc_mv [dict get $figures lp_offset_mv]]]
    foreach cdba {1 2 3} {
        foreach terminal {xp xn out} {
            dict set row $terminal${cdba}_ua [expr {[peak [dict get $window $terminal${cdba}_a]] * 1e6}]
        }
    }
    return [dict merge $row [common_mode $window $vcm] $supply]
}

# ONE POINT
# Without dv_g4 among the parameters, G4 takes the f0 quads' dV calibrated at tt, 27 C with the fault ratio at 1.
proc loop::nominal_g4 {params} {
    dict set params g2_m2_ratio 1
    set calibrated [calibrate [spice::corner tt] 27 $params 1]
    return [dict get $calibrated dv_f0]
}

# With tied set, G4 follows the f0 quads at this point instead, as in a loop without the servo tap.
proc loop::point {name temp params {tied 0}} {
    variable runs
    set corner [spice::corner $name]
    set kit [kit_row $name $temp]
    set start $runs
    set params [dict merge [defaults] [chosen] $params]
    if {!$tied && ![dict exists $params dv_g4_given]} {
        dict set params dv_g4 [nominal_g4 $params]
    }
    dict unset params dv_g4_given
    set design [dict get $params c]
    dict set params c [expr {$design * [dict get $kit c_ratio]}]
    set params [calibrate $corner $temp $params $tied]
    set check $loop::last
    set top [top $corner $temp $params [dict get $check vb_v]]
    # The ends' runs go before the report, whose AC data the CI check reads again afterwards
    if {[llength $loop::netlists]} { set top [dict merge $top [g4_ends $corner $temp $params [dict get $check vb_v]]] }
    set row [dict merge [report $corner $temp $params $check] $top]
    if {[llength $loop::netlists]} { dict set row g4_reading [g4_gates $row] }

    set dv [dict get $params dv_f0]
    dict set row va_f0_v [expr {[dict get $row vb_v] + $dv}]

    # CDBA3 balances the G3 quad's r G e with G times the BP shift, so that shift is r e
    dict set row r_f0 [expr {[dict get $row bp_dc_mv] * 1e-3 / $loop::offset}]
    if {[llength $loop::netlists]} {
        dict set row int_gain [int_gain $name $temp]
        dict set row f0_model_gain_hz [expr {[dict get $row f0_model_hz] * [dict get $row int_gain]}]
    }
    dict unset row vb_v
    foreach key {process vdd} { dict set row $key [dict get $corner $key] }
    dict set row corner $name
    dict set row temp $temp
    dict set row c_pf [expr {[dict get $params c] * 1e12}]
    dict set row dv_g4_v [dict get $params dv_g4]
    dict set row dv_f0_v $dv
    dict set row dv_q_v [dict get $params dv_q]
    dict set row runs [expr {$runs - $start}]
    return $row
}

# COMMAND LINE
proc loop::options {arguments} {
    set options [dict create corner tt temp 27 params {} out "" all 0 tied 0 float 0 cdba 0 folder "" nodesets "" cells ""]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -corner - -temp - -out - -folder - -nodesets - -cells {
                if {![llength $arguments]} { error "option $option needs a value" }
                set arguments [lassign $arguments value]
                dict set options [string range $option 1 end] $value
            }
            -param {
                if {![llength $arguments]} { error "option -param needs name=value" }
                set arguments [lassign $arguments value]
                lassign [parameter $value] name number
                dict set options params $name $number
                if {$name eq "dv_g4"} { dict set options params dv_g4_given 1 }
            }
            -all { dict set options all 1 }
            -tied { dict set options tied 1 }
            -float { dict set options float 1 }
            -cdba { dict set options cdba 1 }
            default { error "unknown option $option" }
        }
    }
    if {![spice::number [dict get $options temp]]} { error "temperature [dict get $options temp] is not a number" }
    if {[dict get $options tied] && [dict exists $options params dv_g4]} { error "-tied and a given dv_g4 exclude each other" }
    if {[dict get $options cdba] && [dict get $options float]} { error "-float sets the ideal CDBAs' X common mode, and -cdba has none" }
    if {[dict get $options cdba] && [dict get $options all]} { error "-cdba runs one point, whose nodesets sizing/cdba_loop.tcl prepares" }
    if {[dict get $options cdba] != ([dict get $options nodesets] ne "")} { error "-cdba and -nodesets go together" }
    if {[dict get $options cells] ne "" && ![dict get $options cdba]} { error "-cells names the CDBA netlists of -cdba" }
    return $options
}

# TRANSISTOR CDBAS
# The bench of the transistor CDBAs takes their noise views, which add the res_xhigh_po body noise. The
# views are written into the run's own folder, so that runs in parallel never share a netlist. The
# nodesets give every node of the three CDBAs its level in the cells' own operating point.
proc loop::use_cdba {place nodesets {cells ""}} {
    variable bench
    variable netlists
    source [file join $spice::root sizing cdba.tcl]
    set bench [file join $spice::root benches cdba_loop.sp]
    file mkdir $place
    set netlists {}
    if {$cells eq ""} { set cells [file join $spice::root cells] }
    foreach variant $cdba::variants {
        set view [file join $place noise_$variant.spice]
        set source [file join $cells cdba_$variant.spice]
        if {![file readable $source]} { error "CDBA netlist $source not readable" }
        cdba::noise_view $source $view
        lappend netlists $view
    }
    # The compensation has a resistor only where it holds Y
    set source [file join $cells cdba_compensation.spice]
    if {![file readable $source]} { error "compensation netlist $source not readable" }
    set view [file join $place noise_compensation.spice]
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[string match -nocase *res_xhigh_po* $text]} {
        cdba::noise_view $source $view
    } else {
        file copy -force $source $view
    }
    lappend netlists $view
    if {![file readable $nodesets]} { error "nodesets $nodesets not readable" }
    variable start [file normalize $nodesets]
    # Where the direct Newton steps fail, gmin stepping reports singular matrices inside the CDBAs'
    # resistors, and the bench's op_hp_mv and the checks of every figure decide the solution that follows.
    variable tolerated [cdba::tolerated {xc[123]}]
}

proc loop::describe {params tied} {
    set values [dict merge [defaults] [chosen] $params]
    set words {}
    foreach name {vcm ibias vovb w_loop l_loop nf_loop w_q l_q nf_q c g2_m2_ratio g2_scale g3_scale g4_scale g6_scale} { lappend words [format %s=%g $name [dict get $values $name]] }
    if {![dict exists $values xfloat]} {
        set mode "left to the transistor CDBAs"
    } else {
        set mode [expr {[dict get $values xfloat] ? "floating on 50 kohm to Vcm" : "held at Vcm"}]
    }
    if {$tied} {
        lappend words "with G4 tied to the f0 quads and the X common mode $mode"
    } else {
        lappend words [format "dv_g4=%.6g" [dict get $values dv_g4]] "with the X common mode $mode"
    }
    return [join $words " "]
}

proc loop::show {row} {
    variable columns
    foreach column $columns {
        set value [dict get $row $column]
        if {[spice::number $value] && ![string is integer $value]} { set value [format %.6g $value] }
        puts [format "%-12s %s" $column $value]
    }
}

proc loop::main {arguments} {
    variable columns
    variable temperatures
    set options [options $arguments]
    set params [dict get $options params]
    if {[dict get $options cdba]} { set loop::folder [file join $spice::root build cdba loop] }
    if {[dict get $options folder] ne ""} { set loop::folder [file normalize [dict get $options folder]] }
    if {[dict get $options cdba]} {
        use_cdba $loop::folder [dict get $options nodesets] [dict get $options cells]
        lappend columns {*}$loop::cdba_columns
    }
    set tied [dict get $options tied]
    if {[dict get $options float]} { dict set params xfloat 1 }
    if {[dict get $options all]} {
        if {!$tied && ![dict exists $params dv_g4_given]} {
            dict set params dv_g4 [nominal_g4 [dict merge [defaults] [chosen] $params]]
            dict set params dv_g4_given 1
        }
        set rows {}
        foreach corner [spice::corners] {
            foreach temp $temperatures {
                set row [point [dict get $corner name] $temp $params $tied]
                puts [format "%-24s %4s C  f0 %.1f kHz  Q %.4f  HD3 %.1f dBc  HD2 %.1f dBc  noise %.1f uVrms" \
                    [dict get $row corner] $temp [expr {[dict get $row f0_hz] / 1e3}] [dict get $row q] \
                    [dict get $row hd3_dbc] [dict get $row hd2_dbc] [dict get $row noise_uvrms]]
                lappend rows $row
            }
        }
        set out [dict get $options out]
        if {$out eq ""} { set out [file join $spice::root sizing tables [expr {[dict get $options cdba] ? "cdba_loop.csv" : "loop.csv"}]] }
    } else {
        set row [point [dict get $options corner] [dict get $options temp] $params $tied]
        show $row
        set rows [list $row]
        set out [dict get $options out]
    }
    if {$out ne ""} {
        dict unset params dv_g4_given
        if {!$tied} { dict set params dv_g4 [dict get [lindex $rows 0] dv_g4_v] }
        table::write $out $columns $rows "sizing/loop.tcl from [file tail $loop::bench] at [describe $params $tied]"
        puts "wrote $out"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts "FAIL loop: $message"
        exit 1
    }
}
