source [file join [file dirname [file normalize [info script]]] ac.tcl]

namespace eval agree {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.03
    variable bench [file join $root benches khn_ideal.sp]
    variable names {g1 g2 g3 g4 g5 g6 c1 c2}
}

proc agree::python {} {
    if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} { return $::env(PYTHON) }
    return python3
}

# HAND FIGURES OF THE SYMPY ANALYSIS
proc agree::hand {values} {
    variable root
    if {![file readable $values]} { error "values file $values not readable" }
    set status [catch {exec [python] [file join $root analysis hand.py] $values 2>@1} output]
    if {$status} { error "hand analysis failed on $values: [string trim $output]" }
    return [spice::figures $output {f0_hz q bp_sign}]
}

# MEASURED FIGURES OF AN AC RUN
# A BP of the sign that the hand analysis gives is upright at f0 once the sign is applied.
proc agree::measured {data {sign 1}} {
    if {$sign ni {1 -1}} { error "BP sign $sign is neither 1 nor -1" }
    set columns [ac::columns $data {frequency bp_real bp_imag}]
    set real [lmap value [dict get $columns bp_real] { expr {$sign * $value} }]
    set imag [lmap value [dict get $columns bp_imag] { expr {$sign * $value} }]
    return [ac::response [dict get $columns frequency] $real $imag]
}

# IDEAL BENCH OF A VALUES FILE
# The bench takes each conductance as a sign and a magnitude, so a negative value becomes s = -1.
proc agree::params {values} {
    variable names
    if {![file readable $values]} { error "values file $values not readable" }
    set channel [open $values]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> words]} { continue }
        foreach word $words {
            if {![regexp {^([^=]+)=(.*)$} $word -> name value]} { error "garbled parameter $word in $values" }
            set name [string tolower $name]
            if {$name ni $names} { continue }
            if {[dict exists $found $name]} { error "$name given twice in $values" }
            dict set found $name $value
        }
    }
    set params {}
    foreach name $names {
        if {![dict exists $found $name]} { error "no value for $name in $values" }
        set value [dict get $found $name]
        if {[string index $value 0] eq "-"} {
            if {[string index $name 0] eq "c"} { error "$name is negative in $values" }
            lappend params s[string index $name 1] -1
            set value [string range $value 1 end]
        }
        lappend params $name $value
    }
    return $params
}

proc agree::simulate {values folder} {
    variable bench
    set params [params $values]
    file delete -force [file join $folder khn_ideal_ac.txt]
    spice::run [spice::deck $folder khn_ideal [spice::corner tt] 27 $bench {} $params]
    return [file join $folder khn_ideal_ac.txt]
}

proc agree::judge {hand measured} {
    variable tolerance
    set lines {}
    set failed {}
    foreach name {f0_hz q} {
        set expected [dict get $hand $name]
        set found [dict get $measured $name]
        if {$expected <= 0} { error "hand $name is not positive: $expected" }
        set error [expr {$found / $expected - 1}]
        set verdict [expr {abs($error) <= $tolerance ? "agrees" : "differs"}]
        if {$verdict eq "differs"} { lappend failed $name }
        lappend lines [format "%-5s hand %.6g  ngspice %.6g  %+.2f%%  %s" $name $expected $found [expr {100 * $error}] $verdict]
    }
    return [list $lines $failed]
}

proc agree::main {arguments} {
    variable tolerance
    if {[lindex $arguments 0] eq "-simulate" && [llength $arguments] == 3} {
        lassign $arguments -> values folder
        set data [simulate $values $folder]
    } elseif {[llength $arguments] == 2} {
        lassign $arguments values data
    } else {
        error "usage: agree.tcl VALUES AC_DATA, or agree.tcl -simulate VALUES FOLDER"
    }
    set hand [hand $values]
    lassign [judge $hand [measured $data [dict get $hand bp_sign]]] lines failed
    foreach line $lines { puts $line }
    if {[llength $failed]} {
        puts "FAIL agree: [join $failed { and }] outside [expr {100 * $tolerance}]% of the hand analysis"
        return 1
    }
    puts "PASS agree: f0 and Q within [expr {100 * $tolerance}]% of the hand analysis"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agree::main $argv} status]} {
        puts "FAIL agree: $status"
        exit 1
    }
    exit $status
}
