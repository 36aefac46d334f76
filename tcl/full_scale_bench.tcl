# Full-scale settling of one channel at its worst injection phase, run by the sign-off command
# as a command bench. Settling ends on a clock edge, so the worst phase is the one whose
# threshold crossing just misses a falling edge. The first run finds the crossing delay, the
# second injects at that phase.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

namespace eval ::ludex::full_scale_bench {
    variable holes [::ludex::spice::polarity $argv]
    variable charge 3.5e-12
    variable tick 200e-9
    variable tick0 0.6e-6       ;# slot rises at 0.45 us
    variable falling 100e-9     ;# falling edge within a tick
    variable miss 5e-9          ;# the crossing lands this far after the falling edge
    variable tolerance 0.0044   ;# 1 % of 0.44 pC across Cf
}

proc ::ludex::full_scale_bench::deck {injection} {
    variable holes
    variable charge
    variable tick
    variable tick0
    global root
    set final [expr {$tick0 + 27 * $tick}]
    set read [expr {$tick0 + 28.5 * $tick}]
    return [string map [list @HEAD@ [::ludex::spice::channel_head $root {full scale} $holes] \
        @INJ@ $injection @AMPLITUDE@ [expr {$charge / 15e-9}] \
        @FROM@ [expr {$final - 0.5 * $tick}] @FINAL@ $final @READ@ $read \
        @STOP@ [expr {$read + 0.1e-6}]] {@HEAD@
.param trim_code0=0 trim_code1=0 trim_code2=1

Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pwl(0 0 0.45u 0 0.451u {vdd})
Rslot slot_board slot 50
Iq det 0 pulse(0 {charge_sign*@AMPLITUDE@} @INJ@ 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.control
save v(pre) v(xdut.comp) v(code0) v(code1) v(code2)
tran 20n @STOP@
unlet final c0 c1 c2 tlast tcross
meas tran tcross when v(xdut.comp)=0.5 rise=1 from=@INJ@
meas tran final avg v(pre) from=@FROM@ to=@FINAL@
meas tran c0 find v(code0) at=@READ@
meas tran c1 find v(code1) at=@READ@
meas tran c2 find v(code2) at=@READ@
let deviation = abs(v(pre) - final)
meas tran tlast when deviation=0.0044 cross=last from=@INJ@ to=@FINAL@
let code = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5)
echo "result tcross $&tcross"
echo "result tlast $&tlast"
echo "result code $&code"
.endc
.end
}]
}

proc ::ludex::full_scale_bench::slot {name injection} {
    global env
    set output [::ludex::spice::run $env(SIGNOFF_DIR) $name [deck $injection]]
    set results [::ludex::spice::results $output {tcross tlast code}]
    set delay [expr {[dict get $results tcross] - $injection}]
    set settle [expr {[dict get $results tlast] - $injection}]
    if {$delay <= 0 || $settle <= 0} {
        error "$name: crossing $delay s or settling $settle s after the injection"
    }
    return [list [expr {int([dict get $results code])}] $delay $settle]
}

# PHASES
proc ::ludex::full_scale_bench::run {} {
    variable tick
    variable tick0
    variable falling
    variable miss
    set tick9 [expr {$tick0 + 9 * $tick}]

    lassign [slot edge $tick9] code_edge delay settle_edge
    set phase [expr {fmod($falling - $delay + $miss + 2 * $tick, $tick)}]
    lassign [slot worst [expr {$tick9 + $phase}]] code_worst delay_worst settle_worst

    puts stderr [format "tick 9: code %d, crossing %.1f ns, settled in %.3f us" \
        $code_edge [expr {$delay * 1e9}] [expr {$settle_edge * 1e6}]]
    puts stderr [format "tick 9 plus %.1f ns: code %d, crossing %.1f ns, settled in %.3f us" \
        [expr {$phase * 1e9}] $code_worst [expr {$delay_worst * 1e9}] [expr {$settle_worst * 1e6}]]
    puts "crossing_ns = [expr {$delay * 1e9}]"
    puts "worst_phase_ns = [expr {$phase * 1e9}]"
    puts "code = $code_edge"
    puts "code = $code_worst"
    puts "settle_us = [expr {$settle_edge * 1e6}]"
    puts "settle_us = [expr {$settle_worst * 1e6}]"
}

::ludex::full_scale_bench::run
