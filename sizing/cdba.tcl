# Writes the CDBA schematics from sizing/cdba_params.tcl, and their noise views for the benches

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

namespace eval cdba {
    variable variants {sum int}
    variable ports "XP XN Z O IB VDD VSS"
    variable res_width 0.69
    variable res_segment 60.0 ;# kohm, largest segment of a resistor
    variable res_sheet 2000.0
    variable mim_area 1.99978 ;# fF/um2 at tt, sizing/tables/kit.csv
    variable mim_edge 0.151688 ;# fF/um
    variable lines {}
}

proc cdba::emit {line} {
    variable lines
    lappend lines $line
}

# DEVICES
proc cdba::mos {name drain gate source body type width length count} {
    if {$count < 1} { error "$name has $count fingers" }
    if {$length < 0.35} { error "$name has L = $length um, below 0.35" }
    if {$width < 0.42} { error "$name has W = $width um, below 0.42" }
    set model [dict get {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt} $type]
    for {set i 0} {$i < $count} {incr i} {
        emit "X${name}_$i $drain $gate $source $body $model W=$width L=$length"
    }
}

# A resistor is a chain of equal res_xhigh_po segments of W = 0.69 um, each of 60 kohm or less.
proc cdba::resistance_length {kohm} {
    variable res_width
    variable res_sheet
    set effective [expr {$res_width - 0.056}]
    set head [expr {188.2 / ($effective + 1.41)}]
    set body [expr {$kohm * 1e3 - 2 * $head}]
    if {$body <= 0} { error "resistor of $kohm kohm is shorter than its heads" }
    return [format %.3f [expr {$body * $effective / $res_sheet + 0.0592}]]
}

proc cdba::res {name a b kohm} {
    variable res_width
    variable res_segment
    if {$kohm <= 0} { error "$name has $kohm kohm" }
    set segments [expr {int(ceil($kohm / $res_segment - 1e-9))}]
    set length [resistance_length [expr {double($kohm) / $segments}]]
    set from $a
    for {set i 0} {$i < $segments} {incr i} {
        set to [expr {$i == $segments - 1 ? $b : "${name}_n$i"}]
        emit "X${name}_$i $from $to VSS sky130_fd_pr__res_xhigh_po W=$res_width L=$length"
        set from $to
    }
}

# One square MiM plate, sized from the kit's area and edge capacitance
proc cdba::cap {name a b pf} {
    variable mim_area
    variable mim_edge
    set ff [expr {$pf * 1e3}]
    set side [expr {(-4 * $mim_edge + sqrt(16 * $mim_edge ** 2 + 4 * $mim_area * $ff)) / (2 * $mim_area)}]
    if {$side < 2} { error "$name of $pf pF is below the smallest plate" }
    set side [format %.2f $side]
    emit "X$name $a $b sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
}

