package require tcltest 2.5
namespace import -force ::tcltest::*

# The loop table's generator: the noise split of the loop's summary, the fallback points, the start-up
# verdict, and the check of one rerun against the committed row

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing cdba_loop.tcl]
source [file join $root tests bandpass.tcl]
set scratch [file join $root build test cdba_loop]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc rounded {values} {
    set result {}
    dict for {key value} $values { lappend result $key [format %.2f $value] }
    return $result
}

# NOISE SHARES
set summary [file join $cases cdba_loop_noise.txt]
test loop-shares-groups {whole devices are grouped by instance and their parts are left out} -body {
    rounded [loop::noise_shares $summary]
} -result {quads_uvrms 30.00 cdba1_uvrms 32.31 cdba2_uvrms 9.00 cdba3_uvrms 12.00 bench_uvrms 16.00}
test loop-shares-short {groups that fall short of the total by more than 1% are an error} -body {
    set text [string map {"onoise_total = 4.9244289009e-05" "onoise_total = 4.98e-05"} [read_file $summary]]
    loop::noise_shares [write_file [file join $scratch short.txt] $text]
} -returnCodes error -match glob -result {*add up to 4.924e-05 V, the total is 4.98e-05 V}
test loop-shares-within {groups within 1% of the total pass} -body {
    set text [string map {"onoise_total = 4.9244289009e-05" "onoise_total = 4.97e-05"} [read_file $summary]]
    rounded [loop::noise_shares [write_file [file join $scratch within.txt] $text]]
} -result {quads_uvrms 30.00 cdba1_uvrms 32.31 cdba2_uvrms 9.00 cdba3_uvrms 12.00 bench_uvrms 16.00}
test loop-shares-no-total {a summary without the total is an error} -body {
    set text [regsub -line {^onoise_total = .*$} [read_file $summary] {}]
    loop::noise_shares [write_file [file join $scratch nototal.txt] $text]
} -returnCodes error -match glob -result {*has no onoise_total}
test loop-shares-garbled {a garbled line is an error} -body {
    loop::noise_shares [write_file [file join $scratch garbled.txt] "[read_file $summary]onoise_total.m.xc1.xm2 3e-5\n"]
} -returnCodes error -match glob -result {unreadable noise summary line*}
test loop-shares-not-number {a value that is not a number is an error} -body {
    loop::noise_shares [write_file [file join $scratch nan.txt] "[read_file $summary]onoise_total_r.xc1.rnxrlb_0 = nan\n"]
} -returnCodes error -match glob -result {*is not a number: nan}
test loop-shares-unknown {an entry that is neither a MOS nor a resistor is an error} -body {
    loop::noise_shares [write_file [file join $scratch unknown.txt] "[read_file $summary]onoise_total.d.xc1.d1 = 1e-6\n"]
} -returnCodes error -match glob -result {*neither a MOS nor a resistor}
test loop-shares-missing {a missing summary is an error} -body {
    loop::noise_shares [file join $scratch none.txt]
} -returnCodes error -match glob -result {*not readable}

# FALLBACK POINTS
proc design_row {corner temp noise {attempt design}} {
    return [dict create attempt $attempt corner $corner temp $temp noise_uvrms $noise]
}
test loop-missing-just-past {a design point just past 200 uVrms gets the fallbacks, one at 200 does not} -body {
    cdba_loop::missing [list [design_row tt 27 200.0] [design_row ff 85 200.01]]
} -result {{ff 85}}
test loop-missing-order {the fallback points follow the table's order, in both orders} -body {
    list [cdba_loop::missing [list [design_row ff 85 236] [design_row ff -40 215]]] \
        [cdba_loop::missing [list [design_row ff -40 215] [design_row ff 85 236]]]
} -result {{{ff 85} {ff -40}} {{ff -40} {ff 85}}}
test loop-missing-attempts {only the committed schematics' rows choose the points} -body {
    cdba_loop::missing [list [design_row ff 85 190] [design_row ff 85 236 c15]]
} -result {}
test loop-missing-garbled {a noise that is not a number is an error} -body {
    cdba_loop::missing [list [design_row ff 85 n/a]]
} -returnCodes error -match glob -result {*not a number: n/a}

