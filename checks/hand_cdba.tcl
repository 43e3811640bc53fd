# Hand checks of the CDBA: the summer's sensor noise at BP, Rx against the X loop's gain, the offset
# sigma of both variants against the sum of their matched pairs' shares, and the integrators' gains and
# Cz and the supply current of the cell benches against the calibrated loop

set here [file dirname [file normalize [info script]]]
source [file join $here cdba.tcl]
source [file join $here .. sizing cdba_loop.tcl]
source [file join $spice::root checks hand_primitives.tcl]

namespace eval hand {
    variable folder [file join $spice::root build cdba hand]
    variable loop_table [file join $spice::root sizing tables cdba_loop.csv]
    variable sensor {M1 M2 M3 M4 M5 M6 RLA RLB R5 R6} ;# devices of the Xp - Xn sensing path
    variable band 20e3 ;# noise band of benches/cdba_ex.sp
    variable tolerance 0.3
    variable controls {}
}

# Integrated noise of each device from a noise summary, grouped by device name. A MOS finger reports
# onoise_total.m.PATH.xNAME_i.MODEL, a resistor segment its body as onoise_total_r.PATH.rnxNAME_i and
# its heads as onoise_total_r.PATH.xNAME_i.rend1 and rend2. Parts of a sum (.id, _thermal) are skipped.
proc hand::contributions {path prefix} {
    set at [string map {. \\.} $prefix]
    set patterns [list "^onoise_total\\.m\\.$at\\.x(\[a-z0-9\]+)_\\d+\\.msky130_fd_pr__\[np\]fet_01v8_lvt\$" \
        "^onoise_total_r\\.$at\\.rnx(\[a-z0-9\]+)_\\d+\$" "^onoise_total_r\\.$at\\.x(\[a-z0-9\]+)_\\d+\\.rend\[12\]\$"]
    set groups {}
    set count 0
    foreach {name value} [loop::summary $path] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $name -> device]} {
                set device [string toupper $device]
                dict set groups $device [expr {([dict exists $groups $device] ? [dict get $groups $device] : 0) + $value ** 2}]
                incr count
                break
            }
        }
    }
    if {!$count} { error "noise summary $path holds no device of $prefix" }
    return $groups
}

proc hand::sensor_power {groups} {
    variable sensor
    set sum 0.0
    foreach device $sensor {
        if {![dict exists $groups $device]} { error "noise summary has no device $device of the sensing path" }
        set sum [expr {$sum + [dict get $groups $device]}]
    }
    return $sum
}

proc hand::compare {name simulated expected} {
    variable tolerance
    if {$expected <= 0 || $simulated <= 0} { error "$name: values must be positive ($simulated, $expected)" }
    set ratio [expr {double($simulated) / $expected}]
    set ok [expr {abs($ratio - 1) <= $tolerance}]
    puts [format "%-4s %-32s simulated %-10.4g hand %-10.4g ratio %.3f" [expr {$ok ? "OK" : "FAIL"}] $name $simulated $expected $ratio]
    return $ok
}

proc hand::loop_point {} {
    variable loop_table
    set rows [table::read $loop_table {temp f0_hz q dv_f0_v dv_q_v}]
    if {[catch {row_at $rows tt 27 attempt design} row]} { error "[file tail $loop_table] has no design row at tt, 27 C" }
    return $row
}

