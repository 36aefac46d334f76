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

test merge-units {fingers and MIM units become the schematic's devices, capacitances and dummies stay} -body {
    lassign [merge_cases merge_schematic.spice merge_extracted.spice] text groups fingers dummies
    list $groups $fingers $dummies [cards $text]
} -result {4 10 1 {C0 C1 X11 X9 XC XMout XMref XMsink}}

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

test merge-capacitor-area {a MIM unit short of the schematic's area fails} -body {
    set extracted [string map {"X10 out vss cap_cmim w=10u l=10u" "X10 out vss cap_cmim w=9u l=10u"} \
        [::ludex::merge::read_file [file join $::cases merge_extracted.spice]]]
    ::ludex::merge::merge [::ludex::merge::read_file [file join $::cases merge_schematic.spice]] $extracted
} -returnCodes error -match glob -result {cap_cmim out vss: drawn 90 um against 100 um*}

test merge-garbled {a netlist with no subcircuit fails} -body {
    ::ludex::merge::merge "XM1 a b c d sg13_lv_nmos w=1u l=1u\n" "* nothing\n"
} -returnCodes error -result {no .subckt found}

test merge-bad-value {a width that is no number fails} -body {
    ::ludex::merge::value 1.2.3u
} -returnCodes error -result {not a value: 1.2.3u}

cleanupTests
