# Quad operating-point study: reach, r, open-loop distortion and noise factor over the grid, and the choice

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here table.tcl]

namespace eval quad {
    variable f0 500e3
    variable reach_target 1.7
    variable reach_margin 1.03
    variable r_limit 3.5
    variable vcm_floor 0.25
    variable c_range {10.0 15.0}
    variable temperatures {-40 27 85}
    variable grid {vcm {0.20 0.25 0.30} vovb {0.08 0.10 0.12} length {2 4}}
    variable finger_width 1
}

# NETLIST WITH REPEATED FINGERS
proc quad::netlist {path fingers length {name quad}} {
    set lines [list ".subckt $name INP INN XP XN VA VB VDD VSS"]
    foreach {device drain gate source} {M1 XP VA INP M2 XN VB INP M3 XP VB INN M4 XN VA INN} {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend lines "X${device}_$i $drain $gate $source VSS sky130_fd_pr__nfet_01v8_lvt W=$quad::finger_width L=$length"
        }
    }
    lappend lines ".ends"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# First x at which ys reaches target, linear between samples; ys must rise through it
proc quad::interpolate {xs ys target} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "interpolate: unequal or short lists" }
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    if {$target < $y0} { error "target $target below the first sample $y0" }
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$y >= $target && $y0 <= $target && $y != $y0} {
            return [expr {$x0 + double($target - $y0) * ($x - $x0) / ($y - $y0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "target $target beyond the last sample $y0"
}

# Value of ys at x, linear between rising samples of xs
proc quad::at {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "at: unequal or short lists" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { error "$x outside [lindex $xs 0] to [lindex $xs end]" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            return [expr {$y0 + double($x - $x0) * ([lindex $ys $i] - $y0) / ($x1 - $x0)}]
        }
    }
}

# Index of the greatest value; the first one wins a tie
proc quad::worst {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} { set best $i }
    }
    return $best
}

# CURVES OF ONE FINGER A DEVICE
proc quad::read_curve {path} {
    if {![file readable $path]} { error "curve $path not readable" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set dv {}
    set g {}
    set s {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 4} { error "$path: unreadable line: $line" }
        foreach value $line {
            if {![spice::number $value]} { error "$path: not a number: $value" }
        }
        lappend dv [lindex $line 0]
        lappend g [lindex $line 1]
        lappend s [lindex $line 3]
    }
    if {[llength $dv] < 10} { error "$path: too few samples" }
    return [dict create dv $dv g $g s $s]
}

proc quad::curve {folder corner temp vcm vovb length} {
    set netlist [netlist [file join $folder quad_l$length.spice] 1 $length]
    set deck [spice::deck $folder quad_curve $corner $temp [file join $spice::root benches quad_curve.sp] \
        [list $netlist] [list vcm $vcm vovb $vovb]]
    set figures [spice::figures [spice::run $deck] {vb_v top}]
    return [dict merge $figures [read_curve [file join $folder curve.txt]]]
}

# POINTS: CORNER, TEMPERATURE AND THE MIM SCALE OF C
proc quad::points {kit_rows} {
    set nominal ""
    foreach row $kit_rows {
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27} { set nominal [dict get $row c_unit_pf] }
    }
    if {$nominal eq ""} { error "kit table has no tt, 27 C row" }
    set points {}
    foreach row $kit_rows {
        lappend points [dict create corner [dict get $row corner] temp [dict get $row temp] \
            c_scale [expr {[dict get $row c_unit_pf] / $nominal}]]
    }
    return $points
}

# Conductance per pF of design C that puts f0 at 500 kHz, in uS
proc quad::g_per_pf {point} {
    expr {2 * acos(-1) * $quad::f0 * 1e-12 * [dict get $point c_scale] * 1e6}
}

# FINGERS PER PF THAT THE WORST REACH NEEDS
proc quad::need {curves points} {
    variable reach_target
    variable reach_margin
    set needs {}
    foreach curve $curves point $points {
        lappend needs [expr {$reach_target * [g_per_pf $point] / [lindex [dict get $curve g] end]}]
    }
    set worst [worst $needs]
    return [list [expr {[lindex $needs $worst] * $reach_margin}] $worst]
}

