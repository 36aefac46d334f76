# Trim procedure on the channel model over many mismatch samples, each a random offset of the
# threshold, with the parameters of one model bench run.
# Usage: tclsh tcl/trim_record.tcl PARAMS.svh RECORD.csv ?SAMPLES? ?SIGMA_MV?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl trim.tcl]

lassign $argv params record samples sigma_mv
if {$params eq "" || $record eq ""} {
    puts stderr "usage: tclsh tcl/trim_record.tcl PARAMS.svh RECORD.csv ?SAMPLES? ?SIGMA_MV?"
    exit 2
}
if {$samples eq ""} {
    set samples 300
}
# the discriminator's design bound on its offset, above the 1.8 fC seen over 16 samples
if {$sigma_mv eq ""} {
    set sigma_mv 3.0
}
set params [file normalize $params]
set dir [file join $root build trim_record]
file mkdir $dir
set binary [::ludex::model::compile $root $dir $params]

namespace eval ::ludex::trim_record {
    variable offset_mv 0.0
    variable settle_ns 100.0
    variable fine_rate 0.01                 ;# fC/ns, as the trim bench
    variable coarse_rate 0.05
    variable coarse_span 40.0
}

# A ramp from low to high fC at the trim bench's rates, in one slot of the model.
proc ::ludex::trim_record::measure {code low high} {
    variable offset_mv
    variable settle_ns
    variable fine_rate
    variable coarse_rate
    variable coarse_span
    global binary dir
    set rate [expr {$high - $low > $coarse_span ? $coarse_rate : $fine_rate}]
    set line [format "%.6f 0 %.6f %.8f" [expr {$low * 1e-3}] [expr {($high - $low) * 1e-3}] \
        [expr {$rate * 1e-3}]]
    set slot [lindex [::ludex::model::run $binary $dir ramp [list $line] \
        [list +trim=$code +threshold_offset_mv=$offset_mv]] 0]
    set rise [lindex $slot 4]
    if {$rise < 0} {
        return [list above $high]
    }
    if {$rise < $settle_ns} {
        return [list below $low]
    }
    set charge [expr {$low + $rate * $rise}]
    if {$charge > $high} {
        return [list above $high]
    }
    return [list at $charge]
}

# Normal deviates from a fixed seed, so that the record repeats.
expr {srand(20261220)}
proc normal {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

set rows {}
set worst 0.0
set failures 0
set over 0
for {set sample 1} {$sample <= $samples} {incr sample} {
    set ::ludex::trim_record::offset_mv [expr {$sigma_mv * [normal]}]
    if {[catch {::ludex::trim::run ::ludex::trim_record::measure} result]} {
        incr failures
        lappend rows [format "%d,%.3f,,,,%s" $sample $::ludex::trim_record::offset_mv \
            [string map {, ;} $result]]
        continue
    }
    set error [dict get $result error_fc]
    set worst [expr {max($worst, $error)}]
    if {$error > 12.0} {
        incr over
    }
    lappend rows [format "%d,%.3f,%d,%.3f,%.4f," $sample $::ludex::trim_record::offset_mv \
        [dict get $result code] $error [dict get $result position]]
}

set handle [open $record w]
puts $handle "# Trim search of tcl/trim.tcl on the channel model, written by tcl/trim_record.tcl from [file tail $params]."
puts $handle [format "# %d samples, threshold offset sigma %.2f mV, seed 20261220" $samples $sigma_mv]
puts $handle [format "# largest error after trim %.3f fC, %d above 12 fC, %d searches failed" $worst $over $failures]
puts $handle "sample,offset_mv,code,error_fc,position,failure"
puts $handle [join $rows \n]
close $handle
puts [format "%d samples: largest error after trim %.3f fC, %d above 12 fC, %d searches failed" \
    $samples $worst $over $failures]
