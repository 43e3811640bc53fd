# Calibrated loop points with the transistor CDBAs at the 15 points, the noise fallbacks where a point
# misses the specification's noise row, and the start-up runs from zero supply

set here [file dirname [file normalize [info script]]]
source [file join $here .. checks cdba.tcl]
source [file join $here loop.tcl]

namespace eval cdba_loop {
    variable startup_points {{ss_low_supply_high_rc -40} {ss_low_supply_high_rc 85} {ff_high_supply_low_rc 85}}
    # The specification's noise row, uVrms at BP; a point of the committed schematics past it gets the fallbacks
    variable noise_limit 200
    # Each attempt is {name about loop-parameters cell-values}. Cell values replace those of
    # sizing/cdba_params.tcl for that attempt, per variant.
    variable attempts {
        {design "the committed schematics" {} {}}
        {quiet "summer's sensor at 90 uA with 64 pair fingers, integrators' buffers at 16 uA" {}
            {sum {sensor_tail 90 pair_fingers 64} int {buffer_bias 16}}}
        {quads_q "G1 and G5 of 4 fingers, so at a larger dV and a smaller r" {-param w_q=4 -param nf_q=4} {}}
        {c15 "C1 and C2 at 15 pF" {-param c=15e-12} {}}
        {quads_q_c15 "G1 and G5 of 4 fingers and C1 and C2 at 15 pF" {-param w_q=4 -param nf_q=4 -param c=15e-12} {}}
    }
    variable jobs 2
    variable folder [file join $spice::root build cdba loop]
    variable table [file join $spice::root sizing tables cdba_loop.csv]
    variable startup_table [file join $spice::root sizing tables cdba_startup.csv]
    variable failed_table [file join $spice::root sizing tables cdba_loop_failed.csv]

    # START-UP
    # The levels at 100 us and at the end of the start-up run must be those of the operating point within
    # reach, and still there at the end; the supply current at the end must be within settle of the rest
    # current.
    variable reach_mv 1.0
    variable still_mv 0.5
    variable settle 0.01
    variable startup_columns {corner temp early_hp_mv early_bp_mv early_lp_mv start_hp_mv start_bp_mv start_lp_mv
        rest_hp_mv rest_bp_mv rest_lp_mv early_reach_mv reach_mv start_hp_move_mv start_bp_move_mv start_lp_move_mv
        start_xcm_mv early_idd_ua start_idd_ua rest_idd_ua reached current_settled}

    # POWER-UP
    # Runs from zero supply at every point and at two RC crossings, and, with HP, BP, LP and the Z nodes
    # held at the supply for the operating point the run starts from, at tt, 27 C. The points of the
    # power-up fault report (fine_points) run in 0.5 ns steps and the others in 1 ns steps, 33 steps to
    # a period of the 30 MHz follower cycle, all to 80 us. A run ends at shortest_stop or later,
    # since a loop that passes through its second operating point after the ramp may leave it only
    # some 25 us after the start and settle some 10 us later. Over the last 20 us the largest
    # peak-to-peak of HP, BP and LP must be within still_pp_mv, their means within reach_mv of the
    # operating point, and the supply current within settle of its value there. A crossing pairs the RC
    # corners that no locked corner pairs, with its process corner's controls: the plan's slow crossing
    # (ss, 1.235 V, 85 C, low R, MiM high) and its mirror at the fast end.
    variable still_pp_mv 1.0
    variable crossings {
        {ss_low_supply_low_r_high_c ss_low_supply_high_rc low high 85}
        {ff_high_supply_high_r_low_c ff_high_supply_low_rc high low -40}
    }
    variable forced_points {{tt 27}}
    variable fine_points {{ff_high_supply_low_rc -40 ramp} {tt 27 forced}}
    variable fine_run {0.5 80}
    variable run {1.0 80}
    variable shortest_stop 80
    variable powerup_table [file join $spice::root sizing tables cdba_powerup.csv]
    variable powerup_failed_table [file join $spice::root sizing tables cdba_powerup_failed.csv]
    variable powerup_columns {corner base temp start step_ns stop_us c_pf dv_f0_v dv_q_v up_hp_pp_mv up_bp_pp_mv up_lp_pp_mv up_pp_mv up_hp_mv up_bp_mv
        up_lp_mv op_hp_mv op_bp_mv op_lp_mv up_reach_mv up_idd_ua op_idd_ua came_up current_settled}

    # CHECK OF ONE COMMITTED ROW
    # Each column of the committed row against a rerun: {pattern relative absolute}, the first pattern
    # that matches the column's name decides, and a value passes within the larger of the two.
    variable tolerances {
        {f0_hz 1e-3 0} {q 5e-3 0} {*_dbc 0 0.5} {*_uvrms 0.01 0} {*_mv 0.01 0.5} {*_ua 0.01 0.05}
        {*_ohm 0.02 0} {*_v 5e-3 0} {c_pf 1e-6 0} {r_f0 0.05 0} {vdd 0 0} {temp 0 0}
        {*fit_db 0 0.005} {*_hz 5e-3 0} {q_* 5e-3 0} {excess_phase_deg 0 0.2} {int_gain 1e-6 0}
        {*_mhz 0.02 0} {*_damping 0 0.02} {*fit_error 0 0.01} {*overshoot_pct 0 1.0}
    }
    # Columns that must read the same, and the counts of runs, which need not
    variable identity {attempt corner process runs tone_runs reading g4_reading}

