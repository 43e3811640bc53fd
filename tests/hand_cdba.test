package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand_cdba.tcl]
set scratch [file join $root build test hand_cdba]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A noise summary in the form of ngspice's print all after a noise analysis
set summary [join {
    "onoise_total = 3.0e-06"
    "onoise_total.m.xd.xm1_1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-07"
    "onoise_total.m.xd.xm1_2.msky130_fd_pr__pfet_01v8_lvt = 4.0e-07"
    "onoise_total.m.xd.xm1_1.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-07"
    "onoise_total_r.xd.rnxrla_1 = 1.0e-07"
    "onoise_total_r.xd.xrla_1.rend1 = 2.0e-08"
    "onoise_total_r.xd.xrla_1.rend2 = 2.0e-08"
    "onoise_total.m.xo.xm1_1.msky130_fd_pr__pfet_01v8_lvt = 9.0e-07"
} \n]

# NOISE SUMMARY
test hand_cdba-contributions-grouped {fingers of one device add in power; parts of a sum and other instances are left out} -body {
    set groups [hand::contributions [write_file [file join $scratch good.txt] $summary] xd]
    list [format %.3g [dict get $groups M1]] [format %.3g [dict get $groups RLA]] [lsort [dict keys $groups]]
} -result {2.5e-13 1.08e-14 {M1 RLA}}

test hand_cdba-contributions-garbled {a line that is not name = value fails} -body {
    hand::contributions [write_file [file join $scratch garbled.txt] "$summary\nonoise_total.m.xd.xm2_1 3e-7\n"] xd
} -returnCodes error -match glob -result {unreadable noise summary line:*}

test hand_cdba-contributions-not-number {a value that is not a number fails} -body {
    hand::contributions [write_file [file join $scratch nan.txt] "onoise_total.m.xd.xm2_1.msky130_fd_pr__nfet_01v8_lvt = nan\n"] xd
} -returnCodes error -match glob -result {*is not a number*}

test hand_cdba-contributions-missing-file {a summary that is not there fails} -body {
    hand::contributions [file join $scratch none.txt] xd
} -returnCodes error -match glob -result {*not readable}

test hand_cdba-contributions-no-device {a summary without a device of the instance fails} -body {
    hand::contributions [write_file [file join $scratch other.txt] "onoise_total = 3e-6\n"] xd
} -returnCodes error -match glob -result {*holds no device of xd}

test hand_cdba-sensor-missing-device {a sensing path without one of its devices fails} -body {
    hand::sensor_power [hand::contributions [write_file [file join $scratch part.txt] $summary] xd]
} -returnCodes error -match glob -result {*has no device M2 of the sensing path}

test hand_cdba-sensor-sum {the sensing path's power is the sum over its devices} -body {
    set groups {}
    foreach device $hand::sensor { dict set groups $device 1e-18 }
    dict set groups M1 3e-18
    dict set groups M20 5e-18
    format %.3g [hand::sensor_power $groups]
} -result 1.2e-17

# RATIO AGAINST THE TOLERANCE
test hand_cdba-compare-inside-high {ratio 1.29 passes at 30%} -body {
    hand::compare test 1.29 1.0
} -result 1 -output {*} -match glob

test hand_cdba-compare-past-high {ratio 1.31 fails at 30%} -body {
    hand::compare test 1.31 1.0
} -result 0 -output {FAIL*} -match glob

test hand_cdba-compare-inside-low {ratio 0.71 passes at 30%} -body {
    hand::compare test 0.71 1.0
} -result 1 -output {OK*} -match glob

test hand_cdba-compare-past-low {ratio 0.69 fails at 30%} -body {
    hand::compare test 0.69 1.0
} -result 0 -output {FAIL*} -match glob

test hand_cdba-compare-swapped {the same pair in the other order fails too} -body {
    hand::compare test 1.0 1.45
} -result 0 -output {FAIL*} -match glob

test hand_cdba-compare-zero {a zero figure fails} -body {
    hand::compare test 0 1.0
} -returnCodes error -match glob -result {*must be positive*}

