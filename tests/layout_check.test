package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root checks layout_check.tcl]
source $script

set leaf [file join $root leaf]
set built [file join $root build mag]
set cases [file join $root tests cases]
source [file join $root sizing params.tcl]
set last_active [expr {4 * $sizing(fingers_g) - 1}]

# HELPERS

proc scratch {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc lines_of {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc write_lines {file lines} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# Use blocks as {first last cell instance x y}, x and y from the transform in file units
proc use_blocks {lines} {
    set blocks {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            use { lassign $words - cell instance; set first $index }
            transform { lassign $words - - - x - - y }
            box { lappend blocks [list $first $index $cell $instance $x $y] }
        }
        incr index
    }
    return $blocks
}

proc instances {lines cell} {
    set found {}
    foreach block [use_blocks $lines] {
        if {[lindex $block 2] eq $cell} { lappend found [lindex $block 3] }
    }
    return $found
}

# One use of the cell: the lower left corner, the middle of the bottom side, the middle of
# the left side, or the first or last in x
proc pick {lines cell where} {
    set blocks [lmap block [use_blocks $lines] {
        if {[lindex $block 2] ne $cell} { continue }
        set block
    }]
    set xs [lsort -integer -unique [lmap block $blocks { lindex $block 4 }]]
    set ys [lsort -integer -unique [lmap block $blocks { lindex $block 5 }]]
    set middle_x [lindex $xs [expr {[llength $xs] / 2}]]
    set middle_y [lindex $ys [expr {[llength $ys] / 2}]]
    switch -- $where {
        corner { set place [list [lindex $xs 0] [lindex $ys 0]] }
        bottom { set place [list $middle_x [lindex $ys 0]] }
        left { set place [list [lindex $xs 0] $middle_y] }
        first { set place [list [lindex $xs 0] *] }
        last { set place [list [lindex $xs end] *] }
    }
    foreach block $blocks {
        if {[string match [lindex $place 0] [lindex $block 4]] && [string match [lindex $place 1] [lindex $block 5]]} {
            return [lindex $block 3]
        }
    }
    error "no $cell use at $where"
}

proc copy_without {source target removed} {
    set lines [lines_of $source]
    set dropped [dict create]
    foreach block [use_blocks $lines] {
        lassign $block first last cell instance
        if {$instance ni $removed} { continue }
        for {set index $first} {$index <= $last} {incr index} { dict set dropped $index 1 }
    }
    if {![dict size $dropped]} { error "none of $removed is used in $source" }
    set kept {}
    set index 0
    foreach line $lines {
        if {![dict exists $dropped $index]} { lappend kept $line }
        incr index
    }
    return [write_lines $target $kept]
}

proc copy_edited {source target edit} {
    set lines [lines_of $source]
    set edited [apply [list lines $edit] $lines]
    if {$edited eq $lines} { error "edit left $source unchanged" }
    return [write_lines $target $edited]
}

# Verdict with the given folders searched before the default path
proc verdict {file args} {
    set saved $layout::path
    set layout::path [concat [lmap folder $args { file normalize $folder }] $saved]
    try {
        return [layout::verdict [file rootname [file tail $file]] $file]
    } finally {
        set layout::path $saved
    }
}

proc run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { return -options $options $output }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# BUILT QUAD

test built-1.1 {built quad passes} -body {
    verdict [file join $built quad.mag]
} -result {PASS quad}

test built-1.2 {built quad core has its dummies but no rings} -body {
    verdict [file join $built quad_core.mag]
} -result {FAIL quad_core: no guard_ptap segments; no guard_ntap segments}

test built-1.3 {built quad has one row of fingers with absolute boxes} -body {
    layout::check [file join $built quad.mag]
    set cell [layout::cell [file join $built quad.mag]]
    set rows [layout::rows [layout::fingers $cell]]
    list [llength $rows] [lmap finger [lindex $rows 0] { lrange $finger 0 2 }] [lrange [lindex $rows 0 end] 2 end]
} -result [apply {{count} {
    set fingers [list [list dummy quad_core_0/nfet_dummy_0 0]]
    for {set i 0} {$i < $count} {incr i} {
        lappend fingers [list active quad_core_0/nfet_finger_$i [expr {($i + 1) * 1000}]]
    }
    set last [expr {($count + 1) * 1000}]
    lappend fingers [list dummy quad_core_0/nfet_dummy_1 $last]
    list 1 $fingers [list $last -26 [expr {$last + 920}] 290]
}} [expr {4 * $sizing(fingers_g)}]]

# GUARD RINGS

test ring-2.1 {quad without any guard_ptap fails} -body {
    set folder [scratch ring-2.1]
    set source [file join $built quad.mag]
    set removed [instances [lines_of $source] guard_ptap]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: no guard_ptap segments}

test ring-2.2 {quad without one guard_ptap segment in the bottom side fails} -body {
    set folder [scratch ring-2.2]
    set source [file join $built quad.mag]
    set removed [pick [lines_of $source] guard_ptap bottom]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: guard_ptap ring is open, quad_core_0 reachable from outside}

test ring-2.3 {quad without its lower left guard_ptap corner fails though the neighbours touch at a point} -body {
    set folder [scratch ring-2.3]
    set source [file join $built quad.mag]
    set removed [pick [lines_of $source] guard_ptap corner]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: guard_ptap ring is open, quad_core_0 reachable from outside}

test ring-2.4 {quad without one guard_ntap segment in the left side fails} -body {
    set folder [scratch ring-2.4]
    set source [file join $built quad.mag]
    set removed [pick [lines_of $source] guard_ntap left]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: guard_ntap ring is open, quad_core_0 reachable from outside}

test ring-2.5 {quad without its lower left guard_ntap corner fails} -body {
    set folder [scratch ring-2.5]
    set source [file join $built quad.mag]
    set removed [pick [lines_of $source] guard_ntap corner]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: guard_ntap ring is open, quad_core_0 reachable from outside}

test ring-2.6 {quad without any guard_ntap fails} -body {
    set folder [scratch ring-2.6]
    set source [file join $built quad.mag]
    set removed [instances [lines_of $source] guard_ntap]
    verdict [copy_without $source [file join $folder quad.mag] $removed]
} -result {FAIL quad: no guard_ntap segments}

test ring-2.7 {quad with the n-well ring inside the p+ ring fails} -body {
    set folder [scratch ring-2.7]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        lmap line $lines { string map {{use guard_ptap } {use guard_ntap } {use guard_ntap } {use guard_ptap }} $line }
    }
    verdict [file join $folder quad.mag]
} -result {FAIL quad: guard_ntap ring does not enclose the guard_ptap ring}

