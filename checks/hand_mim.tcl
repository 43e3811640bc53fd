# MiM array C1, C2 and their ratio from the extracted netlist against the schematic's plates times the
# kit's capacitance per area plus its edge term

namespace eval handmim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.03 ;# Magic adds 1.9% of wiring to each top plate
    variable ratio_tolerance 0.01 ;# one unit on the other capacitor moves the ratio by 3.7%
}
source [file join $handmim::root checks hand_g.tcl]

# PLATES FROM THE SCHEMATIC: {W L} of every cap_mim_m3_1 from the net to VSS
proc handmim::plates {schematic net} {
    if {![file readable $schematic]} { error "schematic $schematic not readable" }
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set plates {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [lindex $words 3]] ne "SKY130_FD_PR__CAP_MIM_M3_1"} { continue }
        if {[lindex $words 1] ne $net} { continue }
        if {[lindex $words 2] ne "VSS"} { error "plate [lindex $words 0] of $net has its bottom on [lindex $words 2], not VSS" }
        if {![regexp -nocase {\mW=(\S+)} $line -> width] || ![regexp -nocase {\mL=(\S+)} $line -> length]
            || ![spice::number $width] || ![spice::number $length] || $width <= 0 || $length <= 0} {
            error "plate [lindex $words 0] in $schematic has no readable W and L"
        }
        lappend plates [list $width $length]
    }
    if {![llength $plates]} { error "no cap_mim_m3_1 from $net to VSS in $schematic" }
    return $plates
}

# Devices of the extracted netlist whose top plate is not first: Magic writes the capm plate first
proc handmim::reversed {netlist} {
    if {![file readable $netlist]} { error "netlist $netlist not readable" }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        lassign [regexp -all -inline {\S+} $line] name top bottom model
        if {[string toupper $model] ne "SKY130_FD_PR__CAP_MIM_M3_1"} { continue }
        if {$bottom ne "VSS" || $top ni {C1 C2 VSS}} { lappend found $name }
    }
    return $found
}

proc handmim::hand_pf {plates area edge} {
    set total 0.0
    foreach plate $plates {
        lassign $plate width length
        set total [expr {$total + $area * $width * $length + 2 * $edge * ($width + $length)}]
    }
    return [expr {$total / 1000}]
}

proc handmim::run {netlist schematic folder} {
    variable root
    variable tolerance
    variable ratio_tolerance
    set kit [handg::simulate [file join $root benches kit_mim.sp] "" [file join $folder kit] {c_area_ff_um2 c_edge_ff_um}]
    set array [handg::simulate [file join $root benches mimarray.sp] $netlist [file join $folder array] {c1_pf c2_pf ratio}]
    set area [dict get $kit c_area_ff_um2]
    set edge [dict get $kit c_edge_ff_um]
    puts [format "kit %.4f fF/um2, %.4f fF/um of edge" $area $edge]

    set pass 1
    set reversed [reversed $netlist]
    if {[llength $reversed]} {
        puts "plates not from C1 or C2 to VSS: [join [lrange $reversed 0 4] {, }]"
        set pass 0
    }
    foreach net {C1 C2} {
        set plates [plates $schematic $net]
        set hand($net) [hand_pf $plates $area $edge]
        set value [dict get $array [string tolower $net]_pf]
        lassign [handg::compare $value $hand($net) $tolerance] ok ratio
        puts [format "%s %.4f pF, hand %.4f pF from %d plates, ratio %.4f, tolerance %.2f" $net $value $hand($net) \
            [llength $plates] $ratio $tolerance]
        set pass [expr {$pass && $ok}]
    }
    set hand_ratio [expr {$hand(C1) / $hand(C2)}]
    lassign [handg::compare [dict get $array ratio] $hand_ratio $ratio_tolerance] ok ratio
    puts [format "C1/C2 %.5f, hand %.5f, ratio %.4f, tolerance %.3f" [dict get $array ratio] $hand_ratio $ratio $ratio_tolerance]
    return [expr {$pass && $ok}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [file join $handmim::root build extracted mimarray.spice]
    set schematic [file join $handmim::root cells mimarray.spice]
    set folder [file join $handmim::root build hand_mim]
    foreach {option value} $argv {
        switch -- $option {
            -netlist { set netlist $value }
            -schematic { set schematic $value }
            -folder { set folder $value }
            default { puts "FAIL hand_mim: unknown option $option"; exit 2 }
        }
    }
    if {[catch {handmim::run $netlist $schematic $folder} pass]} {
        puts "FAIL hand_mim: $pass"
        exit 1
    }
    puts [expr {$pass ? "PASS hand_mim" : "FAIL hand_mim: the extracted array does not agree with the hand values"}]
    exit [expr {!$pass}]
}
