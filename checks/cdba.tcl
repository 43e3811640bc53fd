# CDBA benches at the 15 points, the table of their figures and the CDBA limits against the pending list

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing spice.tcl]
source [file join $here .. sizing table.tcl]
source [file join $here .. sizing cdba.tcl]
source [file join $here .. sizing loop.tcl]

namespace eval bench {
    variable variants {sum int}
    variable temperatures {-40 27 85}
    variable folder [file join $spice::root build cdba cells]
    variable table [file join $spice::root sizing tables cdba.csv]
    variable controls [file join $spice::root sizing tables loop.csv]
    variable pending [file join $spice::root signoff pending]
    variable f0 500e3
    variable c_design 11.157e-12
    variable linearity 0.01 ;# X range: Z current within 1% of the small-signal line
    variable samples 200
    variable periods 8
    variable seeds 20
    variable tolerated [cdba::tolerated xd]
    variable levels {idd_ua offset_mv o_level_v xcm_level_v}
    variable figures {
        ac {idd_ua offset_mv z_level_v shift_mv o_level_v xcm_level_v rx_p_ohm rx_n_ohm rx_p_1meg_ohm gain_p gain_n gain_p_500k gain_n_500k phase_p_500k phase_n_500k
            rz_ohm cz_f buffer_gain buffer_gain_500k rout_ohm
            cmrr_low_500k cmrr_low_1500k cmrr_mid_500k cmrr_mid_1500k cmrr_high_500k cmrr_high_1500k
            cmz_low_500k cmz_low_1500k cmz_mid_500k cmz_mid_1500k cmz_high_500k cmz_high_1500k}
        noise {f_check z_5k_pa z_500k_pa ex_5k_nv ex_500k_nv o_5k_nv o_500k_nv o_5meg_nv o_corner_khz}
    }
    # Peak currents of the loop study with the X common mode floating, sizing/tables/loop_float.csv
    variable x_peak {sum 0.37 int 2.52}
    variable o_peak {sum 20.25 int 21.61}
    variable columns {variant corner process vdd temp idd_ua idd_tone_ua offset_mv z_level_v shift_mv
        rx_ohm rx_p_1meg_ohm gain_p gain_n gain_p_500k gain_n_500k phase_p_500k phase_n_500k rz_mohm cz_ff buffer_gain buffer_gain_500k rout_ohm
        cmrr_db cmz x_range_ua damping o_tone_ua o_error_mv o_hd3_dbc o_clip
        z_5k_pa z_500k_pa ex_5k_nv ex_500k_nv o_5k_nv o_500k_nv o_corner_khz gain_error_pct buffer_error_pct x_margin}
}