# EACH POINT AT ITS CALIBRATED DV
proc quad::calibrate {curves points per_pf} {
    set rows {}
    foreach curve $curves point $points {
        set target [expr {[g_per_pf $point] / $per_pf}]
        set dv [interpolate [dict get $curve dv] [dict get $curve g] $target]
        set sum [at [dict get $curve dv] [dict get $curve s] $dv]
        lappend rows [dict merge $point [dict create dv_cal $dv g_finger_us $target vb_v [dict get $curve vb_v] \
            reach [expr {[lindex [dict get $curve g] end] / $target}] r_curve [expr {$sum / $target}]]]
    }
    return $rows
}

# OPEN-LOOP DISTORTION AND NOISE AT ONE POINT
proc quad::point {folder corner temp vcm vovb length fingers dv_cal g_ref} {
    set netlist [netlist [file join $folder quad_n${fingers}_l$length.spice] $fingers $length]
    set deck [spice::deck $folder quad_point $corner $temp [file join $spice::root benches quad_point.sp] \
        [list $netlist] [list vcm $vcm vovb $vovb dvcal $dv_cal gref ${g_ref}u]]
    spice::figures [spice::run $deck] {g_us r f_noise_10k f_noise_1meg hd2_100_dbc hd3_100_dbc hd2_120_dbc hd3_120_dbc}
}

proc quad::min_of {rows key} {
    set values {}
    foreach row $rows { lappend values [expr {-[dict get $row $key]}] }
    expr {-[lindex $values [worst $values]]}
}

proc quad::max_of {rows key} {
    set values {}
    foreach row $rows { lappend values [dict get $row $key] }
    lindex $values [worst $values]
}

# CHOICE: WITHIN THE r LIMIT, THE BEST WORST-CASE OPEN-LOOP HD3 AT 100 MV
# Vcm below the floor is studied but not chosen: the CDBA's Xp and Xn shunts and its buffer outputs
# need the 0.13 V that a 120 mV swing leaves above ground at Vcm = 0.25 V.
proc quad::choose {summaries} {
    variable r_limit
    variable vcm_floor
    set best ""
    foreach summary $summaries {
        if {[dict get $summary r_max] > $r_limit || [dict get $summary vcm] < $vcm_floor} { continue }
        if {$best eq "" || [dict get $summary hd3_100_max] < [dict get $best hd3_100_max]} { set best $summary }
    }
    if {$best eq ""} { error "no candidate with Vcm of $vcm_floor V or more meets r of $r_limit" }
    return $best
}

# Fingers of the G quads and C: the least even finger count whose C reaches the range's low end.
# Where that C would pass the high end, C stays at the high end and the reach grows.
proc quad::fingers {per_pf} {
    lassign $quad::c_range low high
    for {set fingers 2} {$fingers <= 64} {incr fingers 2} {
        set c [expr {$fingers / $per_pf}]
        if {$c >= $low} { return [list $fingers [expr {min($c, $high)}]] }
    }
    error "C stays below $low pF up to 64 fingers"
}

# STUDY
proc quad::study {folder kit_rows} {
    variable grid
    set points [points $kit_rows]
    set summaries {}
    set details {}
    foreach vcm [dict get $grid vcm] {
        foreach vovb [dict get $grid vovb] {
            foreach length [dict get $grid length] {
                set curves {}
                foreach point $points {
                    set place [file join $folder [dict get $point corner][dict get $point temp]]
                    lappend curves [curve $place [spice::corner [dict get $point corner]] [dict get $point temp] $vcm $vovb $length]
                }
                lassign [need $curves $points] per_pf worst
                lassign [fingers $per_pf] fingers c_pf
                set rows {}
                foreach row [calibrate $curves $points [expr {$fingers / $c_pf}]] {
                    set place [file join $folder [dict get $row corner][dict get $row temp]]
                    set g_ref [expr {[dict get $row g_finger_us] * $fingers}]
                    set figures [point $place [spice::corner [dict get $row corner]] [dict get $row temp] \
                        $vcm $vovb $length $fingers [dict get $row dv_cal] $g_ref]
                    lappend rows [dict merge $row $figures [dict create vcm $vcm vovb $vovb length $length fingers $fingers]]
                }
                set worst [lindex $points $worst]
                set summary [dict create vcm $vcm vovb $vovb length $length \
                    fingers_per_pf [format %.4f $per_pf] fingers $fingers c_pf [format %.3f $c_pf] \
                    reach_worst "[dict get $worst corner] [dict get $worst temp]" reach_min [min_of $rows reach] \
                    r_max [max_of $rows r] hd3_100_max [max_of $rows hd3_100_dbc] hd3_120_max [max_of $rows hd3_120_dbc] \
                    f_noise_max [max_of $rows f_noise_1meg] dv_cal_max [max_of $rows dv_cal]]
                lappend summaries $summary
                dict set details "$vcm $vovb $length" $rows
            }
        }
    }
    return [list $summaries $details]
}

