# Parameters of the channel model from block simulations at one corner, then the model against
# the transistor channel on the same charges, and the model's own steps at the range edges.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl model.tcl]

namespace eval ::ludex::model_bench {
    variable holes [::ludex::spice::polarity $argv]
    variable sign [expr {$holes ? -1 : 1}]              ;# direction in which a charge moves pre
    variable crossing [expr {$holes ? "fall" : "rise"}] ;# the same for a measure
    variable quantum_nominal 0.4375
    variable gain_charge 0.42               ;# pC, near the top of the first range
    variable channel_charges {0 1.60 3.30 0.40}
    # The last charge arrives at tick 23.5, so out is still moving into the read.
    variable channel_delays_ns {0 0 0 2900}
    variable board_vbase [expr {$holes ? 0.85 : 0.30}]
    variable board_vthr [expr {$holes ? 0.36 : 0.79}]
    variable board_vclamp [expr {$holes ? 0.28 : 0.0}]
    variable board_leakage_pa 100.0
    variable tick 200e-9
}

proc ::ludex::model_bench::head {title} {
    global env
    return [join [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \n]
}

# BLOCK BOARD
# Supply and references of the block decks through the board's source resistances, and the
# discriminator's bias from the bias block as in the channel.
proc ::ludex::model_bench::board {} {
    variable holes
    return [string map [list @HOLES@ $holes] {.param holes=@HOLES@
Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n
Vph_src vph_board 0 2.0
Rph vph_board vph 100
Cph vph 0 10n
Vpl_src vpl_board 0 0
Rpl vpl_board vpl 100
Cpl vpl 0 10n
Vthr_src vthr_board 0 {0.79 - 0.43*holes}
Rthr vthr_board vthr 100
Cthr vthr 0 10n
Vbase_src vbase_board 0 {0.30 + 0.55*holes}
Rbase vbase_board vbase 100
Cbase vbase 0 10n
Vclamp_ref_src vclamp_board 0 {0.28*holes}
Rclamp_ref vclamp_board vclamp 100
Cclamp_ref vclamp 0 10n
Vholes holes_board 0 {holes*vdd}
Rholes holes_board holes 1k
Ibias_sink ibias 0 10u
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd 0 bias
Vtrim0_src trim0_board 0 {trim_code0*vdd}
Rtrim0 trim0_board trim0 1k
Vtrim1_src trim1_board 0 {trim_code1*vdd}
Rtrim1 trim1_board trim1 1k
Vtrim2_src trim2_board 0 {trim_code2*vdd}
Rtrim2 trim2_board trim2 1k}]
}

# POLARITY
# The model keeps its own baseline, references and thresholds for holes.
proc ::ludex::model_bench::level_name {name} {
    variable holes
    return [expr {$holes ? [regsub {_V$} $name _HOLES_V] : $name}]
}

# Pump drive levels as deck expressions, idle and stepped: the plates idle at vpl for
# electrons and at vph for holes.
proc ::ludex::model_bench::pump_levels {} {
    variable holes
    set high "{vdd}"
    return [expr {$holes ? [list $high 0] : [list 0 $high]}]
}

proc ::ludex::model_bench::idle_pumps {first} {
    variable holes
    set text [expr {$holes ? "Vpump_idle pump_idle 0 {vdd}\n" : ""}]
    set node [expr {$holes ? "pump_idle" : 0}]
    for {set k $first} {$k < 7} {incr k} {
        append text "Rpump$k pump$k $node 200\n"
    }
    return [string trimright $text \n]
}

proc ::ludex::model_bench::simulate {name text names} {
    global env
    set output [::ludex::spice::run $env(SIGNOFF_DIR) $name $text]
    return [::ludex::spice::results $output $names]
}

# QUANTA
# Each quantum into a held node, integrated by the simulator on 1 pF so that v(charge) reads pC.
# A hole quantum steps its plate down and reads negative, so its sign is turned.
proc ::ludex::model_bench::quanta {} {
    variable sign
    variable board_vbase
    lassign [pump_levels] idle stepped
    set text "[head {model: quanta}]
.param trim_code0=0 trim_code1=0 trim_code2=1
xcore in pre vthr trim0 trim1 trim2 holes comp p0 p1 p2 p3 p4 p5 p6 vph vpl bn_disc vdd 0 core
ccomp comp 0 10f
vhold hold 0 0.55
vsense in hold 0
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1e12
Vpre_src pre_board 0 $board_vbase
Rpre pre_board pre 50
[board]
"
    for {set k 0} {$k < 7} {incr k} {
        set step [expr {100e-9 + $k * 200e-9}]
        append text "vp$k p${k}_source 0 pulse($idle $stepped $step 1n 1n 2u 10u)\nrp$k p${k}_source p$k 100\n"
    }
    append text ".options method=trap reltol=1e-4\n.control\nsave v(charge)\ntran 1n 1500n\n"
    set names {}
    for {set k 0} {$k < 7} {incr k} {
        set before [expr {80e-9 + $k * 200e-9}]
        set after [expr {280e-9 + $k * 200e-9}]
        append text "meas tran a$k find v(charge) at=$before\nmeas tran b$k find v(charge) at=$after\n"
        append text "let q = b$k - a$k\necho \"result q$k \$&q\"\n"
        lappend names q$k
    }
    append text ".endc\n.end\n"
    set results [simulate quanta $text $names]
    set values {}
    foreach name $names {
        lappend values [expr {$sign * [dict get $results $name]}]
    }
    return $values
}

# DISCRIMINATOR
# The core with in held and pre driven: a step from the baseline to target at 100 ns, or a DC
# sweep.
proc ::ludex::model_bench::discriminator_deck {title target control} {
    variable board_vbase
    return "[head "model: $title"]
.param trim_code0=0 trim_code1=0 trim_code2=1
xcore in pre vthr trim0 trim1 trim2 holes comp p0 p0 p0 p0 p0 p0 p0 vph vpl bn_disc vdd 0 core
ccomp comp 0 10f
vhold in 0 0.55
Rp0 p0 0 200
vpre pre_board 0 pulse($board_vbase $target 100n 20n 20n 1u 2u)
Rpre pre_board pre 50
[board]
.control
$control
.endc
.end
"
}

# The threshold on pre at each trim code comes from a DC sweep in the signal's direction, so
# that any hysteresis is taken on the side that fires. The delay is for a crossing as fast as a
# charge arrives.
proc ::ludex::model_bench::discriminator {} {
    global env
    variable sign
    variable crossing
    variable board_vbase
    variable board_vthr
    set half [expr {0.5 * $env(SIGNOFF_VDD)}]
    set from [format %.2f [expr {$board_vthr - $sign * 0.14}]]
    set to [format %.2f [expr {$board_vthr + $sign * 0.16}]]
    set step [expr {$sign > 0 ? "0.5m" : "-0.5m"}]
    set names {}
    set control "let code = 0\nwhile code lt 8\n"
    append control "  let bit0 = code % 2\n  let bit1 = floor(code / 2) % 2\n  let bit2 = floor(code / 4)\n"
    append control "  alterparam trim_code0 = \$&bit0\n  alterparam trim_code1 = \$&bit1\n"
    append control "  alterparam trim_code2 = \$&bit2\n  reset\n  dc vpre $from $to $step\n  unlet vth\n"
    append control "  meas dc vth when v(comp)=$half rise=1\n  echo \"result vth\$&code \$&vth\"\n"
    append control "  let code = code + 1\nend"
    for {set k 0} {$k < 8} {incr k} {
        lappend names vth$k
    }
    set far [format %.2f [expr {$board_vbase + $sign * 0.6}]]
    set results [simulate discriminator [discriminator_deck {discriminator} $far $control] $names]

    set threshold [dict get $results vth4]
    set control "tran 0.2n 400n\nmeas tran tpre when v(pre)=$threshold $crossing=1\n"
    append control "meas tran tcomp when v(comp)=$half rise=1\nlet delay = tcomp - tpre\n"
    append control "echo \"result delay \$&delay\""
    set deck [discriminator_deck {discriminator delay} [expr {$threshold + $sign * 0.1}] $control]
    dict set results delay [dict get [simulate discriminator_delay $deck {delay}] delay]
    return $results
}

# FRONT END
# The whole analog channel with its switches driven from the bench, as in a slot: preset off
# at 1 us, track at 1.2 us, clamp off at 2.2 us. A small charge gives the gain and the
# settling, a large one the slew in the signal's direction and the rail that pre reaches, and
# two quanta the slew back.
proc ::ludex::model_bench::front_end {} {
    variable holes
    variable crossing
    lassign [pump_levels] idle stepped
    # pre rises with an electron charge and with a hole quantum
    set windows [expr {$holes ? {9u 9.5u 5u 5.5u} : {5u 5.5u 9u 9.5u}}]
    lassign $windows up_from up_to down_from down_to
    set text "[head {model: front end}]
.include [file join $::root spice channel.spice]
.include [file join $::root benches board.spice]
.param trim_code0=0 trim_code1=0 trim_code2=1 holes=$holes
xdut in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ reset park track bypass clamp 0 pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd 0 channel_analog
Vreset_src reset_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rreset reset_drive reset 200
Vpark_src park_drive 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
Rpark park_drive park 200
Vtrack_src track_drive 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rtrack track_drive track 200
Vclamp_src clamp_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
Rclamp clamp_drive clamp 200
Rbypass bypass 0 200
Vpump0_src pump0_drive 0 pwl(0 $idle 8u $idle 8.001u $stepped)
Rpump0 pump0_drive pump0 200
Vpump1_src pump1_drive 0 pwl(0 $idle 9u $idle 9.001u $stepped)
Rpump1 pump1_drive pump1 200
[idle_pumps 2]
Vcal_src cal_board 0 0
Rcal cal_board cal 50
Ccomp comp 0 5f
.param tq=15n
Iq1 det 0 pulse(0 {charge_sign*0.2p/tq} 3u 5n 5n 10n 1)
Iq2 det 0 pulse(0 {charge_sign*1.0p/tq} 5u 5n 5n 10n 1)
.options reltol=1e-4
.control
save v(pre) v(in) v(xdut.xsampler.plate)
tran 5n 10u
meas tran pre0 avg v(pre) from=2.8u to=2.98u
meas tran in0 avg v(in) from=2.8u to=2.98u
meas tran pre1 avg v(pre) from=4.6u to=4.98u
meas tran in1 avg v(in) from=4.6u to=4.98u
let half = pre0 + 0.632 * (pre1 - pre0)
meas tran t63 when v(pre)=\$&half $crossing=1 from=3u
let tau = t63 - 3.010u
let dpre = deriv(v(pre))
meas tran slew_up max dpre from=$up_from to=$up_to
meas tran pre_rail avg v(pre) from=7.5u to=7.98u
meas tran slew_down min dpre from=$down_from to=$down_to
meas tran pre_end avg v(pre) from=9.8u to=10u
meas tran pre_early find v(pre) at=3.06u
meas tran plate_early find v(xdut.xsampler.plate) at=3.06u
echo \"result pre0 \$&pre0\"
echo \"result in0 \$&in0\"
echo \"result pre1 \$&pre1\"
echo \"result in1 \$&in1\"
echo \"result tau \$&tau\"
echo \"result slew_up \$&slew_up\"
echo \"result slew_down \$&slew_down\"
echo \"result pre_rail \$&pre_rail\"
echo \"result pre_end \$&pre_end\"
echo \"result pre_early \$&pre_early\"
echo \"result plate_early \$&plate_early\"
.endc
.end
"
    return [simulate front_end $text {pre0 in0 pre1 in1 tau slew_up slew_down pre_rail pre_end
        pre_early plate_early}]
}

# INPUT CAPACITANCE
# With no charge entering in, KCL at in gives v(in) / v(pre) = Cf / (Cf + Cin) whatever the
# amplifier does, so a test current into pre gives the ratio of Cin to Cf. The integrating
# state is held 0.2 V from vbase into the signal range through a noiseless 1 GOhm path, which
# carries under 0.1 % of the current at 1 MHz.
proc ::ludex::model_bench::input_capacitance {} {
    variable holes
    variable sign
    variable board_vbase
    set target [format %.2f [expr {$board_vbase + $sign * 0.2}]]
    set text "[head {model: input capacitance}]
.include [file join $::root spice channel.spice]
.include [file join $::root benches board.spice]
.param trim_code0=0 trim_code1=0 trim_code2=1 holes=$holes
xdut in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ reset park track bypass clamp 0 pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd 0 channel_analog
Rreset reset 0 200
Rpark park 0 200
Vtrack_src track_drive 0 {vdd}
Rtrack track_drive track 200
Rbypass bypass 0 200
Vclamp_src clamp_drive 0 {vdd}
Rclamp clamp_drive clamp 200
[idle_pumps 0]
Vcal_src cal_board 0 0
Rcal cal_board cal 50
Ccomp comp 0 5f
Rdc pre in 1G noisy=0
ipos in 0 0
itest 0 pre dc 0 ac 1
.control
let target = $target
op
let correction = (target - v(pre)) / 1e9
alter ipos dc = @ipos\[dc\] + correction
op
let correction = (target - v(pre)) / 1e9
alter ipos dc = @ipos\[dc\] + correction
op
set pre_op = \"\$&v(pre)\"
ac lin 1 1meg 1meg
let ratio = mag(v(pre) / v(in))
echo \"result pre_op \$pre_op\"
echo \"result ratio \$&ratio\"
.endc
.end
"
    set results [simulate input_capacitance $text {pre_op ratio}]
    set pre [dict get $results pre_op]
    if {abs($pre - $target) > 0.02} {
        error "input capacitance: pre held at $pre V, not $target V"
    }
    return [expr {[dict get $results ratio] - 1.0}]
}

# SAMPLER
# Driven from an ideal pre through the bench source, with the follower as its load. A step
# while bypass is on gives the bypass time, one after the clamp opens the divider and the RC,
# and out behind them the follower's lag on a residual.
# A last step with track opened 500 ns later, while out is still moving, gives the share of
# out's move that reaches the held s. Pre rests 10 mV from vbase and steps into the signal
# range.
proc ::ludex::model_bench::sampler {} {
    variable sign
    variable crossing
    variable board_vbase
    set levels {}
    foreach offset {0.01 0.11 0.31 0.51} {
        lappend levels [format %.2f [expr {$board_vbase + $sign * $offset}]]
    }
    lassign $levels rest bypassed first second
    set text "[head {model: sampler}]
.param trim_code0=0 trim_code1=0 trim_code2=1
xsampler pre s vbase vclamp track park bypass clamp vdd 0 sampler
xfollower s out bp_fol 0 vdd 0 follower
Cadc out 0 10p
[board]
Vpre_src pre_drive 0 pwl(0 $rest 1.5u $rest 1.501u $bypassed 3u $bypassed 3.001u $first 7.5u $first 7.501u $second)
Rpre pre_drive pre 50
Vpark_src park_drive 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
Rpark park_drive park 200
Vtrack_src track_drive 0 pwl(0 0 1.2u 0 1.201u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
Rtrack track_drive track 200
Vbypass_src bypass_drive 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.8u {vdd} 1.801u 0)
Rbypass bypass_drive bypass 200
Vclamp_src clamp_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
Rclamp clamp_drive clamp 200
.options reltol=1e-4
.control
save v(s) v(out) v(xsampler.plate)
tran 1n 10u
meas tran plate0 avg v(xsampler.plate) from=1.4u to=1.49u
meas tran plate1 avg v(xsampler.plate) from=1.7u to=1.79u
let mark = plate0 + 0.632 * (plate1 - plate0)
meas tran t63b when v(xsampler.plate)=\$&mark $crossing=1 from=1.5u
let tau_bypass = t63b - 1.5005u
meas tran s0 avg v(s) from=2.6u to=2.98u
meas tran s1 avg v(s) from=5.6u to=5.98u
let mark = s0 + 0.632 * (s1 - s0)
meas tran t63 when v(s)=\$&mark $crossing=1 from=3u
let tau_rc = t63 - 3.0005u
meas tran out0 avg v(out) from=2.6u to=2.98u
meas tran out1 avg v(out) from=5.6u to=5.98u
let mark = out0 + 0.632 * (out1 - out0)
meas tran t63_out when v(out)=\$&mark $crossing=1 from=3u
let out_lag = t63_out - 3.0005u
meas tran s_hold avg v(s) from=6.5u to=7u
meas tran s_held find v(s) at=8.05u
meas tran s_late find v(s) at=9.95u
meas tran out_held find v(out) at=8.05u
meas tran out_late find v(out) at=9.95u
let hold_share = (s_late - s_held) / (out_late - out_held)
echo \"result hold_share \$&hold_share\"
echo \"result tau_bypass \$&tau_bypass\"
echo \"result s0 \$&s0\"
echo \"result s1 \$&s1\"
echo \"result tau_rc \$&tau_rc\"
echo \"result out_lag \$&out_lag\"
echo \"result s_hold \$&s_hold\"
.endc
.end
"
    return [simulate sampler $text {tau_bypass s0 s1 tau_rc out_lag s_hold hold_share}]
}

# FOLLOWER
# Transfer at three points of the range of s, then a small step for the time constant and a
# large one for the rising slew into the output capacitor and the ADC. The slew comes from the
# time between 50 % and 90 % of the large step, because the edge itself reaches out through the
# follower's gate capacitance much faster than the source current can charge the load.
# The three points span s for either carrier, from 0 V up for electrons and from 0.28 V down
# for holes.
proc ::ludex::model_bench::follower {} {
    variable holes
    variable crossing

    # s rests at its clamp level and takes the small step into the signal range. For holes it
    # then falls to 0 V, so that the large step rises over the range as a pump step does.
    if {$holes} {
        set wave {0 0.28 1u 0.28 1.001u 0.26 5u 0.26 5.001u 0 8u 0 8.001u 0.28}
        set jump 8
    } else {
        set wave {0 0 1u 0 1.001u 0.02 5u 0.02 5.001u 0.3}
        set jump 5
    }
    set base_from [expr {$jump - 0.4}]
    set base_to [expr {$jump - 0.01}]
    set top_from [expr {$jump + 4.6}]
    set top_to [expr {$jump + 4.99}]
    set text "[head {model: follower}]
.param trim_code0=0 trim_code1=0 trim_code2=1
xfollower s out bp_fol 0 vdd 0 follower
Cadc out 0 10p
[board]
Vs_src s_drive 0 dc 0 pwl($wave)
Rs s_drive s 50
.control
save v(out)
dc Vs_src 0 0.35 0.05
meas dc out_a find v(out) at=0
meas dc out_b find v(out) at=0.15
meas dc out_c find v(out) at=0.3
echo \"result out_a \$&out_a\"
echo \"result out_b \$&out_b\"
echo \"result out_c \$&out_c\"
tran 2n [expr {$jump + 5}]u
meas tran o0 avg v(out) from=0.8u to=0.99u
meas tran o1 avg v(out) from=4.6u to=4.99u
let mark = o0 + 0.632 * (o1 - o0)
meas tran t63 when v(out)=\$&mark $crossing=1 from=1u
let tau = t63 - 1.0005u
meas tran o_base avg v(out) from=${base_from}u to=${base_to}u
meas tran o2 avg v(out) from=${top_from}u to=${top_to}u
meas tran o_jump find v(out) at=[expr {$jump + 0.004}]u
let mark50 = o_base + 0.5 * (o2 - o_base)
let mark90 = o_base + 0.9 * (o2 - o_base)
meas tran t50 when v(out)=\$&mark50 rise=1 from=${jump}u
meas tran t90 when v(out)=\$&mark90 rise=1 from=${jump}u
let edge = t90 - t50
let step = o2 - o_base
let feed = (o_jump - o_base) / 0.28
echo \"result feed \$&feed\"
echo \"result tau \$&tau\"
echo \"result edge \$&edge\"
echo \"result step \$&step\"
.endc
.end
"
    return [simulate follower $text {out_a out_b out_c feed tau edge step}]
}

# PARAMETERS
proc ::ludex::model_bench::parameters {} {
    global env
    variable holes
    variable sign
    variable board_vbase
    variable board_vclamp
    variable board_leakage_pa

    set quanta [quanta]
    set disc [discriminator]
    set front [front_end]
    set ratio [input_capacitance]
    set samp [sampler]
    set fol [follower]

    # integrator: 0.2 pC moves pre by G and in by -G / A0, both turned for holes
    set dpre [expr {[dict get $front pre1] - [dict get $front pre0]}]
    set din [expr {[dict get $front in1] - [dict get $front in0]}]
    if {$sign * $dpre <= 0 || $sign * $din >= 0} {
        error "front end: 0.2 pC moved pre by $dpre V and in by $din V"
    }
    # gain = 1 / (Cf + (Cf + Cin) / A0) with Cin = ratio Cf
    set a0 [expr {-$dpre / $din}]
    set gain [expr {$sign * $dpre / 0.2}]
    set cf [expr {1.0 / ($gain * (1.0 + (1.0 + $ratio) / $a0))}]

    # 45 ns after the charge, pre has settled but for the current into Cc, which still holds it
    # short of its final level by the load ratio times its distance to the plate
    set pre_early [dict get $front pre_early]
    set load_ratio [expr {([dict get $front pre1] - $pre_early) / ($pre_early - [dict get $front plate_early])}]

    set ds [expr {[dict get $samp s1] - [dict get $samp s0]}]
    set divider [expr {$ds / ($sign * 0.2)}]

    # out = OUT0 + OUT_GAIN s + OUT_CURVE s^2 through s = 0, 0.15 and 0.30 V
    set a [dict get $fol out_a]
    set b [dict get $fol out_b]
    set c [dict get $fol out_c]
    set curve [expr {($c - 2.0 * $b + $a) / (2.0 * 0.15 * 0.15)}]
    set slope [expr {($b - $a) / 0.15 - $curve * 0.15}]

    # The follower falls faster the further out lags, while the model falls on one exponential.
    # For holes, whose residual falls, the time constant is fitted to out behind the RC in the
    # sampler bench, because the small step's left the model's late residual behind the
    # transistors' at the read. The slew is solved with the time constant that the model uses.
    set tau_rc [expr {[dict get $samp tau_rc] * 1e9}]
    set tau_out [expr {[dict get $fol tau] * 1e9}]
    if {$holes} {
        set small_step $tau_out
        set tau_out [::ludex::model::second_lag [expr {[dict get $samp out_lag] * 1e9}] $tau_rc]
        puts stderr [format "follower: %.1f ns on a small falling step, %.1f ns behind the RC" \
            $small_step $tau_out]
    }
    set slew [::ludex::model::slew_from_edge [expr {[dict get $fol edge] * 1e9}] $tau_out \
        [dict get $fol step]]

    set p [dict create]
    dict set p CF_PF $cf
    dict set p CIN_PF [expr {$ratio * $cf}]
    dict set p A0 $a0
    dict set p TAU_PRE_NS [expr {[dict get $front tau] * 1e9}]
    dict set p SLEW_UP_V_US [expr {[dict get $front slew_up] * 1e-6}]
    dict set p SLEW_DOWN_V_US [expr {-[dict get $front slew_down] * 1e-6}]
    # pre reaches one rail only, the other is left at a supply
    if {$holes} {
        dict set p PRE_LOW_V [dict get $front pre_rail]
        dict set p PRE_HIGH_V $env(SIGNOFF_VDD)
    } else {
        dict set p PRE_LOW_V 0.0
        dict set p PRE_HIGH_V [dict get $front pre_rail]
    }
    dict set p [level_name VBASE_V] [dict get $front pre0]
    dict set p [level_name VREF_V] $board_vbase
    dict set p LEAK_PA $board_leakage_pa
    dict set p LOAD_RATIO $load_ratio
    foreach q $quanta k {0 1 2 3 4 5 6} {
        dict set p Q${k}_PC $q
    }
    for {set k 0} {$k < 8} {incr k} {
        dict set p [level_name VTH${k}_V] [dict get $disc vth$k]
    }
    dict set p DISC_DELAY_NS [expr {[dict get $disc delay] * 1e9}]
    dict set p TAU_RC_NS $tau_rc
    dict set p TAU_BYPASS_NS [expr {[dict get $samp tau_bypass] * 1e9}]
    dict set p DIVIDER $divider
    # VCLAMP_V keeps the model's 0 V, which the check below would refuse
    if {$holes} {
        dict set p VCLAMP_HOLES_V $board_vclamp
    }
    dict set p S_PEDESTAL_V [expr {[dict get $samp s0] - $board_vclamp}]
    dict set p HOLD_SHARE [dict get $samp hold_share]
    dict set p OUT0_V $a
    dict set p OUT_GAIN $slope
    dict set p OUT_CURVE $curve
    dict set p TAU_OUT_NS $tau_out
    dict set p SLEW_OUT_V_US $slew
    dict set p GATE_FEED [dict get $fol feed]

    dict for {name value} $p {
        if {![::ludex::spice::is_number $value] || ($value <= 0 && $name ni {PRE_LOW_V S_PEDESTAL_V OUT_CURVE})} {
            error "model parameter $name = $value"
        }
    }
    return $p
}

proc ::ludex::model_bench::write_parameters {path parameters} {
    global env
    variable holes
    set mode [expr {$holes ? " in hole mode" : ""}]
    set handle [open $path w]
    puts $handle "// Channel model parameters$mode at $env(SIGNOFF_CORNER), written by tcl/model_bench.tcl."
    dict for {name value} $parameters {
        puts $handle [format "defparam u_channel.%s = %.9g;" $name $value]
    }
    close $handle
}

# TRANSISTORS
# The channel on the same charges, slots as in the function bench.
proc ::ludex::model_bench::channel_slots {charges delays} {
    global env root
    variable holes
    set count [llength $charges]
    set stop [expr {8.1e-6 + 8e-6 * ($count - 1)}]
    set text "[::ludex::spice::channel_head $root {model: channel} $holes]
.param trim_code0=0 trim_code1=0 trim_code2=1
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50
Vcal_src cal_board 0 0
Rcal cal_board cal 50
.param tq=15n
"
    set index 0
    foreach charge $charges delay $delays {
        if {$charge > 0} {
            set at [expr {4.0e-6 + 8e-6 * $index + $delay * 1e-9}]
            append text "Iq$index det 0 pulse(0 {charge_sign*${charge}p/tq} $at 5n 5n 10n 1)\n"
        }
        incr index
    }
    append text ".options reltol=1e-4\n.control\nsave v(out) v(code0) v(code1) v(code2)\ntran 20n $stop\n"
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set read [expr {8.0e-6 + 8e-6 * $k}]
        set from [expr {$read - 0.1e-6}]
        set to [expr {$read + 0.1e-6}]
        append text "meas tran out$k avg v(out) from=$from to=$to\n"
        append text "meas tran c0_$k find v(code0) at=$read\nmeas tran c1_$k find v(code1) at=$read\n"
        append text "meas tran c2_$k find v(code2) at=$read\n"
        append text "let slot_code$k = (c0_$k gt 0.5) + 2 * (c1_$k gt 0.5) + 4 * (c2_$k gt 0.5)\n"
        append text "echo \"result out$k \$&out$k\"\necho \"result code$k \$&slot_code$k\"\n"
        lappend names out$k code$k
    }
    append text ".endc\n.end\n"
    set results [simulate channel $text $names]
    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slots [list [lindex $charges $k] [expr {int([dict get $results code$k])}] 0 \
            [dict get $results out$k]]
    }
    return $slots
}