# SUMMER STEP
test loop-unsettled-just-past {a summer that moves just past 2 mV after the step is listed, at 2 mV it is not} -body {
    cdba_loop::unsettled [list [dict create attempt design corner tt temp -40 settle_mv 2.01] [dict create attempt design corner tt temp 27 settle_mv 2.0]]
} -result {{design at tt -40 C (2.01 mV)}}
test loop-unsettled-order {every unsettled row is listed in the table's order, in both orders} -body {
    set a [dict create attempt design corner tt temp -40 settle_mv 13.9]
    set b [dict create attempt c15 corner ff temp -40 settle_mv 5]
    list [cdba_loop::unsettled [list $a $b]] [cdba_loop::unsettled [list $b $a]]
} -result {{{design at tt -40 C (13.9 mV)} {c15 at ff -40 C (5 mV)}} {{c15 at ff -40 C (5 mV)} {design at tt -40 C (13.9 mV)}}}
test loop-unsettled-garbled {a settle figure that is not a number is an error} -body {
    cdba_loop::unsettled [list [dict create attempt design corner tt temp -40 settle_mv ringing]]
} -returnCodes error -match glob -result {*not a number: ringing}

# START-UP VERDICT
proc start_row {hp bp lp {move 0.1} {early 0.3} {idd 217.7}} {
    return [dict create start_hp_mv $hp start_bp_mv $bp start_lp_mv $lp early_hp_mv $early early_bp_mv 0.3 early_lp_mv -0.6 \
        rest_hp_mv 0.3 rest_bp_mv 0.3 rest_lp_mv -0.6 start_hp_move_mv $move start_bp_move_mv 0 start_lp_move_mv 0 \
        start_idd_ua $idd rest_idd_ua 217.6]
}
test loop-startup-reached {levels within 1 mV of the operating point at 100 us and at the end, and still, have reached it} -body {
    set row [cdba_loop::judge_startup [start_row 1.29 0.3 -0.6 0.1 -0.69]]
    list [format %.2f [dict get $row reach_mv]] [format %.2f [dict get $row early_reach_mv]] [dict get $row reached]
} -result {0.99 0.99 yes}
test loop-startup-just-past {a level just past 1 mV from its operating point at the end has not reached it} -body {
    dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -1.61]] reached
} -result no
test loop-startup-early {a level just past 1 mV from its operating point at 100 us has not reached it in time} -body {
    dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -0.6 0.1 1.31]] reached
} -result no
test loop-startup-largest {the reach is the largest distance, in both orders} -body {
    list [format %.2f [dict get [cdba_loop::judge_startup [start_row 0.8 0.3 -0.9]] reach_mv]] \
        [format %.2f [dict get [cdba_loop::judge_startup [start_row 0.6 0.3 -1.1]] reach_mv]]
} -result {0.50 0.50}
test loop-startup-moving {a level that still moves by 0.5 mV has not settled} -body {
    dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -0.6 0.5]] reached
} -result no
test loop-startup-current {a current 1% and a little above or below the rest current has not settled} -body {
    list [dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -0.6 0.1 0.3 219.8]] current_settled] \
        [dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -0.6 0.1 0.3 215.4]] current_settled] \
        [dict get [cdba_loop::judge_startup [start_row 0.3 0.3 -0.6 0.1 0.3 219.7]] current_settled]
} -result {no no yes}
test loop-startup-missing {a row without a level is an error} -body {
    cdba_loop::judge_startup [dict remove [start_row 0.3 0.3 -0.6] early_bp_mv]
} -returnCodes error -match glob -result {*no number for early_bp_mv}
test loop-startup-missing-current {a row without the rest current is an error} -body {
    cdba_loop::judge_startup [dict remove [start_row 0.3 0.3 -0.6] rest_idd_ua]
} -returnCodes error -match glob -result {*no number for rest_idd_ua}
test loop-startup-garbled {a start-up value that is not a number is an error} -body {
    cdba_loop::startup tt 27 11.157 0.158 0.14 x 0.3 -0.6 217.6 $scratch [file join $scratch s.csv]
} -returnCodes error -match glob -result {*x is not a number}
test loop-startups-jobs {a garbled worker count for the start-up runs is an error} -body {
    cdba_loop::startups many
} -returnCodes error -match glob -result {jobs many*}