    # G4 LOOP
    # Damping at both ends of the f0 control, and the overshoot of the report's summer step. The ends'
    # overshoot is recorded unjudged, because at Va = VDD the biquad itself rings within 200 ns.
    variable damping_limit 0.6
    variable overshoot_limit 10.0

    # HAND MODEL OF THE G4 LOOP
    # The fitted pair of the rerun against the model's, each within its relative limit
    variable g4_hand_limits {g4_mhz 0.35 g4_damping 0.35}

    # SECOND READING
    # The fitted f0 and Q of the rerun against the pole pair of a complex fit with one extra real pole
    # (analysis/poles.py) on the same AC data
    variable second_limits {f0_hz 0.10 q 0.10}
}

proc cdba_loop::points {} {
    set points {}
    foreach corner [spice::corners] {
        foreach temp $loop::temperatures { lappend points [list [dict get $corner name] $temp] }
    }
    return $points
}

proc cdba_loop::attempt {name} {
    variable attempts
    foreach attempt $attempts {
        if {[lindex $attempt 0] eq $name} { return $attempt }
    }
    error "no attempt $name"
}

# The CDBA netlists of an attempt that changes cell values, written into its folder
proc cdba_loop::cells {place values} {
    set cells [file join $place cells]
    file mkdir $cells
    foreach variant $cdba::variants {
        set merged [cdba::values $variant]
        if {[dict exists $values $variant]} {
            dict for {key value} [dict get $values $variant] {
                if {![dict exists $merged $key]} { error "cdba($variant) has no $key" }
                dict set merged $key $value
            }
        }
        set channel [open [file join $cells cdba_$variant.spice] w]
        puts -nonewline $channel "* written by sizing/cdba_loop.tcl for a fallback attempt\n[cdba::netlist $variant $merged]"
        close $channel
    }
    set merged [cdba::compensation_values]
    if {[dict exists $values compensation]} {
        dict for {key value} [dict get $values compensation] {
            if {![dict exists $merged $key]} { error "compensation has no $key" }
            dict set merged $key $value
        }
    }
    set channel [open [file join $cells cdba_compensation.spice] w]
    puts -nonewline $channel "* written by sizing/cdba_loop.tcl for a fallback attempt\n[cdba::compensation $merged]"
    close $channel
    return $cells
}

proc cdba_loop::command {attempt point {under ""}} {
    variable folder
    if {$under eq ""} { set under $folder }
    lassign $attempt name about params values
    lassign $point corner temp
    set place [file join $under $name $corner$temp]
    set out [file join $place point.csv]
    file mkdir $place
    set words [list [info nameofexecutable] [file join $spice::root sizing loop.tcl] -cdba -tied \
        -corner $corner -temp $temp -folder $place -out $out -nodesets [file join $under nodesets $corner$temp.spice] {*}$params]
    if {[llength $values]} { lappend words -cells [cells $place $values] }
    return [list $out $words]
}

# Nodesets of the loop's three CDBAs from the cells' own operating points at the corner, on the quads of
# the cell benches at the gate voltages that the ideal loop calibrated there. The summer is xc1, the
# integrators xc2 and xc3, and each cell's Z and IB ports are the loop's z and ib nodes of that CDBA.
proc cdba_loop::nodesets {point {under ""}} {
    variable folder
    if {$under eq ""} { set under [file join $folder nodesets] }
    lassign $point corner temp
    set place [file join $under $corner$temp]
    set lines {}
    foreach {variant instances} {sum 1 int {2 3}} {
        set cell [file join $place $variant]
        file mkdir $cell
        set path [lindex [bench::prepare $cell $variant $corner $temp [bench::controls $corner $temp]] 0 end]
        set found [translate $path $instances]
        if {[llength $found] < 10} { error "nodesets of $variant at $corner $temp C hold [llength $found] nodes" }
        lappend lines {*}$found
    }
    lappend lines {.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm}} \
        {.nodeset v(xp1)={vcm} v(xn1)={vcm} v(xp2)={vcm} v(xn2)={vcm} v(xp3)={vcm} v(xn3)={vcm}}
    set out $place.spice
    set channel [open $out w]
    puts $channel "* nodesets written by sizing/cdba_loop.tcl from the cells' operating points at $corner, $temp C"
    puts $channel [join $lines \n]
    close $channel
    return $out
}

proc cdba_loop::translate {path instances} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\.nodeset v\((\S+)\)=(\S+)$} $line -> node value]} { continue }
        foreach instance $instances {
            if {[regexp {^xd\.(.+)$} $node -> inner]} {
                lappend lines ".nodeset v(xc$instance.$inner)=$value"
            } elseif {$node in {z ib}} {
                lappend lines ".nodeset v($node$instance)=$value"
            }
        }
    }
    return $lines
}

# A POOL OF WORKERS
# Each job is {label out words}; the workers are closed in the order that they started. The result is
# the rows read from each job's out file, each with the job's label, and a failed job is an error after
# all have ended.
proc cdba_loop::pool {queue jobs} {
    lassign [work $queue $jobs] results failures
    if {[llength $failures]} { error [join $failures "; "] }
    return $results
}

# The same, returning the results and the failed jobs' messages
proc cdba_loop::work {queue jobs} {
    set running {}
    set failures {}
    set results {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue job]
            lassign $job label out words
            file delete $out
            lappend running [list $label $out [open "|$words 2>@1"]]
        }
        set running [lassign $running oldest]
        lassign $oldest label out channel
        set text [read $channel]
        if {[catch {close $channel}] || ![file readable $out]} {
            lappend failures "$label: [string trim [lindex [split [string trim $text] \n] end]]"
            continue
        }
        lappend results [list $label [lindex [table::read $out] 0]]
    }
    return [list $results $failures]
}