# LOOP POINT
proc loop_table {rows} {
    set text "# generated for a test\nattempt,corner,temp,f0_hz,q,dv_f0_v,dv_q_v\n"
    foreach row $rows { append text [join $row ,] \n }
    write_file [file join $::scratch loop.csv] $text
}

test hand_cdba-loop-point {the design row at tt, 27 C is taken, not an attempt's} -body {
    set hand::loop_table [loop_table {{c15 tt 27 4e5 0.6 0.1 0.2} {design tt 27 5e5 0.707 0.3 0.4} {design tt 85 6e5 0.8 0.5 0.6}}]
    dict get [hand::loop_point] f0_hz
} -result 5e5

test hand_cdba-loop-point-missing {a table without the design row at tt, 27 C fails} -body {
    set hand::loop_table [loop_table {{c15 tt 27 4e5 0.6 0.1 0.2}}]
    hand::loop_point
} -returnCodes error -match glob -result {*has no design row at tt, 27 C}

test hand_cdba-loop-point-garbled {a row that is not a number fails} -body {
    set hand::loop_table [loop_table {{design tt 27 fast 0.707 0.3 0.4}}]
    hand::loop_point
} -returnCodes error -match glob -result {*f0_hz is not a number*}

# OFFSET FROM SENSITIVITIES
set kit [write_file [file join $scratch kit.spice] [join {
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03 ;  Nmos LowVt VT"
    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02 ;  Pmos LowVt VT"
    "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.0e-02 ;  poly"
} \n]]
test hand_cdba-coefficients {the three mismatch coefficients are read from the kit file} -body {
    hand::coefficients $kit
} -result {nfet 5.0e-03 pfet 1.0e-02 res 4.0e-02}
test hand_cdba-coefficients-missing {a kit file without one of them fails} -body {
    hand::coefficients [write_file [file join $scratch kit_part.spice] "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03\n"]
} -returnCodes error -match glob -result {*holds 0 values of sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt, expected one}
test hand_cdba-coefficients-garbled {a coefficient that is not a number fails} -body {
    hand::coefficients [write_file [file join $scratch kit_bad.spice] [join {
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = one"
        "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.0e-02"
    } \n]]
} -returnCodes error -match glob -result {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt in * is not a positive number: one}
test hand_cdba-coefficients-res-missing {a kit file without the res_xhigh_po coefficient fails} -body {
    hand::coefficients [write_file [file join $scratch kit_nores.spice] [join {
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02"
    } \n]]
} -returnCodes error -match glob -result {*holds 0 values of sw_mm_sky130_fd_pr__res_xhigh_po, expected one}
test hand_cdba-coefficients-unreadable {a kit file that is not there fails} -body {
    hand::coefficients [file join $scratch none.spice]
} -returnCodes error -match glob -result {*not readable}

set cell [join {
    ".subckt cdba_sum XP XN Z O IB VDD VSS"
    "XM1_0 a XP s s sky130_fd_pr__pfet_01v8_lvt W=4 L=1"
    "XM1_1 a XP s s sky130_fd_pr__pfet_01v8_lvt W=4 L=1"
    "XM3_0 gp nb a VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5"
    "XRLA_0 a rla_n0 VSS sky130_fd_pr__res_xhigh_po W=1 L=4"
    "XRLA_1 rla_n0 VSS VSS sky130_fd_pr__res_xhigh_po W=1 L=1"
    ".ends"
} \n]
set coefficients {nfet 5.0e-03 pfet 1.0e-02 res 4.0e-02}
test hand_cdba-sigma-fingers {parallel fingers: sqrt(2) A over the root of their summed area} -body {
    format %.6g [hand::pair_sigma $cell mos M1 $coefficients]
} -result [format %.6g [expr {sqrt(2) * 1e-2 / sqrt(8)}]]
test hand_cdba-sigma-nfet {an nfet takes the nfet coefficient} -body {
    format %.6g [hand::pair_sigma $cell mos M3 $coefficients]
} -result [format %.6g [expr {sqrt(2) * 5e-3 / sqrt(0.5)}]]
test hand_cdba-sigma-chain {a chain of unequal segments weighs each by its value} -body {
    format %.6g [hand::pair_sigma $cell res RLA $coefficients]
} -result [format %.6g [expr {sqrt(2 * ((4 * 0.04 / 2) ** 2 + (1 * 0.04 / 1) ** 2)) / 5}]]
test hand_cdba-sigma-missing {a device that the netlist lacks fails} -body {
    hand::pair_sigma $cell mos M5 $coefficients
} -returnCodes error -match glob -result {no finger of M5*}
test hand_cdba-sigma-garbled {a device line without W and L fails} -body {
    hand::pair_sigma "XM1_0 a XP s s sky130_fd_pr__pfet_01v8_lvt\n" mos M1 $coefficients
} -returnCodes error -match glob -result {unreadable line of M1*}

