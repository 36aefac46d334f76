# ENC estimate of the channel at one corner, run by the sign-off command as a command bench.
# ngspice has no periodic noise analysis, so the stationary .noise spectrum of each switch state
# is weighted here. Every figure printed is an estimate.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl noise.tcl]

namespace eval ::ludex::noise_bench {
    variable holes [::ludex::spice::polarity $argv]
    variable period 4.0e-6      ;# CDS window, tick 8 to tick 28
    variable clamp_after 0.8e-6 ;# clamp stays on four ticks after bypass opens
    variable leakage 100e-12
    variable bias_m1 800e-6
    variable vbase [expr {$holes ? 0.85 : 0.30}]
    variable f_stop 100e6
    variable f_readout 1e3      ;# dark frames renew the pedestal at least every millisecond
}

# DECKS
# The switch controls are held at DC. in and s have no DC path of their own in these states,
# so bench-only noiseless 1 GOhm resistors give them one, and the leakage is added in Tcl.
proc ::ludex::noise_bench::deck {state output} {
    global root env
    variable f_stop
    variable holes
    variable vbase
    lassign [sampler_capacitors] cc_size cg_size
    switch $state {
        integrating { set controls {reset 0 park 0 track 1 bypass 0 clamp 0} }
        bypass      { set controls {reset 0 park 0 track 1 bypass 1 clamp 1} }
        hold        { set controls {reset 0 park 0 track 0 bypass 0 clamp 0} }
        default     { error "unknown state $state" }
    }
    set sources ""
    foreach {name level} $controls {
        append sources "V$name $name 0 \{$level*vdd\}\n"
    }
    # transfer figures only in the integrating state, where s and out follow pre
    set ac ""
    if {$state eq "integrating"} {
        set ac [string map [list @FSTOP@ $f_stop] {ac dec 20 1 @FSTOP@
let zpre = vm(pre)
let ratio_s = vm(s) / vm(pre)
let ratio_out = vm(out) / vm(s)
unlet z100k k_low a_sf
meas ac z100k find zpre at=100k
meas ac k_low find ratio_s at=1k
meas ac a_sf find ratio_out at=100k
let half_power = k_low / sqrt(2)
unlet f3db
meas ac f3db when ratio_s=$&half_power fall=1
echo "result z100k $&z100k"
echo "result k_low $&k_low"
echo "result a_sf $&a_sf"
echo "result f3db $&f3db"
let c_probe_cc = abs(imag(i(vcc_probe))) / (2 * pi * frequency)
let c_probe_cg = abs(imag(i(vcg_probe))) / (2 * pi * frequency)
unlet cc cg
meas ac cc find c_probe_cc at=100k
meas ac cg find c_probe_cg at=100k
echo "result cc $&cc"
echo "result cg $&cg"
}]
    }
    # In hole mode the 1 GOhm path alone leaves pre near in, about 0.45 V below vbase at
    # slow_hot, so a noiseless DC current through it moves pre to vbase - 0.2 V first.
    set move ""
    if {$holes} {
        set move [string repeat "let correction = (@TARGET@ - v(pre)) / 1e9\nalter ipos dc = @ipos\[dc\] + correction\nop\n" 2]
        set move [string map [list @TARGET@ [expr {$vbase - 0.2}]] $move]
    }
    return [string map [list @AC@ $ac @MOVE@ $move @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root @SOURCES@ $sources @OUTPUT@ $output @FSTOP@ $f_stop @STATE@ $state \
        @CC@ $cc_size @CG@ $cg_size @HOLES@ $holes] {* noise of the channel, @STATE@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice
.include @ROOT@/benches/board.spice
.param trim_code0=0 trim_code1=0 trim_code2=1
.param leakage=0 holes=@HOLES@

xdut in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ reset park track bypass clamp 0 pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd 0 channel_analog
@SOURCES@
Vpump pump_idle 0 {holes*vdd}
Rpump0 pump0 pump_idle 200
Rpump1 pump1 pump_idle 200
Rpump2 pump2 pump_idle 200
Rpump3 pump3 pump_idle 200
Rpump4 pump4 pump_idle 200
Rpump5 pump5 pump_idle 200
Rpump6 pump6 pump_idle 200
Vcal_src cal_board 0 0
Rcal cal_board cal 50
Rdc_in pre in 1G noisy=0
Ipos in 0 0
Rdc_s s 0 1G noisy=0
Iac det 0 dc 0 ac 1

* capacitor probes of the sampler's sizes, on nodes of their own
XCc_probe probe_cc 0 cap_cmim @CC@
Vcc_probe probe_cc 0 dc 0 ac 1
XCg_probe probe_cg 0 cap_cmim @CG@
Vcg_probe probe_cg 0 dc 0 ac 1

.control
op
@MOVE@let vpre = v(pre)
let vin = v(in)
let im1 = abs(@n.xdut.xpreamp.xm1.nsg13_hv_pmos[ids]) * 1e6
echo "result vpre $&vpre"
echo "result vin $&vin"
echo "result im1_ua $&im1"
@AC@noise v(@OUTPUT@) Iac dec 20 1 @FSTOP@ 1
* The spectrum is the plot before the integrated noise. Its number counts every analysis of
* the run, so it is not taken by name.
setplot previous
set filetype=ascii
write noise_@STATE@.raw
.endc
.end
}]
}

