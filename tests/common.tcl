set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spice noise measure trim model} {
    source [file join $root tcl $part.tcl]
}
set cases [file join $root tests cases]
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
