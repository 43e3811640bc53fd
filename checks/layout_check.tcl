package require Tcl 8.6

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable path [list [file join $root leaf] [file join $root build mag]]
    variable taps {guard_ptap {psubdiff psubdiffcont} guard_ntap {nsubdiff nsubdiffcont}}
    variable dummies {nfet_dummy pfet_dummy}
    variable actives {nfet_finger pfet_finger}
    variable mim_dummies {mim_dummy}
    variable mim_layers {mimcap mimcapcontact}
    variable orientations {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0} {-1 0 0 1} {1 0 0 -1} {0 1 1 0} {0 -1 -1 0}}
    variable cells [dict create]
    variable boxes [dict create]
}

# PARSER

proc layout::integer {word where} {
    if {![regexp {^-?[0-9]+$} $word]} { error "$where: malformed number '$word'" }
    return [scan $word %lld]
}

# Coordinates become 5 nm units: a file without magscale is in 10 nm, magscale a b in 10 nm * a/b.
proc layout::scaled {words scale where} {
    lassign $scale multiplier divisor
    set values {}
    foreach word $words {
        set product [expr {[integer $word $where] * $multiplier}]
        if {$product % $divisor} { error "$where: $word is off the 5 nm grid" }
        lappend values [expr {$product / $divisor}]
    }
    return $values
}

proc layout::span {low high} {
    set step [expr {$high >= $low ? 1 : -1}]
    set values {}
    for {set value $low} {1} {incr value $step} {
        lappend values $value
        if {$value == $high} { break }
    }
    return $values
}

# One entry per array element. Array steps are in the child's coordinates, so they go through
# the transform before they move the element.
proc layout::close_use {uses use} {
    if {![dict size $use]} { return $uses }
    foreach key {transform box} {
        if {![dict exists $use $key]} { error "[dict get $use where]: use has no $key line" }
    }
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use array] xlow xhigh xsep ylow yhigh ysep
    set instance [dict get $use instance]
    foreach x [span $xlow $xhigh] {
        foreach y [span $ylow $yhigh] {
            set name $instance
            if {$xlow != $xhigh && $ylow != $yhigh} {
                append name "\[$x,$y\]"
            } elseif {$xlow != $xhigh} {
                append name "\[$x\]"
            } elseif {$ylow != $yhigh} {
                append name "\[$y\]"
            }
            set dx [expr {($x - $xlow) * $xsep}]
            set dy [expr {($y - $ylow) * $ysep}]
            set transform [list $a $b [expr {$c + $a * $dx + $b * $dy}] $d $e [expr {$f + $d * $dx + $e * $dy}]]
            lappend uses [dict create cell [dict get $use cell] instance $name transform $transform]
        }
    }
    return $uses
}