proc hand::main {} {
    variable folder
    variable band
    set place [file join $folder summer]
    file mkdir $place
    set point [loop_point]
    set controls [list dv_f0 [dict get $point dv_f0_v] dv_q [dict get $point dv_q_v] dv_g4 [dict get $point dv_f0_v]]
    set netlists [lindex [bench::prepare $place sum tt 27 $controls] 0]
    set ok 1

    # SENSOR NOISE AT BP
    # e_x of the sensing path reaches Z1 as r SUM(G) e_x and BP as an input current through G1 would,
    # whose bandpass peaks at G1/G5, so BP = e_x r SUM(G) / G5 sqrt(pi/2 f0/Q).
    set output [bench::simulate $place cdba_ex tt 27 $netlists $controls]
    set ex [expr {sqrt([sensor_power [contributions [file join $place cdba_ex_noise.txt] xd]] / $band)}]
    set conductances [spice::figures [spice::run [spice::deck $place cdba_rsg [spice::corner tt] 27 \
        [file join $spice::root benches cdba_rsg.sp] [lrange $netlists 0 1] $controls]] {rsg_us g5_us}]
    set f0 [dict get $point f0_hz]
    set q [dict get $point q]
    set expected [expr {$ex * abs([dict get $conductances rsg_us]) / abs([dict get $conductances g5_us]) * sqrt(acos(-1) / 2 * $f0 / $q)}]

    set loop [file join $folder loop]
    file mkdir $loop
    loop::use_cdba $loop [cdba_loop::nodesets {tt 27} $loop]
    set params [dict merge [loop::defaults [file join $spice::root benches cdba_loop.sp]] [loop::chosen] $controls]
    dict set params summary 1
    loop::working [loop::simulate $loop cdba_loop [spice::corner tt] 27 $params]
    set summary [file join $loop cdba_loop_noise.txt]
    set simulated [expr {sqrt([sensor_power [contributions $summary xc1]])}]
    set shares {}
    foreach instance {xc1 xc2 xc3} {
        set groups [contributions $summary $instance]
        set power 0.0
        foreach value [dict values $groups] { set power [expr {$power + $value}] }
        lappend shares [format "%s %.1f" $instance [expr {sqrt($power) * 1e6}]]
        set largest {}
        foreach {device value} [lrange [lsort -stride 2 -index 1 -real -decreasing $groups] 0 11] {
            lappend largest [format "%s %.1f" $device [expr {sqrt($value) * 1e6}]]
        }
        puts "largest noise at BP in $instance, uVrms: [join $largest {, }]"
    }
    puts "noise at BP of each CDBA in the loop at tt, 27 C, uVrms: [join $shares {, }]"
    puts [format "e_x of the sensing path %.3g nV/rtHz, r SUM(G) %.1f uS, G5 %.1f uS" [expr {$ex * 1e9}] \
        [dict get $conductances rsg_us] [dict get $conductances g5_us]]
    set ok [expr {[compare "summer sensor noise at BP, uVrms" [expr {$simulated * 1e6}] [expr {$expected * 1e6}]] && $ok}]

    # RX AGAINST THE X LOOP GAIN
    set open [file join $folder open]
    file mkdir $open
    set hand::controls $controls
    set broken [broken_netlists $open sum]
    set output [bench::simulate $open cdba_ex tt 27 $broken [concat $controls {broken 1}]]
    set figures [spice::figures $output {t_mag t_phase_1meg rx_open_ohm}]
    set phase [expr {[dict get $figures t_phase_1meg] * acos(-1) / 180}]
    set t [dict get $figures t_mag]
    set return_difference [expr {hypot(1 + $t * cos($phase), $t * sin($phase))}]
    set expected [expr {[dict get $figures rx_open_ohm] / $return_difference}]
    set closed [spice::figures [bench::simulate $place cdba_ac tt 27 $netlists $controls] {rx_p_1meg_ohm}]
    puts [format "X loop gain %.3g at %.1f degrees and open Rx %.4g ohm at 1 MHz" $t [dict get $figures t_phase_1meg] [dict get $figures rx_open_ohm]]
    set ok [expr {[compare "Rx at Xp at 1 MHz, ohm" [dict get $closed rx_p_1meg_ohm] $expected] && $ok}]

    # DAMPING AGAINST THE PHASE MARGIN
    # The same broken loop's phase margin gives the damping of a two-pole loop, capped at 1 as the step's
    # figure is where it does not overshoot
    set margin [spice::figures $output {f_unity t_phase_unity}]
    set pm [expr {180 + [dict get $margin t_phase_unity]}]
    set zeta [zeta $pm]
    set step [dict get [row_at [table::read $hand::cell_table {temp damping}] tt 27 variant sum] damping]
    puts [format "X loop crosses 1 at %.3g MHz with %.1f degrees of phase margin, damping %.3g" \
        [expr {[dict get $margin f_unity] / 1e6}] $pm $zeta]
    set ok [expr {[compare "summer X loop damping" $step [expr {min(1.0, $zeta)}]] && $ok}]

    # OFFSET AGAINST THE MISMATCH RUNS
    foreach variant $cdba::variants { set ok [expr {[offset_trace $variant] && $ok}] }

    # CELL FIGURES AGAINST THE LOOP
    foreach point {{tt 27} {ff_high_supply_low_rc 85}} { set ok [expr {[against_loop {*}$point] && $ok}] }

    # LOOP NOISE AGAINST THE CELL BENCHES
    set ok [expr {[loop_noise tt 27] && $ok}]
    if {!$ok} { error "a CDBA figure is not within [expr {$hand::tolerance * 100}]% of its hand value" }
}