test hand_cdba-perturb-gate {1 mV in series with the gates of one side's fingers, and no other line moved} -body {
    set moved [split [hand::perturb $cell mos M1] \n]
    list [lindex $moved 1] [lindex $moved 2] [lindex $moved 3] [lindex $moved end-1]
} -result {{XM1_0 a XP_shift s s sky130_fd_pr__pfet_01v8_lvt W=4 L=1} {XM1_1 a XP_shift s s sky130_fd_pr__pfet_01v8_lvt W=4 L=1} {XM3_0 gp nb a VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5} {VSHIFT_M1 XP_shift XP DC 1m}}
test hand_cdba-perturb-body {a resistor's body lengths grow by 1% beyond the kit's length offset} -body {
    lrange [split [hand::perturb $cell res RLA] \n] 4 5
} -result {{XRLA_0 a rla_n0 VSS sky130_fd_pr__res_xhigh_po W=1 L=4.03941} {XRLA_1 rla_n0 VSS VSS sky130_fd_pr__res_xhigh_po W=1 L=1.00941}}
test hand_cdba-perturb-gates-differ {fingers of one device on two gates fail} -body {
    hand::perturb [string map {"XM1_1 a XP" "XM1_1 a XN"} $cell] mos M1
} -returnCodes error -match glob -result {*different gates}
test hand_cdba-perturb-missing {a device that the netlist lacks fails} -body {
    hand::perturb $cell res R9
} -returnCodes error -match glob -result {no res R9*}

test hand_cdba-offset-row-missing {the mismatch sigma of make cdba must be there} -body {
    set hand::sigma_row [file join $scratch rows]
    hand::offset_trace sum
} -returnCodes error -match glob -result {*not readable; make cdba writes it}

