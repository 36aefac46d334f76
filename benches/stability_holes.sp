preamp loop gain with holes, integrating and in reset
.include spice/preamp.spice

* SUPPLY AND BIAS
* Each instance has its own supply, so that M1's current can be read on the extracted netlist,
* where devices are renumbered and M1 cannot be probed by name.
vvdd_i vdd_i 0 {vdd}
vvdd_r vdd_r 0 {vdd}
ibn_i 0 bn_i 5u
ibp_i bp_i 0 5u
ibn_r 0 bn_r 5u
ibp_r bp_r 0 5u

* REFERENCES
vvb vbase_src 0 0.85
Rvb_i vbase_src vbase_i 100
Cvb_i vbase_i 0 100n
Rvb_r vbase_src vbase_r 100
Cvb_r vbase_r 0 100n
* The pump plates rest on vph with holes.
vvph vph_src 0 2.0
Rvph vph_src vph 100
Cvph vph 0 100n
vcal cal_src 0 0
Rcal cal_src cal 50

* INTEGRATING STATE
* The 1 GOhm path and the current source only hold the operating point.
vrst_i rst_i_src 0 0
Rrst_i rst_i_src rst_i 500
xpre_i in_i pre_i vbase_i rst_i 0 bn_i bp_i vdd_i 0 preamp
Rdc_i pre_i in_i 1G noisy=0
ipos in_i 0 0
Rdet_i in_i det_i 50
Cdet_i det_i 0 15p
XCp1_i in_i vph cap_cmim w=12.02u l=12.02u
XCp2_i in_i vph cap_cmim w=12.02u l=12.02u
XCp3_i in_i vph cap_cmim w=12.02u l=12.02u
XCp4_i in_i vph cap_cmim w=12.02u l=12.02u
XCp5_i in_i vph cap_cmim w=12.02u l=12.02u
XCp6_i in_i vph cap_cmim w=12.02u l=12.02u
XCp7_i in_i vph cap_cmim w=12.02u l=12.02u
XCinj_i in_i cal cap_cmim w=18.2u l=18.2u
Cw_in_i in_i 0 300f
XRs_i pre_i r_i 0 rppd w=2u l=96.5u
XCc_i r_i 0 cap_cmim w=28.8u l=28.8u m=32
Cw_r_i r_i 0 30f
Cbypass_i pre_i 0 30f
Ccomp_i pre_i 0 20f
Cw_pre_i pre_i 0 60f
iin_i 0 in_i dc 0 ac 0
ipre_i 0 pre_i dc 0 ac 0
ifold_i 0 xpre_i.fold dc 0 ac 0
icascode_i 0 xpre_i.cascode_n dc 0 ac 0

* RESET STATE
* Track is off while S1 is closed, so the sampler leaves only its resistor and switch junctions.
vrst_r rst_r_src 0 {vdd}
Rrst_r rst_r_src rst_r 500
xpre_r in_r pre_r vbase_r rst_r 0 bn_r bp_r vdd_r 0 preamp
Rdc_r pre_r in_r 1G noisy=0
Rdet_r in_r det_r 50
Cdet_r det_r 0 15p
XCp1_r in_r vph cap_cmim w=12.02u l=12.02u
XCp2_r in_r vph cap_cmim w=12.02u l=12.02u
XCp3_r in_r vph cap_cmim w=12.02u l=12.02u
XCp4_r in_r vph cap_cmim w=12.02u l=12.02u
XCp5_r in_r vph cap_cmim w=12.02u l=12.02u
XCp6_r in_r vph cap_cmim w=12.02u l=12.02u
XCp7_r in_r vph cap_cmim w=12.02u l=12.02u
XCinj_r in_r cal cap_cmim w=18.2u l=18.2u
Cw_in_r in_r 0 300f
XRs_r pre_r r_r 0 rppd w=2u l=96.5u
Cw_r_r r_r 0 30f
Cbypass_r pre_r 0 30f
Ccomp_r pre_r 0 20f
Cw_pre_r pre_r 0 60f
iin_r 0 in_r dc 0 ac 0
ipre_r 0 pre_r dc 0 ac 0
ifold_r 0 xpre_r.fold dc 0 ac 0
icascode_r 0 xpre_r.cascode_n dc 0 ac 0