proc ::ludex::noise_bench::simulate {state output} {
    global env
    set log [::ludex::spice::run $env(SIGNOFF_DIR) noise_$state [deck $state $output]]
    set names {vpre vin im1_ua}
    if {$state eq "integrating"} {
        lappend names z100k k_low a_sf f3db cc cg
    }
    set results [::ludex::spice::results $log $names]
    set plot [::ludex::spice::raw [file join $env(SIGNOFF_DIR) noise_$state.raw]]
    return [list $results $plot]
}

# DEVICE GROUPS
# A raw name is a component when another name is its prefix followed by _ or a space.
proc ::ludex::noise_bench::device_totals {names} {
    set devices {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set component 0
        foreach other $names {
            if {$other ne $name && [string match onoise_* $other]
                && ([string first "${other}_" $name] == 0 || [string first "$other " $name] == 0)} {
                set component 1
                break
            }
        }
        if {!$component && $name ni $devices} {
            lappend devices $name
        }
    }
    return $devices
}

# Sum of squares of the spectra of a group, in V2/Hz.
proc ::ludex::noise_bench::group_psd {plot devices} {
    set vectors [dict get $plot vectors]
    set sums [dict create]
    foreach device $devices {
        set group [::ludex::noise::group_of $device]
        set values [dict get $vectors $device]
        if {![dict exists $sums $group]} {
            dict set sums $group [lrepeat [llength $values] 0.0]
        }
        set sum [dict get $sums $group]
        set i 0
        foreach v $values {
            lset sum $i [expr {[lindex $sum $i] + $v * $v}]
            incr i
        }
        dict set sums $group $sum
    }
    return $sums
}

proc ::ludex::noise_bench::squared {values} {
    set out {}
    foreach v $values {
        lappend out [expr {$v * $v}]
    }
    return $out
}

# Plain integral of a V2/Hz spectrum from f_low up, on the simulated grid.
proc ::ludex::noise_bench::plain_integral {freqs psd f_low} {
    set total 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        if {$f1 <= $f_low} {
            continue
        }
        set total [expr {$total + 0.5 * ([lindex $psd [expr {$i - 1}]] + [lindex $psd $i]) * ($f1 - $f0)}]
    }
    return $total
}

# CHECKS
# A railed amplifier gives almost no output noise, so its estimate is refused.
proc ::ludex::noise_bench::check_bias {results} {
    variable vbase
    variable holes
    variable bias_m1
    set vpre [dict get $results vpre]
    set im1 [expr {[dict get $results im1_ua] * 1e-6}]
    puts stderr [format "operating point: pre %.3f V, in %.3f V, M1 %.1f uA" \
        $vpre [dict get $results vin] [expr {$im1 * 1e6}]]
    set swing [expr {$holes ? $vbase - $vpre : $vpre - $vbase}]
    if {$swing < 0.05 || $swing > 0.44} {
        error "pre at $vpre V is not 0.05 to 0.44 V from vbase into the signal range"
    }
    if {abs($im1 - $bias_m1) > 0.1 * $bias_m1} {
        error "M1 carries [expr {$im1 * 1e6}] uA, more than 10 % off its bias"
    }
}

