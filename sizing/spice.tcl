# ngspice runs at a corner of the specification, with the kit's combined models as signoff uses them

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable continuous {
        models_global.spice models_fet.spice models_bjt.spice models_diodes.spice
        models_resistors.spice models_capacitors.spice
    }
}

# Tcl reads nan and inf as doubles, so numbers are matched by pattern
proc spice::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# CORNERS OF THE LIMITS FILE
proc spice::corners {{limits ""}} {
    variable root
    if {$limits eq ""} { set limits [file join $root signoff shaper.limits.toml] }
    if {![file readable $limits]} { error "limits file $limits not readable" }
    set channel [open $limits]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} { lappend corners $current }
            set current [expr {$line eq {[[corner]]} ? [dict create res typical cap typical] : ""}]
            continue
        }
        if {$current eq "" || $line eq "" || [string match #* $line]} { continue }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} { error "unreadable corner line: $line" }
        dict set current $key $value
    }
    if {$current ne ""} { lappend corners $current }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "corner without $key: $corner" }
        }
        foreach key {vdd temp} {
            if {![number [dict get $corner $key]]} { error "corner [dict get $corner name]: $key is not a number" }
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni {typical high low}} { error "corner [dict get $corner name]: $key [dict get $corner $key]" }
        }
    }
    if {![llength $corners]} { error "no corner in $limits" }
    return $corners
}

proc spice::corner {name {limits ""}} {
    foreach corner [corners $limits] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner $name"
}

# DECK
# A seed switches the kit's mismatch on, with that seed for its random draws
proc spice::header {corner temp {seed ""}} {
    variable continuous
    set pdk $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set lines [list "* run at $process, [dict get $corner vdd] V, $temp C, res $res, cap $cap"]
    if {$seed eq ""} {
        lappend lines ".param MC_MM_SWITCH=0"
    } else {
        if {![string is integer -strict $seed] || $seed < 1} { error "seed $seed is not a positive integer" }
        lappend lines ".param MC_MM_SWITCH=1" ".option seed=$seed"
    }
    lappend lines ".param MC_PR_SWITCH=0"
    foreach name {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $name=1" }
    set suffix [dict create typical nom high high low low]
    lappend lines ".include $pdk/continuous/parameters_fet_$process.spice"
    lappend lines ".include $pdk/continuous/parameters_res_[dict get $suffix $res].spice"
    lappend lines ".include $pdk/continuous/parameters_cap_[dict get $suffix $cap].spice"
    foreach file $continuous { lappend lines ".include $pdk/continuous/$file" }
    lappend lines ".include $pdk/corners/$process.spice" ".include $pdk/corners/$process/specialized_cells.spice"
    lappend lines ".include $pdk/rescap/res_${res}__cap_${cap}.spice" ".include $pdk/rescap/res_${res}__cap_${cap}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# Sets values of the bench's own .param lines; a name that the bench does not define is an error
proc spice::override {body params bench} {
    foreach {key value} $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} { error "parameter name $key is garbled" }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$} $value]} { error "parameter $key has a garbled value $value" }
        set found 0
        set lines {}
        foreach line $body {
            if {[regexp -nocase {^\.param\s} $line] && [regsub "(\\s)$key=\\S+" $line "\\1$key=$value" line]} { set found 1 }
            lappend lines $line
        }
        if {!$found} { error "[file tail $bench] has no parameter $key" }
        set body $lines
    }
    return $body
}

# Writes FOLDER/NAME.sp from the header, the netlists and the bench without its title line
proc spice::deck {folder name corner temp bench {netlists {}} {params {}} {seed ""}} {
    variable root
    file mkdir $folder
    set lines [header $corner $temp $seed]
    foreach netlist $netlists {
        if {![file readable $netlist]} { error "netlist $netlist not readable" }
        lappend lines ".include [file normalize $netlist]"
    }
    if {![file readable $bench]} { error "bench $bench not readable" }
    set channel [open $bench]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body [override $body $params $bench]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join [concat $lines $body] \n]
    close $channel
    file copy -force [file join $root benches spiceinit] [file join $folder .spiceinit]
    return $path
}

proc spice::run {deck {tolerated {}}} {
    set folder [file dirname $deck]
    set status [catch {exec -ignorestderr sh -c "cd [list $folder] && ngspice -b [list [file tail $deck]] 2>&1"} output]
    if {$status} { error "ngspice failed on $deck: [string range $output end-400 end]" }
    check $output $deck $tolerated
    return $output
}

# ngspice exits 0 after an aborted analysis, so its messages are read. A caller may name messages that
# its own checks of the solution cover, each as a regular expression that must match the whole line.
proc spice::check {output {deck ngspice} {tolerated {}}} {
    foreach line [split $output \n] {
        set known 0
        foreach pattern $tolerated {
            if {[regexp "^(?:$pattern)\$" [string trim $line]]} { set known 1 }
        }
        if {$known} { continue }
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            error "ngspice reported on $deck: [string trim $line]"
        }
    }
    return $output
}

# FIGURES PRINTED AS NAME = NUMBER
proc spice::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name in $names} {
                if {![number $value]} { error "figure $name is not a number: $value" }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "figure $name missing from the simulation output" }
    }
    return $found
}