# CELL FIGURES AGAINST THE LOOP
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Cell and loop tables whose loop row reads the hand model's f0 and Q times the given scales
proc loop_tables {f0_scale q_scale idd {gain_p 0.9} {gain_n -0.9}} {
    set hand::cell_table [write_file [file join $::scratch cells.csv] [join [list "# test" \
        "variant,corner,temp,gain_p,gain_n,buffer_gain,cz_ff,idd_ua" \
        "sum,tt,27,0.5,-0.5,0.9,0,100" "int,tt,27,$gain_p,$gain_n,1.0,0,50" "sum,tt,85,0.5,-0.5,0.5,0,10" "int,tt,85,0.5,-0.5,0.5,0,10"] \n]]
    set gain [expr {(abs($gain_p) + abs($gain_n)) / 2}]
    set model [hand::model_reading 5e5 0.707 10e-12 $gain 10e-12 1e-12]
    set f0 [expr {[dict get $model f0_hz] * $f0_scale}]
    set q [expr {[dict get $model q] * $q_scale}]
    set hand::loop_table [write_file [file join $::scratch real.csv] [join [list "# test" \
        "attempt,corner,temp,c_pf,f0_hz,q,f0_model_hz,q_model,excess_phase_deg,idd_rest_ua" \
        "c15,tt,27,15,4e5,0.6,4e5,0.6,0,300" "design,tt,27,10,$f0,$q,5e5,0.707,-5,$idd"] \n]]
}
test hand_cdba-model-ideal {without Cz1 and with unit gains the hand model is the sympy model's bandpass} -body {
    set result [hand::model_reading 5e5 0.707 10e-12 1.0 10e-12 0]
    list [near [dict get $result f0_hz] 5e5 1.0] [near [dict get $result q] 0.707 1e-5] [near [dict get $result excess_phase_deg] 0 1e-4]
} -result {1 1 1}
test hand_cdba-model-gain {an integrator gain of 0.9 scales f0 by 0.9 and leaves Q} -body {
    set result [hand::model_reading 5e5 0.707 10e-12 0.9 10e-12 0]
    list [near [dict get $result f0_hz] 4.5e5 1.0] [near [dict get $result q] 0.707 1e-5]
} -result {1 1}
test hand_cdba-model-garbled {a model value that is no positive number fails} -body {
    hand::model_reading 5e5 -0.707 10e-12 1.0 10e-12 0
} -returnCodes error -match glob -result {hand model value -0.707 *}
test hand_cdba-loop-consistent {f0 and Q of the hand model and 100 + 2 x 50 uA, the loop's 200} -body {
    loop_tables 1.0 1.0 200
    hand::against_loop tt 27
} -result 1 -output {*OK*OK*OK*} -match glob
test hand_cdba-loop-f0-past {a fitted f0 1.31 or 0.69 times the hand one fails} -body {
    loop_tables 1.31 1.0 200
    set high [hand::against_loop tt 27]
    loop_tables 0.69 1.0 200
    list $high [hand::against_loop tt 27]
} -result {0 0} -output {*FAIL*fitted f0*FAIL*fitted f0*} -match glob
test hand_cdba-loop-q-past {a fitted Q 1.31 or 0.69 times the hand one fails} -body {
    loop_tables 1.0 1.31 200
    set high [hand::against_loop tt 27]
    loop_tables 1.0 0.69 200
    list $high [hand::against_loop tt 27]
} -result {0 0} -output {*FAIL*fitted Q*FAIL*fitted Q*} -match glob
test hand_cdba-loop-idd-past {a loop current 1.31 times the cells' fails} -body {
    loop_tables 1.0 1.0 262
    hand::against_loop tt 27
} -result 0 -output {*OK*OK*FAIL*} -match glob
test hand_cdba-loop-gain-sides {the two sides' gains are averaged, in either order} -body {
    loop_tables 1.0 1.0 200 0.8 -1.0
    set one [hand::against_loop tt 27]
    loop_tables 1.0 1.0 200 1.0 -0.8
    list $one [hand::against_loop tt 27]
} -result {1 1} -output {*} -match glob
test hand_cdba-compare-whole-numbers {whole numbers are not divided as integers} -body {
    hand::compare test 262 200
} -result 0 -output {FAIL*ratio 1.310*} -match glob
test hand_cdba-loop-missing {a point that the loop table lacks fails} -body {
    loop_tables 1.0 1.0 200
    hand::against_loop tt 85
} -returnCodes error -match glob -result {no row for tt at 85 C with attempt design}
test hand_cdba-loop-garbled {a figure that is not a number fails} -body {
    loop_tables 1.0 1.0 many
    hand::against_loop tt 27
} -returnCodes error -match glob -result {*idd_rest_ua is not a number*}

# DAMPING FROM THE PHASE MARGIN
test hand_cdba-zeta-known {a two-pole loop has 51.8 degrees at a damping of 0.5 and 76.3 at 1} -body {
    list [format %.3f [hand::zeta 51.83]] [format %.3f [hand::zeta 76.35]]
} -result {0.500 1.000}
test hand_cdba-zeta-order {more margin gives more damping} -body {
    expr {[hand::zeta 60] < [hand::zeta 61]}
} -result 1
test hand_cdba-zeta-zero {no margin is out of range} -body {
    hand::zeta 0
} -returnCodes error -match glob -result {phase margin 0 is not between*}
test hand_cdba-zeta-ninety {90 degrees is out of range} -body {
    hand::zeta 90
} -returnCodes error -match glob -result {phase margin 90 is not between*}
test hand_cdba-zeta-garbled {a margin that is not a number fails} -body {
    hand::zeta nan
} -returnCodes error -match glob -result {phase margin nan is not between*}