# Damping of a loop of two poles whose phase margin is pm degrees: pm = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))
proc hand::zeta {pm} {
    if {![spice::number $pm] || $pm <= 0 || $pm >= 90} { error "phase margin $pm is not between 0 and 90 degrees" }
    set low 1e-3
    set high 100.0
    for {set i 0} {$i < 100} {incr i} {
        set z [expr {($low + $high) / 2}]
        set margin [expr {atan(2 * $z / sqrt(sqrt(1 + 4 * $z ** 4) - 2 * $z ** 2)) * 180 / acos(-1)}]
        if {$margin < $pm} { set low $z } else { set high $z }
    }
    return $z
}

# CELL FIGURES AGAINST THE LOOP
# The loop's fitted f0 and Q against a hand model of the same point: the quads' G of the sympy model
# (G = w0 C and G5 = G/Q from its f0 and Q, since the loop ties G4 to the f0 quads), the integrators
# with the cell's current gain g and buffer gain b and C + Cz, and the summer's Z node at
# G + s Cz1 with the plate of cells/cdba_compensation.spice and the summer's Cz. The model holds no Y.
# With k = g b and C' = C + Cz,
# D = Cz1 C'^2 s^3 + G C'^2 s^2 + k G G5 C' s + k^2 G^3 and BP = G5 k G C' s/D, whose magnitude is
# fitted as the loop's is. The three CDBAs' supply current of the cell benches, summer and twice the
# integrator, is compared with the loop's at rest.
namespace eval hand {
    variable cell_table [file join $spice::root sizing tables cdba.csv]
}

# The plate at Z1 of the loop bench's compensation, which must hold no Y
proc hand::plate {} {
    set values [cdba::compensation_values]
    if {[dict get $values y] > 0} { error "the hand model has no Y, and the compensation holds one" }
    return [expr {[dict get $values plate] * 1e-12}]
}

proc hand::row_at {rows corner temp {key ""} {value ""}} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row temp] == $temp && ($key eq "" || [dict get $row $key] eq $value)} { return $row }
    }
    error "no row for $corner at $temp C[expr {$key eq "" ? "" : " with $key $value"}]"
}

# Reading of the hand model's BP on the loop bench's sweep, 200 points a decade from 10 kHz to 10 MHz
proc hand::model_reading {f0 q c k cprime cz1} {
    foreach value [list $f0 $q $c $k $cprime] {
        if {![spice::number $value] || $value <= 0} { error "hand model value $value is not a positive number" }
    }
    set g [expr {2 * acos(-1) * $f0 * $c}]
    set g5 [expr {$g / $q}]
    set frequency {}
    set real {}
    set imag {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {1e4 * pow(10, $i / 200.0)}]
        set w [expr {2 * acos(-1) * $f}]
        set dre [expr {-$g * $cprime * $cprime * $w * $w + $k * $k * $g * $g * $g}]
        set dim [expr {-$cz1 * $cprime * $cprime * $w * $w * $w + $k * $g * $g5 * $cprime * $w}]
        set numerator [expr {$g5 * $k * $g * $cprime * $w}]
        set d2 [expr {$dre * $dre + $dim * $dim}]
        lappend frequency $f
        lappend real [expr {$numerator * $dim / $d2}]
        lappend imag [expr {$numerator * $dre / $d2}]
    }
    return [ac::reading $frequency $real $imag]
}

