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
test loop-distortion-fundamental {a BP fundamental 3% short of 100 mV is an error} -body {
    loop::bandpass_distortion [tone 0.097 -45.0 -60.0 10 200] 10
} -returnCodes error -match glob -result {BP fundamental 97.00 mV is not within 2% of 100 mV}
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

# ONE REAL POINT AT TT, 27 C
test loop-point-tt {the calibrated loop at tt, 27 C} -body {
    set row [loop::point tt 27 {}]
    list [near [dict get $row f0_hz] 500e3 500.0] [near [dict get $row q] 0.707 3.5e-3] \
        [near [dict get $row bp_mv] 100.0 2.0] [expr {[dict get $row hd3_dbc] < -50}] \
        [expr {[dict get $row noise_uvrms] > 50 && [dict get $row noise_uvrms] < 150}] \
        [near [dict get $row dv_g4_v] [dict get $row dv_f0_v] 0.001]
} -result {1 1 1 1 1 1}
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

cleanupTests