test ring-2.8 {tiny tile with its bottom p+ array one element short fails} -body {
    set folder [scratch ring-2.8]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        set index [lsearch -exact $lines {array 0 34 100 0 0 0}]
        lreplace $lines $index $index {array 1 34 100 0 0 0}
    }
    verdict [file join $folder tiny.mag]
} -result {FAIL tiny: guard_ptap ring is open, left, middle, right reachable from outside}

# DUMMIES

test dummy-3.1 {quad core without its left dummy fails} -body {
    set folder [scratch dummy-3.1]
    file copy [file join $built quad.mag] $folder
    set source [file join $built quad_core.mag]
    set removed [pick [lines_of $source] nfet_dummy first]
    copy_without $source [file join $folder quad_core.mag] $removed
    verdict [file join $folder quad.mag] $folder
} -result {FAIL quad: row at y -0.130..1.450 um starts with active finger quad_core_0/nfet_finger_0}

test dummy-3.2 {quad core without its right dummy fails} -body {
    set folder [scratch dummy-3.2]
    file copy [file join $built quad.mag] $folder
    set source [file join $built quad_core.mag]
    set removed [pick [lines_of $source] nfet_dummy last]
    copy_without $source [file join $folder quad_core.mag] $removed
    verdict [file join $folder quad.mag] $folder
} -result "FAIL quad: row at y -0.130..1.450 um ends with active finger quad_core_0/nfet_finger_$last_active"

test dummy-3.3 {quad core without both dummies fails at both ends} -body {
    set folder [scratch dummy-3.3]
    file copy [file join $built quad.mag] $folder
    set source [file join $built quad_core.mag]
    copy_without $source [file join $folder quad_core.mag] [instances [lines_of $source] nfet_dummy]
    verdict [file join $folder quad.mag] $folder
} -result "FAIL quad: row at y -0.130..1.450 um starts with active finger quad_core_0/nfet_finger_0; row at y -0.130..1.450 um ends with active finger quad_core_0/nfet_finger_$last_active"

test dummy-3.4 {rotated row ending in an active finger fails} -body {
    set folder [scratch dummy-3.4]
    copy_edited [file join $cases tiny_rotated.mag] [file join $folder tiny_rotated.mag] {
        lmap line $lines { string map {{use nfet_dummy  right} {use nfet_finger  right}} $line }
    }
    verdict [file join $folder tiny_rotated.mag]
} -result {FAIL tiny_rotated: row at y -0.130..1.450 um ends with active finger right}