proc hand::against_loop {corner temp} {
    variable cell_table
    variable loop_table
    set cells [table::read $cell_table {temp gain_p gain_n buffer_gain cz_ff idd_ua}]
    set integrator [row_at $cells $corner $temp variant int]
    set summer [row_at $cells $corner $temp variant sum]
    set real [row_at [table::read $loop_table {temp c_pf f0_hz q f0_model_hz q_model excess_phase_deg idd_rest_ua}] $corner $temp attempt design]
    set gain [expr {(abs([dict get $integrator gain_p]) + abs([dict get $integrator gain_n])) / 2}]
    set c [expr {[dict get $real c_pf] * 1e-12}]
    set cprime [expr {$c + [dict get $integrator cz_ff] * 1e-15}]
    set cz1 [expr {[plate] + [dict get $summer cz_ff] * 1e-15}]
    set hand [model_reading [dict get $real f0_model_hz] [dict get $real q_model] $c \
        [expr {$gain * [dict get $integrator buffer_gain]}] $cprime $cz1]
    puts [format "hand model at %s %s C: f0 %.1f kHz, Q %.4f, %.1f degrees at f0, against %.1f kHz, %.4f, %.1f degrees in the loop" \
        $corner $temp [expr {[dict get $hand f0_hz] / 1e3}] [dict get $hand q] [dict get $hand excess_phase_deg] \
        [expr {[dict get $real f0_hz] / 1e3}] [dict get $real q] [dict get $real excess_phase_deg]]
    set ok [compare "fitted f0 at $corner $temp C, kHz" [expr {[dict get $real f0_hz] / 1e3}] [expr {[dict get $hand f0_hz] / 1e3}]]
    set ok [expr {[compare "fitted Q at $corner $temp C" [dict get $real q] [dict get $hand q]] && $ok}]
    set cells_idd [expr {[dict get $summer idd_ua] + 2 * [dict get $integrator idd_ua]}]
    return [expr {[compare "three CDBAs' current at $corner $temp C, uA" [dict get $real idd_rest_ua] $cells_idd] && $ok}]
}

# LOOP NOISE FROM THE CELL BENCHES
# The cell benches give each CDBA's noise current at Z (its sensing path, X devices, mirror and the quads
# that load its X, Z held) and its buffer's noise voltage at O (Z held), at 5 kHz and 500 kHz. Each is
# taken as white plus 1/f through those two points and reaches BP through the loop's hand transfer
# functions with ideal CDBAs: all G = w0 C' but G5 = G/Q, C' = C + the integrator's Cz, and the
# summer's Z node Y4 = G + s Cz1 with Cz1 the compensation's plate and the summer's Cz. With
# D = Y4 C'^2 s^2 + G G5 C' s + G^3, BP over the current at Z1, Z2, Z3 is G C' s/D, Y4 C' s/D and G^2/D,
# and over the voltage at O1, O2, O3 it is G C' Cz1 s^2/D, Y4 C'^2 s^2/D and G^2 C' s/D.
namespace eval hand {
    variable noise_band {10e3 10e6}
    variable noise_steps 3000 ;# log-spaced intervals of the integration
}

# White and 1/f parts of a density in power, from its values at 5 kHz and 500 kHz
proc hand::density_parts {at_5k at_500k} {
    foreach value [list $at_5k $at_500k] {
        if {![spice::number $value] || $value <= 0} { error "noise density $value is not a positive number" }
    }
    if {$at_5k < $at_500k} { error "noise density rises from $at_5k at 5 kHz to $at_500k at 500 kHz" }
    set high [expr {$at_500k * $at_500k}]
    set flicker [expr {($at_5k * $at_5k - $high) / (1 / 5e3 - 1 / 5e5)}]
    set white [expr {$high - $flicker / 5e5}]
    if {$white <= 0} { error "noise density of $at_5k and $at_500k has no white part" }
    return [list $white $flicker]
}

