package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing loop.tcl]
source [file join $root tests bandpass.tcl]
set scratch [file join $root build test loop]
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

# Whole periods of a fundamental with a second and a third harmonic at given levels
proc tone {amplitude hd2 hd3 periods samples {offset 0.25}} {
    set values {}
    set pi [expr {acos(-1)}]
    set a2 [expr {$amplitude * pow(10, $hd2 / 20.0)}]
    set a3 [expr {$amplitude * pow(10, $hd3 / 20.0)}]
    for {set i 0} {$i < $periods * $samples} {incr i} {
        set phase [expr {2 * $pi * $i / $samples}]
        lappend values [expr {$offset + $amplitude * sin($phase + 0.4) + $a2 * cos(2 * $phase + 1.1) + $a3 * sin(3 * $phase - 0.7)}]
    }
    return $values
}

# NUMBERS AND PARAMETERS
test loop-value-suffix {SPICE scale suffixes are read} -body {
    list [loop::value 10p] [loop::value 0.2u] [loop::value 1.5meg] [loop::value 4.17]
} -result {1e-11 2e-7 1500000.0 4.17}
test loop-value-garbled {a garbled number is an error} -body {
    loop::value 1O.0
} -returnCodes error -match glob -result {*not a number}
test loop-value-unit {a unit after the suffix is an error} -body {
    loop::value 10pF
} -returnCodes error -match glob -result {*not a number}
test loop-parameter-read {name=value gives the value in SI units} -body {
    loop::parameter c=12p
} -result {c 1.2e-11}
test loop-parameter-unknown {a parameter the study does not set is an error} -body {
    loop::parameter dv_f0=0.2
} -returnCodes error -match glob -result {parameter dv_f0 cannot be set*}
test loop-parameter-garbled {a garbled value is an error} -body {
    loop::parameter vovb=0.1O
} -returnCodes error -match glob -result {parameter vovb: *not a number}
test loop-parameter-fingers {a finger count that is not whole is an error} -body {
    loop::parameter nf_loop=2.5
} -returnCodes error -match glob -result {*not a whole number of fingers}
test loop-parameter-form {a parameter without = is an error} -body {
    loop::parameter vovb
} -returnCodes error -match glob -result {*not name=value}
test loop-options-garbled {a garbled -param stops the command line} -body {
    loop::options {-corner tt -param w_loop=2,95}
} -returnCodes error -match glob -result {parameter w_loop: *}
test loop-options-unknown {an unknown option is an error} -body {
    loop::options {-corners tt}
} -returnCodes error -result {unknown option -corners}
test loop-options-temperature {a temperature that is no number is an error} -body {
    loop::options {-temp hot}
} -returnCodes error -match glob -result {temperature hot*}
test loop-options-float {-float asks for the floating X common mode} -body {
    list [dict get [loop::options {-all -tied -float}] float] [dict get [loop::options {-all -tied}] float]
} -result {1 0}
test loop-options-float-value {-float takes no value} -body {
    loop::options {-float 1}
} -returnCodes error -result {unknown option 1}
test loop-options-float-garbled {a garbled -float is an error} -body {
    loop::options {-float=1}
} -returnCodes error -result {unknown option -float=1}
test loop-options-float-param {the mode cannot also come from -param} -body {
    loop::options {-float -param xfloat=0}
} -returnCodes error -result {parameter xfloat is set by -float alone}
test loop-options-tied {-tied with a given dv_g4 is an error} -body {
    loop::options {-tied -param dv_g4=0.15}
} -returnCodes error -match glob -result {*exclude each other}
test loop-bench-defaults {the bench holds every settable parameter as a number} -body {
    set defaults [loop::defaults]
    set missing {}
    foreach name $loop::settable {
        if {![dict exists $defaults $name] || ![spice::number [dict get $defaults $name]]} { lappend missing $name }
    }
    list $missing [near [dict get $defaults ibias] 0.2e-6 1e-15] [dict get $defaults vos1]
} -result {{} 1 0}
test loop-bench-held {the bench holds the X common mode by default} -body {
    dict get [loop::defaults] xfloat
} -result 0
test loop-bench-unreadable {a bench parameter that is not name=value is an error} -body {
    loop::defaults [write_file [file join $scratch bad.sp] "* bench\n.param vcm=0.25 vovb\n"]
} -returnCodes error -match glob -result {unreadable parameter vovb*}