test dummy-3.5 {tile without fingers fails} -body {
    set folder [scratch dummy-3.5]
    set source [file join $cases tiny.mag]
    verdict [copy_without $source [file join $folder tiny.mag] {left middle right}]
} -result {FAIL tiny: no core uses inside the guard rings; no finger rows}

test dummy-3.6 {a finger off the row forms a row of its own} -body {
    layout::rows {
        {dummy a 0 0 920 290} {active b 1000 0 1920 290} {dummy c 2000 0 2920 290} {active d 1000 290 1920 580}
    }
} -result {{{dummy a 0 0 920 290} {active b 1000 0 1920 290} {dummy c 2000 0 2920 290}} {{active d 1000 290 1920 580}}}

# PARSER

test parse-4.1 {missing file fails} -body {
    set folder [scratch parse-4.1]
    verdict [file join $folder none.mag]
} -match glob -result {FAIL none: */build/test/parse-4.1/none.mag: no such file}

test parse-4.2 {garbled line fails} -body {
    set folder [scratch parse-4.2]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        linsert $lines 8 {rect -250 300 0}
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag:9: unrecognised line 'rect -250 300 0'}

test parse-4.3 {unknown keyword fails} -body {
    set folder [scratch parse-4.3]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        linsert $lines 8 {paint metal1 0 0 10 10}
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag:9: unrecognised line 'paint metal1 0 0 10 10'}

test parse-4.4 {malformed number fails} -body {
    set folder [scratch parse-4.4]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        linsert $lines 8 {rect -250 3OO 0 340}
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag:9: malformed number '3OO'}

test parse-4.5 {file without its end line fails} -body {
    set folder [scratch parse-4.5]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        lrange $lines 0 end-1
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag: no << end >>}

test parse-4.6 {file cut in the middle fails} -body {
    set folder [scratch parse-4.6]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        lrange $lines 0 [expr {[llength $lines] / 2}]
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag: no << end >>}

test parse-4.7 {missing subcell fails} -body {
    set folder [scratch parse-4.7]
    copy_edited [file join $built quad.mag] [file join $folder quad.mag] {
        lmap line $lines { string map {{use quad_core } {use quad_gone }} $line }
    }
    verdict [file join $folder quad.mag]
} -match glob -result {FAIL quad: */quad.mag: cell quad_gone not found on the search path *}

test parse-4.8 {missing leaf below the core fails} -body {
    set folder [scratch parse-4.8]
    file copy [file join $built quad.mag] $folder
    copy_edited [file join $built quad_core.mag] [file join $folder quad_core.mag] {
        lmap line $lines { string map {{use strap } {use strap_gone }} $line }
    }
    verdict [file join $folder quad.mag] $folder
} -match glob -result {FAIL quad: */quad_core.mag: cell strap_gone not found on the search path *}

test parse-4.9 {coordinate off the 5 nm grid fails} -body {
    set folder [scratch parse-4.9]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        lreplace $lines 2 2 {magscale 1 8}
    }
    verdict [file join $folder tiny.mag]
} -match glob -result {FAIL tiny: */tiny.mag:10: -26 is off the 5 nm grid}

test parse-4.10 {use without a transform fails} -body {
    set folder [scratch parse-4.10]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        lsearch -all -inline -not -exact $lines {transform 1 0 1000 0 1 0}
    }
    verdict [file join $folder tiny.mag]
} -match glob -result {FAIL tiny: */tiny.mag:11: use has no transform line}

test parse-4.11 {text after the end line fails} -body {
    set folder [scratch parse-4.11]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        linsert $lines end {rect 0 0 10 10}
    }
    verdict [file join $folder tiny.mag]
} -match glob -result {FAIL tiny: */tiny.mag:*: text after << end >>}

test parse-4.12 {transform that is not a Manhattan orientation fails} -body {
    set folder [scratch parse-4.12]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        lmap line $lines { string map {{transform 1 0 1000 0 1 0} {transform 2 0 1000 0 1 0}} $line }
    }
    verdict [file join $folder tiny.mag]
} -match glob -result {FAIL tiny: */tiny.mag:13: transform is not a Manhattan orientation}

