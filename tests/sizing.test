package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing quad.tcl]
set scratch [file join $root build test sizing]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc summary {vcm r hd3} {
    dict create vcm $vcm vovb 0.08 length 4 fingers 4 c_pf 11 r_max $r hd3_100_max $hd3
}

# INTERPOLATION
test sizing-interpolate {x where a rising curve reaches the target} -body {
    quad::interpolate {0 1 2} {0 10 20} 15
} -result 1.5
test sizing-interpolate-below {a target below the curve is an error} -body {
    quad::interpolate {0 1 2} {5 10 20} 4
} -returnCodes error -match glob -result {target 4 below*}
test sizing-interpolate-beyond {a target beyond the curve is an error} -body {
    quad::interpolate {0 1 2} {0 10 20} 21
} -returnCodes error -match glob -result {target 21 beyond*}
test sizing-at {value at x} -body {
    quad::at {0 1 2} {0 10 30} 1.5
} -result 20.0
test sizing-at-outside {x outside the samples is an error} -body {
    quad::at {0 1 2} {0 10 30} 2.1
} -returnCodes error -match glob -result {*outside*}

# WORST PICK, BOTH ORDERS
test sizing-worst-first {greatest value first} -body { quad::worst {3.2 3.1} } -result 0
test sizing-worst-last {greatest value last} -body { quad::worst {3.1 3.2} } -result 1
test sizing-min-of {least of a column, both orders} -body {
    list [quad::min_of {{reach 1.8} {reach 1.75}} reach] [quad::min_of {{reach 1.75} {reach 1.8}} reach]
} -result {1.75 1.75}

# CHOICE
test sizing-choose-past-r {a candidate just past r of 3.5 is refused} -body {
    quad::choose [list [summary 0.25 3.501 -45]]
} -returnCodes error -match glob -result {no candidate*}
test sizing-choose-at-r {a candidate at r of 3.5 is taken} -body {
    dict get [quad::choose [list [summary 0.25 3.5 -45]]] r_max
} -result 3.5
test sizing-choose-hd3-order {the better HD3 wins in both orders} -body {
    list [dict get [quad::choose [list [summary 0.25 3.0 -38] [summary 0.25 3.2 -39]]] hd3_100_max] \
        [dict get [quad::choose [list [summary 0.25 3.2 -39] [summary 0.25 3.0 -38]]] hd3_100_max]
} -result {-39 -39}
test sizing-choose-vcm-floor {Vcm below the floor is not chosen} -body {
    dict get [quad::choose [list [summary 0.20 2.0 -45] [summary 0.25 3.0 -38]]] vcm
} -result 0.25

# FINGERS AND C
test sizing-fingers {least even finger count that reaches 10 pF} -body {
    quad::fingers 0.3585
} -result [list 4 [expr {4 / 0.3585}]]
test sizing-fingers-capped {C above 15 pF stays at 15 pF} -body {
    quad::fingers 0.12
} -result {2 15.0}

# REACH NEED, BOTH ORDERS OF THE WORST POINT
test sizing-need-order {the worst point sets the need, in either order} -body {
    set weak [dict create g {1 10} vb_v 0.9]
    set strong [dict create g {1 20} vb_v 0.9]
    set point [dict create corner tt temp 27 c_scale 1.0]
    list [lindex [quad::need [list $weak $strong] [list $point $point]] 1] \
        [lindex [quad::need [list $strong $weak] [list $point $point]] 1]
} -result {0 1}

# CURVE FILES
test sizing-curve-garbled {a garbled curve line is an error} -body {
    quad::read_curve [write_file [file join $scratch garbled.txt] " 1e-3 2e-1 1e-3\n"]
} -returnCodes error -match glob -result {*unreadable line*}
test sizing-curve-nan {nan in a curve is an error} -body {
    quad::read_curve [write_file [file join $scratch nan.txt] " 1e-3 nan 1e-3 2\n"]
} -returnCodes error -match glob -result {*not a number*}
test sizing-curve-missing {a missing curve is an error} -body {
    quad::read_curve [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*not readable}

# TABLES
test sizing-table-short-row {a row with a missing field is an error} -body {
    table::read [write_file [file join $scratch short.csv] "# generated\na,b\n1,2\n3\n"] {a b}
} -returnCodes error -match glob -result {*row 2 has 1 fields*}
test sizing-table-garbled {a non-number in a numeric column is an error} -body {
    table::read [write_file [file join $scratch garbled.csv] "a,b\n1,x2\n"] {a b}
} -returnCodes error -match glob -result {*b is not a number*}
test sizing-table-column {a missing column is an error} -body {
    table::read [write_file [file join $scratch column.csv] "a,b\n1,2\n"] {a c}
} -returnCodes error -match glob -result {*no column c}
test sizing-table-missing {a missing table is an error} -body {
    table::read [file join $scratch absent.csv]
} -returnCodes error -match glob -result {*not readable}

# CORNERS AND DECK PARAMETERS
test sizing-corners {the five locked corners} -body {
    lmap corner [spice::corners] { dict get $corner name }
} -result {tt ss_low_supply_high_rc ff_high_supply_low_rc sf fs}
test sizing-corners-garbled {a garbled corner line is an error} -body {
    spice::corners [write_file [file join $scratch garbled.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]
} -returnCodes error -match glob -result {unreadable corner line*}
test sizing-corners-no-vdd {a corner without vdd is an error} -body {
    spice::corners [write_file [file join $scratch novdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
} -returnCodes error -match glob -result {corner without vdd*}
test sizing-corners-nokit {an unknown res corner is an error} -body {
    spice::corners [write_file [file join $scratch nokit.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.3\ntemp = 27\nres = \"nokit\"\n"]
} -returnCodes error -match glob -result {*res nokit}
test sizing-override {a bench parameter takes the given value} -body {
    spice::override {{.param vcm=0.25 vovb=0.10} {.end}} {vovb 0.08} bench.sp
} -result {{.param vcm=0.25 vovb=0.08} .end}
test sizing-override-unknown {a parameter that the bench lacks is an error} -body {
    spice::override {{.param vcm=0.25}} {vovbx 0.08} bench.sp
} -returnCodes error -match glob -result {*has no parameter vovbx}
test sizing-override-garbled {a garbled value is an error} -body {
    spice::override {{.param vcm=0.25}} {vcm 0.2.5} bench.sp
} -returnCodes error -match glob -result {*garbled value*}

# NETLIST
test sizing-netlist {fingers are repeated instances, never m=} -body {
    set path [quad::netlist [file join $scratch quad.spice] 2 4]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all {nfet_01v8_lvt W=1 L=4} $text] [regexp -nocase {\mm=} $text]
} -result {8 0}

cleanupTests
