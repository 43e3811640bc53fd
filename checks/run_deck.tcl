# Runs one study deck at tt, 27 C on a netlist and prints its figures

source [file join [file dirname [file normalize [info script]]] hand_g.tcl]

if {[llength $argv] != 3} {
    puts "usage: tclsh checks/run_deck.tcl DECK NETLIST FOLDER"
    exit 2
}
lassign $argv bench netlist folder
file mkdir $folder
if {[catch {
    set deck [handg::deck $bench $netlist $folder]
    exec -ignorestderr sh -c "cd [list $folder] && ngspice -b [list [file tail $deck]] 2>&1"
} output]} {
    puts "FAIL [file tail $bench]: [string range $output end-400 end]"
    exit 1
}
foreach line [split $output \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} { puts [string trim $line] }
}
