source [file join [file dirname [file normalize [info script]]] ac.tcl]

namespace eval polarity {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches khn_ideal.sp]
    variable fixture [file join $root tests fixtures khn_table1.csv]
    variable folder [file join $root build polarity]
    variable columns {row g1 g2 g3 g4 g5 g6 hp bp lp}
    variable outputs {hp bp lp}
    variable count 8                   ;# rows of Table 1
    variable bound 10.0                ;# degrees either side of 0 and 180
    variable span 100.0                ;# HP read at or above span f0, LP at or below f0/span
}

# TABLE 1 FROM THE FIXTURE
proc polarity::table {path} {
    variable columns
    variable count
    if {![file readable $path]} { error "fixture $path not readable" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} { continue }
        set fields {}
        foreach field [split $line ,] { lappend fields [string trim $field] }
        if {$header eq ""} {
            if {$fields ne $columns} { error "fixture $path line $number: header [join $fields ,], expected [join $columns ,]" }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "fixture $path line $number: [llength $fields] fields, expected [llength $columns]"
        }
        set row [lindex $fields 0]
        if {$row ne [expr {[dict size $table] + 1}]} { error "fixture $path line $number: row $row out of order" }
        set signs [dict create]
        foreach name [lrange $columns 1 end] value [lrange $fields 1 end] {
            if {$value ni {+ -}} { error "fixture $path line $number: $name is not a sign: $value" }
            dict set signs $name $value
        }
        dict set table $row $signs
    }
    if {$header eq ""} { error "fixture $path has no header" }
    if {[dict size $table] != $count} { error "fixture $path holds [dict size $table] rows, expected $count" }
    return $table
}

# SIGN OF A RESPONSE
proc polarity::phase {real imag} {
    foreach value [list $real $imag] {
        if {![spice::number $value]} { error "response is not a number: $value" }
    }
    if {$real == 0 && $imag == 0} { error "response is zero" }
    return [expr {atan2($imag, $real) * 180 / acos(-1)}]
}

proc polarity::sign {degrees} {
    variable bound
    if {![spice::number $degrees]} { error "phase is not a number: $degrees" }
    set phase [expr {fmod(fmod($degrees, 360.0) + 540.0, 360.0) - 180.0}]
    if {abs($phase) <= $bound} { return + }
    if {180.0 - abs($phase) <= $bound} { return - }
    error [format "undecided sign: phase %.1f deg is more than %g deg from 0 and from 180" $degrees $bound]
}

# Real and imaginary parts at a frequency inside the sweep, interpolated in log frequency
proc polarity::at {frequency real imag target} {
    for {set i 0} {$i < [llength $frequency] - 1} {incr i} {
        set low [lindex $frequency $i]
        set high [lindex $frequency [expr {$i + 1}]]
        if {$low <= $target && $target <= $high} {
            set weight [expr {log($target / $low) / log($high / $low)}]
            set values {}
            foreach column [list $real $imag] {
                set a [lindex $column $i]
                set b [lindex $column [expr {$i + 1}]]
                lappend values [expr {$a + $weight * ($b - $a)}]
            }
            return $values
        }
    }
    error "frequency $target Hz lies outside the sweep"
}

# HP at the top of the sweep, BP at f0, LP at the bottom
proc polarity::measure {data f0} {
    variable outputs
    variable span
    if {![spice::number $f0] || $f0 <= 0} { error "f0 $f0 is not a positive number" }
    set frequency [dict get $data frequency]
    for {set i 1} {$i < [llength $frequency]} {incr i} {
        if {[lindex $frequency $i] <= [lindex $frequency [expr {$i - 1}]]} { error "sweep frequencies do not rise at point $i" }
    }
    set bottom [lindex $frequency 0]
    set top [lindex $frequency end]
    if {$top < $span * $f0} { error [format "sweep ends at %g Hz, below %g f0" $top $span] }
    if {$bottom > $f0 / $span} { error [format "sweep starts at %g Hz, above f0/%g" $bottom $span] }

    set result [dict create]
    foreach output $outputs {
        set real [dict get $data ${output}_real]
        set imag [dict get $data ${output}_imag]
        switch -- $output {
            hp { set point [list [lindex $real end] [lindex $imag end]] }
            bp { set point [at $frequency $real $imag $f0] }
            lp { set point [list [lindex $real 0] [lindex $imag 0]] }
        }
        set degrees [phase {*}$point]
        if {[catch {sign $degrees} mark]} { error "[string toupper $output]: $mark" }
        dict set result $output $mark
        dict set result ${output}_deg $degrees
    }
    return $result
}