.control
set noaskquit

* OPERATING POINT
* pre is moved to vbase - 0.2 V by the current through the 1 GOhm path, two passes.
let vbase_v = 0.85
let target = vbase_v - 0.2
let im1 = 0
let im1r = 0
op
set ipos_a = "$&v(in_i)"
alter ipos dc = ( target - $ipos_a ) / 1e9
op
let ipos_b = @ipos[dc] + (target - v(pre_i)) / 1e9
alter ipos dc = ipos_b
op
set vpre = "$&v(pre_i)"
set vin = "$&v(in_i)"
* M1 takes all of the supply current but about 70 uA, drawn by the load, the regulation and the
* bias branches (69.5 uA at typ on the schematic).
let im1 = -1e6 * i(vvdd_i) - 70
set im1_ua = "$&im1"
set vpre_reset = "$&v(pre_r)"
let im1r = -1e6 * i(vvdd_r) - 70
set im1_reset_ua = "$&im1r"

* TWO-PORT AT IN AND PRE
* Both loops close inside the block, so no probe can be put in them. Unit currents go into in,
* then into pre, and the loop gain is the return ratio of the non-reciprocal part (Y21 - Y12)
* of the admittance seen at the two pins with every load attached.
alter iin_i acmag = 1
alter iin_r acmag = 1
ac dec 20 1k 10G
set first = $curplot
alter iin_i acmag = 0
alter iin_r acmag = 0
alter ipre_i acmag = 1
alter ipre_r acmag = 1
ac dec 20 1k 10G

let z11 = {$first}.v(in_i)
let z21 = {$first}.v(pre_i)
let z12 = v(in_i)
let z22 = v(pre_i)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y22 = z11 / det
let y12 = -z12 / det
let y21 = -z21 / det
let loop_i = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)

let z11 = {$first}.v(in_r)
let z21 = {$first}.v(pre_r)
let z12 = v(in_r)
let z22 = v(pre_r)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y22 = z11 / det
let y12 = -z12 / det
let y21 = -z21 / det
let loop_r = -y12 * (y21 - y12) / (y11 * y22 - y12 * y12)

* CROSSOVER AND PHASE
let mag_i = mag(loop_i)
let phase_i = 180 / pi * cph(loop_i)
let mag_r = mag(loop_r)
let phase_r = 180 / pi * cph(loop_r)
let fc_i = -1
let fc_r = -1
meas ac fc_i when mag_i=1 fall=last
meas ac ph_i find phase_i at=fc_i
meas ac fc_r when mag_r=1 fall=last
meas ac ph_r find phase_r at=fc_r
let dc_i = mag_i[0]
let dc_r = mag_r[0]
* cph unwraps from the low end and can land a turn high
if ph_i gt 0
  let ph_i = ph_i - 360
end
if ph_r gt 0
  let ph_r = ph_r - 360
end
let pm_integrating_deg = 180 + ph_i
let pm_reset_deg = 180 + ph_r
let fc_integrating_mhz = fc_i / 1e6
let fc_reset_mhz = fc_r / 1e6
* Vectors stay with their plot, so the main loop's figures are kept as variables.
set dc_i = "$&dc_i"
set dc_r = "$&dc_r"
set fc_i = "$&fc_i"
set fc_r = "$&fc_r"
set fc_integrating_mhz = "$&fc_integrating_mhz"
set fc_reset_mhz = "$&fc_reset_mhz"
set pm_integrating_deg = "$&pm_integrating_deg"
set pm_reset_deg = "$&pm_reset_deg"

