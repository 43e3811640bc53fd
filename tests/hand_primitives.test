package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand_primitives.tcl]
set scratch [file join $root build test hand_primitives]
file delete -force $scratch
file mkdir $scratch
set kit [file join $root tests cases kit_mismatch.spice]

proc handp_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc handp_pair {a b} {
    handp_file pair_$a$b.spice [join [list \
        ".subckt abba_n S DA DB GA GB VDD VSS" \
        "XMA_0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=$a L=4" \
        "XMB_0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=$b L=4" \
        ".ends"] \n]\n
}

# KIT COEFFICIENT
test handp-coefficient {the lvt coefficients are read, not their neighbour} -body {
    list [handp::coefficient $kit n] [handp::coefficient $kit p]
} -result {5.456e-03 1.089e-02}
test handp-coefficient-missing-file {a missing kit file is an error} -body {
    handp::coefficient [file join $scratch none.spice] n
} -returnCodes error -match glob -result {kit file * not readable}
test handp-coefficient-absent {a kit file without the coefficient is an error} -body {
    handp::coefficient [handp_file absent.spice "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 5.0e-03\n"] n
} -returnCodes error -match glob -result {*holds 0 values of sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*}
test handp-coefficient-garbled {a garbled coefficient is an error} -body {
    handp::coefficient [handp_file garbled.spice "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x-03\n"] n
} -returnCodes error -match glob -result {*is not a positive number: 5.4x-03}
test handp-coefficient-twice {two values of the coefficient are an error} -body {
    handp::coefficient [handp_file twice.spice "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5e-3\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 6e-3\n"] n
} -returnCodes error -match glob -result {*holds 2 values*}

# SIGMA AND TOLERANCE
test handp-sigma {sample sigma of four values by hand} -body {
    format %.5f [handp::sigma {1 2 3 4}]
} -result 1.29099
test handp-sigma-order {the order of the values does not matter} -body {
    expr {[handp::sigma {4 1 3 2}] == [handp::sigma {1 2 3 4}]}
} -result 1
test handp-sigma-short {one value has no sigma} -body {
    handp::sigma {1.0}
} -returnCodes error -result {a sigma needs two values or more, got 1}
test handp-within-high {35% high passes and 36% fails} -body {
    list [lindex [handg::compare 1.349 1.0 0.35] 0] [lindex [handg::compare 1.351 1.0 0.35] 0]
} -result {1 0}
test handp-within-low {35% low passes and 36% fails} -body {
    list [lindex [handg::compare 0.651 1.0 0.35] 0] [lindex [handg::compare 0.649 1.0 0.35] 0]
} -result {1 0}
test handp-within-garbled {a garbled figure is an error} -body {
    handg::compare 1.0x 1.0 0.35
} -returnCodes error -result {not a number: 1.0x}

# HAND VALUES FROM THE SCHEMATIC
test handp-pair-hand {the built pair's hand sigma} -body {
    list [format %.3f [handp::pair_hand [file join $root cells abba_n.spice] $kit n]] [format %.3f [handp::pair_hand [file join $root cells abba_p.spice] $kit p]]
} -result {1.929 3.850}
test handp-pair-hand-unequal {a pair of unequal devices is an error, in either order} -body {
    list [catch {handp::pair_hand [handp_pair 4 2] $kit n}] [catch {handp::pair_hand [handp_pair 2 4] $kit n}]
} -result {1 1}
test handp-pair-half-width {half the width raises the hand sigma by sqrt(2)} -body {
    format %.3f [expr {[handp::pair_hand [handp_pair 2 2] $kit n] / [handp::pair_hand [handp_pair 4 4] $kit n]}]
} -result 1.414

# REAL RUNS
test handp-mirror-run {the extracted mirror meets its finger ratio} -body {
    handp::mirror n [file join $scratch run]
} -match glob -output {mirror_n ratio 4.0*} -result 1
test handp-mirror-swapped {a schematic with the devices swapped fails the comparison} -body {
    set text [string map {XMA_ XMX_ XMB_ XMA_} [read [set channel [open [file join $root cells mirror_n.spice]]]]]
    close $channel
    set text [string map {XMX_ XMB_} $text]
    handp::mirror n [file join $scratch swapped] [handp_file swapped.spice $text]
} -match glob -output {*hand W ratio 2/8*} -result 0
test handp-pair-run {the extracted pair's offset sigma over 40 samples meets the hand value} -body {
    handp::pair n [file join $scratch pair] $kit
} -match glob -output {abba_n offset sigma 1.9*} -result 1

cleanupTests