# CIRCUIT
proc cdba::netlist {variant values} {
    variable lines
    variable ports
    set lines {}
    foreach key {sensor_tail pair_fingers fold sensor_load x_resistor cm_reference snubber buffer_bias buffer_cap follower_fingers follower_length pullup_sinks pullup_fingers pullup_replica pullup_resistor pullup_bias} {
        if {![dict exists $values $key]} { error "cdba($variant) has no $key" }
        set $key [dict get $values $key]
    }
    foreach key {sensor_tail fold pair_fingers buffer_bias follower_fingers pullup_sinks pullup_fingers pullup_replica} {
        if {![string is integer -strict [set $key]] || [set $key] < 1} { error "cdba($variant) $key [set $key] is not a whole number" }
    }
    if {$sensor_tail % 2 || $buffer_bias % 2} { error "cdba($variant) tail and buffer bias must be even, in fingers of 2 uA" }
    foreach key {pullup_resistor pullup_bias} {
        if {![string is double -strict [set $key]] || [set $key] <= 0} { error "cdba($variant) $key [set $key] is not a value above zero" }
    }
    emit ".subckt cdba_$variant $ports"

    emit "* BIAS"
    mos MB0 IB IB nb0 VSS n 1 4 2
    res RB0 nb0 VSS 100
    mos MB1 pbd IB nb1 VSS n 1 4 2
    res RB1 nb1 VSS 100
    mos MB2 pbd pbd pb2 VDD p 1 2 2
    res RB2 VDD pb2 200
    res RFN IB nbf 1000
    cap CFN nbf VSS 5
    res RFP pbd pbq 1000
    cap CFP pbq VDD 5

    emit "* XP - XN SENSOR"
    mos M0 s pbq pt0 VDD p 4 2 [expr {$sensor_tail / 2}]
    res RT0 VDD pt0 [expr {200.0 / $sensor_tail}]
    mos M1 a XP s s p 4 1 $pair_fingers
    mos M2 b XN s s p 4 1 $pair_fingers
    set fold_kohm [expr {350.0 / ($sensor_tail / 2.0 + $fold)}]
    res RLA a VSS $fold_kohm
    res RLB b VSS $fold_kohm
    mos M3 gp vc a VSS n 1 0.5 $fold
    mos M4 gn vc b VSS n 1 0.5 $fold
    mos MRC vc vc ar VSS n 1 0.5 1
    res RAR ar VSS 350
    cap CAR ar VSS 5
    cap CVC vc VSS 5
    mos MRS vc pbq prs VDD p 1 2 2
    res RRS VDD prs 200
    mos M5 gn e p5 VDD p 1 1 $fold
    res R5 VDD p5 [expr {60.0 / $fold}]
    mos M6 gp e p6 VDD p 1 1 $fold
    res R6 VDD p6 [expr {60.0 / $fold}]
    cap CGN gn VSS $sensor_load
    cap CGP gp VSS $sensor_load

    emit "* X STAGE"
    mos M7 k gn XN VSS n 4 1 6
    mos M8 Z gp XP VSS n 4 1 6
    res RXP XP VSS $x_resistor
    res RXN XN VSS $x_resistor
    if {$snubber} {
        res RSN XP nsn 25
        cap CSN nsn XN 0.12
    }
    mos M9 k k p9 VDD p 4 2 8
    res R9 VDD p9 20
    mos M10 Z k p10 VDD p 4 2 8
    res R10 VDD p10 20

    emit "* BIAS BALANCE"
    mos M7S ks gn XN VSS n 1.5 1 1
    mos M8S ks gp XP VSS n 1.5 1 1
    mos MKS ks ks pks VDD p 1 1 2
    res RKS VDD pks 50
    mos MKM e ks pkm VDD p 1 1 2
    res RKM VDD pkm 50
    mos MKR e nbf nkr VSS n 1 4 1
    res RKR nkr VSS [expr {100.0 / $cm_reference}]
    res REM e eb 1000
    cap CE e nce 1
    res RCE nce VDD 300
    mos MEB eb eb peb VDD p 1 1 1
    res REB VDD peb 60
    mos MEBS eb nbf nebs VSS n 1 4 2
    res REBS nebs VSS 100

    emit "* BUFFER"
    mos MF d Z O O n 4 $follower_length $follower_fingers
    mos MBF d pbq pbf VDD p 4 2 [expr {$buffer_bias / 2}]
    res RBF VDD pbf [expr {200.0 / $buffer_bias}]
    mos MS O d VSS VSS n 4 0.5 10
    cap CDD d VSS $buffer_cap
    # The pull-up's gate follows the replica through a linear resistor, so the supply ramp leaves no
    # charge on CB. The replica's degeneration scales with its share of the pull-up's fingers.
    mos MU O u pu VDD p 4 0.5 $pullup_fingers
    res RPU VDD pu $pullup_resistor
    cap CB d u 1
    res RBU u vur $pullup_bias
    mos MUD vur vur pud VDD p 4 0.5 $pullup_replica
    res RPUD VDD pud [expr {double($pullup_fingers) / $pullup_replica * $pullup_resistor}]
    mos MUS vur nbf nus VSS n 1 4 $pullup_sinks
    res RUS nus VSS [expr {200.0 / $pullup_sinks}]
    emit ".ends"
    return [join $lines \n]\n
}

# SUMMER COMPENSATION
# The plate at Z1 and Y from Xp to O through its damping resistor, as the loop bench places them
proc cdba::compensation {values} {
    variable lines
    set lines {}
    foreach key {plate y y_resistor} {
        if {![dict exists $values $key]} { error "compensation has no $key" }
        if {![string is double -strict [dict get $values $key]] || [dict get $values $key] < 0} {
            error "compensation $key [dict get $values $key] is not a value of zero or more"
        }
    }
    emit ".subckt cdba_compensation Z XP O VSS"
    if {[dict get $values plate] > 0} { cap CZ Z VSS [dict get $values plate] }
    if {[dict get $values y] > 0} {
        if {[dict get $values y_resistor] <= 0} { error "Y needs a damping resistor" }
        cap CY XP ny [dict get $values y]
        res RY ny O [dict get $values y_resistor]
    }
    emit ".ends"
    return [join $lines \n]\n
}

