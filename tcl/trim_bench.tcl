# Trim search of one channel sample, run by the sign-off command as a command bench.
# Each trial is one slot of the whole channel in its own ngspice run, because the co-simulated
# logic cannot be restarted inside a session.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl trim.tcl]

namespace eval ::ludex::trim_bench {
    variable cinj 0.5e-12       ;# nominal test capacitor
    variable cal_high 1.2       ;# cal rests here and steps down by Q/Cinj
    variable trial 0
}

# Slot timing of a trial: slot rises at 0.45 us, so tick 0 starts at 0.6 us, the charge arrives
# at tick 7 (2.0 us) and the code is read at tick 15.5, after the last edge that may send a
# first quantum.
proc ::ludex::trim_bench::deck {code charge_fc} {
    variable cinj
    variable cal_high
    global root env
    set step [expr {$charge_fc * 1e-15 / $cinj}]
    if {$step > $cal_high} {
        error "trim trial: $charge_fc fC is beyond the cal range"
    }
    set cal_low [expr {$cal_high - $step}]
    set bits [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
    set logic [file join $env(SIGNOFF_DIR) channel_board.spice]
    if {![file exists $logic]} {
        set text [::ludex::spice::read_file [file join $root benches channel_board.spice]]
        set handle [open $logic w]
        puts -nonewline $handle [string map [list {$ROOT} $root] $text]
        close $handle
    }
    return [string map [list @LOGIC@ $logic \
        @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
        @BIT0@ [lindex $bits 0] @BIT1@ [lindex $bits 1] @BIT2@ [lindex $bits 2] \
        @CALHIGH@ $cal_high @CALLOW@ $cal_low] {* trim trial
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/core.spice
.include @ROOT@/spice/channel.spice
.include @ROOT@/benches/board.spice
.include @LOGIC@
.param trim_code0=@BIT0@ trim_code1=@BIT1@ trim_code2=@BIT2@

Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pwl(0 0 0.45u 0 0.451u {vdd})
Rslot slot_board slot 50
Vcal_src cal_board 0 pwl(0 @CALHIGH@ 2.0u @CALHIGH@ 2.001u @CALLOW@)
Rcal cal_board cal 50

.control
save v(code0) v(code1) v(code2)
tran 20n 3.8u
unlet c0 c1 c2
meas tran c0 find v(code0) at=3.7u
meas tran c1 find v(code1) at=3.7u
meas tran c2 find v(code2) at=3.7u
let code = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5)
echo "result code $&code"
.endc
.end
}]
}

proc ::ludex::trim_bench::fires {code charge_fc} {
    variable trial
    global env
    incr trial
    set output [::ludex::spice::run $env(SIGNOFF_DIR) trial_$trial [deck $code $charge_fc]]
    set pump_code [dict get [::ludex::spice::results $output code] code]
    puts stderr [format "trial %d: trim code %d, %.2f fC, pump code %d" \
        $trial $code $charge_fc [expr {int($pump_code)}]]
    return [expr {$pump_code >= 1}]
}

set result [::ludex::trim::run ::ludex::trim_bench::fires]
dict for {code charge} [dict get $result charges] {
    puts stderr [format "trim code %d fires at %.2f fC" $code $charge]
}
puts stderr "trials: $::ludex::trim_bench::trial"
puts "code = [dict get $result code]"
puts "error_fc = [dict get $result error_fc]"
puts "position = [dict get $result position]"