# ESTIMATE
proc ::ludex::noise_bench::run {} {
    global env
    variable period
    variable clamp_after
    variable leakage
    variable f_readout
    set temperature $env(SIGNOFF_TEMP)
    set pi 3.141592653589793

    lassign [simulate integrating pre] results plot
    check_bias $results
    set vectors [dict get $plot vectors]
    set freqs [dict get $vectors frequency]
    set c_conv [expr {1.0 / (2.0 * $pi * 100e3 * [dict get $results z100k])}]
    set tau [expr {1.0 / (2.0 * $pi * [dict get $results f3db])}]
    set divider [dict get $results k_low]
    set follower_gain [dict get $results a_sf]
    puts stderr [format "conversion %.3f pF, sampler RC %.1f ns, divider %.3f, follower gain %.3f" \
        [expr {$c_conv * 1e12}] [expr {$tau * 1e9}] $divider $follower_gain]

    set breakdown {}
    set total_psd [squared [dict get $vectors onoise_spectrum]]
    set front_end [::ludex::noise::electrons \
        [::ludex::noise::integrate $freqs $total_psd $period $tau] $c_conv]
    dict for {group psd} [group_psd $plot [device_totals [dict get $plot names]]] {
        lappend breakdown $group [::ludex::noise::electrons \
            [::ludex::noise::integrate $freqs $psd $period $tau] $c_conv]
    }

    # kT/C of the clamp opening on Cc + Cg and of the track opening on Cc in series with Cg,
    # both referred to pre
    set cc [dict get $results cc]
    set cg [dict get $results cg]
    set ktc_variance [expr {[::ludex::noise::ktc $temperature [expr {$cc + $cg}]] / ($divider * $divider) \
        + [::ludex::noise::ktc $temperature [expr {$cc * $cg / ($cc + $cg)}]]}]
    set added [list {kT/C of both samples} [::ludex::noise::electrons $ktc_variance $c_conv]]

    lappend added {detector leakage} [::ludex::noise::leakage_electrons $leakage $period]

    # follower, sampled once by the ADC with no CDS or RC in front of it
    lassign [simulate hold out] hold_results hold_plot
    set hold_vectors [dict get $hold_plot vectors]
    set out_variance [plain_integral [dict get $hold_vectors frequency] \
        [squared [dict get $hold_vectors onoise_spectrum]] $f_readout]
    set referred [expr {$out_variance / pow($divider * $follower_gain, 2)}]
    lappend added {follower at out} [::ludex::noise::electrons $referred $c_conv]
    set hold_breakdown {}
    dict for {group psd} [group_psd $hold_plot [device_totals [dict get $hold_plot names]]] {
        set variance [plain_integral [dict get $hold_vectors frequency] $psd $f_readout]
        lappend hold_breakdown $group [::ludex::noise::electrons \
            [expr {$variance / pow($divider * $follower_gain, 2)}] $c_conv]
    }

    # bypass noise on the Cc plate still decaying through R Cc when the clamp opens
    lassign [simulate bypass xdut.xsampler.plate] bypass_results bypass_plot
    set bypass_vectors [dict get $bypass_plot vectors]
    set plate_variance [plain_integral [dict get $bypass_vectors frequency] \
        [squared [dict get $bypass_vectors onoise_spectrum]] 1.0]
    set tau_clamped [expr {$tau / (1.0 - $divider)}]
    set left [expr {$plate_variance * exp(-2.0 * $clamp_after / $tau_clamped)}]
    lappend added {bypass noise left at the first sample} [::ludex::noise::electrons $left $c_conv]

    foreach {label value} $breakdown {
        puts [format "estimate: %-42s %7.1f e rms" "  $label" $value]
    }
    puts [format "estimate: %-42s %7.1f e rms" {front end from .noise, CDS and RC} $front_end]
    set terms [list $front_end]
    foreach {label value} $added {
        puts [format "estimate: %-42s %7.1f e rms" $label $value]
        lappend terms $value
    }
    # groups that do not reach out at all are left off
    foreach {label value} $hold_breakdown {
        if {$value >= 0.5} {
            puts [format "estimate: %-42s %7.1f e rms" "  at out, $label" $value]
        }
    }
    set enc [::ludex::noise::quadrature $terms]
    puts [format "estimate: %-42s %7.1f e rms" {total} $enc]
    puts "vpre_v = [dict get $results vpre]"
    puts "im1_ua = [dict get $results im1_ua]"
    puts "enc_e = $enc"
}

# Sizes of Cc and Cg as the sampler's netlist gives them.
proc ::ludex::noise_bench::sampler_capacitors {} {
    global env
    set text [::ludex::spice::read_file $env(SIGNOFF_NETLIST)]
    set inside 0
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+sampler\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(XCc|XCg)\s+\S+\s+\S+\s+cap_cmim\s+(.*)$} $line -> name size]} {
            dict set sizes [string tolower $name] [string trim [regsub {;.*$} $size {}]]
        }
    }
    foreach name {xcc xcg} {
        if {![dict exists $sizes $name]} {
            error "sampler capacitor $name not found in $env(SIGNOFF_NETLIST)"
        }
    }
    return [list [dict get $sizes xcc] [dict get $sizes xcg]]
}

::ludex::noise_bench::run