proc layout::read_mag {file} {
    variable orientations
    if {![file isfile $file]} { error "$file: no such file" }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set scale {2 1}
    set section header
    set layer ""
    set layers [dict create]
    set uses {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set where "$file:$number"
        set words [regexp -all -inline {\S+} $line]
        set count [llength $words]
        if {!$count} { continue }
        if {$section eq "end"} { error "$where: text after << end >>" }
        if {$number == 1} {
            if {$words ne "magic"} { error "$where: not a Magic layout" }
            continue
        }
        set bad "$where: unrecognised line '$line'"
        switch -- [lindex $words 0] {
            tech {
                if {$section ne "header" || $count != 2} { error $bad }
            }
            magscale {
                if {$section ne "header" || $count != 3} { error $bad }
                set numerator [integer [lindex $words 1] $where]
                set denominator [integer [lindex $words 2] $where]
                if {$numerator <= 0 || $denominator <= 0} { error $bad }
                set scale [list [expr {2 * $numerator}] $denominator]
            }
            timestamp {
                if {$section ni {header use} || $count != 2} { error $bad }
                integer [lindex $words 1] $where
            }
            << {
                if {$count != 3 || [lindex $words 2] ne ">>"} { error $bad }
                set uses [close_use $uses $use]
                set use {}
                set section [lindex $words 1]
                if {$section ni {end labels properties}} {
                    set layer $section
                    set section layer
                }
            }
            rect {
                if {$section ne "layer" || $count != 5} { error $bad }
                lassign [scaled [lrange $words 1 4] $scale $where] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} { error "$where: empty or inverted rect" }
                dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            }
            use {
                if {$count ni {3 4}} { error $bad }
                set uses [close_use $uses $use]
                set use [dict create cell [lindex $words 1] instance [lindex $words 2] array {0 0 0 0 0 0} where $where]
                set section use
            }
            array {
                if {$section ne "use" || $count != 7} { error $bad }
                lassign [lrange $words 1 end] xlow xhigh xsep ylow yhigh ysep
                set xsep [scaled [list $xsep] $scale $where]
                set ysep [scaled [list $ysep] $scale $where]
                set indices [lmap word [list $xlow $xhigh $ylow $yhigh] { integer $word $where }]
                lassign $indices xlow xhigh ylow yhigh
                dict set use array [list $xlow $xhigh $xsep $ylow $yhigh $ysep]
            }
            transform {
                if {$section ne "use" || $count != 7} { error $bad }
                lassign [lrange $words 1 end] a b c d e f
                set matrix [lmap word [list $a $b $d $e] { integer $word $where }]
                if {$matrix ni $orientations} { error "$where: transform is not a Manhattan orientation" }
                lassign $matrix a b d e
                lassign [scaled [list $c $f] $scale $where] c f
                dict set use transform [list $a $b $c $d $e $f]
            }
            box {
                if {$section ne "use" || $count != 5} { error $bad }
                dict set use box [scaled [lrange $words 1 4] $scale $where]
            }
            rlabel - flabel {
                if {$section ne "labels"} { error $bad }
                set first [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                if {$count < $first + 6} { error $bad }
                scaled [lrange $words $first [expr {$first + 3}]] $scale $where
                integer [lindex $words [expr {$first + 4}]] $where
            }
            port {
                if {$section ne "labels" || $count < 3} { error $bad }
                integer [lindex $words 1] $where
            }
            string {
                if {$section ne "properties" || $count < 2} { error $bad }
            }
            default {
                error $bad
            }
        }
    }
    if {$section ne "end"} { error "$file: no << end >>" }
    return [dict create file $file layers $layers uses $uses]
}

# HIERARCHY

proc layout::locate {name} {
    variable path
    foreach folder $path {
        set file [file join $folder $name.mag]
        if {[file isfile $file]} { return [file normalize $file] }
    }
    error "cell $name not found on the search path [join $path :]"
}

proc layout::cell {file {stack {}}} {
    variable cells
    set file [file normalize $file]
    if {[dict exists $cells $file]} { return [dict get $cells $file] }
    if {$file in $stack} { error "$file: cell contains itself" }

    set cell [read_mag $file]
    set uses {}
    foreach use [dict get $cell uses] {
        if {[catch {locate [dict get $use cell]} child]} { error "$file: $child" }
        cell $child [linsert $stack end $file]
        dict set use file $child
        lappend uses $use
    }
    dict set cell uses $uses
    dict set cells $file $cell
    return $cell
}

