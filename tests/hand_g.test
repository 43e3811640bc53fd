package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks hand_g.tcl]
set scratch [file join $root build test hand_g]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# RATIO AGAINST THE TOLERANCE
test hand_g-compare-inside-high {ratio 1.149 passes} -body {
    lindex [handg::compare 11.49 10.0] 0
} -result 1
test hand_g-compare-past-high {ratio 1.151 fails} -body {
    lindex [handg::compare 11.51 10.0] 0
} -result 0
test hand_g-compare-inside-low {ratio 0.851 passes} -body {
    lindex [handg::compare 8.51 10.0] 0
} -result 1
test hand_g-compare-past-low {ratio 0.849 fails} -body {
    lindex [handg::compare 8.49 10.0] 0
} -result 0
test hand_g-compare-double {a factor of 2 either way fails} -body {
    list [lindex [handg::compare 20.0 10.0] 0] [lindex [handg::compare 10.0 20.0] 0]
} -result {0 0}
test hand_g-compare-sense {a swapped output pair gives a negative G and fails} -body {
    lindex [handg::compare -10.0 10.0] 0
} -result 0
test hand_g-compare-garbled {a value that is no number is an error} -body {
    handg::compare 1O.0 10.0
} -returnCodes error -match glob -result {not a number*}
test hand_g-compare-zero-hand {a hand value of zero is an error} -body {
    handg::compare 10.0 0
} -returnCodes error -match glob -result {*not positive}

# PRINTED FIGURES
test hand_g-figures-read {figures are read by name} -body {
    spice::figures "x\ng_us = 1.9e+01\nr = 2.4\n" {g_us r}
} -result {g_us 1.9e+01 r 2.4}
test hand_g-figures-missing {a missing figure is an error} -body {
    spice::figures "g_us = 1.9e+01\n" {g_us r}
} -returnCodes error -match glob -result {figure r missing*}
test hand_g-figures-garbled {a garbled figure is an error} -body {
    spice::figures "g_us = 1.9e+0x1\nr = 2.4\n" {g_us r}
} -returnCodes error -match glob -result {figure g_us is not a number*}
test hand_g-figures-nan {nan is not a figure} -body {
    spice::figures "g_us = nan\nr = 2.4\n" {g_us r}
} -returnCodes error -match glob -result {figure g_us is not a number*}

# DEVICE SIZE
test hand_g-size-read {W and L of XM1 add up over its fingers} -body {
    handg::size [write_file [file join $scratch fingers.spice] "XM1_0 a b c d n W=1 L=4\nXM1_1 a b c d n W=1.5 L=4\nXM10 a b c d n W=7 L=4\n"] XM1
} -result {2.5 4}
test hand_g-size-lone {a lone XM1 counts} -body {
    handg::size [write_file [file join $scratch lone.spice] "XM1 a b c d n W=2 L=4\n"] XM1
} -result {2 4}
test hand_g-size-unequal-length {fingers of unequal L are an error, in both orders} -body {
    list [catch {handg::size [write_file [file join $scratch l1.spice] "XM1_0 a b c d n W=1 L=4\nXM1_1 a b c d n W=1 L=2\n"] XM1}] \
        [catch {handg::size [write_file [file join $scratch l2.spice] "XM1_0 a b c d n W=1 L=2\nXM1_1 a b c d n W=1 L=4\n"] XM1}]
} -result {1 1}
test hand_g-size-missing-device {an absent device is an error} -body {
    handg::size [write_file [file join $scratch nodevice.spice] "XM2 a b c d sky130_fd_pr__nfet_01v8_lvt W=2 L=4\n"] XM1
} -returnCodes error -match glob -result {device XM1 not found*}
test hand_g-size-no-length {a device without L is an error} -body {
    handg::size [write_file [file join $scratch nolength.spice] "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=2\n"] XM1
} -returnCodes error -match glob -result {*no readable W and L}
test hand_g-size-missing-file {a missing schematic is an error} -body {
    handg::size [file join $scratch absent.spice] XM1
} -returnCodes error -match glob -result {*not readable}

# BENCH PARAMETERS
test hand_g-param-read {Vcm from the quad deck} -body {
    handg::param [file join $root benches quad.sp] vcm
} -result 0.25
test hand_g-param-missing {an absent parameter is an error} -body {
    handg::param [write_file [file join $scratch noparam.sp] "* deck\n.param vcmx=0.25\n"] vcm
} -returnCodes error -match glob -result {parameter vcm not found*}

# WHOLE RUN ON THE EXTRACTED QUAD
set netlist [file join $root build extracted quad.spice]
test hand_g-run-extracted {the extracted quad agrees with the hand value} -body {
    handg::run $netlist [file join $root cells quad.spice] [file join $scratch run]
} -result 1 -output * -match glob
test hand_g-run-half-width {a schematic that claims half the width is caught} -body {
    set text [string map {W=1 W=0.5} [read [set channel [open [file join $root cells quad.spice]]]]]
    close $channel
    handg::run $netlist [write_file [file join $scratch half.spice] $text] [file join $scratch half]
} -result 0 -output * -match glob
test hand_g-run-missing-netlist {a missing netlist is an error} -body {
    handg::run [file join $scratch absent.spice] [file join $root cells quad.spice] [file join $scratch absent]
} -returnCodes error -match glob -result {*not readable}

cleanupTests
