package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing mim.tcl]
set scratch [file join $root build test mim]
file delete -force $scratch
file mkdir $scratch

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

# Kit table with the tt, 27 C row edited
proc kit_edit {name column value} {
    set lines {}
    set columns {}
    foreach line [split [string trim [read_file [file join $::root sizing tables kit.csv]]] \n] {
        if {[string match #* $line]} { lappend lines $line; continue }
        if {![llength $columns]} { set columns [split $line ,]; lappend lines $line; continue }
        set values [split $line ,]
        if {[lindex $values 0] eq "tt" && [lindex $values 3] == 27} {
            lset values [lsearch -exact $columns $column] $value
        }
        lappend lines [join $values ,]
    }
    write_file [file join $::scratch $name] [join $lines \n]\n
}

proc script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root sizing mim.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { return -options $options $output }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# With 2 fF/um2 and 0.15 fF/um a unit is 206 fF, the shortest trim 43.6 fF and the reserve 113.6 fF.
set area 2.0
set edge 0.15

# UNIT COUNT
test mim-units-above-limit {C just above 53 units and the reserve keeps 53 units} -body {
    set sizes [mim::size [expr {(53 * 206 + 113.6 + 0.001) / 1000}] $area $edge]
    list [dict get $sizes units] [dict get $sizes trim_length]
} -result {53 5.450}
test mim-units-below-limit {C just below 53 units and the reserve drops to 52 units and a long trim} -body {
    set sizes [mim::size [expr {(53 * 206 + 113.6 - 0.001) / 1000}] $area $edge]
    list [dict get $sizes units] [dict get $sizes trim_length]
} -result {52 15.595}
test mim-units-design {the parameter file's C gives 53 units and a trim of 11.505 um} -body {
    set sizes [mim::size 11.157 1.99978 0.151688]
    list [dict get $sizes units] [dict get $sizes trim_width] [dict get $sizes trim_length]
} -result {53 10 11.505}
test mim-total {units and trim add up to C within the length grid} -body {
    set sizes [mim::size 11.157 1.99978 0.151688]
    expr {abs([dict get $sizes c_pf] - 11.157) < 0.0025 * 10 * 2 / 1000}
} -result 1
test mim-too-small {C below one unit and the reserve is an error} -body {
    mim::size 0.3 $area $edge
} -returnCodes error -match glob -result {*too small*}

# TRIM LENGTH ON THE 5 NM GRID
test mim-grid-above {a trim just over half a grid step above 8 um rounds up} -body {
    dict get [mim::size [expr {(53 * 206 + 20.3 * 8.0025 + 3 + 0.001) / 1000}] $area $edge] trim_length
} -result 8.005
test mim-grid-below {a trim just under half a grid step above 8 um rounds down} -body {
    dict get [mim::size [expr {(53 * 206 + 20.3 * 8.0025 + 3 - 0.001) / 1000}] $area $edge] trim_length
} -result 8.000

# CZ OFF THE TRIM
test mim-cz-trim {Cz comes off the trim and leaves the unit count} -body {
    set plain [mim::size 11.157 $area $edge]
    set trimmed [mim::size 11.157 $area $edge 0.070]
    list [expr {[dict get $plain units] == [dict get $trimmed units]}] \
        [format %.1f [expr {[dict get $plain trim_ff] - [dict get $trimmed trim_ff]}]] \
        [expr {[dict get $trimmed trim_length] >= $mim::trim_min_length}]
} -result {1 70.0 1}
test mim-cz-over {Cz over the budget is an error} -body {
    mim::size 11.157 $area $edge 0.0701
} -returnCodes error -match glob -result {Cz of 0.0701 pF is outside*}
test mim-cz-negative {a negative Cz is an error} -body {
    mim::size 11.157 $area $edge -0.01
} -returnCodes error -match glob -result {Cz of -0.01 pF is outside*}
test mim-garbled-number {a value that is no number is an error} -body {
    mim::size 11.1S7 $area $edge
} -returnCodes error -result {not a number: 11.1S7}

# PARAMETER FILE
test mim-params-read {C from the parameter file} -body {
    mim::read_params [file join $root sizing params.tcl]
} -result 11.157
test mim-params-missing {a missing parameter file is an error} -body {
    mim::read_params [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {*not readable}
test mim-params-garbled-value {a C that is no number is an error} -body {
    mim::read_params [write_file [file join $scratch value.tcl] "set sizing(c_pf) 11.1S7 ;# C1 = C2\n"]
} -returnCodes error -match glob -result {*c_pf is not a positive number: 11.1S7}
test mim-params-garbled-script {a parameter file that does not read is an error} -body {
    mim::read_params [write_file [file join $scratch script.tcl] "set sizing(c_pf) \"11.157\n"]
} -returnCodes error -match glob -result {*does not read*}
test mim-params-no-c {a parameter file without C is an error} -body {
    mim::read_params [write_file [file join $scratch noc.tcl] "set sizing(vcm) 0.25\n"]
} -returnCodes error -match glob -result {*has no sizing(c_pf)}

# KIT TABLE
test mim-kit-read {capacitance per area and per edge at tt, 27 C} -body {
    mim::read_kit [file join $root sizing tables kit.csv]
} -result {1.99978 0.151688}
test mim-kit-missing {a missing kit table is an error} -body {
    mim::read_kit [file join $scratch absent.csv]
} -returnCodes error -match glob -result {*not readable}
test mim-kit-garbled {a garbled capacitance per area is an error} -body {
    mim::read_kit [kit_edit garbled.csv c_area_ff_um2 1.99S78]
} -returnCodes error -match glob -result {*c_area_ff_um2 is not a number: 1.99S78}
test mim-kit-no-column {a kit table without the edge column is an error} -body {
    set text [string map {c_edge_ff_um c_side_ff_um} [read_file [file join $root sizing tables kit.csv]]]
    mim::read_kit [write_file [file join $scratch nocolumn.csv] $text]
} -returnCodes error -match glob -result {*has no column c_edge_ff_um}
test mim-kit-no-row {a kit table without the tt, 27 C row is an error} -body {
    mim::read_kit [kit_edit norow.csv temp 28]
} -returnCodes error -match glob -result {*has 0 rows for tt, 27 C}
test mim-kit-negative {a negative capacitance per edge is an error} -body {
    mim::read_kit [kit_edit negative.csv c_edge_ff_um -0.15]
} -returnCodes error -match glob -result {*c_edge_ff_um is not positive}

# WRITTEN FILES
test mim-run-files {both files name their generator and hold 54 plates a capacitor} -body {
    set params [file join $scratch mim_params.tcl]
    set netlist [file join $scratch mimarray.spice]
    mim::run [file join $root sizing params.tcl] [file join $root sizing tables kit.csv] $params $netlist 0 0
    set lines [split [read_file $netlist] \n]
    list [lindex [split [read_file $params] \n] 0] [string range [lindex $lines 0] 0 77] \
        [llength [lsearch -all -regexp $lines {^XC1_\S+ C1 VSS sky130_fd_pr__cap_mim_m3_1 }]] \
        [llength [lsearch -all -regexp $lines {^XC2_\S+ C2 VSS sky130_fd_pr__cap_mim_m3_1 }]]
} -result {{# generated by sizing/mim.tcl from sizing/params.tcl and sizing/tables/kit.csv} {* generated by sizing/mim.tcl from sizing/params.tcl and sizing/tables/kit.csv} 54 54}
test mim-run-params-read {the written parameter file reads back} -body {
    set mim_values [interp create -safe]
    $mim_values eval [read_file [file join $scratch mim_params.tcl]]
    set values [$mim_values eval {list $mim(units) $mim(c1_trim_length) $mim(c2_trim_length)}]
    interp delete $mim_values
    set values
} -result {53 11.505 11.505}

# COMMAND LINE
test mim-cli-missing-params {a missing parameter file fails with status 1 and writes nothing} -body {
    set out [file join $scratch cli_missing.tcl]
    list {*}[script -params [file join $scratch absent.tcl] -out $out -netlist [file join $scratch cli_missing.spice]] \
        [file exists $out]
} -match glob -result {1 {FAIL mim: parameter file */absent.tcl not readable} 0}
test mim-cli-garbled-kit {a garbled kit table fails with status 1} -body {
    script -kit [kit_edit cli.csv c_edge_ff_um 0.15l688] -out [file join $scratch cli.tcl] -netlist [file join $scratch cli.spice]
} -match glob -result {1 {FAIL mim: *c_edge_ff_um is not a number: 0.15l688}}
test mim-cli-usage {an unknown option gives status 2} -body {
    lindex [script -bogus 1] 0
} -result 2

cleanupTests