proc layout::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc layout::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# From paint and subcells without checkpaint; the box lines of the uses are not read back
proc layout::bbox {file} {
    variable cells
    variable boxes
    if {[dict exists $boxes $file]} { return [dict get $boxes $file] }

    set cell [dict get $cells $file]
    set rects {}
    dict for {layer list} [dict get $cell layers] {
        if {$layer ne "checkpaint"} { lappend rects {*}$list }
    }
    foreach use [dict get $cell uses] {
        lappend rects [transform_rect [dict get $use transform] [bbox [dict get $use file]]]
    }
    if {![llength $rects]} { error "$file: empty cell has no bounding box" }

    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    dict set boxes $file [list $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

# GUARD RINGS

# Indices of the boxes that the outside reaches around the walls
proc layout::reached {walls boxes} {
    set xs {}
    set ys {}
    foreach rect [concat $walls $boxes] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set column [dict create]
    set row [dict create]
    set index 0
    foreach x $xs { dict set column $x $index; incr index }
    set index 0
    foreach y $ys { dict set row $y $index; incr index }
    set width [expr {[llength $xs] - 1}]
    set height [expr {[llength $ys] - 1}]

    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $column $x1]} {$i < [dict get $column $x2]} {incr i} {
            for {set j [dict get $row $y1]} {$j < [dict get $row $y2]} {incr j} { set blocked($i,$j) 1 }
        }
    }

    # Diagonal steps let the outside pass where two wall rectangles touch only at a corner,
    # which Magic does not count as connected diffusion.
    set queue {{0 0}}
    set seen(0,0) 1
    for {set next 0} {$next < [llength $queue]} {incr next} {
        lassign [lindex $queue $next] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $width || $nj >= $height} { continue }
            if {[info exists seen($ni,$nj)] || [info exists blocked($ni,$nj)]} { continue }
            set seen($ni,$nj) 1
            lappend queue [list $ni $nj]
        }
    }

    set found {}
    set index 0
    foreach rect $boxes {
        lassign $rect x1 y1 x2 y2
        set hit 0
        for {set i [dict get $column $x1]} {$i < [dict get $column $x2] && !$hit} {incr i} {
            for {set j [dict get $row $y1]} {$j < [dict get $row $y2]} {incr j} {
                if {[info exists seen($i,$j)]} { set hit 1; break }
            }
        }
        if {$hit} { lappend found $index }
        incr index
    }
    return $found
}

proc layout::ring_failures {cell} {
    variable cells
    variable taps
    set walls [dict create guard_ptap {} guard_ntap {}]
    set segments [dict create guard_ptap 0 guard_ntap 0]
    set core {}
    set names {}
    foreach use [dict get $cell uses] {
        set name [dict get $use cell]
        set transform [dict get $use transform]
        if {![dict exists $taps $name]} {
            lappend core [transform_rect $transform [bbox [dict get $use file]]]
            lappend names [dict get $use instance]
            continue
        }
        dict incr segments $name
        set layers [dict get $cells [dict get $use file] layers]
        foreach layer [dict get $taps $name] {
            if {![dict exists $layers $layer]} { continue }
            foreach rect [dict get $layers $layer] { dict lappend walls $name [transform_rect $transform $rect] }
        }
    }

    set failures {}
    if {![llength $core]} { lappend failures "no core uses inside the guard rings" }
    # The inner ring ties the body: p+ around nfets, n+ in the well around pfets
    set inner [body_ring $cell]
    set outer [expr {$inner eq "guard_ptap" ? "guard_ntap" : "guard_ptap"}]
    foreach kind {guard_ptap guard_ntap} {
        if {![dict get $segments $kind]} {
            lappend failures "no $kind segments"
            continue
        }
        if {![llength [dict get $walls $kind]]} {
            lappend failures "$kind segments have no tap diffusion"
            continue
        }
        set targets $core
        if {$kind eq $outer} { lappend targets {*}[dict get $walls $inner] }
        set open {}
        set enclosed 0
        foreach index [reached [dict get $walls $kind] $targets] {
            if {$index < [llength $core]} { lappend open [lindex $names $index] } else { set enclosed 1 }
        }
        if {[llength $open]} {
            set shown [join [lrange $open 0 2] ", "]
            if {[llength $open] > 3} { append shown " and [expr {[llength $open] - 3}] more" }
            lappend failures "$kind ring is open, $shown reachable from outside"
        } elseif {$enclosed} {
            lappend failures "$outer ring does not enclose the $inner ring"
        }
    }
    return $failures
}

# Leaf names of the fingers below a cell
proc layout::finger_leaves {cell} {
    variable cells
    variable taps
    variable dummies
    variable actives
    set found {}
    foreach use [dict get $cell uses] {
        set name [dict get $use cell]
        if {[dict exists $taps $name]} { continue }
        if {$name in $dummies || $name in $actives} {
            lappend found $name
        } else {
            lappend found {*}[finger_leaves [dict get $cells [dict get $use file]]]
        }
    }
    return [lsort -unique $found]
}

