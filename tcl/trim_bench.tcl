# Trim search of one channel sample, run by the sign-off command as a command bench.
# Each ramp is one slot of the analog part with its phases from sources, because no logic acts
# before the comparator first fires, so the ramps can share one ngspice session.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl trim.tcl]

namespace eval ::ludex::trim_bench {
    variable holes [::ludex::spice::polarity $argv]
    variable cinj 0.5e-12       ;# nominal test capacitor
    variable cal_span 1.2       ;# cal moves by Q/Cinj within this
    # For electrons cal rests at 1.2 V and falls, for holes it rests at 0 V and rises.
    variable cal_rest [expr {$holes ? 0.0 : 1.2}]
    variable cal_sign [expr {$holes ? 1.0 : -1.0}]
    variable start 2.4e-6       ;# tick 9, as the charge of a slot arrives
    variable lead 0.4e-6        ;# fast part of the ramp, up to the low end
    variable settle 0.1e-6      ;# a crossing this soon after the slow part starts counts as below
    variable rate 0.01          ;# fC/ns on the slow part of a fine ramp
    variable coarse_rate 0.05   ;# fC/ns on a ramp wider than coarse_span
    variable coarse_span 40.0
    variable runs 0
    variable session {}
}

# The slow part keeps the comparator's delay below about 0.7 fC of charge at the fine rate.
proc ::ludex::trim_bench::ramp_time {low high} {
    variable rate
    variable coarse_rate
    variable coarse_span
    set fc_per_ns [expr {$high - $low > $coarse_span ? $coarse_rate : $rate}]
    return [expr {($high - $low) / $fc_per_ns * 1e-9}]
}

# SESSION
# Every ramp of the sample runs in one ngspice session, which reads the kit's models once. The
# deck holds the channel at trim code 0 with cal at rest, and each ramp alters the trim sources
# and the cal waveform before its transient. Nothing is parsed again, so the sample keeps its
# mismatch from ramp to ramp.
proc ::ludex::trim_bench::session_deck {} {
    variable cal_rest
    variable holes
    global root
    return [string map [list @HEAD@ [::ludex::spice::driven_head $root {trim ramps} $holes] \
        @CALREST@ $cal_rest] {@HEAD@
.param trim_code0=0 trim_code1=0 trim_code2=0
.param slot_start=0.6u

Vcal_src cal_board 0 pwl(0 @CALREST@ 1u @CALREST@ 2u @CALREST@ 3u @CALREST@)
Rcal cal_board cal 50
.end
}]
}

# The comparator swings rail to rail, so 0.5 V serves at every supply.
# Tick 0 is at 0.6 us, so the ramp starts at tick 9.
proc ::ludex::trim_bench::ramp {code low_fc high_fc vdd} {
    variable cinj
    variable cal_span
    variable cal_rest
    variable cal_sign
    variable start
    variable lead
    foreach charge [list $low_fc $high_fc] {
        if {$charge * 1e-15 / $cinj > $cal_span || $charge < 0} {
            error "trim ramp: $charge fC is beyond the cal range"
        }
    }
    set cal_low [expr {$cal_rest + $cal_sign * $low_fc * 1e-15 / $cinj}]
    set cal_end [expr {$cal_rest + $cal_sign * $high_fc * 1e-15 / $cinj}]
    set slow_start [expr {$start + $lead}]
    set stop [expr {$slow_start + [ramp_time $low_fc $high_fc]}]

    set commands {}
    foreach bit {0 1 2} {
        lappend commands "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend commands \
        "alter @vcal_src\[pwl\] = \[ 0 $cal_rest $start $cal_rest $slow_start $cal_low $stop $cal_end \]" \
        "tran 20n $stop" \
        "unlet peak crossing" \
        "meas tran peak max v(comp) from=$start to=$stop" \
        {echo "result peak $&peak"} \
        "if peak gt 0.5" \
        "meas tran crossing when v(comp)=0.5 rise=1 from=$start" \
        {echo "result crossing $&crossing"} \
        "end" \
        "destroy all"
    return $commands
}

# Charge on the ramp at a time, from the cal waveform.
proc ::ludex::trim_bench::charge_at {time low_fc high_fc} {
    variable start
    variable lead
    set slow_start [expr {$start + $lead}]
    if {$time <= $start} {
        return 0.0
    }
    if {$time <= $slow_start} {
        return [expr {$low_fc * ($time - $start) / $lead}]
    }
    set span [ramp_time $low_fc $high_fc]
    return [expr {min($high_fc, $low_fc + ($high_fc - $low_fc) * ($time - $slow_start) / $span)}]
}

proc ::ludex::trim_bench::measure {code low_fc high_fc} {
    variable runs
    variable start
    variable lead
    variable settle
    variable session
    global env
    incr runs
    if {$session eq ""} {
        set session [::ludex::spice::session_open $env(SIGNOFF_DIR) ramps [session_deck]]
        ::ludex::spice::session_send $session {{save v(comp)}}
    }
    set output [::ludex::spice::session_send $session [ramp $code $low_fc $high_fc $env(SIGNOFF_VDD)]]
    set peak [dict get [::ludex::spice::results $output peak] peak]
    if {$peak <= 0.5} {
        set result [list above $high_fc]
    } else {
        set crossing [dict get [::ludex::spice::results $output {peak crossing}] crossing]
        if {$crossing < $start + $lead + $settle} {
            set result [list below $low_fc]
        } else {
            set result [list at [charge_at $crossing $low_fc $high_fc]]
        }
    }
    puts stderr [format "ramp %d: trim code %d, %.1f to %.1f fC: %s" \
        $runs $code $low_fc $high_fc $result]
    return $result
}

set result [::ludex::trim::run ::ludex::trim_bench::measure]
::ludex::spice::session_close $::ludex::trim_bench::session
dict for {code charge} [dict get $result charges] {
    puts stderr [format "trim code %d fires at %.2f fC" $code $charge]
}
puts stderr "ramps: $::ludex::trim_bench::runs"
puts "code = [dict get $result code]"
puts "error_fc = [dict get $result error_fc]"
puts "position = [dict get $result position]"