# POWER-UP
proc up_row {hp bp lp {level 0.3} {idd 217.7}} {
    return [dict create up_hp_pp_mv $hp up_bp_pp_mv $bp up_lp_pp_mv $lp up_hp_mv $level up_bp_mv 0.3 up_lp_mv -0.6 \
        op_hp_mv 0.3 op_bp_mv 0.3 op_lp_mv -0.6 up_idd_ua $idd op_idd_ua 217.6]
}
test loop-powerup-came-up {peak-to-peak within 1 mV and levels within 1 mV of the operating point have come up} -body {
    set row [cdba_loop::judge_powerup [up_row 0.99 0.2 0.1 1.29]]
    list [format %.2f [dict get $row up_pp_mv]] [format %.2f [dict get $row up_reach_mv]] [dict get $row came_up]
} -result {0.99 0.99 yes}
test loop-powerup-pp-just-past {a peak-to-peak just past 1 mV at any output has not come up} -body {
    list [dict get [cdba_loop::judge_powerup [up_row 1.01 0.2 0.1]] came_up] \
        [dict get [cdba_loop::judge_powerup [up_row 0.2 0.1 1.01]] came_up]
} -result {no no}
test loop-powerup-level-just-past {a level just past 1 mV from the operating point has not come up} -body {
    dict get [cdba_loop::judge_powerup [up_row 0.2 0.2 0.1 1.31]] came_up
} -result no
test loop-powerup-largest {the peak-to-peak is the largest of the three, in both orders} -body {
    list [format %.2f [dict get [cdba_loop::judge_powerup [up_row 0.4 0.2 336.0]] up_pp_mv]] \
        [format %.2f [dict get [cdba_loop::judge_powerup [up_row 336.0 0.2 0.4]] up_pp_mv]]
} -result {336.00 336.00}
test loop-powerup-current {a current 1% and a little above or below the operating point's has not settled} -body {
    list [dict get [cdba_loop::judge_powerup [up_row 0.2 0.2 0.1 0.3 219.8]] current_settled] \
        [dict get [cdba_loop::judge_powerup [up_row 0.2 0.2 0.1 0.3 215.4]] current_settled] \
        [dict get [cdba_loop::judge_powerup [up_row 0.2 0.2 0.1 0.3 219.7]] current_settled]
} -result {no no yes}
test loop-powerup-missing {a row without a peak-to-peak or the operating point's current is an error} -body {
    list [catch {cdba_loop::judge_powerup [dict remove [up_row 0.2 0.2 0.1] up_lp_pp_mv]} one] $one \
        [catch {cdba_loop::judge_powerup [dict remove [up_row 0.2 0.2 0.1] op_idd_ua]} two] $two
} -result {1 {power-up row has no number for up_lp_pp_mv} 1 {power-up row has no number for op_idd_ua}}
test loop-powerup-garbled {a power-up figure that is not a number is an error} -body {
    cdba_loop::judge_powerup [dict replace [up_row 0.2 0.2 0.1] up_bp_pp_mv nan?]
} -returnCodes error -result {power-up row has no number for up_bp_pp_mv}
test loop-powerup-garbled-value {a control that is not a number is an error} -body {
    cdba_loop::powerup tt 27 ramp 1 80 11.157 x 0.14 $scratch [file join $scratch u.csv]
} -returnCodes error -match glob -result {*x is not a number}
test loop-powerup-start {a start that is neither ramp nor forced is an error} -body {
    cdba_loop::powerup tt 27 slow 1 80 11.157 0.142 0.14 $scratch [file join $scratch u.csv]
} -returnCodes error -result {power-up start slow is neither ramp nor forced}
test loop-powerup-crossing {a crossing is its process corner with the other RC corners} -body {
    lassign [cdba_loop::powerup_corner ss_low_supply_low_r_high_c] corner base
    list $base [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner res] [dict get $corner cap]
} -result {ss_low_supply_high_rc ss_low_supply_low_r_high_c ss 1.235 low high}
test loop-powerup-locked {a locked corner is its own base} -body {
    lassign [cdba_loop::powerup_corner ff_high_supply_low_rc] corner base
    list $base [dict get $corner res] [dict get $corner cap]
} -result {ff_high_supply_low_rc low low}
test loop-powerup-unknown {a corner that is neither locked nor a crossing is an error} -body {
    cdba_loop::powerup_corner nokit_fast
} -returnCodes error -result {no corner nokit_fast}
test loop-powerup-points {every point from zero supply, the two crossings and the forced start} -body {
    set points [cdba_loop::powerup_points]
    list [llength $points] [lindex $points 0] [lrange $points 15 end]
} -result {18 {tt -40 ramp 1.0 80} {{ss_low_supply_low_r_high_c 85 ramp 1.0 80} {ff_high_supply_high_r_low_c -40 ramp 1.0 80} {tt 27 forced 0.5 80}}}
test loop-powerup-fine {the points of the fault report take 0.5 ns steps, and only they} -body {
    lmap point [cdba_loop::powerup_points] { expr {[lindex $point 3] == 0.5 ? [lrange $point 0 2] : [continue]} }
} -result {{ff_high_supply_low_rc -40 ramp} {tt 27 forced}}
test loop-powerup-stop {an end just before 80 us is an error} -body {
    cdba_loop::powerup tt 27 ramp 1 79.9 11.157 0.142 0.14 $scratch [file join $scratch u.csv]
} -returnCodes error -result {power-up end 79.9 us is before 80 us}
test loop-powerup-step {a step past 1 ns or not a number is an error} -body {
    list [catch {cdba_loop::powerup tt 27 ramp 1.01 80 11.157 0.142 0.14 $scratch [file join $scratch u.csv]} one] $one \
        [catch {cdba_loop::powerup tt 27 ramp 0.5ns 80 11.157 0.142 0.14 $scratch [file join $scratch u.csv]} two] $two
} -result {1 {power-up step 1.01 ns is outside 0 to 1 ns} 1 {power-up value 0.5ns is not a number}}
test loop-powerups-jobs {a garbled worker count for the power-up runs is an error} -body {
    cdba_loop::powerups many
} -returnCodes error -match glob -result {jobs many*}
proc second_up {corner base idd hp} {
    return [dict create corner $corner base $base temp 27 op_idd_ua $idd op_hp_mv $hp op_bp_mv 0.3 op_lp_mv -1.1]
}
set second_rows [list [dict create attempt design corner tt temp 27 idd_rest_ua 217.665 hp_rest_mv 0.3 bp_rest_mv 0.3 lp_rest_mv -1.1]]
test loop-powerup-second {the operating point's current within 0.5% and levels within 0.5 mV of the loop table pass} -body {
    cdba_loop::powerup_second [list [second_up tt tt 218.7 0.79]] $second_rows
} -result {}
test loop-powerup-second-past {a current just past 0.5% either way or a level just past 0.5 mV is a problem} -body {
    list [llength [cdba_loop::powerup_second [list [second_up tt tt 218.76 0.3]] $second_rows]] \
        [llength [cdba_loop::powerup_second [list [second_up tt tt 216.57 0.3]] $second_rows]] \
        [llength [cdba_loop::powerup_second [list [second_up tt tt 217.665 0.81]] $second_rows]]
} -result {1 1 1}
test loop-powerup-second-crossing {a crossing has no row of its own and is not compared} -body {
    cdba_loop::powerup_second [list [second_up ss_low_supply_low_r_high_c tt 100 50]] $second_rows
} -result {}
test loop-powerup-second-missing {a point without its design row, or a garbled value, is an error} -body {
    list [catch {cdba_loop::powerup_second [list [second_up fs fs 217 0.3]] $second_rows} one] $one \
        [catch {cdba_loop::powerup_second [list [second_up tt tt 21x 0.3]] $second_rows} two] $two
} -result {1 {no design row at fs 27 C} 1 {power-up check value 21x of op_idd_ua is not a number}}
test loop-powerup-failures {a power-up run without a row becomes a failure row, commas taken out} -body {
    cdba_loop::powerup_failures {{powerup {tt 27 forced}: ngspice failed, killed}}
} -result {{corner tt temp 27 start forced message {ngspice failed; killed}}}
test loop-powerup-failures-garbled {a failure without its label is an error} -body {
    cdba_loop::powerup_failures {{tt 27 forced: killed}}
} -returnCodes error -result {unreadable power-up failure: tt 27 forced: killed}
test loop-op-values {an operating point's values are read by name} -body {
    set path [write_file [file join $scratch op.txt] "hp = 2.5e-01\nvsup#branch = -2.176e-04\n\ncm = 2.5e-01\n"]
    cdba_loop::op_values $path {hp vsup#branch}
} -result {hp 2.5e-01 vsup#branch -2.176e-04}
test loop-op-values-missing {a missing file or a missing name is an error} -body {
    set path [write_file [file join $scratch op2.txt] "hp = 2.5e-01\n"]
    list [catch {cdba_loop::op_values [file join $scratch none.txt] hp} one] $one \
        [catch {cdba_loop::op_values $path {hp cm}} two] [string match {*has no cm} $two]
} -result [list 1 "operating point [file join $scratch none.txt] not readable" 1 1]
test loop-op-values-garbled {a garbled line or value is an error} -body {
    set one [write_file [file join $scratch op3.txt] "hp 2.5e-01\n"]
    set two [write_file [file join $scratch op4.txt] "hp = high\n"]
    list [catch {cdba_loop::op_values $one hp} a] $a [catch {cdba_loop::op_values $two hp} b] $b
} -result {1 {unreadable operating point line: hp 2.5e-01} 1 {operating point hp is not a number: high}}

# REUSE OF EARLIER RESULTS
set writer [write_file [file join $scratch writer.tcl] {
    set channel [open [lindex $argv 0] w]
    puts $channel "# generated by a test\nnoise_uvrms\n[lindex $argv 1]"
    close $channel
}]
proc job {name value} {
    set out [file join $::scratch $name.csv]
    return [list $name $out [list [info nameofexecutable] $::writer $out $value]]
}
test loop-reuse-read {with reuse an existing result is read and a missing one is run, in the queue's order} -body {
    file delete [file join $scratch a.csv] [file join $scratch b.csv]
    write_file [file join $scratch a.csv] "# generated by a test\nnoise_uvrms\n150\n"
    set results [cdba_loop::run_jobs [list [job a 999] [job b 160]] 1 1]
    lmap result $results { list [lindex $result 0] [dict get [lindex $result 1] noise_uvrms] }
} -result {{a 150} {b 160}}
test loop-reuse-off {without reuse every job runs again} -body {
    write_file [file join $scratch a.csv] "# generated by a test\nnoise_uvrms\n150\n"
    set results [cdba_loop::run_jobs [list [job a 170]] 1 0]
    dict get [lindex $results 0 1] noise_uvrms
} -result 170
test loop-pool-failure {a job that leaves no result is an error after the others have ended} -body {
    cdba_loop::pool [list [list bad [file join $scratch none.csv] [list [info nameofexecutable] [file join $scratch absent.tcl]]] [job c 180]] 2
} -returnCodes error -match glob -result {bad: *}

test loop-failed-fallback {a failed fallback becomes a row with its message, commas taken out} -body {
    cdba_loop::failed_attempts [list "c15 {fs 85}: FAIL loop: a half-power point, outside the sweep"]
} -result {{attempt c15 corner fs temp 85 message {FAIL loop: a half-power point; outside the sweep}}}
test loop-failed-startup {a failed start-up run is an error} -body {
    cdba_loop::failed_attempts [list "startup {ss_low_supply_high_rc -40}: FAIL cdba loop: no figure"]
} -returnCodes error -result {start-up at ss_low_supply_high_rc -40 C failed: FAIL cdba loop: no figure}
test loop-failed-garbled {a failure without its label is an error} -body {
    cdba_loop::failed_attempts [list "it broke"]
} -returnCodes error -result {unreadable failure: it broke}
test loop-reuse-failures {with a failures variable a failed job is recorded and the others kept} -body {
    file delete [file join $scratch d.csv]
    set results [cdba_loop::run_jobs [list [list bad [file join $scratch none.csv] [list [info nameofexecutable] [file join $scratch absent.tcl]]] [job d 190]] 2 0 failed]
    list [llength $results] [llength $failed] [string match "bad: *" [lindex $failed 0]]
} -result {1 1 1}

# CHECK OF A RERUN
set committed [dict create attempt design corner tt process tt temp 27 f0_hz 500000 q 0.7070 hd3_dbc -58.9 \
    noise_uvrms 178.2 hp_rest_mv 0.30 idd_rest_ua 217.6 rx1_ohm 153.6 dv_f0_v 0.1583 runs 9]
test loop-compare-same {a rerun with the same figures and another run count passes} -body {
    cdba_loop::compare $committed [dict replace $committed runs 11]
} -result {}
test loop-compare-f0 {f0 just past 0.1% fails, just within passes} -body {
    list [llength [cdba_loop::compare $committed [dict replace $committed f0_hz 500510]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed f0_hz 499510]]]
} -result {1 0}
test loop-compare-noise {noise 1% and a little above the committed row fails, in both senses} -body {
    list [cdba_loop::compare $committed [dict replace $committed noise_uvrms 180.0]] \
        [llength [cdba_loop::compare $committed [dict replace $committed noise_uvrms 176.4]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed noise_uvrms 176.5]]]
} -result {{{noise_uvrms 180, committed 178.2 (allowed 1.78)}} 1 0}
test loop-compare-hd3 {HD3 0.5 dB away fails, in both senses} -body {
    list [llength [cdba_loop::compare $committed [dict replace $committed hd3_dbc -58.39]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed hd3_dbc -59.41]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed hd3_dbc -59.3]]]
} -result {1 1 0}
test loop-compare-level {a DC level holds an absolute 0.5 mV} -body {
    list [llength [cdba_loop::compare $committed [dict replace $committed hp_rest_mv 0.81]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed hp_rest_mv -0.19]]]
} -result {1 0}
test loop-compare-current {the supply current holds 1%} -body {
    list [llength [cdba_loop::compare $committed [dict replace $committed idd_rest_ua 219.8]]] \
        [llength [cdba_loop::compare $committed [dict replace $committed idd_rest_ua 219.7]]]
} -result {1 0}
test loop-compare-identity {another corner is a difference} -body {
    cdba_loop::compare $committed [dict replace $committed corner ff]
} -result {{corner ff, committed tt}}
test loop-compare-missing {a column missing from the rerun is a difference} -body {
    cdba_loop::compare $committed [dict remove $committed rx1_ohm]
} -result {{rx1_ohm missing from the rerun}}
test loop-compare-garbled {a value that is not a number is a difference} -body {
    cdba_loop::compare $committed [dict replace $committed q nan]
} -result {{q not a number: nan, committed 0.7070}}
test loop-compare-reading {a reading that passes against one that fails differs, in both orders; two failures with other figures do not} -body {
    set ok [dict replace $committed reading ok]
    set failed [dict replace $committed reading "peak Q 0.7212 is +1.22% from the fit's 0.7125 (limit 1%)"]
    list [llength [cdba_loop::compare $ok $failed]] [llength [cdba_loop::compare $failed $ok]] \
        [cdba_loop::compare $failed [dict replace $failed reading "peak Q 0.7213 is +1.23% from the fit's 0.7125 (limit 1%)"]]
} -result {1 1 {}}
test loop-compare-unread-peak {a peak that neither run could read passes, one that only one run read differs} -body {
    set unread [dict replace $committed f0_peak_hz none]
    list [cdba_loop::compare $unread $unread] [llength [cdba_loop::compare $unread [dict replace $unread f0_peak_hz 500100]]]
} -result {{} 1}
test loop-compare-tone-runs {another count of tone runs passes} -body {
    cdba_loop::compare [dict replace $committed tone_runs 2] [dict replace $committed tone_runs 3]
} -result {}
test loop-compare-phase {the excess phase holds 0.2 degree either way} -body {
    set row [dict replace $committed excess_phase_deg -10.74]
    list [llength [cdba_loop::compare $row [dict replace $row excess_phase_deg -10.95]]] \
        [llength [cdba_loop::compare $row [dict replace $row excess_phase_deg -10.53]]] \
        [llength [cdba_loop::compare $row [dict replace $row excess_phase_deg -10.9]]]
} -result {1 1 0}
test loop-compare-unknown {a column without a tolerance is an error} -body {
    cdba_loop::compare [dict create width 3] [dict create width 3]
} -returnCodes error -result {no tolerance for column width}
test loop-check-no-row {a check at a point that the table lacks is an error} -body {
    set cdba_loop::table [write_file [file join $scratch table.csv] "# generated by a test\nattempt,corner,temp,noise_uvrms\ndesign,tt,27,178\n"]
    cdba_loop::check ff_high_supply_low_rc 85
} -returnCodes error -result {no design row at ff_high_supply_low_rc 85 C}
test loop-check-garbled-table {a garbled committed table is an error} -body {
    set cdba_loop::table [write_file [file join $scratch garbled.csv] "# generated by a test\nattempt,corner,temp,noise_uvrms\ndesign,tt,27,loud\n"]
    cdba_loop::check tt 27
} -returnCodes error -match glob -result {*loud*}