# With reuse set, a job whose out file a run of the same inputs left is read and not run again. The
# failed jobs' messages go to the caller's failures, or are an error where it gives none.
proc cdba_loop::run_jobs {queue jobs reuse {failures ""}} {
    set results {}
    set waiting {}
    foreach job $queue {
        lassign $job label out words
        if {$reuse && [file readable $out]} {
            lappend results [list $label [lindex [table::read $out] 0]]
        } else {
            lappend waiting $job
        }
    }
    if {$reuse} { puts "reused [llength $results] of [llength $queue] results" }
    if {$failures eq ""} { return [concat $results [pool $waiting $jobs]] }
    upvar 1 $failures failed
    lassign [work $waiting $jobs] done failed
    return [concat $results $done]
}

proc cdba_loop::loop_job {attempt point {under ""}} {
    lassign [command $attempt $point $under] out words
    return [list [list [lindex $attempt 0] $point] $out $words]
}

# A failed fallback job's label and message as a row; a start-up run that fails is an error
proc cdba_loop::failed_attempts {failed} {
    set rows {}
    foreach failure $failed {
        if {![regexp {^(\S+) \{(\S+) (\S+)\}: (.*)$} $failure -> attempt corner temp message]} { error "unreadable failure: $failure" }
        if {$attempt eq "startup"} { error "start-up at $corner $temp C failed: $message" }
        dict set row attempt $attempt
        dict set row corner $corner
        dict set row temp $temp
        dict set row message [string map {, ";"} $message]
        lappend rows $row
    }
    return $rows
}

# The design rows that miss the noise row, which the fallbacks then run at
proc cdba_loop::missing {rows} {
    variable noise_limit
    set points {}
    foreach row $rows {
        if {[dict get $row attempt] ne "design"} { continue }
        set noise [dict get $row noise_uvrms]
        if {![spice::number $noise]} { error "noise at [dict get $row corner] [dict get $row temp] C is not a number: $noise" }
        if {$noise > $noise_limit} { lappend points [list [dict get $row corner] [dict get $row temp]] }
    }
    return $points
}

# The rows whose summer still moves after the 10 mV input step by more than the loop study's limit
proc cdba_loop::unsettled {rows} {
    set found {}
    foreach row $rows {
        set settle [dict get $row settle_mv]
        if {![spice::number $settle]} { error "settle at [dict get $row corner] [dict get $row temp] C is not a number: $settle" }
        if {$settle > $loop::settle_limit} {
            lappend found [format "%s at %s %s C (%.3g mV)" [dict get $row attempt] [dict get $row corner] [dict get $row temp] $settle]
        }
    }
    return $found
}

# The rows' G4 loop figures past their limits, one line each
proc cdba_loop::g4_misses {rows} {
    variable damping_limit
    variable overshoot_limit
    set found {}
    foreach row $rows {
        set at "[dict get $row attempt] [dict get $row corner] [dict get $row temp] C"
        foreach end {low high} {
            set damping [dict get $row g4_${end}_damping]
            if {$damping < $damping_limit} { lappend found [format "%s: G4 loop damping %.3f at the %s end, below %g" $at $damping $end $damping_limit] }
        }
        set overshoot [dict get $row overshoot_pct]
        if {$overshoot > $overshoot_limit} { lappend found [format "%s: overshoot %.1f%% after the summer step, past %g%%" $at $overshoot $overshoot_limit] }
    }
    return $found
}

proc cdba_loop::row_at {rows attempt corner temp} {
    foreach row $rows {
        if {[dict get $row attempt] eq $attempt && [dict get $row corner] eq $corner && [dict get $row temp] == $temp} { return $row }
    }
    error "no $attempt row at $corner $temp C"
}

# START-UP RUN
# Every source rises from zero over 10 us, the run ends at 20 ms, and the loop's controls are those that
# the design row calibrated at the point.
proc cdba_loop::startup_job {row {under ""}} {
    variable folder
    if {$under eq ""} { set under $folder }
    set corner [dict get $row corner]
    set temp [dict get $row temp]
    set place [file join $under startup $corner$temp]
    file mkdir $place
    set out [file join $place startup.csv]
    set words [list [info nameofexecutable] [file join $spice::root sizing cdba_loop.tcl] -startup $corner $temp \
        [dict get $row c_pf] [dict get $row dv_f0_v] [dict get $row dv_q_v] \
        [dict get $row hp_rest_mv] [dict get $row bp_rest_mv] [dict get $row lp_rest_mv] [dict get $row idd_rest_ua] $place $out]
    return [list [list startup [list $corner $temp]] $out $words]
}

proc cdba_loop::startup {corner temp c_pf dv_f0 dv_q hp_rest bp_rest lp_rest idd_rest place out} {
    variable folder
    variable startup_columns
    foreach value [list $c_pf $dv_f0 $dv_q $hp_rest $bp_rest $lp_rest $idd_rest] {
        if {![spice::number $value]} { error "start-up value $value is not a number" }
    }
    set nodesets [file join $folder nodesets $corner$temp.spice]
    loop::use_cdba $place $nodesets
    set params [dict merge [loop::defaults] [loop::chosen] \
        [dict create c [expr {$c_pf * 1e-12}] dv_f0 $dv_f0 dv_g4 $dv_f0 dv_q $dv_q startup 1 tone 0]]
    set output [spice::run [loop::deck $place khn_startup [spice::corner $corner] $temp $params] $loop::tolerated]
    set names {start_hp_mv start_bp_mv start_lp_mv early_hp_mv early_bp_mv early_lp_mv start_hp_move_mv start_bp_move_mv
        start_lp_move_mv start_xcm_mv early_idd_ua start_idd_ua}
    set row [spice::figures $output $names]
    dict set row corner $corner
    dict set row temp $temp
    foreach node {hp bp lp} value [list $hp_rest $bp_rest $lp_rest] { dict set row rest_${node}_mv $value }
    dict set row rest_idd_ua $idd_rest
    set row [judge_startup $row]
    table::write $out $startup_columns [list $row] "sizing/cdba_loop.tcl -startup"
    return $row
}