test parse-4.13 {rect outside a layer section fails} -body {
    set folder [scratch parse-4.13]
    copy_edited [file join $cases tiny.mag] [file join $folder tiny.mag] {
        linsert $lines 4 {rect 0 0 10 10}
    }
    verdict [file join $folder tiny.mag]
} -match glob -result {FAIL tiny: */tiny.mag:5: unrecognised line 'rect 0 0 10 10'}

test parse-4.14 {file that is not a Magic layout fails} -body {
    set folder [scratch parse-4.14]
    verdict [write_lines [file join $folder tiny.mag] {{<< end >>}}]
} -match glob -result {FAIL tiny: */tiny.mag:1: not a Magic layout}

# HAND-WRITTEN CASES
# Expected boxes are those Magic 8.3.629 reports for the same files.

test cases-5.1 {tiny tile of leaf cells in magscale 1 2 passes} -body {
    verdict [file join $cases tiny.mag]
} -result {PASS tiny}

test cases-5.2 {tiny tile in 10 nm units passes} -body {
    verdict [file join $cases tiny_coarse.mag]
} -result {PASS tiny_coarse}

test cases-5.3 {tiny tile with a row rotated by 180 degrees passes} -body {
    verdict [file join $cases tiny_rotated.mag]
} -result {PASS tiny_rotated}

test cases-5.4 {the three tiny tiles have the same fingers and bounding box} -body {
    set results {}
    foreach name {tiny tiny_coarse tiny_rotated} {
        set file [file normalize [file join $cases $name.mag]]
        layout::check $file
        lappend results [list [layout::fingers [layout::cell $file]] [layout::bbox $file]]
    }
    list [lsort -unique $results] [llength [lsort -unique $results]]
} -result {{{{{dummy left 0 -26 920 290} {active middle 1000 -26 1920 290} {dummy right 2000 -26 2920 290}} {-636 -636 3536 936}}} 1}

test cases-5.5 {row placed mirrored through a subcell lands at its absolute place} -body {
    set saved $layout::path
    set layout::path [list $leaf $cases]
    try {
        set file [file normalize [file join $cases tiny_nested.mag]]
        list [layout::check $file] [layout::fingers [layout::cell $file]]
    } finally {
        set layout::path $saved
    }
} -result {{} {{dummy row_0/left 2000 -26 2920 290} {active row_0/middle 1000 -26 1920 290} {dummy row_0/right 0 -26 920 290}}}

test cases-5.6 {mirrored subcell row with an active finger at its right end fails at the left} -body {
    set folder [scratch cases-5.6]
    file copy [file join $cases tiny_nested.mag] $folder
    copy_edited [file join $cases tiny_row.mag] [file join $folder tiny_row.mag] {
        lmap line $lines { string map {{use nfet_dummy  right} {use nfet_finger  right}} $line }
    }
    verdict [file join $folder tiny_nested.mag] $folder
} -result {FAIL tiny_nested: row at y -0.130..1.450 um starts with active finger row_0/right}

test cases-5.7 {fingers two levels down take both placements} -body {
    set folder [scratch cases-5.7]
    set file [write_lines [file join $folder wrap.mag] {
        magic {tech sky130A} {magscale 1 2} {use tiny_nested  tile_0} {transform 1 0 5000 0 -1 0}
        {box -636 -636 3536 936} {<< end >>}
    }]
    set saved $layout::path
    set layout::path [list $leaf $cases]
    try {
        layout::check $file
        layout::fingers [layout::cell $file]
    } finally {
        set layout::path $saved
    }
} -result {{dummy tile_0/row_0/left 7000 -290 7920 26} {active tile_0/row_0/middle 6000 -290 6920 26} {dummy tile_0/row_0/right 5000 -290 5920 26}}

test cases-5.8 {composed transform maps points as the two in turn} -body {
    layout::compose {0 -1 100 1 0 200} {-1 0 10 0 1 20}
} -result {0 -1 80 -1 0 210}

test cases-5.9 {array of a cell turned by 90 degrees} -body {
    set file [file normalize [file join $cases strap_array.mag]]
    layout::check $file
    list [llength [dict get [layout::cell $file] uses]] [layout::bbox $file]
} -result {6 {-44 200 100 392}}

test cases-5.10 {array of a mirrored cell} -body {
    set file [file normalize [file join $cases strap_array_mirrored.mag]]
    layout::check $file
    list [llength [dict get [layout::cell $file] uses]] [layout::bbox $file]
} -result {6 {36 200 228 328}}

# MIM ARRAY

