# Runs of the channel model in Icarus, slot by slot, with the timing of the channel benches.

namespace eval ::ludex::model {}

proc ::ludex::model::compile {root dir params} {
    set binary [file join $dir ludex_run.vvp]
    exec iverilog -g2012 -Wall -DLUDEX_PARAMS=\"$params\" -o $binary -s ludex_run \
        [file join $root model ludex_run.sv] [file join $root model ludex_channel.sv] \
        [file join $root rtl sequencer.sv] >& [file join $dir iverilog.log]
    return $binary
}

# One slot for each charge (pC), injected at tick 9. Returns charge, code, ovf and out a slot.
proc ::ludex::model::slots {binary dir name charges} {
    set lines {}
    foreach charge $charges {
        lappend lines "$charge 0 0 0"
    }
    set slots {}
    foreach slot [run $binary $dir $name $lines] {
        lappend slots [lrange $slot 0 3]
    }
    return $slots
}

# Slots from lines of the driver's charge file. Returns charge, code, ovf, out and the time
# from the start of the charge to the comparator's first rising edge (-1 for none) a slot.
proc ::ludex::model::run {binary dir name lines {extra {}}} {
    set path [file join $dir $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec vvp -n $binary +charges=$path {*}$extra 2>@1]
    set slots {}
    foreach line [split $output \n] {
        if {[regexp {^slot \d+ charge (\S+) code (\d+) ovf (\d+) out (\S+) rise (\S+)$} $line -> charge code ovf out rise]} {
            lappend slots [list $charge $code $ovf $out $rise]
        }
    }
    if {[llength $slots] != [llength $lines]} {
        error "model run $name gave [llength $slots] slots of [llength $lines]"
    }
    return $slots
}

# Charge read back from a slot: code times the mean quantum plus the residual, scaled by a gain
# taken between a dark slot and one in the first range.
proc ::ludex::model::read_back {code out dark gain mean} {
    return [expr {$code * $mean + ($out - $dark) / $gain}]
}

proc ::ludex::model::mean_quantum {params} {
    set sum 0.0
    set count 0
    foreach line [split [::ludex::spice::read_file $params] \n] {
        if {[regexp {defparam u_channel\.Q\d_PC = (\S+);} $line -> value]} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count != 7} {
        error "$params holds $count quanta, not 7"
    }
    return [expr {$sum / 7.0}]
}
