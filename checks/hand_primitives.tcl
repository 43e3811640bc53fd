# Pair offset and mirror ratio from the extracted netlists against their hand values

source [file join [file dirname [file dirname [file normalize [info script]]]] checks hand_g.tcl]

namespace eval handp {
    variable root $handg::root
    variable samples 40
    variable sigma_tolerance 0.35   ;# three standard errors of a sigma from 40 samples
    variable ratio_tolerance 0.01
}

# KIT MISMATCH COEFFICIENT
# The kit draws each device's VT shift with a sigma of this coefficient over sqrt(W L), in V um.
proc handp::coefficient {models kind} {
    return [kit_value $models sw_mm_vth0_sky130_fd_pr__${kind}fet_01v8_lvt]
}

# One positive parameter of the kit file, which must hold it once
proc handp::kit_value {models name} {
    if {![file readable $models]} { error "kit file $models not readable" }
    set channel [open $models]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\+?\\s*$name\\s*=\\s*(\\S+)" $line -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} { error "$models holds [llength $found] values of $name, expected one" }
    set value [lindex $found 0]
    if {![spice::number $value] || $value <= 0} { error "$name in $models is not a positive number: $value" }
    return $value
}

proc handp::sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "a sigma needs two values or more, got $count" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Offset sigma in mV of two devices each of W L, every finger drawn independently
proc handp::pair_hand {schematic models kind} {
    lassign [handg::size $schematic XMA] width length
    lassign [handg::size $schematic XMB] width_b length_b
    if {$width != $width_b || $length != $length_b} { error "pair devices differ: $width/$length and $width_b/$length_b" }
    return [expr {sqrt(2.0) * [coefficient $models $kind] / sqrt($width * $length) * 1e3}]
}

proc handp::pair {kind folder models {schematic ""}} {
    variable root
    variable samples
    variable sigma_tolerance
    set netlist [file join $root build extracted abba_$kind.spice]
    if {$schematic eq ""} { set schematic [file join $root cells abba_$kind.spice] }
    set hand [pair_hand $schematic $models $kind]
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set figures [handg::simulate [file join $root benches abba_$kind.sp] $netlist [file join $folder abba_$kind$seed] offset_mv $seed]
        lappend offsets [dict get $figures offset_mv]
    }
    set simulated [sigma $offsets]
    lassign [handg::compare $simulated $hand $sigma_tolerance] pass ratio
    puts [format "abba_$kind offset sigma %.3f mV over %d samples, hand sqrt(2) Avt / sqrt(W L) = %.3f mV, ratio %.3f, tolerance %.2f" \
        $simulated $samples $hand $ratio $sigma_tolerance]
    return $pass
}

proc handp::mirror {kind folder {schematic ""}} {
    variable root
    variable ratio_tolerance
    set netlist [file join $root build extracted mirror_$kind.spice]
    if {$schematic eq ""} { set schematic [file join $root cells mirror_$kind.spice] }
    lassign [handg::size $schematic XMA] diode length
    lassign [handg::size $schematic XMB] output length_b
    if {$length != $length_b} { error "mirror devices differ in L: $length and $length_b" }
    set hand [expr {double($output) / $diode}]
    set simulated [dict get [handg::simulate [file join $root benches mirror_$kind.sp] $netlist [file join $folder mirror_$kind] ratio] ratio]
    lassign [handg::compare $simulated $hand $ratio_tolerance] pass ratio
    puts [format "mirror_$kind ratio %.4f, hand W ratio %g/%g = %.4f, ratio %.4f, tolerance %.2f" \
        $simulated $output $diode $hand $ratio $ratio_tolerance]
    return $pass
}

proc handp::main {} {
    variable root
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set folder [file join $root build hand_primitives]
    set pass 1
    foreach kind {n p} {
        if {![pair $kind $folder $models]} { set pass 0 }
        if {![mirror $kind $folder]} { set pass 0 }
    }
    return $pass
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {handp::main} pass]} {
        puts "FAIL hand primitives: $pass"
        exit 1
    }
    if {!$pass} {
        puts "FAIL hand primitives: a figure is outside its tolerance"
        exit 1
    }
    puts "PASS hand primitives"
}