test mim-7.1 {built MiM array passes} -body {
    verdict [file join $built mimarray.mag]
} -result {PASS mimarray}

test mim-7.2 {MiM core without the middle dummy of its bottom row fails} -body {
    set folder [scratch mim-7.2]
    file copy [file join $built mimarray.mag] $folder
    set source [file join $built mimarray_core.mag]
    set removed [pick [lines_of $source] mim_dummy bottom]
    copy_without $source [file join $folder mimarray_core.mag] $removed
    verdict [file join $folder mimarray.mag] $folder
} -match glob -result {FAIL mimarray: MiM grid is missing units at (*, -0.600) um}

test mim-7.3 {MiM core without its dummy ring fails} -body {
    set folder [scratch mim-7.3]
    file copy [file join $built mimarray.mag] $folder
    set source [file join $built mimarray_core.mag]
    copy_without $source [file join $folder mimarray_core.mag] [instances [lines_of $source] mim_dummy]
    verdict [file join $folder mimarray.mag] $folder
} -match glob -result {FAIL mimarray: MiM dummy ring holds active units mimarray_core_0/mim_unit_*, mimarray_core_0/mim_unit_*, mimarray_core_0/mim_unit_* and * more}

test mim-7.4 {MiM core with an active unit in place of a ring dummy fails} -body {
    set folder [scratch mim-7.4]
    file copy [file join $built mimarray.mag] $folder
    set source [file join $built mimarray_core.mag]
    set swapped [pick [lines_of $source] mim_dummy left]
    copy_edited $source [file join $folder mimarray_core.mag] {
        lmap line $lines { regsub "^use mim_dummy (\\s*$::swapped)(\\s|\$)" $line {use mim_unit \1\2} }
    }
    verdict [file join $folder mimarray.mag] $folder
} -match regexp -result {^FAIL mimarray: MiM dummy ring holds active units mimarray_core_0/mim_dummy_[0-9]+$}

test mim-7.5 {MiM unit moved off the grid fails} -body {
    set folder [scratch mim-7.5]
    file copy [file join $built mimarray.mag] $folder
    copy_edited [file join $built mimarray_core.mag] [file join $folder mimarray_core.mag] {
        set index [lsearch -regexp $lines {^use mimarray_trim_c1 }]
        set index [lsearch -start $index -regexp $lines {^transform }]
        lassign [lindex $lines $index] - a b x d e y
        lreplace $lines $index $index "transform $a $b $x $d $e [expr {$y + 20}]"
    }
    verdict [file join $folder mimarray.mag] $folder
} -match glob -result {FAIL mimarray: MiM grid is missing units at *}

test mim-7.6 {MiM array without its p+ ring fails} -body {
    set folder [scratch mim-7.6]
    set source [file join $built mimarray.mag]
    verdict [copy_without $source [file join $folder mimarray.mag] [instances [lines_of $source] guard_ptap]]
} -result {FAIL mimarray: no guard_ptap segments}

test mim-7.7 {MiM array with one p+ segment missing fails} -body {
    set folder [scratch mim-7.7]
    set source [file join $built mimarray.mag]
    verdict [copy_without $source [file join $folder mimarray.mag] [pick [lines_of $source] guard_ptap bottom]]
} -result {FAIL mimarray: guard_ptap ring is open, mimarray_core_0 reachable from outside}

test mim-7.8 {missing MiM core fails} -body {
    set folder [scratch mim-7.8]
    copy_edited [file join $built mimarray.mag] [file join $folder mimarray.mag] {
        lmap line $lines { string map {{use mimarray_core } {use mimarray_gone }} $line }
    }
    verdict [file join $folder mimarray.mag]
} -match glob -result {FAIL mimarray: */mimarray.mag: cell mimarray_gone not found on the search path *}

test mim-7.9 {garbled line in the MiM core fails} -body {
    set folder [scratch mim-7.9]
    file copy [file join $built mimarray.mag] $folder
    copy_edited [file join $built mimarray_core.mag] [file join $folder mimarray_core.mag] {
        set index [lsearch -regexp $lines {^rect }]
        linsert $lines $index {rect 0 0 4OO 400}
    }
    verdict [file join $folder mimarray.mag] $folder
} -match glob -result {FAIL mimarray: */mimarray_core.mag:*: malformed number '4OO'}

test mim-7.10 {missing MiM array file fails} -body {
    set folder [scratch mim-7.10]
    verdict [file join $folder mimarray.mag]
} -match glob -result {FAIL mimarray: */build/test/mim-7.10/mimarray.mag: no such file}

