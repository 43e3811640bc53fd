# Kit table: nfet_01v8_lvt uCox and VT with the source at Vcm, and the MiM unit with its capacitance per area and per edge, at every corner and temperature

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval kit {
    variable temperatures {-40 27 85}
    variable columns {corner process vdd temp res cap ucox_ua_v2 vt_v vb_v c_unit_pf c_area_ff_um2 c_edge_ff_um}
}

proc kit::measure {folder} {
    variable temperatures
    set rows {}
    foreach corner [spice::corners] {
        foreach temp $temperatures {
            set name [dict get $corner name]
            set place [file join $folder $name$temp]
            set deck [spice::deck $place kit_nfet $corner $temp [file join $spice::root benches kit_nfet.sp]]
            set row [spice::figures [spice::run $deck] {ucox_ua_v2 vt_v vb_v}]
            set deck [spice::deck $place kit_mim $corner $temp [file join $spice::root benches kit_mim.sp]]
            set row [dict merge $row [spice::figures [spice::run $deck] {c_unit_pf c_area_ff_um2 c_edge_ff_um}]]
            foreach key {process vdd res cap} { dict set row $key [dict get $corner $key] }
            dict set row corner $name
            dict set row temp $temp
            lappend rows $row
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $spice::root sizing tables kit.csv]
    file mkdir [file dirname $out]
    if {[catch {table::write $out $kit::columns [kit::measure [file join $spice::root build sizing kit]] "sizing/kit.tcl from benches/kit_nfet.sp and benches/kit_mim.sp"} message]} {
        puts "FAIL kit: $message"
        exit 1
    }
    puts "wrote $out"
}