# PARAMETER FILE
proc quad::write_params {path choice nominal} {
    set fingers [dict get $choice fingers]
    set q_fingers [expr {2 * round(sqrt(2) * $fingers / 2.0)}]
    set c_pf [dict get $choice c_pf]
    set channel [open $path w]
    puts $channel "# generated by sizing/quad.tcl from sizing/tables/quad_candidates.csv"
    puts $channel "set sizing(vcm) [dict get $choice vcm]"
    puts $channel "set sizing(vovb) [dict get $choice vovb]"
    puts $channel "set sizing(length) [dict get $choice length]"
    puts $channel "set sizing(finger_width) $quad::finger_width"
    puts $channel "set sizing(fingers_g) $fingers ;# G2, G3, G4, G6"
    puts $channel "set sizing(fingers_q) $q_fingers ;# G1, G5"
    puts $channel "set sizing(c_pf) $c_pf ;# C1 = C2 before the Cz trim"
    puts $channel "set sizing(reach_target) $quad::reach_target"
    puts $channel "set sizing(dv_cal) [format %.4f [dict get $nominal dv_cal]] ;# Va - Vb of the G quads at tt, 27 C"
    puts $channel "set sizing(vb) [format %.4f [dict get $nominal vb_v]] ;# Vb at tt, 27 C"
    close $channel
}

proc quad::candidate_key {row} {
    return "[dict get $row vcm] [dict get $row vovb] [dict get $row length]"
}

set quad::summary_columns {vcm vovb length fingers_per_pf fingers c_pf reach_worst reach_min r_max hd3_100_max hd3_120_max f_noise_max dv_cal_max}
set quad::point_columns {vcm vovb length fingers corner temp c_scale vb_v dv_cal reach r r_curve g_us f_noise_1meg f_noise_10k
    hd3_100_dbc hd2_100_dbc hd3_120_dbc hd2_120_dbc}

# Writes the chosen candidate's points and the parameter file from the two study tables
proc quad::decide {root} {
    set tables [file join $root sizing tables]
    set summaries [table::read [file join $tables quad_candidates.csv] {vcm vovb length fingers c_pf r_max hd3_100_max}]
    set points [table::read [file join $tables quad_points.csv] {vcm vovb length r hd3_100_dbc}]
    set choice [choose $summaries]
    set rows {}
    foreach row $points {
        if {[candidate_key $row] eq [candidate_key $choice]} { lappend rows $row }
    }
    if {![llength $rows]} { error "quad_points.csv has no rows of the chosen candidate" }
    table::write [file join $tables quad.csv] $quad::point_columns $rows "sizing/quad.tcl from sizing/tables/quad_points.csv"
    set nominal ""
    foreach row $rows {
        if {[dict get $row corner] eq "tt" && [dict get $row temp] == 27} { set nominal $row }
    }
    if {$nominal eq ""} { error "the chosen candidate has no tt, 27 C point" }
    write_params [file join $root sizing params.tcl] $choice $nominal
    return $choice
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root $spice::root
    if {[catch {
        if {[lindex $argv 0] ne "-choose"} {
            set kit_rows [table::read [file join $root sizing tables kit.csv] {temp c_unit_pf}]
            lassign [quad::study [file join $root build sizing quad] $kit_rows] summaries details
            set generator "sizing/quad.tcl from benches/quad_curve.sp and benches/quad_point.sp"
            table::write [file join $root sizing tables quad_candidates.csv] $quad::summary_columns $summaries $generator
            table::write [file join $root sizing tables quad_points.csv] $quad::point_columns [concat {*}[dict values $details]] $generator
        }
        set choice [quad::decide $root]
    } message]} {
        puts "FAIL quad study: $message"
        exit 1
    }
    puts "chose Vcm [dict get $choice vcm] V, Vov_b [dict get $choice vovb] V, L [dict get $choice length] um,\
        [dict get $choice fingers] fingers, C [dict get $choice c_pf] pF, worst r [dict get $choice r_max]"
}