* REGULATION LOOP
* The fold regulation and the cascode it drives are both active, so the loop is read from the
* admittances at fold and cascode_n as -y12 y21 / (y11 y22), with the main loop closed.
alter ipre_i acmag = 0
alter ipre_r acmag = 0
alter ifold_i acmag = 1
alter ifold_r acmag = 1
ac dec 20 1k 10G
set second = $curplot
alter ifold_i acmag = 0
alter ifold_r acmag = 0
alter icascode_i acmag = 1
alter icascode_r acmag = 1
ac dec 20 1k 10G

let z11 = {$second}.v(xpre_i.fold)
let z21 = {$second}.v(xpre_i.cascode_n)
let z12 = v(xpre_i.fold)
let z22 = v(xpre_i.cascode_n)
let det = z11 * z22 - z12 * z21
let regulation_i = (-z12 / det) * (-z21 / det) / (-(z22 / det) * (z11 / det))

let z11 = {$second}.v(xpre_r.fold)
let z21 = {$second}.v(xpre_r.cascode_n)
let z12 = v(xpre_r.fold)
let z22 = v(xpre_r.cascode_n)
let det = z11 * z22 - z12 * z21
let regulation_r = (-z12 / det) * (-z21 / det) / (-(z22 / det) * (z11 / det))

let mag_gi = mag(regulation_i)
let phase_gi = 180 / pi * cph(regulation_i)
let mag_gr = mag(regulation_r)
let phase_gr = 180 / pi * cph(regulation_r)
let fc_gi = -1
let fc_gr = -1
meas ac fc_gi when mag_gi=1 fall=last
meas ac ph_gi find phase_gi at=fc_gi
meas ac fc_gr when mag_gr=1 fall=last
meas ac ph_gr find phase_gr at=fc_gr
if ph_gi gt 0
  let ph_gi = ph_gi - 360
end
if ph_gr gt 0
  let ph_gr = ph_gr - 360
end
let pm_regulation_integrating_deg = 180 + ph_gi
let pm_regulation_reset_deg = 180 + ph_gr

echo "vpre = $vpre"
echo "vin = $vin"
echo "im1_ua = $im1_ua"
echo "vpre_reset = $vpre_reset"
echo "im1_reset_ua = $im1_reset_ua"
echo "loop_gain_low_integrating = $dc_i"
echo "loop_gain_low_reset = $dc_r"

* Every figure below needs a crossover found in this run.
if ($fc_i lt 0) or ($fc_r lt 0) or (fc_gi lt 0) or (fc_gr lt 0)
  echo "no unity crossing of a loop gain, phase margin not printed"
  quit
end
echo "fc_integrating_mhz = $fc_integrating_mhz"
echo "fc_reset_mhz = $fc_reset_mhz"
echo "pm_integrating_deg = $pm_integrating_deg"
echo "pm_reset_deg = $pm_reset_deg"
echo "pm_regulation_integrating_deg = $&pm_regulation_integrating_deg"
echo "pm_regulation_reset_deg = $&pm_regulation_reset_deg"

let low = vbase_v - 0.44
let high = vbase_v - 0.05
let railed = ($vpre lt low) or ($vpre gt high)
let off_bias = abs($im1_ua - 800) gt 80
if railed
  echo "pre outside vbase - 0.44 to vbase - 0.05 V, phase margin not printed"
else
  if off_bias
    echo "M1 more than 10 % off 800 uA, phase margin not printed"
  else
    let phase_margin_deg = $pm_integrating_deg
    if $pm_reset_deg lt phase_margin_deg
      let phase_margin_deg = $pm_reset_deg
    end
    if pm_regulation_integrating_deg lt phase_margin_deg
      let phase_margin_deg = pm_regulation_integrating_deg
    end
    if pm_regulation_reset_deg lt phase_margin_deg
      let phase_margin_deg = pm_regulation_reset_deg
    end
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
.endc
.end