# Squared magnitudes of the six transfers at f
proc hand::transfers {f g g5 c cz1} {
    set w [expr {2 * acos(-1) * $f}]
    # s = j w; D = (G + j w Cz1) C'^2 (-w^2) + G G5 C' j w + G^3
    set dre [expr {-$g * $c * $c * $w * $w + $g * $g * $g}]
    set dim [expr {-$cz1 * $c * $c * $w * $w * $w + $g * $g5 * $c * $w}]
    set d2 [expr {$dre * $dre + $dim * $dim}]
    set y4 [expr {$g * $g + $w * $w * $cz1 * $cz1}]
    return [list [expr {pow($g * $c * $w, 2) / $d2}] [expr {$y4 * pow($c * $w, 2) / $d2}] [expr {pow($g, 4) / $d2}] \
        [expr {pow($g * $c * $cz1 * $w * $w, 2) / $d2}] [expr {$y4 * pow($c * $c * $w * $w, 2) / $d2}] [expr {pow($g * $g * $c * $w, 2) / $d2}]]
}

# Integrated noise at BP from the six densities, each {white flicker} in power
proc hand::noise_at_bp {parts f0 q c cz1} {
    variable noise_band
    variable noise_steps
    if {[llength $parts] != 6} { error "six densities are needed, not [llength $parts]" }
    foreach value [list $f0 $q $c] {
        if {![spice::number $value] || $value <= 0} { error "loop value $value is not a positive number" }
    }
    if {![spice::number $cz1] || $cz1 < 0} { error "summer's Z capacitance $cz1 is not a number of zero or more" }
    set g [expr {2 * acos(-1) * $f0 * $c}]
    set g5 [expr {$g / $q}]
    lassign $noise_band low high
    set ratio [expr {pow($high / $low, 1.0 / $noise_steps)}]
    set sum 0.0
    set previous ""
    for {set i 0} {$i <= $noise_steps} {incr i} {
        set f [expr {$low * pow($ratio, $i)}]
        set value 0.0
        foreach t [transfers $f $g $g5 $c $cz1] part $parts {
            lassign $part white flicker
            set value [expr {$value + ($white + $flicker / $f) * $t}]
        }
        if {$previous ne ""} {
            lassign $previous fa va
            set sum [expr {$sum + ($va + $value) / 2 * ($f - $fa)}]
        }
        set previous [list $f $value]
    }
    return [expr {sqrt($sum)}]
}

proc hand::loop_noise {corner temp} {
    variable cell_table
    variable loop_table
    set cells [table::read $cell_table {temp cz_ff z_5k_pa z_500k_pa o_5k_nv o_500k_nv}]
    set summer [row_at $cells $corner $temp variant sum]
    set integrator [row_at $cells $corner $temp variant int]
    set real [row_at [table::read $loop_table {temp c_pf f0_hz q noise_uvrms}] $corner $temp attempt design]
    set parts {}
    foreach cell [list $summer $integrator $integrator] {
        lappend parts [density_parts [expr {[dict get $cell z_5k_pa] * 1e-12}] [expr {[dict get $cell z_500k_pa] * 1e-12}]]
    }
    foreach cell [list $summer $integrator $integrator] {
        lappend parts [density_parts [expr {[dict get $cell o_5k_nv] * 1e-9}] [expr {[dict get $cell o_500k_nv] * 1e-9}]]
    }
    set c [expr {([dict get $real c_pf] * 1e3 + [dict get $integrator cz_ff]) * 1e-15}]
    set cz1 [expr {[plate] + [dict get $summer cz_ff] * 1e-15}]
    set expected [noise_at_bp $parts [dict get $real f0_hz] [dict get $real q] $c $cz1]
    return [compare "loop noise at BP at $corner $temp C, uVrms" [dict get $real noise_uvrms] [expr {$expected * 1e6}]]
}

