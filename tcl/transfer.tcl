# Transfer of the channel model from 0 to 3.6 pC, with the parameters of one model bench run.
# Usage: tclsh tcl/transfer.tcl PARAMS.svh RECORD.csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl model.tcl]

lassign $argv params record
if {$params eq "" || $record eq ""} {
    puts stderr "usage: tclsh tcl/transfer.tcl PARAMS.svh RECORD.csv"
    exit 2
}
set params [file normalize $params]
set dir [file join $root build transfer]
file mkdir $dir

set mean [::ludex::model::mean_quantum $params]
set binary [::ludex::model::compile $root $dir $params]

# SWEEP
# A dark slot and one at 0.42 pC set the read-back gain, as in the function bench.
set charges {0 0.42}
for {set k 0} {$k <= 1800} {incr k} {
    lappend charges [format %.3f [expr {0.002 * $k}]]
}
set slots [::ludex::model::slots $binary $dir sweep $charges]
set dark [lindex $slots 0 3]
set gain [expr {([lindex $slots 1 3] - $dark) / 0.42}]

# RANGES
# Read-back error against the charge, and a line fitted to each range for its nonlinearity.
set rows {}
set by_code [dict create]
foreach slot [lrange $slots 2 end] {
    lassign $slot charge code ovf out
    set back [::ludex::model::read_back $code $out $dark $gain $mean]
    set error [expr {($back - $charge) * 1e3}]
    lappend rows [format "%.3f,%d,%d,%.7f,%.6f,%.3f" $charge $code $ovf $out $back $error]
    if {!$ovf} {
        dict lappend by_code $code [list $charge $out]
    }
}
set summary {}
set worst 0.0
dict for {code points} $by_code {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    if {[llength $xs] < 3} {
        continue
    }
    set fit [::ludex::measure::line_fit $xs $ys]
    set deviation [expr {[dict get $fit deviation] / [dict get $fit slope] / 0.44 * 100.0}]
    set worst [expr {max($worst, $deviation)}]
    lappend summary [format "# range %d: %d points from %.3f to %.3f pC, nonlinearity %.4f %% of 0.44 pC" \
        $code [llength $xs] [lindex $xs 0] [lindex $xs end] $deviation]
}

file mkdir [file dirname $record]
set handle [open $record w]
puts $handle "# Transfer of the channel model, written by tcl/transfer.tcl from [file tail $params]."
puts $handle [format "# read-back gain %.5f V/pC, mean quantum %.3f fC" $gain [expr {$mean * 1e3}]]
puts $handle [join $summary \n]
puts $handle [format "# largest nonlinearity of a range %.4f %% of 0.44 pC" $worst]
puts $handle "charge_pc,code,ovf,out_v,read_back_pc,error_fc"
puts $handle [join $rows \n]
close $handle
puts [join $summary \n]
puts [format "largest nonlinearity of a range %.4f %% of 0.44 pC" $worst]