# FIXTURE
# The quads that meet each terminal in the biquad load it, at the gate voltages of the loop calibration.
# Z is held by vzs, whose DC follows a servo that puts O at Vcm, and the X common mode by a servo to
# Vcm + vxcm. Both servos act through 1 F, so they are open at every AC and transient frequency.
proc bench::fixture {variant} {
    set lines [list "* fixture of cdba_$variant, written by checks/cdba.tcl"]
    lappend lines {vsup vdd 0 {vdd}} {vcm cm 0 {vcm}} {ibias 0 dg {ibias}} \
        {xrep dg dg cm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4} {eb gb cm dg cm 1} {vovb vb gb {vovb}} \
        {vdvf vaf vb {dv_f0}} {vdvq vaq vb {dv_q}} {vdv4 va4 vb {dv_g4}} {iib vdd ib 1u}
    lappend lines "xd xp xn z o ib vdd 0 cdba_$variant"
    lappend lines {vzh z zh 0} {vzs zh zsv dc 0 ac 0 sin(0 0 500k)} {ezs zsv 0 nzs 0 1} \
        {gzs 0 nzs cm o 1u} {czs nzs 0 1} {rzs nzs 0 1e12}
    lappend lines {vxcm xt cm dc 0} {gca 0 ncm xt xp 0.5u} {gcb 0 ncm xt xn 0.5u} {ccm ncm 0 1} {rcm ncm 0 1e12} \
        {gxp 0 xp ncm 0 10u} {gxn 0 xn ncm 0 10u}
    if {$variant eq "sum"} {
        lappend lines {xl1 cm cm xp xn vaq vb vdd 0 quad_q} {xl4 cm cm xn xp va4 vb vdd 0 quad} \
            {xl5 cm cm xn xp vaq vb vdd 0 quad_q} {xl6 cm cm xn xp vaf vb vdd 0 quad}
        set outputs {{2 quad vaf} {4 quad va4}}
    } else {
        lappend lines {xl2 cm cm xp xn vaf vb vdd 0 quad}
        set outputs {{3 quad vaf} {5 quad_q vaq}}
    }
    foreach output $outputs {
        lassign $output index cell gate
        lappend lines "xo$index o cm ox${index}p ox${index}n $gate vb vdd 0 $cell" "vo${index}p ox${index}p cm 0" "vo${index}n ox${index}n cm 0"
    }
    # Levels at tt, 27 C. Without them, the first Newton steps overflowed the res_xhigh_po expression.
    set nodes {gp 0.75 gn 0.75 a 0.33 b 0.33 e 0.63 eb 0.63 ks 0.81 vc 0.93 d 0.51 u 0.82 vur 0.82 pbq 0.43 pbd 0.43 nbf 0.69}
    lappend nodes {*}[dict get {sum {s 0.736 k 0.69} int {s 0.80 k 0.656}} $variant]
    set words {}
    foreach {node level} $nodes { lappend words "v(xd.$node)=$level" }
    lappend lines ".nodeset [join $words]" {.nodeset v(xp)={vcm} v(xn)={vcm} v(o)={vcm} v(z)=0.7 v(nzs)=0.7}
    return [join $lines \n]\n
}

# GATE VOLTAGES FROM THE LOOP CALIBRATION
proc bench::controls {corner temp} {
    variable controls
    foreach row [table::read $controls {temp dv_f0_v dv_q_v dv_g4_v}] {
        if {[dict get $row corner] eq $corner && [dict get $row temp] == $temp} {
            return [list dv_f0 [dict get $row dv_f0_v] dv_q [dict get $row dv_q_v] dv_g4 [dict get $row dv_g4_v]]
        }
    }
    error "[file tail $controls] has no row for $corner at $temp C"
}

proc bench::netlists {place variant} {
    set view [file join $place noise_$variant.spice]
    cdba::noise_view [file join $spice::root cells cdba_$variant.spice] $view
    set channel [open [file join $place fixture.spice] w]
    puts -nonewline $channel [fixture $variant]
    close $channel
    return [list [file join $spice::root cells quad.spice] [file join $spice::root cells quad_q.spice] $view [file join $place fixture.spice]]
}

proc bench::nodesets {place} {
    return [cdba::nodesets [file join $place cdba_op.txt] [file join $place nodeset.spice]]
}

# Every bench prints its operating point, which must be the working one
proc bench::simulate {place name corner temp netlists params {seed ""} {tolerated {}}} {
    variable levels
    set deck [spice::deck $place $name [spice::corner $corner] $temp [file join $spice::root benches $name.sp] $netlists $params $seed]
    set output [spice::run $deck $tolerated]
    sane [spice::figures $output $levels] 0.25
    return $output
}

# The operating point of a point, found once with the two accepted messages and then handed to every
# other bench as nodesets. An analysis that solves its own operating point again from the fixture's
# nodesets found a second solution with the sensor's tail and the X devices off.
proc bench::prepare {place variant corner temp params {seed ""}} {
    variable tolerated
    set netlists [netlists $place $variant]
    set output [simulate $place cdba_op $corner $temp $netlists $params $seed $tolerated]
    set figures [spice::figures $output {cg_p_ua cg_n_ua tail_finger_ua offset_mv}]
    foreach name {cg_p_ua cg_n_ua tail_finger_ua} {
        if {[dict get $figures $name] < 0.5} { error "operating point is not the working one: $name [dict get $figures $name] uA" }
    }
    return [list [concat $netlists [list [nodesets $place]]] [dict get $figures offset_mv]]
}