# OFFSET FROM SENSITIVITIES
# The Xp - Xn offset sigma of make cdba (20 mismatch seeds) against the sum in power of each matched
# pair's share: the offset that 1 mV at one side's gates, or 1% on one side's resistor, gives at the
# operating point, times the sigma of that pair's difference from the kit's mismatch coefficients.
namespace eval hand {
    # {kind device} of one side of each matched pair whose mismatch reaches Xp - Xn
    variable pairs {mos M1 mos M3 mos M5 mos M7 mos M9 mos M7S res RLA res R5 res RXP res R9}
    variable sigma_row [file join $spice::root build cdba rows]
}

# The kit's mismatch coefficients: V um for a threshold, um for a res_xhigh_po body
proc hand::coefficients {{path ""}} {
    if {$path eq ""} { set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice] }
    return [dict create nfet [handp::coefficient $path n] pfet [handp::coefficient $path p] \
        res [handp::kit_value $path sw_mm_sky130_fd_pr__res_xhigh_po]]
}

# Sigma of the difference between the two sides of a pair, from one side's lines of the cell netlist: the
# threshold of parallel fingers, or the relative value of a chain of segments
proc hand::pair_sigma {text kind device coefficients} {
    set area 0.0
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^X${device}_\\d+ " $line]} { continue }
        if {![regexp {(sky130_fd_pr__(\w+?))(?:_01v8_lvt)? W=(\S+) L=(\S+)$} $line -> model short w l]} { error "unreadable line of $device: $line" }
        if {$kind eq "mos"} {
            set area [expr {$area + $w * $l}]
            set type [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
        } else {
            # a segment's body varies by the coefficient over sqrt(W L), and its value goes with L
            lappend values [expr {$l / $w}] [expr {[dict get $coefficients res] / sqrt($w * $l)}]
        }
    }
    if {$kind eq "mos"} {
        if {$area <= 0} { error "no finger of $device in the netlist" }
        return [expr {sqrt(2) * [dict get $coefficients $type] / sqrt($area)}]
    }
    if {![llength $values]} { error "no segment of $device in the netlist" }
    set total 0.0
    set power 0.0
    foreach {squares sigma} $values {
        set total [expr {$total + $squares}]
        set power [expr {$power + ($squares * $sigma) ** 2}]
    }
    return [expr {sqrt(2 * $power) / $total}]
}

# One side of a pair moved: 1 mV in series with the gates of its fingers, or its body 1% longer
proc hand::perturb {text kind device} {
    set lines {}
    set gate ""
    set count 0
    foreach line [split $text \n] {
        if {$kind eq "mos" && [regexp "^(X${device}_\\d+) (\\S+) (\\S+) (.*)\$" $line -> name drain node rest]} {
            if {$gate ne "" && $node ne $gate} { error "fingers of $device have different gates" }
            set gate $node
            set line "$name $drain ${node}_shift $rest"
            incr count
        } elseif {$kind eq "res" && [regexp "^X${device}_\\d+ .* L=(\\S+)\$" $line -> l]} {
            set line [regsub {L=\S+$} $line [format "L=%.6g" [expr {0.0592 + 1.01 * ($l - 0.0592)}]]]
            incr count
        }
        if {$line eq ".ends" && $kind eq "mos" && $count} { lappend lines "VSHIFT_$device ${gate}_shift $gate DC 1m" }
        lappend lines $line
    }
    if {!$count} { error "no $kind $device in the netlist" }
    return [join $lines \n]
}