# FIGURES
proc ::ludex::model_bench::read_back {slot dark gain mean} {
    lassign $slot charge code ovf out
    return [::ludex::model::read_back $code $out $dark $gain $mean]
}

proc ::ludex::model_bench::run {} {
    global env root
    variable holes
    variable gain_charge
    variable channel_charges
    variable channel_delays_ns
    set dir $env(SIGNOFF_DIR)
    set polarity [expr {$holes ? {+holes=1} : {}}]

    set parameters [parameters]
    set params [file join $dir params.svh]
    write_parameters $params $parameters
    dict for {name value} $parameters {
        puts stderr [format "parameter %-15s %.6g" $name $value]
    }
    set mean [::ludex::model::mean_quantum $params]
    set binary [::ludex::model::compile $root $dir $params]

    # model gain from its own dark and first-range slots
    set reference [::ludex::model::slots $binary $dir reference [list 0 $gain_charge] $polarity]
    set dark [lindex $reference 0 3]
    set gain [expr {([lindex $reference 1 3] - $dark) / $gain_charge}]

    # agreement on the transistors' charges, each side against its own dark slot
    set lines {}
    foreach charge $channel_charges delay $channel_delays_ns {
        lappend lines "$charge $delay 0 0"
    }
    set model {}
    foreach slot [::ludex::model::run $binary $dir agreement $lines $polarity] {
        lappend model [lrange $slot 0 3]
    }
    set channel [channel_slots $channel_charges $channel_delays_ns]
    set model_dark [lindex $model 0 3]
    set channel_dark [lindex $channel 0 3]
    set error 0.0
    foreach m $model t $channel {
        set difference [expr {[read_back $m $model_dark $gain $mean] - [read_back $t $channel_dark $gain $mean]}]
        puts stderr [format "charge %.4f pC: model code %d out %.5f V, transistors code %d out %.5f V, %+.2f fC" \
            [lindex $m 0] [lindex $m 1] [lindex $m 3] [lindex $t 1] [lindex $t 3] [expr {$difference * 1e3}]]
        set error [expr {max($error, abs($difference) / $mean * 100.0)}]
    }

    # range edges: a coarse sweep finds them, a fine one measures the step in the read-back
    set coarse {}
    for {set k 0} {$k <= 165} {incr k} {
        lappend coarse [format %.4f [expr {0.30 + 0.02 * $k}]]
    }
    set sweep [::ludex::model::slots $binary $dir coarse [concat 0 $coarse] $polarity]
    set fine {}
    set edges 0
    for {set k 2} {$k < [llength $sweep]} {incr k} {
        if {[lindex $sweep $k 1] != [lindex $sweep [expr {$k - 1}] 1]} {
            incr edges
            set low [lindex $sweep [expr {$k - 1}] 0]
            for {set j -2} {$j <= 22} {incr j} {
                lappend fine [format %.4f [expr {$low + 0.001 * $j}]]
            }
        }
    }
    if {$edges != 7} {
        error "model sweep from 0.30 to 3.60 pC crossed $edges range edges, not 7"
    }
    set sweep [::ludex::model::slots $binary $dir fine [concat 0 $fine] $polarity]
    set fine_dark [lindex $sweep 0 3]
    set step_largest 0.0
    set previous {}
    foreach slot [lrange $sweep 1 end] {
        set error_now [expr {[read_back $slot $fine_dark $gain $mean] - [lindex $slot 0]}]
        if {$previous ne "" && [lindex $slot 1] == [lindex $previous 0] + 1} {
            set step [expr {abs($error_now - [lindex $previous 1]) * 1e3}]
            puts stderr [format "range edge %d near %.3f pC: step %.2f fC" \
                [lindex $slot 1] [lindex $slot 0] $step]
            set step_largest [expr {max($step_largest, $step)}]
        }
        set previous [list [lindex $slot 1] $error_now]
    }

    puts "quantum_mean_fc = [expr {$mean * 1e3}]"
    puts "gain_v_per_pc = $gain"
    puts "error_pct = $error"
    puts "edge_step_fc = $step_largest"
}

if {[catch {::ludex::model_bench::run} message]} {
    puts stderr "model bench: $message"
    exit 1
}
