# Runs one study deck on a netlist at a corner of the specification and prints its figures

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing spice.tcl]

if {[llength $argv] < 3 || [llength $argv] > 5} {
    puts "usage: tclsh checks/run_deck.tcl DECK NETLIST FOLDER ?CORNER? ?TEMP?"
    exit 2
}
lassign $argv bench netlist folder name temp
if {$name eq ""} { set name tt }
if {[catch {
    set corner [spice::corner $name]
    if {$temp eq ""} { set temp [dict get $corner temp] }
    spice::run [spice::deck $folder [file rootname [file tail $bench]] $corner $temp $bench [list $netlist]]
} output]} {
    puts "FAIL [file tail $bench]: $output"
    exit 1
}
foreach line [split $output \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} { puts [string trim $line] }
}