proc layout::body_ring {cell} {
    set leaves [finger_leaves $cell]
    set nfets [expr {"nfet_finger" in $leaves || "nfet_dummy" in $leaves}]
    set pfets [expr {"pfet_finger" in $leaves || "pfet_dummy" in $leaves}]
    if {$nfets && $pfets} { error "nfet and pfet fingers share one guard ring" }
    return [expr {$pfets ? "guard_ntap" : "guard_ptap"}]
}

# DUMMIES

# Fingers below the cell as {kind path x1 y1 x2 y2} in the cell's coordinates
proc layout::fingers {cell {transform {1 0 0 0 1 0}} {prefix ""}} {
    variable cells
    variable taps
    variable dummies
    variable actives
    set found {}
    foreach use [dict get $cell uses] {
        set name [dict get $use cell]
        if {[dict exists $taps $name]} { continue }
        set absolute [compose $transform [dict get $use transform]]
        set path $prefix[dict get $use instance]
        if {$name in $dummies || $name in $actives} {
            set kind [expr {$name in $dummies ? "dummy" : "active"}]
            lappend found [list $kind $path {*}[transform_rect $absolute [bbox [dict get $use file]]]]
        } else {
            lappend found {*}[fingers [dict get $cells [dict get $use file]] $absolute $path/]
        }
    }
    return $found
}

# Fingers whose y ranges overlap, directly or through others, form one row
proc layout::rows {fingers} {
    set rows {}
    foreach finger [lsort -integer -index 3 $fingers] {
        lassign $finger kind path x1 y1 x2 y2
        if {[llength $rows] && $y1 < $top} {
            lset rows end [linsert [lindex $rows end] end $finger]
            set top [expr {max($top, $y2)}]
        } else {
            lappend rows [list $finger]
            set top $y2
        }
    }
    return [lmap row $rows { lsort -integer -index 2 [lsort -integer -index 4 $row] }]
}

proc layout::dummy_failures {cell} {
    set rows [rows [fingers $cell]]
    if {![llength $rows]} { return [list "no finger rows"] }

    set failures {}
    foreach row $rows {
        set bottom [lindex $row 0 3]
        set top [lindex $row 0 5]
        foreach finger $row {
            set bottom [expr {min($bottom, [lindex $finger 3])}]
            set top [expr {max($top, [lindex $finger 5])}]
        }
        set label [format "row at y %.3f..%.3f um" [expr {$bottom * 0.005}] [expr {$top * 0.005}]]
        foreach {end finger} [list starts [lindex $row 0] ends [lindex $row end]] {
            lassign $finger kind path
            if {$kind ne "dummy"} { lappend failures "$label $end with active finger $path" }
        }
    }
    return $failures
}

# MIM ARRAYS

# MiM units below the cell as {kind path x1 y1 x2 y2}: a dummy cell, or any other cell with MiM paint of its own
proc layout::mim_units {cell {transform {1 0 0 0 1 0}} {prefix ""}} {
    variable cells
    variable taps
    variable mim_dummies
    variable mim_layers
    set found {}
    foreach use [dict get $cell uses] {
        set name [dict get $use cell]
        if {[dict exists $taps $name]} { continue }
        set child [dict get $cells [dict get $use file]]
        set absolute [compose $transform [dict get $use transform]]
        set path $prefix[dict get $use instance]
        set plate 0
        foreach layer $mim_layers {
            if {[dict exists [dict get $child layers] $layer]} { set plate 1 }
        }
        if {$name in $mim_dummies || $plate} {
            set kind [expr {$name in $mim_dummies ? "dummy" : "active"}]
            lappend found [list $kind $path {*}[transform_rect $absolute [bbox [dict get $use file]]]]
        } else {
            lappend found {*}[mim_units $child $absolute $path/]
        }
    }
    return $found
}

proc layout::listed {items} {
    set shown [join [lrange $items 0 2] ", "]
    if {[llength $items] > 3} { append shown " and [expr {[llength $items] - 3}] more" }
    return $shown
}