# MESSAGES OF THE OPERATING POINT
# Where the direct Newton steps fail, ngspice's gmin stepping reports singular matrices at the nodes
# inside a res_xhigh_po chain, at a segment's heads and at the snubber node, and a failed step can
# overflow the body expression, or in source stepping reach its subtraction with 0 or inf and -inf. The
# benches that accept these messages check the solution that follows.
# The instance is a regular expression of the CDBA's instance names.
proc cdba::tolerated {instance} {
    set node "${instance}\\.(?:r\[a-z0-9\]+_n\\d+|x\[a-z0-9\]+_\\d+\\.t\[12\]|nsn)"
    return [list "Warning: singular matrix:\\s+check nodes? ${node}(?: and ${node})?" \
        {Error: [-+]?[0-9.]+e[-+][0-9]+, 2 out of range for \^} {Error: (?:0|inf), -inf out of range for -}]
}

# NODESETS FROM AN OPERATING POINT
# ngspice's print all after an op gives name = value lines. Every node voltage becomes a nodeset; the
# printed vectors of the control script are nodesets of names that are no node, which ngspice passes by.
proc cdba::nodesets {source target} {
    if {![file readable $source]} { error "operating point $source not readable" }
    set channel [open $source]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} { close $channel; error "unreadable operating point line: $line" }
        if {![spice::number $value]} { close $channel; error "operating point $name is not a number: $value" }
        if {[string match *#* $name] || [string match *(* $name]} { continue }
        lappend lines ".nodeset v($name)=$value"
    }
    close $channel
    if {[llength $lines] < 10} { error "operating point $source holds [llength $lines] node voltages" }
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $target
}

# NOISE VIEW
# ngspice gives the res_xhigh_po body no thermal noise, because its value is an expression in v(). The
# view adds beside each segment a resistor of the body's value and a VCCS that cancels its conductance,
# so the pair adds only 4kT/R of noise current and the DC and AC solution is unchanged.
proc cdba::noise_view {source target} {
    variable res_width
    set channel [open $source]
    set text [read $channel]
    close $channel
    set out {}
    set added 0
    foreach line [split $text \n] {
        lappend out $line
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\s+W=(\S+)\s+L=(\S+)$} $line -> name a b width length]} {
            if {[regexp -nocase {res_xhigh_po} $line]} { error "unparsed resistor line: $line" }
            continue
        }
        set crowding [expr {0.056 + 0.0672 * max(0.69 - $width, 0)}]
        set body "sw_sky130_fd_pr__res_xhigh_po_rs*($length-0.0592)/($width-$crowding+2*sw_polycd)"
        lappend out "RN$name $a $b {$body}" "GN$name $a $b $a $b {-1/($body)}"
        incr added
    }
    if {!$added} { error "$source has no res_xhigh_po segment" }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $added
}

# The values of a variant. The parameter file sets the array cdba in this procedure's scope.
proc cdba::values {variant} {
    source [file join $spice::root sizing cdba_params.tcl]
    if {![info exists cdba($variant)]} { error "sizing/cdba_params.tcl has no variant $variant" }
    return $cdba($variant)
}

proc cdba::compensation_values {} {
    source [file join $spice::root sizing cdba_params.tcl]
    if {![info exists compensation]} { error "sizing/cdba_params.tcl has no compensation" }
    return $compensation
}

# The text of a variant's schematic, or of the summer's compensation
proc cdba::text {variant} {
    if {$variant eq "compensation"} {
        set body [compensation [compensation_values]]
    } else {
        set body [netlist $variant [values $variant]]
    }
    return "* generated by sizing/cdba.tcl from sizing/cdba_params.tcl\n$body"
}

proc cdba::write {} {
    variable variants
    foreach variant [concat $variants compensation] {
        set path [file join $spice::root cells cdba_$variant.spice]
        set channel [open $path w]
        puts -nonewline $channel [text $variant]
        close $channel
    }
}

if {[info script] eq $::argv0} {
    if {[catch cdba::write message]} {
        puts stderr "FAIL $message"
        exit 1
    }
}
