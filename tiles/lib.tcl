# Shared procedures of the tilers. Coordinates are Magic internal units (5 nm).

namespace eval tile {
    variable pitch 1000
}

proc tile::open {cell} {
    units internal
    snap internal
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

proc tile::place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

proc tile::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc tile::pin {name layer x1 y1 x2 y2} {
    tile::rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tile::bbox {cell} {
    set current [cellname list self]
    load $cell -silent
    select top cell
    set values [box values]
    load $current -silent
    return $values
}

proc tile::write {cell folder} {
    select clear
    magic::save [file join $folder $cell]
}