# Units stand on one grid by their lower left corners. Every position holds one unit, and every
# position of the outer rows and columns a dummy.
proc layout::mim_failures {units} {
    set xs [lsort -integer -unique [lmap unit $units { lindex $unit 2 }]]
    set ys [lsort -integer -unique [lmap unit $units { lindex $unit 3 }]]
    if {[llength $xs] < 3 || [llength $ys] < 3} {
        return [list "MiM array of [llength $xs] by [llength $ys] positions has no inside for a dummy ring"]
    }
    foreach unit $units {
        lassign $unit kind path x y
        lappend grid($x,$y) $unit
    }

    set empty {}
    set doubled {}
    set exposed {}
    set inside 0
    foreach y $ys {
        foreach x $xs {
            set place [format "(%.3f, %.3f) um" [expr {$x * 0.005}] [expr {$y * 0.005}]]
            if {![info exists grid($x,$y)]} {
                lappend empty $place
                continue
            }
            if {[llength $grid($x,$y)] > 1} { lappend doubled $place }
            lassign [lindex $grid($x,$y) 0] kind path
            set outer [expr {$x == [lindex $xs 0] || $x == [lindex $xs end] || $y == [lindex $ys 0] || $y == [lindex $ys end]}]
            if {$outer && $kind ne "dummy"} { lappend exposed $path }
            if {!$outer && $kind eq "active"} { incr inside }
        }
    }

    set failures {}
    if {[llength $empty]} { lappend failures "MiM grid is missing units at [listed $empty]" }
    if {[llength $doubled]} { lappend failures "MiM grid has more than one unit at [listed $doubled]" }
    if {[llength $exposed]} { lappend failures "MiM dummy ring holds active units [listed $exposed]" }
    if {!$inside} { lappend failures "MiM array has no active unit inside its dummy ring" }
    return $failures
}

# TILES

# A tile with MiM units is judged as an array; finger rows are judged wherever they exist, and a tile
# with neither fails for want of finger rows.
proc layout::check {file} {
    variable cells [dict create]
    variable boxes [dict create]
    set cell [cell $file]
    set failures [ring_failures $cell]
    set units [mim_units $cell]
    if {[llength $units]} { lappend failures {*}[mim_failures $units] }
    if {![llength $units] || [llength [fingers $cell]]} { lappend failures {*}[dummy_failures $cell] }
    return $failures
}

proc layout::verdict {name file} {
    if {[catch {check $file} failures]} { return "FAIL $name: $failures" }
    if {[llength $failures]} { return "FAIL $name: [join $failures {; }]" }
    return "PASS $name"
}

# Pairs of cell name and file for one command line argument
proc layout::targets {argument} {
    variable path
    if {[string match *.mag $argument] || [string first / $argument] >= 0} {
        return [list [file rootname [file tail $argument]] $argument]
    }
    if {![string match {*[*?[]*} $argument]} {
        return [list $argument [locate $argument]]
    }

    set found [dict create]
    foreach folder $path {
        foreach file [lsort [glob -nocomplain -directory $folder *.mag]] {
            set name [file rootname [file tail $file]]
            if {[string match $argument $name] && ![dict exists $found $name]} { dict set found $name $file }
        }
    }
    if {![dict size $found]} { error "no cell on the search path matches" }
    return $found
}

proc layout::main {arguments} {
    variable path
    set usage "usage: layout_check.tcl ?-path DIR ...? TILE ..."
    set folders {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option eq "--"} { break }
        if {$option ne "-path" || ![llength $arguments]} {
            puts stderr $usage
            return 2
        }
        set arguments [lassign $arguments folder]
        lappend folders [file normalize $folder]
    }
    if {![llength $arguments]} {
        puts stderr $usage
        return 2
    }

    set default $path
    if {[llength $folders]} { set path $folders }
    set status 0
    try {
        foreach argument $arguments {
            if {[catch {targets $argument} found]} {
                puts "FAIL $argument: $found"
                set status 1
                continue
            }
            dict for {name file} $found {
                set line [verdict $name $file]
                puts $line
                if {![string match "PASS *" $line]} { set status 1 }
            }
        }
    } finally {
        set path $default
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [layout::main $::argv]
}