# The servos put O and the X common mode at Vcm, and the solution must show it
proc bench::sane {figures vcm} {
    foreach {name low high} [list o_level_v [expr {$vcm - 1e-3}] [expr {$vcm + 1e-3}] xcm_level_v [expr {$vcm - 1e-3}] [expr {$vcm + 1e-3}] \
        idd_ua 1 500 offset_mv -50 50] {
        set value [dict get $figures $name]
        if {$value < $low || $value > $high} { error "operating point is not the working one: $name $value outside $low to $high" }
    }
}

# FIGURES FROM THE WRITTEN DATA
# Largest differential X current whose Z current stays within the linearity of the line through the
# centre of the sweep, in either direction.
proc bench::x_range {currents values} {
    variable linearity
    set count [llength $currents]
    if {$count < 5 || $count != [llength $values]} { error "DC sweep holds $count points" }
    set middle [expr {$count / 2}]
    if {abs([lindex $currents $middle]) > 1e-12} { error "DC sweep has no point at zero current" }
    set slope [expr {([lindex $values [expr {$middle + 1}]] - [lindex $values [expr {$middle - 1}]]) / \
        ([lindex $currents [expr {$middle + 1}]] - [lindex $currents [expr {$middle - 1}]])}]
    set offset [lindex $values $middle]
    set range {}
    foreach direction {1 -1} {
        set reach 0.0
        for {set i [expr {$middle + $direction}]} {$i >= 0 && $i < $count} {incr i $direction} {
            set current [lindex $currents $i]
            set line [expr {$slope * $current}]
            if {abs([lindex $values $i] - $offset - $line) > $linearity * abs($line)} { break }
            set reach [expr {abs($current)}]
        }
        if {$i >= 0 && $i < $count} { lappend range $reach } else { lappend range Inf }
    }
    set least [lindex [lsort -real $range] 0]
    if {$least eq "Inf"} { error "Z current stays linear over the whole sweep, so the X range lies beyond it" }
    return $least
}

# Damping of the step response from its first overshoot, 1 where the response does not overshoot
proc bench::damping {times values start} {
    set before {}
    set after {}
    foreach t $times v $values {
        if {$t < $start} { lappend before $v } elseif {$t >= [lindex $times end] * 0.75} { lappend after $v }
    }
    if {![llength $before] || ![llength $after]} { error "step record does not span the step" }
    set base [loop::mean $before]
    set final [loop::mean $after]
    set size [expr {$final - $base}]
    if {abs($size) < 1e-12} { error "step response has no final value" }
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $start} { set peak [expr {max($peak, ($v - $base) / $size)}] }
    }
    set overshoot [expr {$peak - 1}]
    if {$overshoot <= 1e-4} { return 1.0 }
    set l [expr {log($overshoot)}]
    return [expr {-$l / sqrt(acos(-1) ** 2 + $l ** 2)}]
}

# LAST PERIODS OF A TRANSIENT RECORD
proc bench::window {path names} {
    variable samples
    variable periods
    set data [ac::columns $path $names]
    set first [expr {($periods / 2) * $samples}]
    set last [expr {$periods * $samples - 1}]
    set result {}
    foreach name $names {
        set values [dict get $data $name]
        if {[llength $values] < $last + 1} { error "[file tail $path] holds [llength $values] samples, expected [expr {$last + 1}]" }
        dict set result $name [lrange $values $first $last]
    }
    return $result
}