# NGSPICE RUN OF ONE ROW
proc polarity::simulate {folder row signs} {
    variable bench
    variable outputs
    set params {}
    foreach index {1 2 3 4 5 6} {
        lappend params s$index [expr {[dict get $signs g$index] eq "+" ? 1 : -1}]
    }
    set place [file join $folder row$row]
    file delete -force [file join $place khn_ideal_ac.txt]
    set deck [spice::deck $place row$row [spice::corner tt] 27 $bench {} $params]
    spice::run $deck
    set names frequency
    foreach output $outputs { lappend names ${output}_real ${output}_imag }
    set data [ac::columns [file join $place khn_ideal_ac.txt] $names]
    # BP's sign is read at the f0 that the bandpass fit gives, since its phase at f0 is the question
    if {[catch {ac::fit [dict get $data frequency] [dict get $data bp_real] [dict get $data bp_imag]} fitted]} { error "row $row: $fitted" }
    if {[catch {measure $data [dict get $fitted f0_hz]} result]} { error "row $row: $result" }
    return $result
}

# COMPARISON WITH THE TABLE
proc polarity::compare {table measured} {
    variable outputs
    set mismatches {}
    dict for {row signs} $table {
        if {![dict exists $measured $row]} { error "row $row was not measured" }
        foreach output $outputs {
            set expected [dict get $signs $output]
            set found [dict get $measured $row $output]
            if {$expected ne $found} { lappend mismatches [list $row $output $expected $found] }
        }
    }
    return $mismatches
}

proc polarity::verdict {table mismatches} {
    set count [dict size $table]
    if {![llength $mismatches]} { return "PASS polarity: $count of $count rows match Table 1" }
    set rows {}
    set notes {}
    foreach mismatch $mismatches {
        lassign $mismatch row output expected found
        lappend rows $row
        lappend notes "row $row [string toupper $output] table $expected measured $found"
    }
    set matched [expr {$count - [llength [lsort -unique $rows]]}]
    return "FAIL polarity: $matched of $count rows match Table 1 ([join $notes {, }])"
}

proc polarity::run {fixture folder} {
    variable outputs
    set table [table $fixture]
    puts "row  g1..g6       table  measured  phase HP, BP, LP (deg)"
    set measured [dict create]
    dict for {row signs} $table {
        set result [simulate $folder $row $signs]
        dict set measured $row $result
        set expected {}
        set found {}
        set phases {}
        foreach output $outputs {
            lappend expected [dict get $signs $output]
            lappend found [dict get $result $output]
            lappend phases [format %7.1f [expr {round([dict get $result ${output}_deg] * 10) / 10.0}]]
        }
        set gains {}
        foreach index {1 2 3 4 5 6} { lappend gains [dict get $signs g$index] }
        puts [format "%-4s %-12s %-6s %-9s %s" $row $gains $expected $found [join $phases ""]]
    }
    return [verdict $table [compare $table $measured]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set fixture $polarity::fixture
    set folder $polarity::folder
    foreach {option value} $argv {
        switch -- $option {
            -fixture { set fixture $value }
            -folder { set folder $value }
            default { puts "FAIL polarity: unknown option $option"; exit 2 }
        }
    }
    if {[catch {polarity::run $fixture $folder} line]} {
        puts "FAIL polarity: $line"
        exit 1
    }
    puts $line
    exit [expr {![string match PASS* $line]}]
}
