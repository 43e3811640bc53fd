# Quad conductance from the extracted netlist against uCox (W/L)(Va - Vb) with uCox from the kit bench

namespace eval handg {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.15
}
source [file join $handg::root sizing spice.tcl]

# DEVICE SIZE FROM THE SCHEMATIC: fingers XM1_0, XM1_1 ... add up; a lone XM1 counts too
proc handg::size {schematic device} {
    if {![file readable $schematic]} { error "schematic $schematic not readable" }
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set width 0.0
    set lengths {}
    foreach line [split $text \n] {
        if {![regexp -nocase "^${device}(_\\d+)?\$" [lindex $line 0]]} { continue }
        if {![regexp -nocase {\mW=([0-9.eE+-]+)} $line -> finger] || ![regexp -nocase {\mL=([0-9.eE+-]+)} $line -> length]
            || ![spice::number $finger] || ![spice::number $length] || $length <= 0} {
            error "device [lindex $line 0] in $schematic has no readable W and L"
        }
        set width [expr {$width + $finger}]
        lappend lengths $length
    }
    if {![llength $lengths]} { error "device $device not found in $schematic" }
    if {[llength [lsort -unique -real $lengths]] > 1} { error "fingers of $device in $schematic differ in L" }
    return [list [expr {$width == round($width) ? int($width) : $width}] [lindex $lengths 0]]
}

proc handg::compare {g_us hand_us {limit ""}} {
    if {$limit eq ""} { set limit $handg::tolerance }
    foreach value [list $g_us $hand_us] {
        if {![spice::number $value]} { error "not a number: $value" }
    }
    if {$hand_us <= 0} { error "hand conductance $hand_us is not positive" }
    set ratio [expr {double($g_us) / $hand_us}]
    return [list [expr {abs($ratio - 1.0) <= $limit}] $ratio]
}

# NGSPICE RUN
# A seed switches the kit's mismatch on for the run
proc handg::simulate {bench netlist folder names {seed ""}} {
    set netlists [expr {$netlist eq "" ? {} : [list $netlist]}]
    set deck [spice::deck $folder [file rootname [file tail $bench]] [spice::corner tt] 27 $bench $netlists {} $seed]
    return [spice::figures [spice::run $deck] $names]
}

proc handg::param {bench name} {
    set channel [open $bench]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.param\\s.*\\m$name=(\\S+)" $line -> value] && [spice::number $value]} {
            return $value
        }
    }
    error "parameter $name not found in $bench"
}

proc handg::run {netlist schematic folder} {
    variable root
    set vcm [param [file join $root benches quad.sp] vcm]
    lassign [size $schematic XM1] width length
    set kit [simulate [file join $root benches kit_nfet.sp] "" [file join $folder kit] {ucox_ua_v2 vt_v va_v vb_v}]
    set quad [simulate [file join $root benches quad.sp] $netlist [file join $folder quad] {g_us r va_v vb_v}]
    foreach name {va_v vb_v} {
        if {abs([dict get $kit $name] - [dict get $quad $name]) > 1e-3} {
            error "the two benches bias the gates differently: $name [dict get $kit $name] and [dict get $quad $name]"
        }
    }
    set dv [expr {[dict get $quad va_v] - [dict get $quad vb_v]}]
    set hand [expr {[dict get $kit ucox_ua_v2] * $width / $length * $dv}]
    lassign [compare [dict get $quad g_us] $hand] pass ratio
    puts [format "uCox %.1f uA/V2, VT %.3f V, W/L %g/%g, Va - Vb %.4f V" \
        [dict get $kit ucox_ua_v2] [dict get $kit vt_v] $width $length $dv]
    puts [format "quad G %.3f uS, hand %.3f uS, ratio %.4f, tolerance %.2f" \
        [dict get $quad g_us] $hand $ratio $handg::tolerance]

    # r = (Vov_a + Vov_b) / dV with both gates over the source at Vcm
    set overdrive [expr {[dict get $quad va_v] + [dict get $quad vb_v] - 2 * ($vcm + [dict get $kit vt_v])}]
    set r_hand [expr {$overdrive / $dv}]
    lassign [compare [dict get $quad r] $r_hand] r_pass r_ratio
    puts [format "quad r %.3f, hand %.3f, ratio %.4f, tolerance %.2f" \
        [dict get $quad r] $r_hand $r_ratio $handg::tolerance]
    return [expr {$pass && $r_pass}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [file join $handg::root build extracted quad.spice]
    set schematic [file join $handg::root cells quad.spice]
    set folder [file join $handg::root build hand_g]
    foreach {option value} $argv {
        switch -- $option {
            -netlist { set netlist $value }
            -schematic { set schematic $value }
            -folder { set folder $value }
            default { puts "FAIL hand_g: unknown option $option"; exit 2 }
        }
    }
    if {[catch {handg::run $netlist $schematic $folder} pass]} {
        puts "FAIL hand_g: $pass"
        exit 1
    }
    puts [expr {$pass ? "PASS hand_g" : "FAIL hand_g: quad G and the hand value differ by more than the tolerance"}]
    exit [expr {!$pass}]
}