# ONE POINT
proc bench::point {variant corner temp} {
    variable f0
    variable x_peak
    variable o_peak
    variable figures
    variable folder
    variable samples
    variable periods
    set place [file join $folder $variant $corner$temp]
    file mkdir $place
    set params [controls $corner $temp]
    set netlists [lindex [prepare $place $variant $corner $temp $params] 0]
    set row [dict create variant $variant corner $corner temp $temp]
    foreach key {process vdd} { dict set row $key [dict get [spice::corner $corner] $key] }

    set ac [spice::figures [simulate $place cdba_ac $corner $temp $netlists $params] [dict get $figures ac]]
    foreach key {idd_ua offset_mv z_level_v shift_mv rx_p_1meg_ohm gain_p gain_n gain_p_500k gain_n_500k phase_p_500k phase_n_500k buffer_gain buffer_gain_500k rout_ohm} {
        dict set row $key [dict get $ac $key]
    }
    dict set row rz_mohm [expr {[dict get $ac rz_ohm] / 1e6}]
    dict set row cz_ff [expr {[dict get $ac cz_f] * 1e15}]
    dict set row rx_ohm [expr {max([dict get $ac rx_p_ohm], [dict get $ac rx_n_ohm])}]
    set cmrr {}
    set cmz {}
    foreach shift {low mid high} {
        foreach frequency {500k 1500k} {
            set ratio [dict get $ac cmrr_${shift}_$frequency]
            if {$ratio <= 0} { error "CMRR ratio $ratio at $shift, $frequency" }
            lappend cmrr [expr {20 * log10($ratio)}]
            lappend cmz [dict get $ac cmz_${shift}_$frequency]
        }
    }
    dict set row cmrr_db [lindex [lsort -real $cmrr] 0]
    dict set row cmz [lindex [lsort -real $cmz] end]

    simulate $place cdba_dc $corner $temp $netlists $params
    set sweep [ac::columns [file join $place cdba_dc.txt] {time x_a z_a}]
    set first [lsearch -real -sorted -bisect [dict get $sweep time] [expr {10e-6 - 1e-9}]]
    incr first
    dict set row x_range_ua [expr {[x_range [lrange [dict get $sweep x_a] $first end] [lrange [dict get $sweep z_a] $first end]] * 1e6}]

    set tone [expr {1.5 * [dict get $o_peak $variant] * 1e-6}]
    set tparams [concat $params [list x_step_a 0.5e-6 o_tone_a $tone ftone $f0 periods $periods samples $samples]]
    simulate $place cdba_tran $corner $temp $netlists $tparams
    set step [ac::columns [file join $place cdba_step.txt] {time z_a}]
    dict set row damping [damping [dict get $step time] [dict get $step z_a] 10e-9]
    set load [window [file join $place cdba_load.txt] {time o_v}]
    set harmonics [loop::distortion [dict get $load o_v] [expr {$periods / 2}]]
    dict set row o_tone_ua [expr {$tone * 1e6}]
    dict set row o_error_mv [expr {[dict get $harmonics fundamental] * 1e3}]
    dict set row o_hd3_dbc [dict get $harmonics hd3_dbc]
    dict set row o_clip [expr {[loop::peak [dict get $load o_v] [loop::mean [dict get $load o_v]]] / ($tone * [dict get $row rout_ohm])}]
    set toned [window [file join $place cdba_tone.txt] {time supply_a o_v}]
    dict set row idd_tone_ua [expr {[loop::mean [dict get $toned supply_a]] * 1e6}]

    set noise [spice::figures [simulate $place cdba_noise $corner $temp $netlists $params] [dict get $figures noise]]
    if {abs([dict get $noise f_check] / $f0 - 1) > 1e-6} { error "noise sweep point 60 is at [dict get $noise f_check] Hz, not 500 kHz" }
    foreach key {z_5k_pa z_500k_pa ex_5k_nv ex_500k_nv o_5k_nv o_500k_nv o_corner_khz} { dict set row $key [dict get $noise $key] }
    return $row
}

# OFFSET UNDER MISMATCH
proc bench::offset_sigma {variant} {
    variable folder
    variable seeds
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set place [file join $folder $variant mismatch$seed]
        file mkdir $place
        lappend values [lindex [prepare $place $variant tt 27 [controls tt 27] $seed] 1]
    }
    set mean [loop::mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}