# Reach is the largest distance of a level from its operating point, at 100 us and at the end; the run
# has reached the operating point when every level is within reach_mv of it at both times and moves by
# less than still_mv at the end. The current has settled when it ends within settle of the rest current.
proc cdba_loop::judge_startup {row} {
    variable reach_mv
    variable still_mv
    variable settle
    set reach 0.0
    set early 0.0
    set still 1
    foreach name {start_idd_ua rest_idd_ua} {
        if {![dict exists $row $name] || ![spice::number [dict get $row $name]]} { error "start-up row has no number for $name" }
    }
    foreach node {hp bp lp} {
        foreach name [list start_${node}_mv early_${node}_mv rest_${node}_mv start_${node}_move_mv] {
            if {![dict exists $row $name] || ![spice::number [dict get $row $name]]} { error "start-up row has no number for $name" }
        }
        set reach [expr {max($reach, abs([dict get $row start_${node}_mv] - [dict get $row rest_${node}_mv]))}]
        set early [expr {max($early, abs([dict get $row early_${node}_mv] - [dict get $row rest_${node}_mv]))}]
        if {[dict get $row start_${node}_move_mv] >= $still_mv} { set still 0 }
    }
    dict set row reach_mv $reach
    dict set row early_reach_mv $early
    dict set row reached [expr {$reach <= $reach_mv && $early <= $reach_mv && $still ? "yes" : "no"}]
    set rest [dict get $row rest_idd_ua]
    if {$rest <= 0} { error "rest current $rest is not positive" }
    dict set row current_settled [expr {abs([dict get $row start_idd_ua] / $rest - 1) <= $settle ? "yes" : "no"}]
    return $row
}

# The start-up runs alone, from the committed table's design rows
proc cdba_loop::startups {jobs} {
    variable table
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs $jobs is not a whole number" }
    variable startup_points
    variable startup_table
    variable startup_columns
    set rows [table::read $table {temp c_pf dv_f0_v dv_q_v hp_rest_mv bp_rest_mv lp_rest_mv idd_rest_ua}]
    set queue {}
    foreach point $startup_points {
        nodesets $point
        lappend queue [startup_job [row_at $rows design {*}$point]]
    }
    set starts {}
    foreach result [pool $queue $jobs] { lappend starts [lindex $result 1] }
    table::write $startup_table $startup_columns $starts "sizing/cdba_loop.tcl from benches/cdba_loop.sp with startup set"
    show_startups $starts
}

proc cdba_loop::show_startups {starts} {
    foreach row $starts {
        puts [format "start-up at %s %s C: HP, BP, LP %.2f, %.2f, %.2f mV from Vcm, within %.3f mV of the operating point at 100 us and %.3f at the end, reached %s; %.1f uA at 100 us, %.1f at the end against %.1f at rest, settled %s" \
            [dict get $row corner] [dict get $row temp] [dict get $row start_hp_mv] [dict get $row start_bp_mv] \
            [dict get $row start_lp_mv] [dict get $row early_reach_mv] [dict get $row reach_mv] [dict get $row reached] \
            [dict get $row early_idd_ua] [dict get $row start_idd_ua] [dict get $row rest_idd_ua] [dict get $row current_settled]]
    }
}

# POWER-UP RUNS
# The corner of a power-up point: a locked corner, or a crossing of one with other RC corners
proc cdba_loop::powerup_corner {name} {
    variable crossings
    foreach crossing $crossings {
        lassign $crossing crossed base res cap temp
        if {$crossed eq $name} {
            set corner [spice::corner $base]
            dict set corner name $crossed
            dict set corner res $res
            dict set corner cap $cap
            return [list $corner $base]
        }
    }
    return [list [spice::corner $name] $name]
}

# Every point from zero supply, the crossings, and the forced starts, each with its step in ns and its
# end in us
proc cdba_loop::powerup_points {} {
    variable crossings
    variable forced_points
    variable fine_points
    variable fine_run
    variable run
    set found {}
    foreach point [points] { lappend found [list {*}$point ramp] }
    foreach crossing $crossings { lappend found [list [lindex $crossing 0] [lindex $crossing 4] ramp] }
    foreach point $forced_points { lappend found [list {*}$point forced] }
    return [lmap point $found { list {*}$point {*}[expr {$point in $fine_points ? $fine_run : $run}] }]
}

proc cdba_loop::powerup_job {point rows {under ""}} {
    variable folder
    if {$under eq ""} { set under $folder }
    lassign $point name temp start step stop
    if {$start ni {ramp forced}} { error "power-up start $start is neither ramp nor forced" }
    set base [lindex [powerup_corner $name] 1]
    set row [row_at $rows design $base $temp]
    set place [file join $under powerup $name$temp$start]
    file mkdir $place
    set out [file join $place powerup.csv]
    set words [list [info nameofexecutable] [file join $spice::root sizing cdba_loop.tcl] -powerup $name $temp $start $step $stop \
        [dict get $row c_pf] [dict get $row dv_f0_v] [dict get $row dv_q_v] $place $out]
    return [list [list powerup [list $name $temp $start]] $out $words]
}

