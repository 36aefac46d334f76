package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tcl merge.tcl]

proc merge_cases {schematic extracted} {
    ::ludex::merge::merge [::ludex::merge::read_file [file join $::cases $schematic]] \
        [::ludex::merge::read_file [file join $::cases $extracted]]
}

proc cards {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^[XC]\S*} $line name]} {lappend names $name}
    }
    lsort $names
}

test merge-units {fingers become the schematic's units, capacitors and dummies stay} -body {
    lassign [merge_cases merge_schematic.spice merge_extracted.spice] text groups fingers dummies
    list $groups $fingers $dummies [cards $text]
} -result {3 9 1 {C0 C1 X10 X11 X9 XMout XMref XMsink}}

test merge-sizes {merged devices keep the schematic's width, fingers and units} -body {
    lassign [merge_cases merge_schematic.spice merge_extracted.spice] text
    regexp -line {^XMout .*$} $text line
    set line
} -result {XMout out in vdd vdd sg13_hv_pmos w=20u l=1u ng=2 m=2}

test merge-ports {the subcircuit keeps its ports in order} -body {
    lassign [merge_cases merge_schematic.spice merge_extracted.spice] text
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt mirror in out bias vdd vss}

test merge-missing-finger {a finger short of the schematic's width fails} -body {
    merge_cases merge_schematic.spice merge_missing_finger.spice
} -returnCodes error -match glob -result {*drawn 30 um against 40 um*}

test merge-wrong-net {a transistor on nets of no schematic device fails} -body {
    merge_cases merge_schematic.spice merge_wrong_net.spice
} -returnCodes error -match glob -result {extracted X8 *no schematic device}

test merge-garbled {a netlist with no subcircuit fails} -body {
    ::ludex::merge::merge "XM1 a b c d sg13_lv_nmos w=1u l=1u\n" "* nothing\n"
} -returnCodes error -result {no .subckt found}

test merge-bad-value {a width that is no number fails} -body {
    ::ludex::merge::value 1.2.3u
} -returnCodes error -result {not a value: 1.2.3u}

cleanupTests
