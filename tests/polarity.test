package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks polarity.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test polarity]
file delete -force $scratch
file mkdir $scratch

# HP, BP and LP of the ideal biquad with f0 = 1 Hz, |G1| = |G5| = sqrt(2) and the other conductances 1
proc biquad {signs from to perdecade} {
    foreach index {1 2 3 4 5 6} {
        set g$index [expr {([dict get $signs g$index] eq "+" ? 1.0 : -1.0) * ($index in {1 5} ? sqrt(2) : 1.0)}]
    }
    set a [expr {$g2 * $g5 / $g4}]
    set b [expr {$g2 * $g3 * $g6 / $g4}]
    set data [dict create]
    set count [expr {int(round(log10($to / $from) * $perdecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$from * pow(10, double($i) / $perdecade)}]
        set x $f
        set dr [expr {$b - $x * $x}]
        set di [expr {$a * $x}]
        set dd [expr {$dr * $dr + $di * $di}]
        set hp [expr {-$g1 / $g4 * $x * $x}]
        set bp [expr {$g1 * $g2 / $g4 * $x}]
        set lp [expr {$g1 * $g2 * $g3 / $g4}]
        dict lappend data frequency $f
        dict lappend data hp_real [expr {$hp * $dr / $dd}]
        dict lappend data hp_imag [expr {-$hp * $di / $dd}]
        dict lappend data bp_real [expr {$bp * $di / $dd}]
        dict lappend data bp_imag [expr {$bp * $dr / $dd}]
        dict lappend data lp_real [expr {$lp * $dr / $dd}]
        dict lappend data lp_imag [expr {-$lp * $di / $dd}]
    }
    return $data
}

# Exit status and printed lines of the check, without the line that exec adds on a failure
proc check {args} {
    set status [catch {exec tclsh [file join $::root checks polarity.tcl] {*}$args} output options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} { error $output }
        set code [lindex $reason 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

proc rotated {degrees} {
    set angle [expr {$degrees * acos(-1) / 180}]
    polarity::phase [expr {cos($angle)}] [expr {sin($angle)}]
}

# SIGN DECISION
test polarity-sign-in-phase {5 degrees either way is +} -body {
    list [polarity::sign [rotated 5]] [polarity::sign [rotated -5]]
} -result {+ +}
test polarity-sign-inverted {175 degrees either way is -} -body {
    list [polarity::sign [rotated 175]] [polarity::sign [rotated -175]]
} -result {- -}
test polarity-sign-inside-bound {9 and 171 degrees are decided} -body {
    list [polarity::sign [rotated 9]] [polarity::sign [rotated 171]]
} -result {+ -}
test polarity-sign-quadrature {90 degrees is undecided} -body {
    polarity::sign [rotated 90]
} -returnCodes error -match glob -result {undecided sign: phase 90.0 deg*}
test polarity-sign-past-bound-low {11 degrees is undecided} -body {
    polarity::sign [rotated 11]
} -returnCodes error -match glob -result {undecided sign: phase 11.0 deg*}
test polarity-sign-past-bound-high {169 degrees is undecided} -body {
    polarity::sign [rotated 169]
} -returnCodes error -match glob -result {undecided sign: phase 169.0 deg*}
test polarity-phase-zero {a zero response has no sign} -body {
    polarity::phase 0.0 0.0
} -returnCodes error -result {response is zero}
test polarity-phase-garbled {a response that is no number is an error} -body {
    polarity::phase nan 0.0
} -returnCodes error -result {response is not a number: nan}

# FIXTURE
test polarity-table-read {the fixture holds the eight rows of Table 1} -body {
    set table [polarity::table $polarity::fixture]
    list [dict size $table] [dict get $table 5]
} -result {8 {g1 - g2 - g3 + g4 + g5 - g6 - hp - bp + lp +}}
test polarity-table-garbled {a garbled sign is an error} -body {
    polarity::table [file join $cases polarity_garbled.csv]
} -returnCodes error -match glob -result {*line 6: g5 is not a sign: _}
test polarity-table-no-column {a missing column is an error} -body {
    polarity::table [file join $cases polarity_no_column.csv]
} -returnCodes error -match glob -result {*line 2: header row,g1,g2,g3,g4,g5,g6,hp,bp, expected *}
test polarity-table-missing {a missing fixture is an error} -body {
    polarity::table [file join $cases polarity_absent.csv]
} -returnCodes error -match glob -result {fixture * not readable}
test polarity-table-empty {an empty fixture is an error} -body {
    polarity::table [file join $cases polarity_empty.csv]
} -returnCodes error -match glob -result {fixture * has no header}

# RESPONSE OF A SWEEP
test polarity-measure-rows {the ideal responses give each row's signs} -body {
    set table [polarity::table $polarity::fixture]
    set wrong {}
    dict for {row signs} $table {
        set result [polarity::measure [biquad $signs 0.001 1000 100] 1.0]
        foreach output {hp bp lp} {
            if {[dict get $result $output] ne [dict get $signs $output]} { lappend wrong $row $output }
        }
    }
    set wrong
} -result {}
test polarity-measure-between {BP at an f0 between two samples is interpolated} -body {
    set signs [dict get [polarity::table $polarity::fixture] 3]
    set result [polarity::measure [biquad $signs 0.0012 1200 10] 1.0]
    expr {abs(abs([dict get $result bp_deg]) - 180) < 0.5}
} -result 1
test polarity-measure-off-centre {BP read at twice f0 is undecided} -body {
    polarity::measure [biquad [dict get [polarity::table $polarity::fixture] 1] 0.001 1000 100] 0.5
} -returnCodes error -match glob -result {BP: undecided sign*}
test polarity-measure-short {a sweep that ends below 100 f0 is an error} -body {
    polarity::measure [biquad [dict get [polarity::table $polarity::fixture] 1] 0.001 10 100] 1.0
} -returnCodes error -match glob -result {sweep ends at 10 Hz*}
test polarity-measure-late {a sweep that starts above f0/100 is an error} -body {
    polarity::measure [biquad [dict get [polarity::table $polarity::fixture] 1] 0.1 1000 100] 1.0
} -returnCodes error -match glob -result {sweep starts at 0.1 Hz*}

# COMPARISON
test polarity-compare-match {the table against itself passes} -body {
    set table [polarity::table $polarity::fixture]
    set mismatches [polarity::compare $table $table]
    list $mismatches [polarity::verdict $table $mismatches]
} -result {{} {PASS polarity: 8 of 8 rows match Table 1}}
test polarity-compare-swapped {one swapped sign is reported} -body {
    set table [polarity::table [file join $cases polarity_swapped.csv]]
    set mismatches [polarity::compare $table [polarity::table $polarity::fixture]]
    list $mismatches [polarity::verdict $table $mismatches]
} -result {{{6 bp - +}} {FAIL polarity: 7 of 8 rows match Table 1 (row 6 BP table - measured +)}}
test polarity-compare-unmeasured {a row without a measurement is an error} -body {
    set table [polarity::table $polarity::fixture]
    polarity::compare $table [dict remove $table 8]
} -returnCodes error -result {row 8 was not measured}

# NGSPICE RUNS
test polarity-run-failed {a run that ngspice cannot finish is an error} -setup {
    set bench $polarity::bench
    set polarity::bench [file join $cases polarity_broken.sp]
} -body {
    polarity::run $polarity::fixture [file join $scratch broken]
} -cleanup {
    set polarity::bench $bench
} -returnCodes error -match glob -result {ngspice *} -output {row  g1..g6       table  measured  phase HP, BP, LP (deg)
}
test polarity-check-missing-fixture {the check fails without its fixture} -body {
    lassign [check -fixture [file join $cases polarity_absent.csv] -folder [file join $scratch absent]] code lines
    list $code [string match {FAIL polarity: fixture * not readable} [lindex $lines end]]
} -result {1 1}
test polarity-check-eight-rows {all eight rows through ngspice match Table 1} -body {
    lassign [check -folder [file join $scratch run]] code lines
    list $code [lindex $lines end] [llength [lsearch -all -regexp $lines {^[1-8] }]]
} -result {0 {PASS polarity: 8 of 8 rows match Table 1} 8}

cleanupTests
