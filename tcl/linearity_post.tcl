# Residual nonlinearity at out from the points that the linearity deck echoes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]

set holes [::ludex::spice::polarity $argv]
set span_pc 0.44
set comp_fired 0.5         ;# V, the comparator swings rail to rail at every supply
set log [file join $::env(SIGNOFF_DIR) run.log]
set charges {}
set outputs {}
foreach line [split [::ludex::spice::read_file $log] \n] {
    if {![regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$} [string trim $line] -> charge output comp_peak]} {
        continue
    }
    foreach value [list $charge $output $comp_peak] {
        if {![::ludex::spice::is_number $value]} {
            error "linearity: garbled point '$line'"
        }
    }
    if {$comp_peak > $comp_fired} {
        error "linearity: the comparator fired at $charge pC inside the first range"
    }
    lappend charges $charge
    lappend outputs $output
}
if {[llength $charges] != 12} {
    error "linearity: [llength $charges] points in $log, expected 12"
}

set fit [::ludex::measure::line_fit $charges $outputs]
set slope [dict get $fit slope]
if {$holes ? $slope >= 0 : $slope <= 0} {
    error "linearity: out does not move with charge in the direction of the polarity"
}
set error_pct [expr {100.0 * [dict get $fit deviation] / (abs($slope) * $span_pc)}]
puts "gain_v_per_pc = $slope"
puts "error_pct = $error_pct"
