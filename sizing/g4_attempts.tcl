# The summer's G4 loop with other compensations or summer values, each run once at the calibrated
# controls of the loop table's design row without a new calibration

set here [file dirname [file normalize [info script]]]
source [file join $here cdba_loop.tcl]

namespace eval g4_attempts {
    variable points {{tt 27} {ss_low_supply_high_rc 85} {ff_high_supply_low_rc 85} {fs 85}}
    # Each attempt is {name about values}, the values as in sizing/cdba_loop.tcl's attempts, with the
    # compensation's among them. Y of the plate-free attempt is the summer's Cz at tt, 27 C in
    # sizing/tables/cdba.csv and its resistor gives G4 R = 1.44 at G4 = 34 uS, a damping of 0.6 in the
    # two-pole model of the Z node.
    variable attempts {
        {design "the committed summer and compensation" {}}
        {follower_40 "summer's follower of 40 x (4 x 4) um, as in the integrators" {sum {follower_fingers 40 follower_length 4}}}
        {no_plate "no plate at Z1 and no Y" {compensation {plate 0}}}
        {no_plate_y "no plate, Y of 65 fF with 42 kohm" {compensation {plate 0 y 0.065 y_resistor 42}}}
        {no_plate_x_bias "no plate, the summer's X devices at three times their bias" {compensation {plate 0} sum {x_resistor 27.7 cm_reference 1.125}}}
        {no_plate_sensor_load "no plate, the summer's sensor loads at 50 fF" {compensation {plate 0} sum {sensor_load 0.05}}}
        {y_60k "plate and Y of 1.07 pF with 60 kohm" {compensation {y 1.07 y_resistor 60}}}
        {y_100k "plate and Y of 1.07 pF with 100 kohm" {compensation {y 1.07 y_resistor 100}}}
        {y_160k "plate and Y of 1.07 pF with 160 kohm" {compensation {y 1.07 y_resistor 160}}}
    }
    variable folder [file join $spice::root build cdba g4_attempts]
    variable table [file join $spice::root sizing tables g4_attempts.csv]
    variable columns {attempt corner temp g4_mhz g4_damping g4_fit_error overshoot_pct g4_phase_500k_deg
        f0_hz q excess_phase_deg fit_db reading}
    variable jobs 2
}

proc g4_attempts::attempt {name} {
    variable attempts
    foreach attempt $attempts {
        if {[lindex $attempt 0] eq $name} { return $attempt }
    }
    error "no attempt $name"
}

# One attempt at one point, from the loop table's design row at that point
proc g4_attempts::run {name corner temp out} {
    variable folder
    lassign [attempt $name] name about values
    set row [cdba_loop::row_at [table::read $cdba_loop::table] design $corner $temp]
    set place [file join $folder $name $corner$temp]
    file mkdir $place
    set nodesets [cdba_loop::nodesets [list $corner $temp] [file join $folder nodesets]]
    loop::use_cdba $place $nodesets [cdba_loop::cells $place $values]
    set loop::folder $place
    set params [dict merge [loop::defaults] [loop::chosen]]
    dict set params c [expr {[dict get $row c_pf] * 1e-12}]
    foreach key {dv_f0 dv_q dv_g4} { dict set params $key [dict get $row ${key}_v] }
    dict set params g4only 1
    dict set params step_stop $loop::g4_step_stop
    set output [loop::simulate $place khn_g4 [spice::corner $corner] $temp $params]
    loop::working $output
    set result [dict create attempt $name corner $corner temp $temp]
    set result [dict merge $result [loop::g4_reading $place g4] [spice::figures $output overshoot_pct]]
    set data [ac::columns [file join $place g4_loop_ac.txt] {frequency g4_real g4_imag}]
    dict set result g4_phase_500k_deg [ac::phase_at [dict get $data frequency] [dict get $data g4_real] [dict get $data g4_imag] 500e3]
    # A BP response that the fit cannot read is recorded, since the attempts are not calibrated
    if {[catch {ac::reading {*}[loop::bp_response $place $output]} reading]} {
        foreach key {f0_hz q excess_phase_deg fit_db} { dict set result $key none }
        dict set result reading [string map {, ""} $reading]
    } else {
        foreach key {f0_hz q excess_phase_deg fit_db} { dict set result $key [dict get $reading $key] }
        dict set result reading ok
    }
    variable columns
    table::write $out $columns [list $result] "sizing/g4_attempts.tcl"
}

proc g4_attempts::main {arguments} {
    variable attempts
    variable points
    variable folder
    variable table
    variable columns
    variable jobs
    lassign [cdba_loop::job_arguments $arguments $jobs] jobs reuse
    foreach point $points { cdba_loop::nodesets $point [file join $folder nodesets] }
    set queue {}
    foreach attempt $attempts {
        set name [lindex $attempt 0]
        foreach point $points {
            lassign $point corner temp
            set out [file join $folder $name $corner$temp.csv]
            file mkdir [file dirname $out]
            lappend queue [list [list $name $point] $out [list [info nameofexecutable] [info script] -run $name $corner $temp $out]]
        }
    }
    set rows {}
    foreach result [cdba_loop::run_jobs $queue $jobs $reuse] { lappend rows [lindex $result 1] }
    table::write $table $columns $rows "sizing/g4_attempts.tcl from benches/cdba_loop.sp with g4only set"
    foreach row $rows {
        puts [format "%-22s %-24s %4s C  pair %.2f MHz  damping %.3f  fit %.3f  overshoot %.1f%%  excess %s deg  BP reading %s" \
            [dict get $row attempt] [dict get $row corner] [dict get $row temp] [dict get $row g4_mhz] [dict get $row g4_damping] \
            [dict get $row g4_fit_error] [dict get $row overshoot_pct] [dict get $row excess_phase_deg] [dict get $row reading]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        set code [catch {g4_attempts::run {*}[lrange $argv 1 end]} message]
    } else {
        set code [catch {g4_attempts::main $argv} message]
    }
    if {$code} {
        puts "FAIL g4 attempts: $message"
        exit 1
    }
}