# LIMITS
# Each is {name figure variants points bound value about}. A figure is a column of the table or one of
# the derived ones below, points is all or one corner and temperature, and bound is min or max.
namespace eval bench {
    # Open CDBA items of the pending list that no limit here measures
    variable open_items {csa_step damping_code0 loop_noise loop_hd3 loop_x_cm hand_checks}
    variable limits {
        {rx rx_ohm {sum int} {ss_low_supply_high_rc -40} max 50 "Rx at Xp and Xn from 1 kHz to 1 MHz"}
        {damping damping {sum int} {ss_low_supply_high_rc -40} min 0.6 "X loop damping from a current step at X"}
        {cmrr cmrr_db {sum int} all min 58 "CMRR to 1.5 MHz over Vcm -70 mV to +55 mV"}
        {cmrr_q10 cmrr_db {sum int} all min 63 "CMRR where the Q = 10 rows are measured"}
        {current_gain gain_error_pct {sum int} all max 0.5 "current gains Z/Xp and Z/Xn from 1"}
        {rz rz_mohm {int} all min 2.853 "Rz at the integrator Z of 100/(w0 C)"}
        {cz cz_ff {sum} all max 70 "Cz of the summer"}
        {buffer_gain buffer_error_pct {sum int} all max 0.5 "buffer gain from 1"}
        {rout rout_ohm {sum int} all max 20 "buffer output resistance from 1 kHz to 1 MHz"}
        {x_range x_margin {sum int} all min 1.5 "X current carried within 1% over the loop peak"}
        {o_clip o_clip {sum int} all max 2.0 "buffer error at 1.5 times its loop peak over the linear one"}
        {bp_buffer_noise o_500k_nv {int} all max 10 "BP buffer output noise at 500 kHz in nV/rtHz"}
        {bp_buffer_corner o_corner_khz {int} all max 100 "BP buffer flicker corner in kHz"}
        {idd idd_total_ua {sum} all max 210 "three CDBAs at rest in uA"}
        {offset offset_sigma_mv {sum int} {tt 27} max 0.3 "input offset sigma under mismatch in mV"}
    }
}

# DERIVED FIGURES
proc bench::derive {rows offsets} {
    variable x_peak
    set result {}
    foreach row $rows {
        set variant [dict get $row variant]
        dict set row gain_error_pct [expr {100 * max(abs([dict get $row gain_p] - 1), abs(-[dict get $row gain_n] - 1))}]
        dict set row buffer_error_pct [expr {100 * abs([dict get $row buffer_gain] - 1)}]
        dict set row x_margin [expr {[dict get $row x_range_ua] / [dict get $x_peak $variant]}]
        if {$variant eq "sum"} {
            set total ""
            foreach other $rows {
                if {[dict get $other variant] eq "int" && [dict get $other corner] eq [dict get $row corner] && [dict get $other temp] == [dict get $row temp]} {
                    set total [expr {[dict get $row idd_ua] + 2 * [dict get $other idd_ua]}]
                }
            }
            if {$total eq ""} { error "no integrator row for [dict get $row corner] at [dict get $row temp] C" }
            dict set row idd_total_ua $total
        }
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27} {
            if {![dict exists $offsets $variant]} { error "no offset sigma for cdba_$variant" }
            dict set row offset_sigma_mv [dict get $offsets $variant]
        }
        lappend result $row
    }
    return $result
}

# Worst of each limit over its points, the first of equal values kept
proc bench::worst {rows} {
    variable limits
    set verdicts {}
    foreach limit $limits {
        lassign $limit name figure variants points bound value about
        set worst ""
        set place ""
        foreach row $rows {
            if {[dict get $row variant] ni $variants} { continue }
            if {$points ne "all" && ([dict get $row corner] ne [lindex $points 0] || [dict get $row temp] != [lindex $points 1])} { continue }
            if {![dict exists $row $figure]} { continue }
            set measured [dict get $row $figure]
            if {![spice::number $measured]} { error "$figure of cdba_[dict get $row variant] at [dict get $row corner] [dict get $row temp] C is not a number: $measured" }
            if {$worst eq "" || ($bound eq "max" ? $measured > $worst : $measured < $worst)} {
                set worst $measured
                set place "cdba_[dict get $row variant] [dict get $row corner] [dict get $row temp] C"
            }
        }
        if {$worst eq ""} { error "no row carries $figure for the $name limit" }
        set met [expr {$bound eq "max" ? $worst <= $value : $worst >= $value}]
        lappend verdicts [dict create limit $name figure $figure bound $bound target $value worst $worst at $place met $met about $about]
    }
    return $verdicts
}