# SIZING CHOICE
test loop-chosen-read {the default point is the sizing choice} -body {
    source [file join $root sizing params.tcl]
    set point [loop::chosen]
    list [expr {[dict get $point vovb] == $sizing(vovb)}] \
        [expr {[dict get $point nf_loop] == $sizing(fingers_g) && [dict get $point nf_q] == $sizing(fingers_q)}] \
        [expr {[dict get $point w_loop] == $sizing(fingers_g) * $sizing(finger_width)}] \
        [near [dict get $point c] [expr {$sizing(c_pf) * 1e-12}] 1e-18]
} -result {1 1 1 1}
test loop-chosen-missing {a parameter file without C is an error} -body {
    loop::chosen [write_file [file join $scratch params.tcl] "set sizing(vcm) 0.25\nset sizing(vovb) 0.08\nset sizing(length) 4\nset sizing(finger_width) 1\nset sizing(fingers_g) 4\nset sizing(fingers_q) 6\n"]
} -returnCodes error -match glob -result {*no number for c_pf}
test loop-chosen-absent {a missing parameter file is an error} -body {
    loop::chosen [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*not readable}

# DECK
test loop-deck-overrides {values replace the bench's own defaults} -body {
    set path [loop::deck [file join $scratch deck] khn [spice::corner tt] 27 {vovb 0.12 c 1.2e-11}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lsearch -all -inline -regexp $lines {^\.param .*\mvovb=}] [llength [lsearch -all -regexp $lines {^\.param .*\mc=1.2e-11}]]
} -result {{{.param vcm=0.25 ibias=0.2u vovb=0.12}} 1}
test loop-deck-float {the floating mode reaches the deck} -body {
    set path [loop::deck [file join $scratch deck] khn [spice::corner tt] 27 {xfloat 1}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    llength [lsearch -all -regexp $lines {^\.param .*\mxfloat=1(\s|$)}]
} -result 1
test loop-describe-held {the generator line names the held mode} -body {
    string match "* dv_g4=0.15 with the X common mode held at Vcm" [loop::describe {dv_g4 0.15} 0]
} -result 1
test loop-describe-float {the generator line names the floating mode} -body {
    string match "* with G4 tied to the f0 quads and the X common mode floating on 50 kohm to Vcm" [loop::describe {xfloat 1} 1]
} -result 1
test loop-deck-unknown {a value for a parameter the bench lacks is an error} -body {
    loop::deck [file join $scratch deck] khn [spice::corner tt] 27 {vovc 0.12}
} -returnCodes error -match glob -result {*has no parameter vovc}

# RUN OUTPUT
test loop-output-aborted {an aborted transient is an error} -body {
    spice::check "No. of Data Rows : 601\ndoAnalyses: TRAN:  Timestep too small; time = 4e-06\ntran simulation(s) aborted\n"
} -returnCodes error -match glob -result {ngspice reported on ngspice: *}
test loop-output-singular {a singular matrix is an error} -body {
    spice::check "Warning: singular matrix:  check node z3\n"
} -returnCodes error -match glob -result {ngspice reported on ngspice: Warning: singular matrix*}
test loop-output-clean {a clean output passes through} -body {
    spice::check "vb_v = 8.6e-01\n"
} -result "vb_v = 8.6e-01\n"
test loop-read-missing-figure {a missing figure is an error} -body {
    set place [file join $scratch figure]
    file mkdir $place
    lassign [bandpass 500e3 0.707 10e3 10e6 200] frequency real imag
    set lines [list "frequency bp_real bp_imag"]
    foreach f $frequency x $real y $imag { lappend lines "$f $x $y" }
    write_file [file join $place khn_loop_ac.txt] [join $lines \n]
    loop::read_ac $place "noise_uvrms = 90\n"
} -returnCodes error -match glob -result {figure vb_v missing*}
test loop-read-missing-data {a missing data file is an error} -body {
    set place [file join $scratch nodata]
    file mkdir $place
    loop::read_ac $place "vb_v = 0.86\n"
} -returnCodes error -match glob -result {data file * not readable}
test loop-run-failed {a run that ngspice cannot finish is an error} -body {
    set bench $loop::bench
    set loop::bench [write_file [file join $scratch broken.sp] "* broken\nx1 a 0 no_such_cell\n.control\nop\nquit\n.endc\n.end\n"]
    loop::simulate [file join $scratch broken] broken [spice::corner tt] 27 {}
} -cleanup {
    set loop::bench $bench
} -returnCodes error -match glob -result {ngspice *}

# DISTORTION
test loop-distortion-hd3 {a sine with a third harmonic at -60 dBc} -body {
    set result [loop::distortion [tone 0.1 -45.0 -60.0 10 200] 10]
    list [near [dict get $result hd3_dbc] -60.0 0.1] [near [dict get $result hd2_dbc] -45.0 0.1] [near [dict get $result fundamental] 0.1 1e-6]
} -result {1 1 1}
test loop-distortion-deep {a third harmonic at -75 dBc next to a second at -35 dBc} -body {
    set result [loop::distortion [tone 0.1 -35.0 -75.0 10 200] 10]
    list [near [dict get $result hd3_dbc] -75.0 0.1] [near [dict get $result hd2_dbc] -35.0 0.1]
} -result {1 1}
test loop-distortion-fundamental {a BP fundamental 0.6% short of 100 mV is an error} -body {
    loop::bandpass_distortion [tone 0.0994 -45.0 -60.0 10 200] 10
} -returnCodes error -match glob -result {BP fundamental 99.40 mV is not within 0.5% of 100 mV}
test loop-distortion-fundamental-high {a BP fundamental 0.6% past 100 mV is an error} -body {
    loop::bandpass_distortion [tone 0.1006 -45.0 -60.0 10 200] 10
} -returnCodes error -match glob -result {BP fundamental 100.60 mV is not within 0.5% of 100 mV}

# TONE SEARCH
test loop-rescale-within {a fundamental within 0.5% of 100 mV on either side keeps the tone} -body {
    list [loop::rescale 0.085 0.10049] [loop::rescale 0.085 0.09951]
} -result {{} {}}
test loop-rescale-past {a fundamental just past 0.5% on either side scales the tone to 100 mV} -body {
    list [near [loop::rescale 0.085 0.10051] [expr {0.085 * 0.1 / 0.10051}] 1e-12] \
        [near [loop::rescale 0.085 0.09949] [expr {0.085 * 0.1 / 0.09949}] 1e-12]
} -result {1 1}
test loop-rescale-garbled {a fundamental that is no positive number is an error} -body {
    list [catch {loop::rescale 0.085 0} one] [catch {loop::rescale 0.085 nan} two]
} -result {1 1}
test loop-distortion-pure {a pure sine has no harmonic to express in dBc} -body {
    loop::distortion [lrepeat 400 0.25] 2
} -returnCodes error -result {no fundamental in the waveform}

# PEAKS
test loop-peak-positive {the positive excursion is the larger} -body {
    loop::peak {0.25 0.37 0.20 0.25} 0.25
} -result 0.12
test loop-peak-negative {the negative excursion is the larger} -body {
    loop::peak {0.25 0.30 0.11 0.25} 0.25
} -result 0.14
test loop-peak-empty {no values is an error} -body {
    loop::peak {}
} -returnCodes error -result {no values for a peak}

# X COMMON MODE
# The hand model of a floating quad, V/2 - V^2/(4 S) about Vcm with S = 0.25 V, under 100 mV peak
proc common_mode {sign} {
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        set v [expr {$sign * 0.1 * sin(2 * acos(-1) * $i / 200)}]
        lappend values [expr {0.25 + $v / 2 - $v * $v / 1.0}]
    }
    return $values
}

test loop-excursion-high-first {the higher value comes first and the lower one is larger} -body {
    lassign [loop::excursion {0.25 0.29 0.18 0.25} 0.25] high low
    list [near $high 0.04 1e-12] [near $low -0.07 1e-12]
} -result {1 1}
test loop-excursion-low-first {the lower value comes first and the higher one is larger} -body {
    lassign [loop::excursion {0.25 0.21 0.33 0.25} 0.25] high low
    list [near $high 0.08 1e-12] [near $low -0.04 1e-12]
} -result {1 1}
test loop-excursion-above {a waveform above the centre keeps the sign of its lowest value} -body {
    lassign [loop::excursion {0.27 0.26 0.31} 0.25] high low
    list [near $high 0.06 1e-12] [near $low 0.01 1e-12]
} -result {1 1}
test loop-excursion-empty {no values is an error} -body {
    loop::excursion {} 0.25
} -returnCodes error -result {no values for an excursion}
test loop-mean-empty {no values is an error} -body {
    loop::mean {}
} -returnCodes error -result {no values for a mean}
test loop-common-mode-columns {swings and shift of a floating, a held and an inverted CDBA} -body {
    set row [loop::common_mode [dict create xcm1_v [common_mode 1] xcm2_v [lrepeat 400 0.25] xcm3_v [common_mode -1]] 0.25]
    set found {}
    foreach cdba {1 2 3} {
        foreach {name expected} {high_mv 40.0 low_mv -60.0 shift_mv -5.0} {
            if {$cdba == 2} { set expected 0.0 }
            lappend found [near [dict get $row xcm${cdba}_$name] $expected 1e-9]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}
test loop-common-mode-missing {a CDBA without its waveform is an error} -body {
    loop::common_mode [dict create xcm1_v {0.25 0.26} xcm2_v {0.25 0.24}] 0.25
} -returnCodes error -result {no waveform xcm3_v}

# SECANT SEARCH
proc power_law {scale exponent x} {
    incr ::evaluations
    return [expr {$scale * pow($x / 0.15, $exponent)}]
}
proc stuck {x} { return 400e3 }
proc crooked {x} { return [expr {500e3 * (1 + 0.01 * sin(1e3 * $x)) * ($x > 0.2 ? 1.2 : 0.8)}] }

test loop-solve-f0 {f0 following dV to the power 1.5 converges within 0.1%} -body {
    set ::evaluations 0
    set found [loop::solve {power_law 430e3 1.5} 0.15 0.1575 500e3 1e-3]
    list [near [dict get $found value] 500e3 500.0] [expr {$::evaluations <= 6}] [expr {[llength [dict get $found history]] / 2 == $::evaluations}]
} -result {1 1 1}
test loop-solve-q {Q falling as 1/dV converges within 0.5%} -body {
    set found [loop::solve {power_law 0.9 -1.0} 0.15 0.1575 0.707 5e-3]
    near [dict get $found value] 0.707 3.5e-3
} -result 1
test loop-solve-first {a first guess within tolerance needs one evaluation} -body {
    set ::evaluations 0
    loop::solve {power_law 500.2e3 1.5} 0.15 0.1575 500e3 1e-3
    set ::evaluations
} -result 1
test loop-solve-stalled {a figure that does not move is an error} -body {
    loop::solve stuck 0.15 0.1575 500e3 1e-3
} -returnCodes error -match glob -result {search stalled*}
test loop-solve-limit {a search that cannot reach the target is an error} -body {
    loop::solve crooked 0.15 0.1575 500e3 1e-3 8
} -returnCodes error -match glob -result {search did not converge*}

# SEARCH ON A STAND-IN RESPONSE
# The bench is replaced by a bandpass through a real pole at 1.2 MHz, whose f0 follows dV_f0 to the
# power 1.5 and whose Q falls as 1/dV_Q. Its excess phase makes every probe fail the peak reading's gate.
proc standin_simulate {folder name corner temp params} {
    incr ::standin_runs
    set f0 [expr {$::standin_f0 * pow([dict get $params dv_f0] / 0.1444, 1.5)}]
    set q [expr {0.9 * 0.1365 / [dict get $params dv_q] * sqrt([dict get $params dv_f0] / 0.1444)}]
    set start [dict get $params ac_start]
    set stop [dict get $params ac_stop]
    lassign [third_order $f0 $q [expr {$::standin_pole * $f0 / 500e3}] $start $stop 200] frequency real imag
    set lines [list "frequency bp_real bp_imag"]
    foreach f $frequency x $real y $imag { lappend lines "$f $x $y" }
    file mkdir $folder
    write_file [file join $folder khn_loop_ac.txt] [join $lines \n]
    return "vb_v = 0.844\n"
}
proc with_standin {script} {
    rename loop::simulate loop::simulate_bench
    proc loop::simulate {folder name corner temp params} { standin_simulate $folder $name $corner $temp $params }
    set folder $loop::folder
    set loop::folder [file join $::scratch standin]
    set code [catch {uplevel 1 $script} result options]
    rename loop::simulate {}
    rename loop::simulate_bench loop::simulate
    set loop::folder $folder
    return -options $options $result
}

test loop-search-failing-probes {a search whose every probe fails the fit's gates still converges} -body {
    set ::standin_f0 430e3
    set ::standin_pole 1.2e6
    set ::standin_runs 0
    with_standin {
        set params [dict merge [loop::defaults] [loop::chosen]]
        set params [loop::calibrate [spice::corner tt] 27 $params 1]
        set place [loop::place [spice::corner tt] 27]
        set final [loop::read_final $place "vb_v = 0.844\n"]
    }
    list [near [dict get $loop::last f0_hz] 500e3 500.0] [near [dict get $loop::last q] 0.707 3.5e-3] \
        [string match "peak Q *" [dict get $final reading]] [expr {$::standin_runs <= 20}]
} -result {1 1 1 1}
test loop-search-wide-sweep {a probe whose fit band leaves the sweep is run again on the wide sweep} -body {
    set ::standin_f0 8e6
    set ::standin_pole 1e9
    set ::standin_runs 0
    with_standin {
        set params [dict merge [loop::defaults] [loop::chosen] {dv_f0 0.1444 dv_q 0.1365}]
        set result [loop::measure_ac [spice::corner tt] 27 $params]
    }
    list [near [dict get $result f0_hz] 8e6 8e3] $::standin_runs
} -result {1 2}
test loop-search-wide-sweep-short {a fit band beyond the wide sweep as well is an error} -body {
    set ::standin_f0 90e6
    set ::standin_pole 1e12
    with_standin {
        set params [dict merge [loop::defaults] [loop::chosen] {dv_f0 0.1444 dv_q 0.1365}]
        loop::measure_ac [spice::corner tt] 27 $params
    }
} -returnCodes error -match glob -result {the fit band * lies outside the sweep *}

# MODEL OF THE SAME POINT
test loop-model-equal {equal G of 35 uS, G1 = G5 of 50 uS and 11 pF give G/(2 pi C) and Q = G/G5} -body {
    set place [file join $scratch model]
    file mkdir $place
    set output "g1_s = 5e-05\ng2_s = 3.5e-05\ng3_s = 3.5e-05\ng4_s = 3.5e-05\ng5_s = 5e-05\ng6_s = 3.5e-05\n"
    set result [loop::model $place $output 11e-12]
    list [near [dict get $result f0_model_hz] [expr {35e-6 / (2 * acos(-1) * 11e-12)}] 1.0] [near [dict get $result q_model] 0.7 1e-6]
} -result {1 1}
test loop-model-missing {an operating point without one quad's G is an error} -body {
    loop::model [file join $scratch model] "g1_s = 5e-05\ng2_s = 3.5e-05\n" 11e-12
} -returnCodes error -match glob -result {figure g3_s missing*}
test loop-model-unstable {a G4 of the wrong sign fails the sympy model} -body {
    set output "g1_s = 5e-05\ng2_s = 3.5e-05\ng3_s = 3.5e-05\ng4_s = -3.5e-05\ng5_s = 5e-05\ng6_s = 3.5e-05\n"
    loop::model [file join $scratch model] $output 11e-12
} -returnCodes error -match glob -result {hand analysis failed*}

proc cell_table {rows} {
    set text "# generated for a test\nvariant,corner,temp,gain_p_500k,gain_n_500k\n"
    foreach row $rows { append text [join $row ,] \n }
    set loop::cdba_table [write_file [file join $::scratch cells.csv] $text]
}
test loop-int-gain-sides {the integrator's gain is the mean of both sides, in either order, and the summer's row is not taken} -body {
    set table $loop::cdba_table
    cell_table {{sum tt 27 0.5 -0.5} {int tt 27 0.92 -0.96} {int tt 85 0.1 -0.1}}
    set one [loop::int_gain tt 27]
    cell_table {{int tt 27 0.96 -0.92} {sum tt 27 0.5 -0.5}}
    set two [loop::int_gain tt 27]
    set loop::cdba_table $table
    list [near $one 0.94 1e-12] [near $two 0.94 1e-12]
} -result {1 1}
test loop-int-gain-missing {a point without an integrator row is an error} -body {
    set table $loop::cdba_table
    cell_table {{sum tt 27 0.5 -0.5}}
    set code [catch {loop::int_gain tt 27} message]
    set loop::cdba_table $table
    list $code $message
} -match glob -result {1 {CDBA table * has no integrator row for tt at 27 C}}
test loop-int-gain-garbled {a gain that is not a number is an error} -body {
    set table $loop::cdba_table
    cell_table {{int tt 27 high -0.9}}
    set code [catch {loop::int_gain tt 27} message]
    set loop::cdba_table $table
    list $code $message
} -match glob -result {1 {*gain_p_500k is not a number*}}

# ONE REAL POINT AT TT, 27 C
test loop-point-tt {the calibrated loop at tt, 27 C} -body {
    set row [loop::point tt 27 {}]
    list [near [dict get $row f0_hz] 500e3 500.0] [near [dict get $row q] 0.707 3.5e-3] \
        [near [dict get $row bp_mv] 100.0 0.5] [expr {[dict get $row hd3_dbc] < -50}] \
        [expr {[dict get $row noise_uvrms] > 50 && [dict get $row noise_uvrms] < 150}] \
        [near [dict get $row dv_g4_v] [dict get $row dv_f0_v] 0.001] [dict get $row reading] \
        [expr {abs([dict get $row f0_model_hz] / [dict get $row f0_hz] - 1) < 0.005}] \
        [expr {abs([dict get $row q_model] / [dict get $row q] - 1) < 0.005}] \
        [expr {[dict get $row f0_top_hz] > 1e6}]
} -result {1 1 1 1 1 1 ok 1 1 1}
test loop-point-tt-float {the floating X common mode at tt, 27 C with G4 tied} -body {
    set held [loop::point tt 27 {} 1]
    set floating [loop::point tt 27 {xfloat 1} 1]
    set found [list [near [dict get $floating f0_hz] 500e3 500.0] [near [dict get $floating q] 0.707 3.5e-3] \
        [near [dict get $floating noise_uvrms] [dict get $held noise_uvrms] 0.5] \
        [expr {[dict get $floating xp1_ua] < 1 && [dict get $floating xp2_ua] < 0.5 * [dict get $held xp2_ua]}] \
        [expr {[dict get $floating xcm2_low_mv] < -40 && [dict get $floating xcm2_low_mv] > -60}] \
        [expr {[dict get $floating xcm2_high_mv] > 25 && [dict get $floating xcm2_high_mv] < -[dict get $floating xcm2_low_mv]}]]
    foreach cdba {1 2 3} {
        foreach name {high low shift} { lappend found [expr {abs([dict get $held xcm${cdba}_${name}_mv]) < 1e-6}] }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test loop-options-cells {-cells names the CDBA netlists and goes with -cdba} -body {
    list [dict get [loop::options {-cdba -tied -nodesets n.spice -cells build/x}] cells] \
        [catch {loop::options {-tied -cells build/x}} message] $message
} -result {build/x 1 {-cells names the CDBA netlists of -cdba}}
test loop-use-cdba-cells {a CDBA netlist folder without the netlists is an error} -body {
    set place [file join $root build test loop_cells]
    file mkdir $place
    loop::use_cdba $place [file join $root tests cases cdba_loop_noise.txt] $place
} -returnCodes error -match glob -result {CDBA netlist */cdba_sum.spice not readable}

# G4 LOOP
proc g4_row {low high cal} {
    return [dict create g4_fit_error $cal g4_low_fit_error $low g4_high_fit_error $high]
}
test loop-g4-gates-within {fit errors at the limit pass} -body {
    loop::g4_gates [g4_row 0.10 0.05 0.0999]
} -result ok
test loop-g4-gates-past {a fit error just past the limit fails at each control} -body {
    list [loop::g4_gates [g4_row 0.1001 0.05 0.05]] [loop::g4_gates [g4_row 0.05 0.1001 0.05]] [loop::g4_gates [g4_row 0.05 0.05 0.1001]]
} -result {{g4_low fit error 0.1 past 0.1} {g4_high fit error 0.1 past 0.1} {g4 fit error 0.1 past 0.1}}
test loop-g4-gates-missing {a row without a fit error is an error} -body {
    loop::g4_gates [dict create g4_fit_error 0.01 g4_low_fit_error 0.01]
} -returnCodes error -match glob -result {*g4_high_fit_error*}
test loop-g4-reading-file {a G4 response with a pair at 7 MHz and damping 0.6 reads as such under its prefix} -body {
    set place [file join $scratch g4]
    file mkdir $place
    set lines [list "frequency g4_real g4_imag"]
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e5 * pow(10, $i / 40.0)}]
        set x [expr {$f / 7e6}]
        set dr [expr {1 - $x * $x}]
        set di [expr {1.2 * $x}]
        set size [expr {$dr * $dr + $di * $di}]
        lappend lines "$f [expr {$dr / $size}] [expr {-$di / $size}]"
    }
    write_file [file join $place g4_loop_ac.txt] [join $lines \n]\n
    set row [loop::g4_reading $place g4_low]
    list [format %.3f [dict get $row g4_low_mhz]] [format %.3f [dict get $row g4_low_damping]] [expr {[dict get $row g4_low_fit_error] < 1e-6}]
} -result {7.000 0.600 1}
test loop-g4-reading-missing {a run without the G4 response is an error} -body {
    set place [file join $scratch g4_missing]
    file mkdir $place
    loop::g4_reading $place g4
} -returnCodes error -match glob -result {*g4_loop_ac.txt not readable}
test loop-g4-reading-garbled {a garbled G4 response is an error} -body {
    set place [file join $scratch g4_garbled]
    file mkdir $place
    write_file [file join $place g4_loop_ac.txt] "frequency g4_real g4_imag\n1e6 1 x\n"
    loop::g4_reading $place g4
} -returnCodes error -match glob -result {*not a number*}
test loop-code0-ratio {code 0's tap over G4's calibrated tap is 330 of 800 units} -body {
    loop::code0_ratio
} -result 0.4125

cleanupTests