# LOOP NOISE FROM THE CELL DENSITIES
test hand_cdba-parts-white {a flat density is all white} -body {
    lassign [hand::density_parts 2e-12 2e-12] white flicker
    list [format %.3g $white] [format %.3g $flicker]
} -result {4e-24 0}
test hand_cdba-parts-corner {ten times the power at 5 kHz than at 500 kHz puts the 1/f corner at 50 kHz} -body {
    lassign [hand::density_parts [expr {sqrt(10) * 1e-12}] 1e-12] white flicker
    format %.1f [expr {$flicker / $white / 1e3}]
} -result 50.0
test hand_cdba-parts-rising {a density that rises with frequency fails} -body {
    hand::density_parts 1e-12 1.01e-12
} -returnCodes error -match glob -result {*rises*}
test hand_cdba-parts-no-white {a density that falls faster than 1/f has no white part and fails} -body {
    hand::density_parts 1e-11 1e-13
} -returnCodes error -match glob -result {*no white part}
test hand_cdba-parts-garbled {a density that is not a positive number fails} -body {
    hand::density_parts 0 1e-12
} -returnCodes error -match glob -result {*not a positive number}
test hand_cdba-transfer-centre {at f0 a current at Z1 reaches BP as 1/G5, one at Z3 as 1/G5 too and one at Z2 as G/(G5 G)} -body {
    set c 11e-12
    set g [expr {2 * acos(-1) * 500e3 * $c}]
    set g5 [expr {$g / 0.707}]
    lassign [hand::transfers 500e3 $g $g5 $c 0] t1 t2 t3 t4 t5 t6
    list [format %.4f [expr {sqrt($t1) * $g5}]] [format %.4f [expr {sqrt($t2) * $g5}]] [format %.4f [expr {sqrt($t3) * $g5}]] \
        [format %.4f $t4] [format %.4f [expr {sqrt($t5) * $g5 / $g}]] [format %.4f [expr {sqrt($t6) * $g5 / $g}]]
} -result {1.0000 1.0000 1.0000 0.0000 1.0000 1.0000}
test hand_cdba-noise-closed-form {white current at Z1 integrates to the bandpass noise bandwidth, 1/(4 C^2 w0/Q) in power} -body {
    set c 11e-12
    set q 0.707
    set w0 [expr {2 * acos(-1) * 500e3}]
    set density 1e-24
    set parts [list [list $density 0] {0 0} {0 0} {0 0} {0 0} {0 0}]
    set closed [expr {sqrt($density / (4 * $c * $c * $w0 / $q))}]
    set band $hand::noise_band
    set steps $hand::noise_steps
    set hand::noise_band {100 1e9}
    set hand::noise_steps 20000
    set wide [expr {[hand::noise_at_bp $parts 500e3 $q $c 0] / $closed}]
    set hand::noise_band $band
    set hand::noise_steps $steps
    # The band of 10 kHz to 10 MHz leaves out the tails, 4.5% of the power
    set narrow [expr {[hand::noise_at_bp $parts 500e3 $q $c 0] / $closed}]
    list [format %.3f $wide] [format %.3f $narrow]
} -result {1.000 0.977}
test hand_cdba-noise-twice {four times the density gives twice the noise} -body {
    set one [hand::noise_at_bp [list {1e-24 1e-20} {1e-24 0} {0 0} {0 0} {1e-16 0} {0 0}] 500e3 0.707 11e-12 1.3e-12]
    set four [hand::noise_at_bp [list {4e-24 4e-20} {4e-24 0} {0 0} {0 0} {4e-16 0} {0 0}] 500e3 0.707 11e-12 1.3e-12]
    format %.6f [expr {$four / $one}]
} -result 2.000000
test hand_cdba-noise-count {five densities fail} -body {
    hand::noise_at_bp [list {1e-24 0} {0 0} {0 0} {0 0} {0 0}] 500e3 0.707 11e-12 0
} -returnCodes error -match glob -result {six densities are needed*}
test hand_cdba-noise-garbled {a loop value that is not a positive number fails} -body {
    hand::noise_at_bp [list {1e-24 0} {0 0} {0 0} {0 0} {0 0} {0 0}] 500e3 -0.7 11e-12 0
} -returnCodes error -match glob -result {loop value -0.7*}

cleanupTests