# Every limit that is not met has its row plan:cdba:NAME in the pending list, and only those do.
proc bench::against_pending {verdicts path} {
    if {![file readable $path]} { error "pending list $path not readable" }
    set channel [open $path]
    set listed {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^plan:cdba:(\S+)} $line -> name]} { lappend listed $name }
    }
    close $channel
    set problems {}
    foreach verdict $verdicts {
        set name [dict get $verdict limit]
        set row [expr {$name in $listed}]
        if {![dict get $verdict met] && !$row} { lappend problems "$name is not met and has no pending row plan:cdba:$name" }
        if {[dict get $verdict met] && $row} { lappend problems "$name is met but still has a pending row" }
    }
    foreach name $listed {
        if {$name ni [lmap verdict $verdicts {dict get $verdict limit}] && $name ni $bench::open_items} {
            lappend problems "pending row plan:cdba:$name names no CDBA limit"
        }
    }
    return $problems
}

# TABLES
proc bench::collect {folder} {
    variable columns
    variable table
    set rows {}
    set offsets {}
    foreach path [lsort [glob -nocomplain -directory $folder *.row]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}]} { error "[file tail $path] is not a row" }
        if {[dict exists $text offset_sigma_mv]} {
            dict set offsets [dict get $text variant] [dict get $text offset_sigma_mv]
        } else {
            lappend rows $text
        }
    }
    set expected [expr {[llength $bench::variants] * [llength [spice::corners]] * [llength $bench::temperatures]}]
    if {[llength $rows] != $expected} { error "[llength $rows] point rows in $folder, expected $expected" }
    set rows [derive $rows $offsets]
    table::write $table $columns $rows "checks/cdba.tcl from benches/cdba_ac.sp, cdba_dc.sp, cdba_tran.sp and cdba_noise.sp"
    return $rows
}

proc bench::report {verdicts} {
    set lines {}
    foreach verdict $verdicts {
        dict with verdict {
            lappend lines [format "%-4s %-18s %s %-6s worst %-10.4g at %s" [expr {$met ? "MET" : "MISS"}] $limit $bound $target $worst $at]
        }
    }
    return [join $lines \n]
}

proc bench::main {arguments} {
    set arguments [lassign $arguments mode]
    switch -- $mode {
        -point {
            if {[llength $arguments] != 2} { error "usage: -point VARIANT.CORNER.TEMP OUT" }
            lassign $arguments name out
            lassign [split $name .] variant corner temp
            if {$variant ni $bench::variants} { error "no CDBA variant $variant" }
            if {![spice::number $temp]} { error "temperature $temp is not a number" }
            set row [point $variant $corner $temp]
        }
        -offset {
            if {[llength $arguments] != 2} { error "usage: -offset VARIANT OUT" }
            lassign $arguments variant out
            if {$variant ni $bench::variants} { error "no CDBA variant $variant" }
            set row [dict create variant $variant offset_sigma_mv [offset_sigma $variant]]
        }
        -collect {
            if {[llength $arguments] != 1} { error "usage: -collect FOLDER" }
            set verdicts [worst [collect [lindex $arguments 0]]]
            table::write [file join $spice::root sizing tables cdba_limits.csv] {limit about bound target worst at met} $verdicts "checks/cdba.tcl from sizing/tables/cdba.csv"
            puts [report $verdicts]
            set problems [against_pending $verdicts $bench::pending]
            if {[llength $problems]} { error [join $problems "; "] }
            return
        }
        default { error "unknown mode $mode" }
    }
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts $channel $row
    close $channel
    file rename -force $out.part $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts "FAIL cdba: $message"
        exit 1
    }
}
