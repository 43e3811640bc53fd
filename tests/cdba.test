package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks cdba.tcl]
set scratch [file join $root build test cdba]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Z current of a differential sweep: slope 2, bending by the given fraction past each knee
proc sweep {knee_high knee_low bend {step 0.25e-6} {span 8e-6}} {
    set currents {}
    set values {}
    set count [expr {int(round(2 * $span / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set current [expr {-$span + $i * $step}]
        set value [expr {2 * $current}]
        if {$current > $knee_high + 1e-12 || $current < -$knee_low - 1e-12} { set value [expr {$value * (1 - $bend)}] }
        lappend currents $current
        lappend values [expr {$value + 1e-9}]
    }
    return [list $currents $values]
}

# Step response of a second-order loop of damping zeta
proc second_order {zeta {start 10e-9}} {
    set times {}
    set values {}
    set wn [expr {2 * acos(-1) * 100e6}]
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        lappend times $t
        if {$t < $start} { lappend values 0.0; continue }
        set tau [expr {$t - $start}]
        if {$zeta < 1} {
            set wd [expr {$wn * sqrt(1 - $zeta ** 2)}]
            set y [expr {1 - exp(-$zeta * $wn * $tau) * (cos($wd * $tau) + $zeta / sqrt(1 - $zeta ** 2) * sin($wd * $tau))}]
        } else {
            set y [expr {1 - exp(-$wn * $tau) * (1 + $wn * $tau)}]
        }
        lappend values [expr {0.5e-6 * $y}]
    }
    return [list $times $values]
}

proc row {variant corner temp args} {
    return [dict merge [dict create variant $variant corner $corner temp $temp] $args]
}

# X RANGE
test cdba-range-just-inside {a bend of 0.99% stays within the 1% linearity, so the range lies past the sweep} -body {
    lassign [sweep 3e-6 3e-6 0.0099] currents values
    bench::x_range $currents $values
} -returnCodes error -match glob -result {*whole sweep*}
test cdba-range-just-past {a bend of 1.01% ends the range at the last point before it} -body {
    lassign [sweep 3e-6 5e-6 0.0101] currents values
    format %.3g [bench::x_range $currents $values]
} -result 3e-06
test cdba-range-both-orders {the smaller reach wins whichever side it lies on} -body {
    lassign [sweep 3e-6 5e-6 0.05] currents values
    set high [bench::x_range $currents $values]
    lassign [sweep 5e-6 3e-6 0.05] currents values
    set low [bench::x_range $currents $values]
    list [format %.3g $high] [format %.3g $low]
} -result {3e-06 3e-06}
test cdba-range-linear-sweep {a sweep that never bends is an error, not a range} -body {
    lassign [sweep 1 1 0.05] currents values
    bench::x_range $currents $values
} -returnCodes error -match glob -result {*whole sweep*}
test cdba-range-no-zero {a sweep without a point at zero is an error} -body {
    bench::x_range {-2e-6 -1e-6 0.5e-6 1e-6 2e-6} {-4e-6 -2e-6 1e-6 2e-6 4e-6}
} -returnCodes error -match glob -result {*no point at zero*}
test cdba-range-short {mismatched lists are an error} -body {
    bench::x_range {-2e-6 -1e-6 0 1e-6 2e-6} {-4e-6 -2e-6 0 2e-6}
} -returnCodes error -match glob -result {*points*}

# DAMPING
test cdba-damping-underdamped {the first overshoot gives the damping of a second-order step} -body {
    lassign [second_order 0.5] times values
    format %.2f [bench::damping $times $values 10e-9]
} -result 0.50
test cdba-damping-limit {a step of damping 0.59 reads below the 0.6 limit and one of 0.61 above} -body {
    lassign [second_order 0.59] times values
    set low [bench::damping $times $values 10e-9]
    lassign [second_order 0.61] times values
    set high [bench::damping $times $values 10e-9]
    list [expr {$low < 0.6}] [expr {$high >= 0.6}]
} -result {1 1}
test cdba-damping-none {a step without overshoot reads 1} -body {
    lassign [second_order 1.0] times values
    bench::damping $times $values 10e-9
} -result 1.0
test cdba-damping-flat {a record without a step is an error} -body {
    bench::damping {0 1e-9 2e-9 3e-9} {0 0 0 0} 0.5e-9
} -returnCodes error -match glob -result {*no final value*}
test cdba-damping-late {a record that ends before the step is an error} -body {
    bench::damping {0 1e-9 2e-9 3e-9} {0 0 0 0} 5e-9
} -returnCodes error -match glob -result {*does not span*}

# LIMITS
# For every limit, rows just inside and just past its bound at the points that it covers
proc limit_rows {limit offset} {
    lassign $limit name figure variants points bound value
    set rows {}
    set corner [expr {$points eq "all" ? "sf" : [lindex $points 0]}]
    set temp [expr {$points eq "all" ? 85 : [lindex $points 1]}]
    set measured [expr {$bound eq "max" ? $value * (1 + $offset) : $value * (1 - $offset)}]
    foreach variant $variants {
        lappend rows [row $variant $corner $temp $figure $measured]
    }
    return $rows
}
test cdba-limits-each {every limit is met 0.1% inside its bound and missed 0.1% past it} -body {
    set wrong {}
    foreach limit $bench::limits {
        set saved $bench::limits
        set bench::limits [list $limit]
        set inside [dict get [lindex [bench::worst [limit_rows $limit -0.001]] 0] met]
        set past [dict get [lindex [bench::worst [limit_rows $limit 0.001]] 0] met]
        set bench::limits $saved
        if {$inside != 1 || $past != 0} { lappend wrong [lindex $limit 0] }
    }
    set wrong
} -result {}
test cdba-limits-both-orders {the worst of unequal rows is found in either order, with its place} -body {
    set bench::saved $bench::limits
    set bench::limits {{rout rout_ohm {sum int} all max 20 "Rout"}}
    set a [row sum tt 27 rout_ohm 19]
    set b [row int ff_high_supply_low_rc 85 rout_ohm 21]
    set first [lindex [bench::worst [list $a $b]] 0]
    set second [lindex [bench::worst [list $b $a]] 0]
    set bench::limits $bench::saved
    list [dict get $first worst] [dict get $first at] [dict get $second worst] [dict get $second at] [dict get $first met]
} -result {21 {cdba_int ff_high_supply_low_rc 85 C} 21 {cdba_int ff_high_supply_low_rc 85 C} 0}
test cdba-limits-min-both-orders {a lower bound picks the least value in either order} -body {
    set bench::saved $bench::limits
    set bench::limits {{cmrr cmrr_db {sum int} all min 58 "CMRR"}}
    set a [row sum tt 27 cmrr_db 57.9]
    set b [row int tt 27 cmrr_db 70]
    set first [lindex [bench::worst [list $a $b]] 0]
    set second [lindex [bench::worst [list $b $a]] 0]
    set bench::limits $bench::saved
    list [dict get $first worst] [dict get $second worst] [dict get $first met]
} -result {57.9 57.9 0}
test cdba-limits-garbled {a figure that is not a number is an error} -body {
    set bench::saved $bench::limits
    set bench::limits {{rout rout_ohm {sum} all max 20 "Rout"}}
    set status [catch {bench::worst [list [row sum tt 27 rout_ohm 2O]]} message]
    set bench::limits $bench::saved
    list $status [string match {*not a number*} $message]
} -result {1 1}

# DERIVED FIGURES
test cdba-derive-total {the three-CDBA current adds the summer and two integrators} -body {
    set common {gain_p 1 gain_n -1 buffer_gain 1 x_range_ua 3}
    set rows [list [row sum tt 27 idd_ua 100 {*}$common] [row int tt 27 idd_ua 50 {*}$common]]
    set derived [bench::derive $rows {sum 0.1 int 0.2}]
    list [dict get [lindex $derived 0] idd_total_ua] [dict get [lindex $derived 1] offset_sigma_mv]
} -result {200 0.2}
test cdba-derive-gain-sign {Z/Xn enters the gain error with its sign} -body {
    set rows [list [row int sf 85 idd_ua 50 gain_p 0.998 gain_n -0.994 buffer_gain 1.003 x_range_ua 3]]
    set derived [lindex [bench::derive $rows {}] 0]
    list [format %.2f [dict get $derived gain_error_pct]] [format %.2f [dict get $derived buffer_error_pct]]
} -result {0.60 0.30}
test cdba-derive-no-integrator {a summer row without its integrator row is an error} -body {
    bench::derive [list [row sum sf 85 idd_ua 100 gain_p 1 gain_n -1 buffer_gain 1 x_range_ua 3]] {}
} -returnCodes error -match glob -result {*no integrator row*}

# PENDING LIST
test cdba-pending-missing-row {a missed limit without its pending row is a problem} -body {
    set path [write_file [file join $scratch pending_a] "plan:cdba:rx  reason\n"]
    bench::against_pending [list [dict create limit rx met 0] [dict create limit rout met 0]] $path
} -result {{rout is not met and has no pending row plan:cdba:rout}}
test cdba-pending-stale-row {a met limit with a pending row is a problem} -body {
    set path [write_file [file join $scratch pending_b] "plan:cdba:rx  reason\nplan:cdba:rout  reason\n"]
    bench::against_pending [list [dict create limit rx met 0] [dict create limit rout met 1]] $path
} -result {{rout is met but still has a pending row}}
test cdba-pending-unknown-row {a pending row that names no limit or open item is a problem} -body {
    set path [write_file [file join $scratch pending_c] "plan:cdba:noise_floor  reason\nplan:cdba:csa_step  reason\n"]
    bench::against_pending {} $path
} -result {{pending row plan:cdba:noise_floor names no CDBA limit}}
test cdba-pending-unreadable {a missing pending list is an error} -body {
    bench::against_pending {} [file join $scratch no_such_pending]
} -returnCodes error -match glob -result {*not readable*}

# ROWS
test cdba-collect-garbled {a row file that is not a dict is an error} -body {
    set folder [file join $scratch rows_a]
    file mkdir $folder
    write_file [file join $folder sum.tt.27.row] "variant sum corner"
    bench::collect $folder
} -returnCodes error -match glob -result {*not a row*}
test cdba-collect-count {a folder short of points is an error} -body {
    set folder [file join $scratch rows_b]
    file mkdir $folder
    write_file [file join $folder sum.tt.27.row] "variant sum corner tt temp 27"
    bench::collect $folder
} -returnCodes error -match glob -result {*1 point rows*expected 30*}
test cdba-main-usage {a point name without its output is an error} -body {
    bench::main {-point sum.tt.27}
} -returnCodes error -match glob -result {usage*}
test cdba-main-variant {an unknown variant is an error} -body {
    bench::main [list -point nokit.tt.27 [file join $scratch x.row]]
} -returnCodes error -match glob -result {no CDBA variant nokit}

# SCHEMATICS
test cdba-netlist-missing {a variant without a size is an error} -body {
    cdba::netlist sum {sensor_tail 70}
} -returnCodes error -match glob -result {*has no pair_fingers*}
test cdba-netlist-odd-tail {a tail that is not whole fingers of 2 uA is an error} -body {
    cdba::netlist sum {sensor_tail 71 pair_fingers 50 fold 6 sensor_load 0.3 x_resistor 83 cm_reference 0.375 snubber 0 buffer_bias 10 buffer_cap 1 follower_fingers 10 follower_length 1 pullup_sinks 3 pullup_fingers 8 pullup_replica 2 pullup_resistor 1.25 pullup_bias 3000}
} -returnCodes error -match glob -result {*even*}
test cdba-netlist-follower {the follower's fingers and length set its devices} -body {
    set values [dict merge [cdba::values sum] {follower_fingers 3 follower_length 2}]
    regexp -all -line {^XMF_\d+ d Z O O sky130_fd_pr__nfet_01v8_lvt W=4 L=2$} [cdba::netlist sum $values]
} -result 3
test cdba-netlist-follower-count {a follower of no fingers is an error} -body {
    cdba::netlist sum [dict merge [cdba::values sum] {follower_fingers 0}]
} -returnCodes error -match glob -result {*follower_fingers 0 is not a whole number*}

test cdba-netlist-pullup {the pull-up's fingers are repeated and its replica's degeneration scales with their ratio} -body {
    set values [dict merge [cdba::values sum] {pullup_fingers 6 pullup_replica 3 pullup_resistor 2}]
    set text [cdba::netlist sum $values]
    list [regexp -all -line {^XMU_\d+ O u pu VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5$} $text] \
        [regexp -all -line {^XMUD_\d+ vur vur pud VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5$} $text] \
        [string equal [lindex [regexp -inline -line {^XRPUD_0 VDD pud VSS \S+ W=\S+ L=(\S+)$} $text] 1] [cdba::resistance_length 4.0]] \
        [string equal [lindex [regexp -inline -line {^XRPU_0 VDD pu VSS \S+ W=\S+ L=(\S+)$} $text] 1] [cdba::resistance_length 2]]
} -result {6 3 1 1}
test cdba-netlist-pullup-bias {the gate bias is a chain of resistor segments from the replica, and u meets only the pull-up's gates, CB and that chain} -body {
    set text [cdba::netlist int [dict merge [cdba::values int] {pullup_bias 120}]]
    set others [lsearch -all -inline -regexp [split $text \n] {^X(?!MU_|CB |RBU_0 )\S+ (?:\S+ )*u(?: |$)}]
    list [regexp -all -line {^XRBU_\d+ } $text] [regexp -line {^XRBU_0 u } $text] [regexp -line {^XRBU_1 \S+ vur } $text] $others
} -result {2 1 1 {}}
test cdba-netlist-pullup-garbled {a pull-up bias of zero, a garbled degeneration or a replica of no fingers is an error} -body {
    set base [cdba::values sum]
    list [catch {cdba::netlist sum [dict merge $base {pullup_bias 0}]} a] $a \
        [catch {cdba::netlist sum [dict merge $base {pullup_resistor x}]} b] $b \
        [catch {cdba::netlist sum [dict merge $base {pullup_replica 0}]} c] $c
} -match glob -result {1 {*pullup_bias 0 is not a value above zero} 1 {*pullup_resistor x is not a value above zero} 1 {*pullup_replica 0 is not a whole number}}

# SUMMER COMPENSATION
test cdba-compensation-plate {a plate alone is one MiM from Z to ground} -body {
    string trim [cdba::compensation {plate 1 y 0 y_resistor 100}]
} -result ".subckt cdba_compensation Z XP O VSS\nXCZ Z VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21\n.ends"
test cdba-compensation-y {Y is a MiM from Xp with its damping resistor to O} -body {
    set text [cdba::compensation {plate 0 y 0.5 y_resistor 100}]
    list [regexp -line {^XCY XP ny sky130_fd_pr__cap_mim_m3_1 } $text] [regexp -all -line {^XRY_\d+ \S+ \S+ VSS sky130_fd_pr__res_xhigh_po } $text] \
        [regexp -line {^XRY_1 \S+ O VSS } $text] [regexp {XCZ} $text]
} -result {1 2 1 0}
test cdba-compensation-empty {neither plate nor Y leaves an empty subcircuit} -body {
    string trim [cdba::compensation {plate 0 y 0 y_resistor 100}]
} -result ".subckt cdba_compensation Z XP O VSS\n.ends"
test cdba-compensation-y-without-resistor {Y without a damping resistor is an error} -body {
    cdba::compensation {plate 0 y 0.5 y_resistor 0}
} -returnCodes error -result {Y needs a damping resistor}
test cdba-compensation-negative {a value below zero is an error} -body {
    cdba::compensation {plate -1 y 0 y_resistor 100}
} -returnCodes error -match glob -result {compensation plate -1 is not*}
test cdba-compensation-garbled {a value that is not a number is an error} -body {
    cdba::compensation {plate 1 y 1p y_resistor 100}
} -returnCodes error -match glob -result {compensation y 1p is not*}
test cdba-compensation-missing {a missing value is an error} -body {
    cdba::compensation {plate 1 y 0}
} -returnCodes error -result {compensation has no y_resistor}
test cdba-compensation-committed {the committed compensation is the parameter file's} -body {
    set channel [open [file join $root cells cdba_compensation.spice]]
    set text [read $channel]
    close $channel
    expr {$text eq [cdba::text compensation]}
} -result 1
test cdba-tolerated-source-stepping {the res_xhigh_po body's -inf in source stepping is accepted} -body {
    spice::check "Error: 0, -inf out of range for -\n" deck $bench::tolerated
} -result "Error: 0, -inf out of range for -\n"
test cdba-tolerated-inf {inf less -inf in the res_xhigh_po body is accepted} -body {
    spice::check "Error: inf, -inf out of range for -\n" deck $bench::tolerated
} -result "Error: inf, -inf out of range for -\n"
test cdba-tolerated-other-range {another value out of range for a subtraction still fails} -body {
    list [catch {spice::check "Error: 0, 5 out of range for -\n" deck $bench::tolerated}] \
        [catch {spice::check "Error: -inf, -inf out of range for -\n" deck $bench::tolerated}] \
        [catch {spice::check "Error: inf, 5 out of range for -\n" deck $bench::tolerated}]
} -result {1 1 1}
test cdba-netlist-short-length {a finger below L = 0.35 um is an error} -body {
    set cdba::lines {}
    cdba::mos M0 d g s b n 1 0.3 1
} -returnCodes error -match glob -result {*below 0.35*}
test cdba-netlist-kit-only {the committed schematics hold kit devices only, without m=, of L 0.35 um or more} -body {
    set problems {}
    foreach variant $cdba::variants {
        set channel [open [file join $root cells cdba_$variant.spice]]
        foreach line [split [read $channel] \n] {
            if {$line eq "" || [string match {\**} $line] || [string match {.subckt*} $line] || $line eq ".ends"} { continue }
            if {![regexp {^X\S+ .* (sky130_fd_pr__(?:nfet_01v8_lvt|pfet_01v8_lvt|res_xhigh_po|cap_mim_m3_1)) (.*)$} $line -> model values]} {
                lappend problems $line
                continue
            }
            if {[regexp -nocase {\mm=} $values]} { lappend problems $line }
            if {[regexp {L=(\S+)} $values -> length] && [string match *fet* $model] && $length < 0.35} { lappend problems $line }
        }
        close $channel
    }
    set problems
} -result {}
test cdba-schematic-fresh {the committed schematics equal the generator's output} -body {
    set stale {}
    foreach variant $cdba::variants {
        set channel [open [file join $root cells cdba_$variant.spice]]
        set committed [read $channel]
        close $channel
        if {$committed ne [cdba::text $variant]} { lappend stale $variant }
    }
    set stale
} -result {}

# NOISE VIEW
test cdba-noise-view-pairs {every resistor segment gets a noise resistor and its cancelling VCCS} -body {
    set source [write_file [file join $scratch view_in.spice] ".subckt t A B VSS\nXR_0 A n0 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=10.000\nXR_1 n0 B VSS sky130_fd_pr__res_xhigh_po W=0.69 L=10.000\n.ends\n"]
    set count [cdba::noise_view $source [file join $scratch view_out.spice]]
    set channel [open [file join $scratch view_out.spice]]
    set text [read $channel]
    close $channel
    list $count [regexp -all -line {^RNXR_\d} $text] [regexp -all -line {^GNXR_\d \S+ \S+ \S+ \S+ \{-1/} $text]
} -result {2 2 2}
test cdba-noise-view-unparsed {a resistor line that the view cannot read is an error} -body {
    set source [write_file [file join $scratch view_bad.spice] ".subckt t A B VSS\nXR_0 A B VSS sky130_fd_pr__res_xhigh_po l=10 w=0.69 mult=2\n.ends\n"]
    cdba::noise_view $source [file join $scratch view_bad_out.spice]
} -returnCodes error -match glob -result {unparsed resistor line*}
test cdba-noise-view-none {a netlist without resistors is an error} -body {
    set source [write_file [file join $scratch view_none.spice] ".subckt t A B VSS\n.ends\n"]
    cdba::noise_view $source [file join $scratch view_none_out.spice]
} -returnCodes error -match glob -result {*no res_xhigh_po segment*}

# MESSAGES AND OPERATING POINT
test cdba-tolerated-resistor-node {a singular matrix at a resistor segment's node is accepted} -body {
    spice::check "Warning: singular matrix:  check nodes xd.rkr_n3 and xd.rkr_n2\nidd_ua = 50\n" deck $bench::tolerated
} -result "Warning: singular matrix:  check nodes xd.rkr_n3 and xd.rkr_n2\nidd_ua = 50\n"
test cdba-tolerated-other-node {a singular matrix at any other node still fails} -body {
    spice::check "Warning: singular matrix:  check node xd.gp\n" deck $bench::tolerated
} -returnCodes error -match glob -result {*singular matrix*}
test cdba-tolerated-partial {a line that only begins like an accepted one still fails} -body {
    spice::check "Warning: singular matrix:  check nodes xd.rkr_n3 and z\n" deck $bench::tolerated
} -returnCodes error -match glob -result {*singular matrix*}
test cdba-tolerated-overflow {the res_xhigh_po body's overflow on a failed Newton step is accepted} -body {
    spice::check "Error: -6.48713e+154, 2 out of range for ^\n" deck $bench::tolerated
} -result "Error: -6.48713e+154, 2 out of range for ^\n"
test cdba-tolerated-other-error {any other error still fails} -body {
    spice::check "Error: no such vector rx\n" deck $bench::tolerated
} -returnCodes error -match glob -result {*no such vector*}
test cdba-sane-inside {a solution with O and the X common mode at Vcm passes} -body {
    bench::sane {o_level_v 0.2509 xcm_level_v 0.2491 idd_ua 50 offset_mv 0.01} 0.25
} -result {}
test cdba-sane-o-past {O 1.1 mV from Vcm is not the working point} -body {
    bench::sane {o_level_v 0.2511 xcm_level_v 0.25 idd_ua 50 offset_mv 0.01} 0.25
} -returnCodes error -match glob -result {*o_level_v*}
test cdba-sane-current-past {a supply current past 500 uA is not the working point} -body {
    bench::sane {o_level_v 0.25 xcm_level_v 0.25 idd_ua 501 offset_mv 0.01} 0.25
} -returnCodes error -match glob -result {*idd_ua*}
test cdba-sane-missing {a missing level is an error} -body {
    bench::sane {o_level_v 0.25 idd_ua 50 offset_mv 0.01} 0.25
} -returnCodes error -match glob -result {*xcm_level_v*}

# LOOP POINTS
source [file join $root sizing cdba_loop.tcl]
test cdba-loop-jobs {a garbled worker count is an error} -body {
    cdba_loop::main {two}
} -returnCodes error -match glob -result {jobs two*}
test cdba-loop-command {each attempt runs the loop script with the transistor CDBAs in its own folder} -body {
    lassign [cdba_loop::command [cdba_loop::attempt c15] {tt 27}] out words
    list [file tail [file dirname [file dirname $out]]] [file tail [file dirname $out]] [lrange $words 2 4] [file tail [lindex $words [lsearch $words -nodesets]+1]] [lrange $words end-1 end]
} -result {c15 tt27 {-cdba -tied -corner} tt27.spice {-param c=15e-12}}

# Nodesets of the cells' operating point, as bench::nodesets writes them
set cell_nodesets [write_file [file join $scratch cell_nodesets.spice] [join {
    ".nodeset v(cg_p_ua)=3.7"
    ".nodeset v(xd.gp)=0.75"
    ".nodeset v(xd.rla_n0)=0.2"
    ".nodeset v(z)=0.69"
    ".nodeset v(ib)=0.68"
    ".nodeset v(xp)=0.25"
} \n]]
test cdba-loop-translate-summer {the summer's nodes go to xc1 and its Z and IB ports to z1 and ib1; fixture nodes are left out} -body {
    cdba_loop::translate $cell_nodesets 1
} -result {{.nodeset v(xc1.gp)=0.75} {.nodeset v(xc1.rla_n0)=0.2} {.nodeset v(z1)=0.69} {.nodeset v(ib1)=0.68}}
test cdba-loop-translate-integrators {an integrator's nodes go to both xc2 and xc3} -body {
    lrange [cdba_loop::translate $cell_nodesets {2 3}] 0 1
} -result {{.nodeset v(xc2.gp)=0.75} {.nodeset v(xc3.gp)=0.75}}
test cdba-loop-tolerated {the loop accepts a singular matrix inside a CDBA's resistor and nowhere else} -body {
    set tolerated [cdba::tolerated {xc[123]}]
    list [catch {spice::check "Warning: singular matrix:  check node xc3.nsn\n" deck $tolerated}] \
        [catch {spice::check "Warning: singular matrix:  check node xc3.gp\n" deck $tolerated}] \
        [catch {spice::check "Warning: singular matrix:  check node xd.nsn\n" deck $tolerated}]
} -result {0 1 1}

# LOOP OPTIONS
test cdba-loop-float {the transistor CDBAs take no -float} -body {
    loop::options {-cdba -float}
} -returnCodes error -match glob -result {*-float*}
test cdba-loop-folder {-folder is read as a value} -body {
    dict get [loop::options {-cdba -folder build/x -nodesets n.spice}] folder
} -result build/x
test cdba-loop-nodesets-missing {-cdba without nodesets is an error} -body {
    loop::options {-cdba}
} -returnCodes error -match glob -result {*-nodesets*}
test cdba-loop-nodesets-alone {nodesets without -cdba are an error} -body {
    loop::options {-nodesets n.spice}
} -returnCodes error -match glob -result {*-nodesets*}
test cdba-loop-all {-cdba runs one point} -body {
    loop::options {-cdba -all -nodesets n.spice}
} -returnCodes error -match glob -result {*one point*}
test cdba-loop-nodesets-unreadable {nodesets that are not there fail} -body {
    loop::use_cdba [file join $scratch views] [file join $scratch none.spice]
} -returnCodes error -match glob -result {*not readable}

# OPERATING POINT OF THE LOOP
proc loop_op {hp} {
    set saved $loop::netlists
    set loop::netlists {view}
    set code [catch {loop::read_ac [file join $::scratch none] "op_hp_mv = $hp\nvb_v = 0.8\n"} message]
    set loop::netlists $saved
    return $message
}
test cdba-loop-op-high {HP 50.1 mV above Vcm is the second operating point} -body {
    loop_op 50.1
} -match glob -result {operating point is not the working one*}
test cdba-loop-op-low {HP 50.1 mV below Vcm is the second operating point} -body {
    loop_op -50.1
} -match glob -result {operating point is not the working one*}
test cdba-loop-op-inside {HP 49.9 mV from Vcm passes on to the AC data} -body {
    loop_op -49.9
} -match glob -result {*khn_loop_ac.txt*}
test cdba-loop-op-missing {a run that does not report HP fails} -body {
    set saved $loop::netlists
    set loop::netlists {view}
    set code [catch {loop::read_ac [file join $::scratch none] "vb_v = 0.8\n"} message]
    set loop::netlists $saved
    list $code [string match *op_hp_mv* $message]
} -result {1 1}

cleanupTests
