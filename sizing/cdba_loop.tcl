# Calibrated loop points with the transistor CDBAs, and the noise fallbacks at the same points

set here [file dirname [file normalize [info script]]]
source [file join $here .. checks cdba.tcl]

namespace eval cdba_loop {
    variable points {{tt 27} {ff_high_supply_low_rc 85}}
    # Each attempt is {name about parameters}
    variable attempts {
        {design "the committed schematics" {}}
        {quads_q "G1 and G5 of 4 fingers, so at a larger dV and a smaller r" {-param w_q=4 -param nf_q=4}}
        {c15 "C1 and C2 at 15 pF" {-param c=15e-12}}
        {quads_q_c15 "both" {-param w_q=4 -param nf_q=4 -param c=15e-12}}
    }
    variable jobs 2
    variable folder [file join $spice::root build cdba loop]
    variable table [file join $spice::root sizing tables cdba_loop.csv]
}

proc cdba_loop::command {attempt point} {
    variable folder
    lassign $attempt name about params
    lassign $point corner temp
    set place [file join $folder $name $corner$temp]
    set out [file join $place point.csv]
    file mkdir $place
    return [list $out [list [info nameofexecutable] [file join $spice::root sizing loop.tcl] -cdba -tied \
        -corner $corner -temp $temp -folder $place -out $out -nodesets [file join $folder nodesets $corner$temp.spice] {*}$params]]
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

proc cdba_loop::main {arguments} {
    variable attempts
    variable points
    variable jobs
    variable table
    if {[llength $arguments]} { set jobs [lindex $arguments 0] }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs $jobs is not a whole number" }

    foreach point $points { nodesets $point }

    # A pool of ngspice workers, each closed in the order that it started
    set queue {}
    foreach attempt $attempts {
        foreach point $points { lappend queue [list $attempt $point] }
    }
    set running {}
    set failures {}
    set results {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue job]
            lassign [command {*}$job] out words
            file delete $out
            lappend running [list $job $out [open "|$words 2>@1"]]
        }
        set running [lassign $running oldest]
        lassign $oldest job out channel
        set text [read $channel]
        if {[catch {close $channel}] || ![file readable $out]} {
            lappend failures "[lindex $job 0 0] at [join [lindex $job 1]]: [string trim [lindex [split [string trim $text] \n] end]]"
            continue
        }
        set row [lindex [table::read $out] 0]
        dict set row attempt [lindex $job 0 0]
        lappend results $row
    }
    if {[llength $failures]} { error [join $failures "; "] }

    set columns {attempt corner temp c_pf dv_f0_v dv_q_v f0_hz q bp_mv hd2_dbc hd3_dbc noise_uvrms settle_mv
        hp_swing_mv lp_swing_mv lp_dc_mv xp1_ua xn1_ua out1_ua xp2_ua xn2_ua out2_ua xp3_ua xn3_ua out3_ua idd_rest_ua idd_tone_ua}
    table::write $table $columns $results "sizing/cdba_loop.tcl from benches/cdba_loop.sp through sizing/loop.tcl -cdba -tied"
    foreach row $results {
        puts [format "%-12s %-24s %4s C  noise %.1f uVrms  HD3 %.1f dBc  HD2 %.1f dBc  idd %.1f / %.1f uA" [dict get $row attempt] \
            [dict get $row corner] [dict get $row temp] [dict get $row noise_uvrms] [dict get $row hd3_dbc] [dict get $row hd2_dbc] \
            [dict get $row idd_rest_ua] [dict get $row idd_tone_ua]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdba_loop::main $argv} message]} {
        puts "FAIL cdba loop: $message"
        exit 1
    }
}