test mim-7.11 {two units on one MiM position fail} -body {
    set folder [scratch mim-7.11]
    file copy [file join $built mimarray.mag] $folder
    set source [file join $built mimarray_core.mag]
    set lines [lines_of $source]
    lassign [lsearch -inline -index 3 [use_blocks $lines] mim_dummy_0] start end
    set copy [lrange $lines $start $end]
    lset copy 0 {use mim_dummy  mim_dummy_again}
    write_lines [file join $folder mimarray_core.mag] [linsert $lines [expr {$end + 1}] {*}$copy]
    verdict [file join $folder mimarray.mag] $folder
} -result {FAIL mimarray: MiM grid has more than one unit at (-0.200, -0.600) um}

# COMMAND LINE

# PAIRS AND MIRRORS

foreach tile {abba_n abba_p mirror_n mirror_p} {
    test row-8.1-$tile "built $tile passes" -body {
        verdict [file join $built $tile.mag]
    } -result "PASS $tile"

    test row-8.2-$tile "$tile without its inner ring fails" -body {
        set folder [scratch row-8.2-$tile]
        set source [file join $built $tile.mag]
        set inner [expr {[string match *_p $tile] ? "guard_ntap" : "guard_ptap"}]
        verdict [copy_without $source [file join $folder $tile.mag] [instances [lines_of $source] $inner]]
    } -result "FAIL $tile: no [expr {[string match *_p $tile] ? "guard_ntap" : "guard_ptap"}] segments"

    test row-8.3-$tile "$tile core without its left dummy fails" -body {
        set folder [scratch row-8.3-$tile]
        file copy [file join $built $tile.mag] $folder
        set source [file join $built ${tile}_core.mag]
        set dummy [expr {[string match *_p $tile] ? "pfet_dummy" : "nfet_dummy"}]
        copy_without $source [file join $folder ${tile}_core.mag] [pick [lines_of $source] $dummy first]
        verdict [file join $folder $tile.mag] $folder
    } -match glob -result "FAIL $tile: row at y * starts with active finger ${tile}_core_0/*"
}

test row-8.4 {pfet pair with its rings in the nfet order fails} -body {
    set folder [scratch row-8.4]
    copy_edited [file join $built abba_p.mag] [file join $folder abba_p.mag] {
        lmap line $lines { string map {{use guard_ptap } {use guard_ntap } {use guard_ntap } {use guard_ptap }} $line }
    }
    verdict [file join $folder abba_p.mag]
} -result {FAIL abba_p: guard_ptap ring does not enclose the guard_ntap ring}

test row-8.5 {nfet and pfet fingers under one ring fail} -body {
    set folder [scratch row-8.5]
    file copy [file join $built abba_n.mag] $folder
    copy_edited [file join $built abba_n_core.mag] [file join $folder abba_n_core.mag] {
        set done 0
        lmap line $lines {
            if {!$done && [string match {use nfet_finger *} $line]} {
                set done 1
                string map {nfet_finger pfet_finger} $line
            } else {
                set line
            }
        }
    }
    verdict [file join $folder abba_n.mag] $folder
} -result {FAIL abba_n: nfet and pfet fingers share one guard ring}

test cli-6.1 {built quad by name passes with status 0} -body {
    run quad
} -result {0 {PASS quad}}

test cli-6.2 {failing and missing tiles give status 1} -body {
    run quad quad_core nowhere
} -match glob -result {1 {PASS quad
FAIL quad_core: no guard_ptap segments; no guard_ntap segments
FAIL nowhere: cell nowhere not found on the search path *}}

test cli-6.3 {pattern matches cells on the search path} -body {
    run -path $cases -path $leaf {tiny_*ed}
} -result {0 {PASS tiny_nested
PASS tiny_rotated}}

test cli-6.4 {pattern that matches nothing fails} -body {
    run {nothing*}
} -result {1 {FAIL nothing*: no cell on the search path matches}}

test cli-6.5 {usage errors give status 2} -body {
    list [run] [run -bogus quad] [run -path]
} -result {{2 {usage: layout_check.tcl ?-path DIR ...? TILE ...}} {2 {usage: layout_check.tcl ?-path DIR ...? TILE ...}} {2 {usage: layout_check.tcl ?-path DIR ...? TILE ...}}}

test cli-6.6 {search path given on the command line replaces the default} -body {
    run -path $leaf quad
} -match glob -result {1 {FAIL quad: cell quad not found on the search path *}}

cleanupTests
