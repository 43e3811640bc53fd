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
proc loop_tables {dv idd {gain_p 0.9} {gain_n -0.9}} {
    set hand::cell_table [write_file [file join $::scratch cells.csv] [join [list "# test" \
        "variant,corner,temp,gain_p,gain_n,buffer_gain,cz_ff,idd_ua" \
        "sum,tt,27,0.5,-0.5,0.9,500,100" "int,tt,27,$gain_p,$gain_n,1.0,0,50" "sum,tt,85,0.5,-0.5,0.5,0,10" "int,tt,85,0.5,-0.5,0.5,0,10"] \n]]
    set hand::ideal_table [write_file [file join $::scratch ideal.csv] "# test\ncorner,temp,dv_f0_v\ntt,27,0.1\ntt,85,0.3\n"]
    set hand::loop_table [write_file [file join $::scratch real.csv] [join [list "# test" \
        "attempt,corner,temp,c_pf,dv_f0_v,idd_rest_ua" "c15,tt,27,15,0.2,300" "design,tt,27,10,$dv,$idd"] \n]]
}
test hand_cdba-loop-consistent {gains of 0.9 and 1 ask for 1/0.9 of the ideal dV, and 100 + 2 x 50 uA is the loop's 200} -body {
    loop_tables 0.11111 200
    hand::against_loop tt 27
} -result 1 -output {*OK*OK*} -match glob
test hand_cdba-loop-dv-past {a dV excess 1.31 times the hand one fails} -body {
    loop_tables [expr {0.1 * (1 + 1.31 / 9)}] 200
    hand::against_loop tt 27
} -result 0 -output {FAIL*} -match glob
test hand_cdba-loop-dv-low {a dV excess 0.69 times the hand one fails} -body {
    loop_tables [expr {0.1 * (1 + 0.69 / 9)}] 200
    hand::against_loop tt 27
} -result 0 -output {FAIL*} -match glob
test hand_cdba-loop-idd-past {a loop current 1.31 times the cells' fails} -body {
    loop_tables 0.11111 262
    hand::against_loop tt 27
} -result 0 -output {*OK*FAIL*} -match glob
test hand_cdba-loop-gain-sides {the two sides' gains are averaged, in either order} -body {
    loop_tables 0.11111 200 0.8 -1.0
    set one [hand::against_loop tt 27]
    loop_tables 0.11111 200 1.0 -0.8
    list $one [hand::against_loop tt 27]
} -result {1 1} -output {*} -match glob
test hand_cdba-compare-whole-numbers {whole numbers are not divided as integers} -body {
    hand::compare test 262 200
} -result 0 -output {FAIL*ratio 1.310*} -match glob
test hand_cdba-loop-missing {a point that the loop table lacks fails} -body {
    loop_tables 0.11111 200
    hand::against_loop tt 85
} -returnCodes error -match glob -result {no row for tt at 85 C with attempt design}
test hand_cdba-loop-garbled {a figure that is not a number fails} -body {
    loop_tables fast 200
    hand::against_loop tt 27
} -returnCodes error -match glob -result {*dv_f0_v is not a number*}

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

cleanupTests