# SECOND READING
# A third-order AC response written as the loop bench's wrdata writes it
proc third_order_file {path f0 q pole} {
    lassign [third_order $f0 $q $pole 10e3 10e6 200] frequency real imag
    set lines [list "frequency bp_real bp_imag"]
    foreach f $frequency x $real y $imag { lappend lines "$f $x $y" }
    write_file $path [join $lines \n]
}
test loop-second-within {fitted figures within 10% of the pole pair pass and are printed} -body {
    set data [third_order_file [file join $scratch second.txt] 500e3 0.707 4e6]
    cdba_loop::second_reading [dict create f0_hz 495.7e3 q 0.713] $data
} -match glob -result {second reading: f0_hz 495700 against 500000 (-0.9%), q 0.713 against 0.707 (+0.8%), real pole 4 MHz}
test loop-second-f0-past {an f0 just past 10% above or below the pair fails} -body {
    set data [third_order_file [file join $scratch second.txt] 500e3 0.707 4e6]
    list [catch {cdba_loop::second_reading [dict create f0_hz 550.6e3 q 0.707] $data} high] \
        [catch {cdba_loop::second_reading [dict create f0_hz 449.4e3 q 0.707] $data} low] $high
} -match glob -result {1 1 {fitted f0_hz 550600 is +10.1% from the complex fit's 500000*}}
test loop-second-q-swapped {a Q read as its inverse fails} -body {
    set data [third_order_file [file join $scratch second.txt] 500e3 0.707 4e6]
    cdba_loop::second_reading [dict create f0_hz 500e3 q 1.414] $data
} -returnCodes error -match glob -result {fitted q 1.414 is +100.0% *}
test loop-second-garbled {a garbled AC file fails} -body {
    cdba_loop::second_reading [dict create f0_hz 500e3 q 0.707] [write_file [file join $scratch garbled_ac.txt] "frequency bp_real bp_imag\n1e4 x 0\n"]
} -returnCodes error -match glob -result {complex fit failed on *}
test loop-second-missing {a missing AC file fails} -body {
    cdba_loop::second_reading [dict create f0_hz 500e3 q 0.707] [file join $scratch no_ac.txt]
} -returnCodes error -match glob -result {complex fit failed on *not readable*}

# ATTEMPTS
test loop-attempt-unknown {an unknown attempt is an error} -body {
    cdba_loop::attempt louder
} -returnCodes error -result {no attempt louder}
test loop-attempt-cells {an attempt that changes cell values writes its own netlists and names them} -body {
    set cdba_loop::folder $scratch
    lassign [cdba_loop::command [cdba_loop::attempt quiet] {tt 27}] out words
    set cells [lindex $words [lsearch $words -cells]+1]
    list [file tail $cells] [regexp -all -line {^XM1_} [read_file [file join $cells cdba_sum.spice]]] \
        [regexp -all -line {^XMBF_} [read_file [file join $cells cdba_int.spice]]]
} -result {cells 64 8}
test loop-attempt-bad-value {a cell value that the circuit does not have is an error} -body {
    cdba_loop::cells $scratch {sum {sensor_gain 3}}
} -returnCodes error -result {cdba(sum) has no sensor_gain}

# G4 LOOP
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
proc g4_figures {low high overshoot {low_over 0} {high_over 0}} {
    return [dict create attempt design corner tt temp 27 g4_low_damping $low g4_high_damping $high \
        overshoot_pct $overshoot g4_low_overshoot_pct $low_over g4_high_overshoot_pct $high_over]
}
test loop-g4-misses-none {damping at 0.6 and overshoot at 10% pass} -body {
    cdba_loop::g4_misses [list [g4_figures 0.6 0.61 10.0 10.0 9.0]]
} -result {}
test loop-g4-misses-damping {a damping just below 0.6 at either end is listed, in both orders} -body {
    list [cdba_loop::g4_misses [list [g4_figures 0.599 0.7 5]]] [cdba_loop::g4_misses [list [g4_figures 0.7 0.599 5]]]
} -result {{{design tt 27 C: G4 loop damping 0.599 at the low end, below 0.6}} {{design tt 27 C: G4 loop damping 0.599 at the high end, below 0.6}}}
test loop-g4-misses-overshoot {an overshoot just past 10% after the report's step is listed, the ends' overshoot is not judged} -body {
    list [cdba_loop::g4_misses [list [g4_figures 0.7 0.7 10.1]]] [cdba_loop::g4_misses [list [g4_figures 0.7 0.7 5 250 250]]]
} -result {{{design tt 27 C: overshoot 10.1% after the summer step, past 10%}} {}}
test loop-g4-misses-rows {each row is judged, a passing row before or after a failing one} -body {
    set pass [g4_figures 0.7 0.7 5]
    set fail [dict merge [g4_figures 0.5 0.7 5] {corner fs temp 85}]
    list [cdba_loop::g4_misses [list $pass $fail]] [cdba_loop::g4_misses [list $fail $pass]]
} -result {{{design fs 85 C: G4 loop damping 0.500 at the low end, below 0.6}} {{design fs 85 C: G4 loop damping 0.500 at the low end, below 0.6}}}
test loop-g4-misses-missing {a row without the damping columns is an error} -body {
    cdba_loop::g4_misses [list [dict create attempt design corner tt temp 27 overshoot_pct 5]]
} -returnCodes error -match glob -result {*g4_low_damping*}
test loop-g4-model-two-pole {without Y the model is s^2 C tau + s C + a G4} -body {
    set tau [expr {tan(3.0 * acos(-1) / 180) / (2 * acos(-1) * 500e3)}]
    set model [cdba_loop::g4_model 34e-6 80e-15 0.92 -3.0 1e-12 0 100e3]
    set c 1.08e-12
    set wn [expr {sqrt(0.92 * 34e-6 / ($c * $tau))}]
    list [near [dict get $model g4_mhz] [expr {$wn / (2 * acos(-1)) / 1e6}] 1e-6] \
        [near [dict get $model g4_damping] [expr {0.5 * sqrt($c / (0.92 * 34e-6 * $tau))}] 1e-9]
} -result {1 1}
test loop-g4-model-y {Y equal to the plate with its resistor raises the damping of the model's pair} -body {
    set plain [cdba_loop::g4_model 34e-6 80e-15 0.92 -3.0 1e-12 0 100e3]
    set with [cdba_loop::g4_model 34e-6 80e-15 0.92 -3.0 1e-12 1.08e-12 100e3]
    expr {[dict get $with g4_damping] > [dict get $plain g4_damping] && [dict get $with g4_mhz] < [dict get $plain g4_mhz]}
} -result 1
test loop-g4-model-lead {a current gain that leads is an error} -body {
    cdba_loop::g4_model 34e-6 80e-15 0.92 1.0 1e-12 0 100e3
} -returnCodes error -match glob -result {*leads*}

proc g4_hand_case {name g4 row} {
    set place [file join $::scratch $name]
    file mkdir $place
    if {$g4 ne ""} { write_file [file join $place model_values.sp] "* test\n.param g1=5e-05 g2=3.4e-05 g3=3.4e-05 g4=$g4 g5=5e-05 g6=3.4e-05 c1=1e-11 c2=1e-11\n" }
    set saved $loop::cdba_table
    set loop::cdba_table [file join $::root tests cases g4_hand_cdba.csv]
    set code [catch {cdba_loop::g4_hand $row $place} result]
    set loop::cdba_table $saved
    return [list $code $result]
}
test loop-g4-hand-within {a rerun's pair within 35% of the hand model passes and is printed} -body {
    lassign [g4_hand_case hand_a 34e-6 [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 0.70]] code result
    list $code [string match "G4 loop against the hand model*g4_mhz 6.9 against*g4_damping 0.7 against*" $result]
} -result {0 1}
test loop-g4-hand-factor-two {a damping read at twice or half the model's fails} -body {
    lassign [g4_hand_case hand_b 34e-6 [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 1.5]] high
    lassign [g4_hand_case hand_c 34e-6 [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 0.37]] low
    list $high $low
} -result {1 1}
test loop-g4-hand-frequency {a pair frequency just past 35% from the model fails} -body {
    lassign [g4_hand_case hand_d 34e-6 [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 0.70]] code result
    regexp {g4_mhz 6.9 against (\S+)} $result -> expected
    lassign [g4_hand_case hand_e 34e-6 [dict create corner tt temp 27 g4_mhz [expr {$expected * 1.36}] g4_damping 0.70]] past
    lassign [g4_hand_case hand_f 34e-6 [dict create corner tt temp 27 g4_mhz [expr {$expected * 1.34}] g4_damping 0.70]] within
    list $past $within
} -result {1 0}
test loop-g4-hand-no-values {a run without its conductances is an error} -body {
    g4_hand_case hand_g "" [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 0.70]
} -match glob -result {1 {operating-point conductances * not readable}}
test loop-g4-hand-garbled-g4 {a G4 that is not a number is an error} -body {
    g4_hand_case hand_h 34u [dict create corner tt temp 27 g4_mhz 6.9 g4_damping 0.70]
} -match glob -result {1 {no G4 in *}}
test loop-g4-hand-no-cell {a point without the summer's cell row is an error} -body {
    g4_hand_case hand_i 34e-6 [dict create corner fs temp 85 g4_mhz 6.9 g4_damping 0.70]
} -match glob -result {1 {CDBA table has no summer row for fs at 85 C}}

# ATTEMPTS ON THE G4 LOOP
source [file join $root sizing g4_attempts.tcl]
test g4-attempts-unknown {an attempt that the list lacks is an error} -body {
    g4_attempts::attempt nokit
} -returnCodes error -result {no attempt nokit}
test g4-attempts-values {every attempt's values name keys that the summer or the compensation has} -body {
    set unknown {}
    foreach attempt $g4_attempts::attempts {
        set values [lindex $attempt 2]
        dict for {part changes} $values {
            set known [expr {$part eq "compensation" ? [cdba::compensation_values] : [cdba::values $part]}]
            dict for {key value} $changes {
                if {![dict exists $known $key]} { lappend unknown "[lindex $attempt 0] $part $key" }
            }
        }
    }
    set unknown
} -result {}
test g4-attempts-no-row {a point that the loop table lacks is an error} -body {
    g4_attempts::run design nokit 27 [file join $scratch attempt.csv]
} -returnCodes error -result {no design row at nokit 27 C}

test loop-job-arguments {the workers and -reuse are read, with the default where none is given} -body {
    list [cdba_loop::job_arguments {} 2] [cdba_loop::job_arguments {8} 2] [cdba_loop::job_arguments {8 -reuse} 2] [cdba_loop::job_arguments {-reuse} 2]
} -result {{2 0} {8 0} {8 1} {2 1}}
test loop-job-arguments-garbled {a count of workers that is not a whole number above zero is an error} -body {
    list [catch {cdba_loop::job_arguments {0} 2} zero] [catch {cdba_loop::job_arguments {two} 2} word] $word
} -result {1 1 {jobs two is not a whole number}}

cleanupTests
