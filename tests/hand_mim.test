package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand_mim.tcl]
set scratch [file join $root build test hand_mim]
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

# Extracted netlist with its MiM device lines passed through an edit of {index line} to a line
set netlist [file join $root build extracted mimarray.spice]
proc netlist_edit {name edit} {
    set lines {}
    set index 0
    foreach line [split [read_file $::netlist] \n] {
        if {[string match -nocase {* sky130_fd_pr__cap_mim_m3_1 *} $line] && [lindex $line 1] ne "VSS"} {
            set line [apply [list {index line} $edit] $index $line]
            incr index
        }
        lappend lines $line
    }
    write_file [file join $::scratch $name] [join $lines \n]
}

# RATIO AGAINST THE TOLERANCE
test hand_mim-compare-inside-high {ratio 1.029 passes at 3%} -body {
    lindex [handg::compare 10.29 10.0 0.03] 0
} -result 1
test hand_mim-compare-past-high {ratio 1.031 fails at 3%} -body {
    lindex [handg::compare 10.31 10.0 0.03] 0
} -result 0
test hand_mim-compare-inside-low {ratio 0.971 passes at 3%} -body {
    lindex [handg::compare 9.71 10.0 0.03] 0
} -result 1
test hand_mim-compare-past-low {ratio 0.969 fails at 3%} -body {
    lindex [handg::compare 9.69 10.0 0.03] 0
} -result 0
test hand_mim-compare-double {a factor of 2 either way fails} -body {
    list [lindex [handg::compare 22.3 11.157 0.03] 0] [lindex [handg::compare 5.58 11.157 0.03] 0]
} -result {0 0}
test hand_mim-compare-one-unit {a ratio moved by one unit of 54 on each side fails at 1%} -body {
    lindex [handg::compare [expr {53.0 / 55}] 1.0 0.01] 0
} -result 0
test hand_mim-compare-garbled {a value that is no number is an error} -body {
    handg::compare 1l.157 11.157 0.03
} -returnCodes error -match glob -result {not a number*}
test hand_mim-compare-zero-hand {a hand value of zero is an error} -body {
    handg::compare 11.157 0 0.03
} -returnCodes error -match glob -result {*not positive}

# PLATES AND THE HAND VALUE
test hand_mim-plates-read {plates of one net, in order} -body {
    handmim::plates [write_file [file join $scratch plates.spice] \
        "XC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\nXC2_0 C2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\nXC1_trim C1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=11.505\n"] C1
} -result {{10 10} {10 11.505}}
test hand_mim-plates-bottom {a plate whose bottom is not on VSS is an error} -body {
    handmim::plates [write_file [file join $scratch bottom.spice] "XC1_0 C1 C2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n"] C1
} -returnCodes error -match glob -result {plate XC1_0 of C1 has its bottom on C2*}
test hand_mim-plates-no-length {a plate without L is an error} -body {
    handmim::plates [write_file [file join $scratch nolength.spice] "XC1_0 C1 VSS sky130_fd_pr__cap_mim_m3_1 W=10\n"] C1
} -returnCodes error -match glob -result {*no readable W and L}
test hand_mim-plates-absent {a net without plates is an error} -body {
    handmim::plates [write_file [file join $scratch absent.spice] "XC2_0 C2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n"] C1
} -returnCodes error -match glob -result {no cap_mim_m3_1 from C1 to VSS*}
test hand_mim-plates-missing-file {a missing schematic is an error} -body {
    handmim::plates [file join $scratch none.spice] C1
} -returnCodes error -match glob -result {*not readable}
test hand_mim-hand-unit {a 10 um unit at 2 fF/um2 and 0.15 fF/um is 0.206 pF} -body {
    handmim::hand_pf {{10 10}} 2.0 0.15
} -result 0.206
test hand_mim-hand-schematic {the schematic's C1 is the sizing's 11.157 pF} -body {
    format %.3f [handmim::hand_pf [handmim::plates [file join $root cells mimarray.spice] C1] 1.99978 0.151688]
} -result 11.157

# PLATE ORDER IN THE EXTRACTED NETLIST
test hand_mim-reversed-none {the extracted array has every top plate first} -body {
    handmim::reversed $netlist
} -result {}
test hand_mim-reversed-found {a plate written bottom first is found} -body {
    set file [netlist_edit reversed.spice {
        if {$index != 0} { return $line }
        lassign $line name top bottom
        return [join [lreplace $line 1 2 $bottom $top]]
    }]
    llength [handmim::reversed $file]
} -result 1

# WHOLE RUN ON THE EXTRACTED ARRAY
set schematic [file join $root cells mimarray.spice]
test hand_mim-run-extracted {the extracted array agrees with the hand values} -body {
    handmim::run $netlist $schematic [file join $scratch run]
} -result 1 -output * -match glob
test hand_mim-run-half {an array that lost every second C1 plate is caught} -body {
    set file [netlist_edit half.spice {
        if {[lindex $line 1] eq "C1" && $index % 2} { return "* dropped" }
        return $line
    }]
    handmim::run $file $schematic [file join $scratch half]
} -result 0 -output * -match glob
test hand_mim-run-other-net {one C1 plate wired to C2 is caught} -body {
    set file [netlist_edit other.spice {
        if {[lindex $line 1] ne "C1" || $::moved} { return $line }
        set ::moved 1
        return [join [lreplace $line 1 1 C2]]
    }]
    handmim::run $file $schematic [file join $scratch other]
} -setup { set moved 0 } -result 0 -output * -match glob
test hand_mim-run-swapped {one plate with its top on VSS is caught} -body {
    set file [netlist_edit swapped.spice {
        if {$index != 0} { return $line }
        lassign $line name top bottom
        return [join [lreplace $line 1 2 $bottom $top]]
    }]
    handmim::run $file $schematic [file join $scratch swapped]
} -result 0 -output * -match glob
test hand_mim-run-missing-netlist {a missing netlist is an error} -body {
    handmim::run [file join $scratch none.spice] $schematic [file join $scratch none]
} -returnCodes error -match glob -result {*not readable}

cleanupTests
