package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# LISTED MISSES
set misses [dict create]
set listing [file join $here misses.txt]
if {![file isfile $listing]} {
    puts "cannot read $listing"
    exit 1
}
set channel [open $listing r]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    if {[string trim $line] eq ""} { continue }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "misses.txt:$number: expected a test name and a reason"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# OUTCOME OF EACH TEST
# The wrapper must be in place before the test files import tcltest::test.
set outcomes {}
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    set skipped $numTests(Skipped)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$numTests(Failed) > $failed} {
        lappend ::outcomes $name failed
    } elseif {$numTests(Skipped) > $skipped} {
        lappend ::outcomes $name skipped
    } else {
        lappend ::outcomes $name passed
    }
}

# TEST FILES
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} { lappend outcomes "test files" missing }
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend outcomes [file tail $file] "stopped by an error"
    }
}

# SUMMARY
set passed 0
set failed 0
set names {}
foreach {name outcome} $outcomes {
    lappend names $name
    set listed [dict exists $misses $name]
    if {$outcome eq "passed"} {
        incr passed
        if {$listed} { puts "listed miss now passes: $name" }
    } elseif {$listed} {
        puts "listed miss: $name  [dict get $misses $name]"
    } else {
        incr failed
        puts "$outcome: $name"
    }
}
dict for {name reason} $misses {
    if {$name ni $names} {
        incr failed
        puts "listed miss matches no test: $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