proc hand::offset_trace {variant} {
    variable folder
    variable pairs
    variable sigma_row
    set row [file join $sigma_row offset_$variant.row]
    if {![file readable $row]} { error "offset row $row not readable; make cdba writes it" }
    set channel [open $row]
    set measured [dict get [read $channel] offset_sigma_mv]
    close $channel
    if {![spice::number $measured]} { error "offset row $row holds no number" }

    set coefficients [coefficients]
    set controls [bench::controls tt 27]
    set base [lindex [bench::prepare [file join $folder offset base] $variant tt 27 $controls] 1]
    set cell [open [file join $spice::root cells cdba_$variant.spice]]
    set text [read $cell]
    close $cell
    set power 0.0
    set shares {}
    foreach {kind device} $pairs {
        set place [file join $folder offset $device]
        file mkdir $place
        set netlists [bench::netlists $place $variant]
        set view [lindex $netlists 2]
        set channel [open $view]
        set moved [perturb [read $channel] $kind $device]
        close $channel
        set channel [open $view w]
        puts -nonewline $channel $moved
        close $channel
        set output [bench::simulate $place cdba_op tt 27 $netlists $controls "" $bench::tolerated]
        set slope [expr {[dict get [spice::figures $output offset_mv] offset_mv] - $base}]
        # per mV or per 1%, times the pair's sigma in mV or in %
        set sigma [pair_sigma $text $kind $device $coefficients]
        set share [expr {abs($slope) * $sigma * ($kind eq "mos" ? 1e3 : 100)}]
        set power [expr {$power + $share ** 2}]
        lappend shares [format "%s %.2f" $device $share]
    }
    puts "offset sigma of the $variant at tt, 27 C by pair, mV: [join $shares {, }]"
    return [compare "$variant offset sigma, mV" $measured [expr {sqrt($power)}]]
}

# The X devices' gates cut from the sensor's outputs and brought out, with a 1 GH choke that closes the
# loop at DC only. The sensor's outputs keep the load of the gates that they drive: beside each cut device
# a replica with the same gate node, whose drain and source sit at the DC levels of the device's own
# drain and source through a 1 Gohm and 1 F low pass and a buffer, so that it carries no signal current
# into the cell. Without the replicas the gates' capacitance left the outputs and the loop gain at 1 MHz
# read high, and Rx from it 1.30 times low.
proc hand::broken_netlists {place variant} {
    set netlists [lindex [bench::prepare $place $variant tt 27 $hand::controls] 0]
    set view [lindex $netlists 2]
    set channel [open $view]
    set text [read $channel]
    close $channel
    set lines {}
    set replicas {}
    set frozen {}
    set cut 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt cdba_(\S+) (.*)$} $line -> name ports]} {
            set line ".subckt cdba_${name}_open $ports TP TN"
        } elseif {[regexp {^(XM(?:7|8)S?_\d+) (\S+) (gp|gn) (XP|XN) (.*)$} $line -> name drain gate source rest]} {
            set line [string map {" gp XP " " TP XP " " gn XN " " TN XN "} $line]
            lappend replicas "${name}R fz_$drain $gate fz_$source $rest"
            foreach node [list $drain $source] { dict set frozen $node 1 }
            incr cut
        } elseif {$line eq ".ends"} {
            lappend lines "LTP gp TP 1e9" "LTN gn TN 1e9" {*}$replicas
            foreach node [dict keys $frozen] {
                lappend lines "RLP_$node $node lp_$node 1e9" "CLP_$node lp_$node VSS 1" "EFZ_$node fz_$node VSS lp_$node VSS 1"
            }
        }
        lappend lines $line
    }
    if {!$cut} { error "no X device found in $view" }
    set channel [open $view w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set fixture [lindex $netlists 3]
    set channel [open $fixture]
    set text [read $channel]
    close $channel
    set text [string map [list "ib vdd 0 cdba_$variant" "ib vdd 0 tp tn cdba_${variant}_open"] $text]
    append text "ctp tp vtp 1\nctn tn vtn 1\nvtest vtp 0 dc 0 ac 0\netn vtn 0 vtp 0 -1\n"
    set channel [open $fixture w]
    puts -nonewline $channel $text
    close $channel
    return $netlists
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch hand::main message]} {
        puts "FAIL hand cdba: $message"
        exit 1
    }
}