# Names and values of an operating point printed by ngspice's print all
proc cdba_loop::op_values {path names} {
    if {![file readable $path]} { error "operating point $path not readable" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { error "unreadable operating point line: $line" }
        if {$name in $names} {
            if {![spice::number $value]} { error "operating point $name is not a number: $value" }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "operating point $path has no $name" }
    }
    return $found
}

proc cdba_loop::powerup {name temp start step stop c_pf dv_f0 dv_q place out} {
    variable folder
    variable powerup_columns
    foreach value [list $step $stop $c_pf $dv_f0 $dv_q] {
        if {![spice::number $value]} { error "power-up value $value is not a number" }
    }
    if {$step <= 0 || $step > 1} { error "power-up step $step ns is outside 0 to 1 ns" }
    variable shortest_stop
    if {$stop < $shortest_stop} { error "power-up end $stop us is before $shortest_stop us" }
    if {$start ni {ramp forced}} { error "power-up start $start is neither ramp nor forced" }
    lassign [powerup_corner $name] corner base
    loop::use_cdba $place [file join $folder nodesets $base$temp.spice]
    set params [dict merge [loop::defaults] [loop::chosen] \
        [dict create c [expr {$c_pf * 1e-12}] dv_f0 $dv_f0 dv_g4 $dv_f0 dv_q $dv_q tone 0]]
    # The operating point of the same controls, for the levels and the current that the run must reach.
    # From the cells' levels alone the search ended on the second operating point at tt, -40 C, so it
    # first solves at the ideal loop's controls (sizing/tables/loop.csv), whose solution starts the next.
    set ideal [dict merge $params [bench::controls $base $temp]]
    if {[catch {loop::operating_point $place $corner $temp $ideal} message]} { puts "ideal controls: $message" }
    loop::operating_point $place $corner $temp $params
    set op [op_values [file join $place khn_loop_op.txt] {hp bp lp cm vsup#branch}]
    set extra {}
    if {$start eq "ramp"} {
        dict set params startup 1
    } else {
        dict set params forced 1
        set held [file join $place forced.spice]
        set channel [open $held w]
        puts $channel "* the nodes held at the supply for the operating point of the forced start"
        puts $channel {.ic v(hp)={vdd} v(bp)={vdd} v(lp)={vdd} v(z1)={vdd} v(z2)={vdd} v(z3)={vdd}}
        close $channel
        set extra [list $held]
    }
    dict set params powerup 1
    dict set params powerup_step [expr {$step * 1e-9}]
    dict set params powerup_stop [expr {$stop * 1e-6}]
    set output [spice::run [loop::deck $place khn_powerup $corner $temp $params $extra] $loop::tolerated]
    set row [spice::figures $output {up_hp_pp_mv up_bp_pp_mv up_lp_pp_mv up_hp_mv up_bp_mv up_lp_mv up_idd_ua}]
    dict set row corner $name
    dict set row base $base
    dict set row temp $temp
    dict set row start $start
    dict set row step_ns $step
    dict set row stop_us $stop
    dict set row c_pf $c_pf
    dict set row dv_f0_v $dv_f0
    dict set row dv_q_v $dv_q
    foreach node {hp bp lp} { dict set row op_${node}_mv [expr {([dict get $op $node] - [dict get $op cm]) * 1e3}] }
    dict set row op_idd_ua [expr {-[dict get $op vsup#branch] * 1e6}]
    set row [judge_powerup $row]
    table::write $out $powerup_columns [list $row] "sizing/cdba_loop.tcl -powerup"
    return $row
}

# The loop came up when the largest peak-to-peak over the last window is within still_pp_mv and the means
# are within reach_mv of the operating point; the current has settled within settle of its value there.
proc cdba_loop::judge_powerup {row} {
    variable still_pp_mv
    variable reach_mv
    variable settle
    foreach node {hp bp lp} {
        foreach name [list up_${node}_pp_mv up_${node}_mv op_${node}_mv] {
            if {![dict exists $row $name] || ![spice::number [dict get $row $name]]} { error "power-up row has no number for $name" }
        }
    }
    foreach name {up_idd_ua op_idd_ua} {
        if {![dict exists $row $name] || ![spice::number [dict get $row $name]]} { error "power-up row has no number for $name" }
    }
    set pp 0.0
    set reach 0.0
    foreach node {hp bp lp} {
        set pp [expr {max($pp, [dict get $row up_${node}_pp_mv])}]
        set reach [expr {max($reach, abs([dict get $row up_${node}_mv] - [dict get $row op_${node}_mv]))}]
    }
    dict set row up_pp_mv $pp
    dict set row up_reach_mv $reach
    dict set row came_up [expr {$pp <= $still_pp_mv && $reach <= $reach_mv ? "yes" : "no"}]
    set rest [dict get $row op_idd_ua]
    if {$rest <= 0} { error "operating point current $rest is not positive" }
    dict set row current_settled [expr {abs([dict get $row up_idd_ua] / $rest - 1) <= $settle ? "yes" : "no"}]
    return $row
}

# The power-up runs alone, from the committed table's design rows, in the order of powerup_points. A run
# that ends without a row is listed with its message in the failed table, and the command then fails.
proc cdba_loop::powerups {args} {
    variable table
    variable powerup_table
    variable powerup_failed_table
    variable powerup_columns
    lassign [job_arguments $args 2] jobs reuse
    set rows [table::read $table {temp c_pf dv_f0_v dv_q_v}]
    set queue {}
    set bases {}
    foreach point [powerup_points] {
        set base [list [lindex [powerup_corner [lindex $point 0]] 1] [lindex $point 1]]
        if {$base ni $bases} { lappend bases $base; nodesets $base }
        lappend queue [powerup_job $point $rows]
    }
    set found [dict create]
    foreach result [run_jobs $queue $jobs $reuse failed] { dict set found [lindex $result 0] [lindex $result 1] }
    set ups {}
    foreach job $queue {
        if {[dict exists $found [lindex $job 0]]} { lappend ups [dict get $found [lindex $job 0]] }
    }
    set failures [powerup_failures $failed]
    set problems [powerup_second $ups $rows]
    table::write $powerup_table $powerup_columns $ups "sizing/cdba_loop.tcl from benches/cdba_loop.sp with powerup set"
    table::write $powerup_failed_table {corner temp start message} $failures "sizing/cdba_loop.tcl, the power-up runs that ended without a row"
    show_powerups $ups
    foreach failure $failures { puts "power-up [dict get $failure start] at [dict get $failure corner] [dict get $failure temp] C ended without a row: [dict get $failure message]" }
    if {[llength $problems]} { error [join $problems "; "] }
    if {[llength $failures]} { error "[llength $failures] power-up runs ended without a row" }
}

# The operating point of each run at a locked corner is a second simulation of the design row's rest:
# the current within 0.5% and HP, BP and LP within 0.5 mV of the loop table.
proc cdba_loop::powerup_second {ups rows} {
    set problems {}
    foreach up $ups {
        if {[dict get $up corner] ne [dict get $up base]} { continue }
        set row [row_at $rows design [dict get $up corner] [dict get $up temp]]
        foreach {name rest} {op_idd_ua idd_rest_ua op_hp_mv hp_rest_mv op_bp_mv bp_rest_mv op_lp_mv lp_rest_mv} {
            foreach value [list [dict get $up $name] [dict get $row $rest]] {
                if {![spice::number $value]} { error "power-up check value $value of $name is not a number" }
            }
            set limit [expr {$name eq "op_idd_ua" ? 0.005 * abs([dict get $row $rest]) : 0.5}]
            if {abs([dict get $up $name] - [dict get $row $rest]) > $limit} {
                lappend problems "power-up $name at [dict get $up corner] [dict get $up temp] C is [dict get $up $name] against $rest [dict get $row $rest] of the loop table"
            }
        }
    }
    return $problems
}

proc cdba_loop::powerup_failures {failed} {
    set rows {}
    foreach failure $failed {
        if {![regexp {^powerup \{(\S+) (\S+) (\S+)\}: (.*)$} $failure -> corner temp start message]} { error "unreadable power-up failure: $failure" }
        lappend rows [dict create corner $corner temp $temp start $start message [string map {, ";"} $message]]
    }
    return $rows
}

proc cdba_loop::show_powerups {ups} {
    foreach row $ups {
        puts [format "power-up %s in %s ns steps to %s us at %s %s C: largest peak-to-peak %.3f mV over the last 20 us, levels within %.3f mV of the operating point, came up %s; %.1f uA against %.1f there, settled %s" \
            [dict get $row start] [dict get $row step_ns] [dict get $row stop_us] [dict get $row corner] [dict get $row temp] [dict get $row up_pp_mv] \
            [dict get $row up_reach_mv] [dict get $row came_up] [dict get $row up_idd_ua] [dict get $row op_idd_ua] \
            [dict get $row current_settled]]
    }
}

# CHECK OF ONE POINT AGAINST THE COMMITTED TABLE
proc cdba_loop::tolerance {column} {
    variable tolerances
    foreach entry $tolerances {
        lassign $entry pattern relative absolute
        if {[string match $pattern $column]} { return [list $relative $absolute] }
    }
    error "no tolerance for column $column"
}

# The differences between a committed row and a rerun, each as text; an empty list is a pass
proc cdba_loop::compare {committed rerun} {
    variable identity
    set differences {}
    dict for {column value} $committed {
        if {![dict exists $rerun $column]} { lappend differences "$column missing from the rerun"; continue }
        set again [dict get $rerun $column]
        if {$column in $identity} {
            if {$column in {runs tone_runs}} { continue }
            # A reading that fails compares by its being a failure, since its text carries figures
            if {$column eq "reading"} {
                if {($again eq "ok") != ($value eq "ok")} { lappend differences "reading $again, committed $value" }
                continue
            }
            if {$again ne $value} { lappend differences "$column $again, committed $value" }
            continue
        }
        if {$value eq "none" && $again eq "none"} { continue }
        if {![spice::number $value] || ![spice::number $again]} { lappend differences "$column not a number: $again, committed $value"; continue }
        lassign [tolerance $column] relative absolute
        set allowed [expr {max($absolute, $relative * abs($value))}]
        if {abs($again - $value) > $allowed} {
            lappend differences [format "%s %.6g, committed %.6g (allowed %.3g)" $column $again $value $allowed]
        }
    }
    return $differences
}

proc cdba_loop::check {corner temp} {
    variable table
    set under [file join $spice::root build cdba check]
    set point [list $corner $temp]
    set committed [row_at [table::read $table {temp noise_uvrms}] design $corner $temp]
    nodesets $point [file join $under nodesets]
    set results [pool [list [loop_job [attempt design] $point $under]] 1]
    set rerun [lindex $results 0 1]
    dict set rerun attempt design
    set differences [compare $committed $rerun]
    if {[llength $differences]} { error "rerun at $corner $temp C differs from [file tail $table]: [join $differences {; }]" }
    set second [second_reading $rerun [file join $under design $corner$temp $corner$temp khn_loop_ac.txt]]
    set hand [g4_hand $rerun [file join $under design $corner$temp $corner$temp]]
    puts [format "cdba loop at %s %s C: the rerun matches the committed row (noise %.1f uVrms, HD3 %.1f dBc, %.1f uA)" \
        $corner $temp [dict get $rerun noise_uvrms] [dict get $rerun hd3_dbc] [dict get $rerun idd_rest_ua]]
    puts $second
    puts $hand
}

# Each figure of limits in row against the same one in reference, within its relative limit: the
# words that print them, or an error that names the first past its limit
proc cdba_loop::against {row reference limits label source} {
    set words {}
    dict for {name limit} $limits {
        set apart [expr {[dict get $row $name] / [dict get $reference $name] - 1}]
        if {abs($apart) > $limit} {
            error [format "%s %s %.6g is %+.1f%% from %s %.6g, past %g%%" $label $name \
                [dict get $row $name] [expr {100 * $apart}] $source [dict get $reference $name] [expr {100 * $limit}]]
        }
        lappend words [format "%s %.6g against %.6g (%+.1f%%)" $name [dict get $row $name] [dict get $reference $name] [expr {100 * $apart}]]
    }
    return $words
}

# The number of workers and the reuse flag of a generator's arguments: [jobs] [-reuse]
proc cdba_loop::job_arguments {arguments jobs} {
    set reuse 0
    if {[lindex $arguments end] eq "-reuse"} {
        set reuse 1
        set arguments [lrange $arguments 0 end-1]
    }
    if {[llength $arguments]} { set jobs [lindex $arguments 0] }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs $jobs is not a whole number" }
    return [list $jobs $reuse]
}

proc cdba_loop::second_reading {row data} {
    variable second_limits
    set status [catch {exec [agree::python] [file join $spice::root analysis poles.py] $data 2>@1} output]
    if {$status} { error "complex fit failed on $data: [string trim $output]" }
    set poles [spice::figures $output {f0_hz q pole_hz}]
    set words [against $row $poles $second_limits fitted "the complex fit's"]
    return [format "second reading: %s, real pole %.4g MHz" [join $words ", "] [expr {[dict get $poles pole_hz] / 1e6}]]
}

# HAND MODEL OF THE G4 LOOP
# The summer's Z node holds the plate and its Cz, and the currents of G4 and of Y reach it through the
# summer's current gain a/(1 + s tau), with tau from the gain's phase at 500 kHz in the cell bench.
# s C + a (G4 - Y(s)) / (1 + s tau) = 0 with Y(s) = s Y / (1 + s R Y) is
# C tau R Y s^3 + C (tau + R Y) s^2 + (C + a G4 R Y - a Y) s + a G4 = 0, which is s^2 C tau + s C + a G4
# without Y. Returns the model's pair and its inputs.
proc cdba_loop::g4_model {g4 cz_f gain phase_deg plate_f y_f r_ohm} {
    set c [expr {$plate_f + $cz_f}]
    set tau [expr {-tan($phase_deg * acos(-1) / 180) / (2 * acos(-1) * 500e3)}]
    if {$tau <= 0} { error [format "summer's current gain leads by %.3g degrees at 500 kHz" [expr {-$phase_deg}]] }
    set a0 [expr {$gain * $g4}]
    set a1 [expr {$c + $gain * $g4 * $r_ohm * $y_f - $gain * $y_f}]
    set a2 [expr {$c * ($tau + $r_ohm * $y_f)}]
    set a3 [expr {$c * $tau * $r_ohm * $y_f}]
    if {$a3 > 0} {
        # ac::cubic_roots takes d1 .. d3 of d3 x^3 + d2 x^2 + d1 x + 1, here in s
        set poles [ac::cubic_roots [expr {$a1 / $a0}] [expr {$a2 / $a0}] [expr {$a3 / $a0}]]
    } else {
        set discriminant [expr {$a1 * $a1 - 4 * $a2 * $a0}]
        if {$discriminant >= 0} {
            set poles [list [list [expr {(-$a1 + sqrt($discriminant)) / (2 * $a2)}] 0.0] [list [expr {(-$a1 - sqrt($discriminant)) / (2 * $a2)}] 0.0]]
        } else {
            set im [expr {sqrt(-$discriminant) / (2 * $a2)}]
            set poles [list [list [expr {-$a1 / (2 * $a2)}] $im] [list [expr {-$a1 / (2 * $a2)}] [expr {-$im}]]]
        }
    }
    set pair [ac::pair $poles]
    return [dict create g4_mhz [expr {[dict get $pair pair_hz] / 1e6}] g4_damping [dict get $pair damping] \
        c_pf [expr {$c * 1e12}] tau_ns [expr {$tau * 1e9}] gain $gain g4_us [expr {$g4 * 1e6}]]
}

# The model at a rerun's point: G4 from the report's operating point (model_values.sp in the run's
# folder), the summer's Cz, current gain and its phase from sizing/tables/cdba.csv, the plate at the
# kit's MiM ratio of the point, and Y and its resistor as drawn
proc cdba_loop::g4_hand {row place} {
    variable g4_hand_limits
    set corner [dict get $row corner]
    set temp [dict get $row temp]
    set path [file join $place model_values.sp]
    if {![file readable $path]} { error "operating-point conductances $path not readable" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\mg4=(\S+)} $text -> g4] || ![spice::number $g4]} { error "no G4 in $path" }
    set cell ""
    foreach candidate [table::read $loop::cdba_table {temp cz_ff gain_p_500k gain_n_500k phase_p_500k phase_n_500k}] {
        if {[dict get $candidate variant] eq "sum" && [dict get $candidate corner] eq $corner && [dict get $candidate temp] == $temp} { set cell $candidate }
    }
    if {$cell eq ""} { error "CDBA table has no summer row for $corner at $temp C" }
    set gain [expr {([dict get $cell gain_p_500k] + abs([dict get $cell gain_n_500k])) / 2}]
    set phase [expr {([dict get $cell phase_p_500k] + [dict get $cell phase_n_500k]) / 2}]
    set ratio [dict get [loop::kit_row $corner $temp] c_ratio]
    set values [cdba::compensation_values]
    set model [g4_model $g4 [expr {[dict get $cell cz_ff] * 1e-15}] $gain $phase \
        [expr {[dict get $values plate] * 1e-12 * $ratio}] [expr {[dict get $values y] * 1e-12 * $ratio}] \
        [expr {[dict get $values y_resistor] * 1e3}]]
    set words [against $row $model $g4_hand_limits "G4 loop" "the hand model's"]
    return [format "G4 loop against the hand model (C %.3f pF, tau %.2f ns, gain %.4f, G4 %.2f uS): %s" \
        [dict get $model c_pf] [dict get $model tau_ns] $gain [dict get $model g4_us] [join $words ", "]]
}

proc cdba_loop::main {arguments} {
    variable attempts
    variable jobs
    variable table
    variable startup_table
    variable startup_points
    variable startup_columns
    variable failed_table
    lassign [job_arguments $arguments $jobs] jobs reuse

    foreach point [points] { nodesets $point }
    set queue {}
    foreach point [points] { lappend queue [loop_job [attempt design] $point] }
    set rows {}
    foreach result [run_jobs $queue $jobs $reuse] {
        lassign $result label row
        dict set row attempt [lindex $label 0]
        lappend rows $row
    }

    # Fallbacks where the committed schematics miss the noise row, and the start-up runs
    set queue {}
    foreach point [missing $rows] {
        foreach attempt [lrange $attempts 1 end] { lappend queue [loop_job $attempt $point] }
    }
    foreach point $startup_points {
        lappend queue [startup_job [row_at $rows design {*}$point]]
    }
    # A fallback that fails is recorded with its message; a start-up run must not fail
    set starts {}
    set failed {}
    foreach result [run_jobs $queue $jobs $reuse failed] {
        lassign $result label row
        if {[lindex $label 0] eq "startup"} { lappend starts $row; continue }
        dict set row attempt [lindex $label 0]
        lappend rows $row
    }
    set failures [failed_attempts $failed]

    set columns [concat attempt $loop::columns $loop::cdba_columns]
    table::write $table $columns $rows "sizing/cdba_loop.tcl from benches/cdba_loop.sp through sizing/loop.tcl -cdba -tied"
    table::write $startup_table $startup_columns $starts "sizing/cdba_loop.tcl from benches/cdba_loop.sp with startup set"
    table::write $failed_table {attempt corner temp message} $failures "sizing/cdba_loop.tcl, the fallbacks that ended without a row"
    foreach row $rows {
        puts [format "%-12s %-24s %4s C  noise %.1f uVrms  HD3 %.1f dBc  HD2 %.1f dBc  idd %.1f / %.1f uA" [dict get $row attempt] \
            [dict get $row corner] [dict get $row temp] [dict get $row noise_uvrms] [dict get $row hd3_dbc] [dict get $row hd2_dbc] \
            [dict get $row idd_rest_ua] [dict get $row idd_tone_ua]]
    }
    show_startups $starts
    foreach failure $failures { puts "fallback [dict get $failure attempt] at [dict get $failure corner] [dict get $failure temp] C ended without a row: [dict get $failure message]" }
    set found [unsettled $rows]
    if {[llength $found]} { puts "HP still moves more than $loop::settle_limit mV from 1.9 to 2 us after a 10 mV input step: [join $found {, }]" }
    foreach row $rows {
        if {[dict get $row reading] ne "ok"} {
            puts "the reading at the final controls fails for [dict get $row attempt] at [dict get $row corner] [dict get $row temp] C: [dict get $row reading]"
        }
        if {[dict get $row g4_reading] ne "ok"} {
            puts "the G4 loop reading fails for [dict get $row attempt] at [dict get $row corner] [dict get $row temp] C: [dict get $row g4_reading]"
        }
    }
    foreach line [g4_misses $rows] { puts $line }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "-startup"} {
        set code [catch {cdba_loop::startup {*}[lrange $argv 1 end]} message]
    } elseif {$mode eq "-powerup"} {
        set code [catch {cdba_loop::powerup {*}[lrange $argv 1 end]} message]
    } elseif {$mode eq "-powerups"} {
        set code [catch {cdba_loop::powerups {*}[lrange $argv 1 end]} message]
    } elseif {$mode eq "-startups"} {
        set code [catch {cdba_loop::startups {*}[lrange $argv 1 end]} message]
    } elseif {$mode eq "-check"} {
        set code [catch {cdba_loop::check {*}[lrange $argv 1 end]} message]
    } else {
        set code [catch {cdba_loop::main $argv} message]
    }
    if {$code} {
        puts "FAIL cdba loop: $message"
        exit 1
    }
}
