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
# Extra plusargs (+holes=1) go to the run.
proc ::ludex::model::slots {binary dir name charges {extra {}}} {
    set lines {}
    foreach charge $charges {
        lappend lines "$charge 0 0 0"
    }
    set slots {}
    foreach slot [run $binary $dir $name $lines $extra] {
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

# Slew S (V/us) of a follower whose rise obeys dout/dt = S (1 - exp(-lag / (S tau))), from the
# time (ns) that a step of D volts takes from 50 % to 90 % of its height. Integrating
# dt = dlag / (S (1 - exp(-lag / a))) with a = S tau from lag 0.5 D down to 0.1 D gives
# t = tau (ln(exp(0.5 D / a) - 1) - ln(exp(0.1 D / a) - 1)), which falls from infinity towards
# tau ln 5 as S grows. The window is the part of a residual's rise that is still under way when
# out is read.
proc ::ludex::model::edge_time {slew tau step} {
    set high [expr {0.5 * $step / ($slew * 1e-3 * $tau)}]
    set low [expr {0.1 * $step / ($slew * 1e-3 * $tau)}]
    return [expr {$tau * ($high - $low + log((1.0 - exp(-$high)) / (1.0 - exp(-$low))))}]
}

proc ::ludex::model::slew_from_edge {time tau step} {
    foreach value [list $time $tau $step] {
        if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} ok] || !$ok} {
            error "slew: time, tau and step must be positive numbers, not $value"
        }
    }
    if {$time <= $tau * log(5.0) * 1.0001} {
        error "slew: an edge of $time ns is no slower than an exponential of $tau ns"
    }
    set low 1e-4
    set high 1e3
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[edge_time $middle $tau $step] > $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Step response of two first-order lags in cascade, first and second in ns, at time ns.
proc ::ludex::model::two_lags {time first second} {
    if {abs($first - $second) < 1e-9 * $first} {
        return [expr {1.0 - exp(-$time / $first) * (1.0 + $time / $first)}]
    }
    return [expr {1.0 - ($first * exp(-$time / $first) - $second * exp(-$time / $second))
        / ($first - $second)}]
}

# The second lag (ns) that brings a step through the first to 63.2 % at time ns. The response
# falls as the second lag grows, from 1 - exp(-time / first) with no second lag.
proc ::ludex::model::second_lag {time first} {
    foreach value [list $time $first] {
        if {![::ludex::spice::is_number $value] || $value <= 0} {
            error "second lag: time and first lag must be positive numbers, not $value"
        }
    }
    if {$time <= $first * 1.0001} {
        error "second lag: 63 % at $time ns is no later than through the first lag of $first ns"
    }
    set low [expr {1e-6 * $time}]
    set high [expr {1e3 * $time}]
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[two_lags $time $first $middle] > 0.632} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}
