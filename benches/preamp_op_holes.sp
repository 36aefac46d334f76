preamp operating point with holes, headroom and open-loop gain
.include spice/preamp.spice

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
ibn 0 bn 5u
ibp bp 0 5u

* REFERENCES
vvb vbase_src 0 0.85
Rvb vbase_src vbase 100
Cvb vbase 0 100n

* PREAMP, INTEGRATING
* The 1 GOhm path and the current source close the loop at DC only.
vrst rst_src 0 0
Rrst rst_src rst 500
xpre in pre vbase rst 0 bn bp vdd 0 preamp
Rdc pre in 1G noisy=0
ipos in 0 0
Rdet in det 50
Cdet det 0 15p
Cw_in in 0 300f
Ccomp pre 0 20f
Cw_pre pre 0 60f
iin 0 in dc 0 ac 1

.control
set noaskquit

* Scalars kept across analyses live in the constants plot, so they are made first.
let vbase_v = 0.85
let targets = vbase_v - vector(12) * 0.04
let ends = vbase_v - vector(2) * 0.55
let target = 0
let correction = 0
let gain_now = 0
let gain_min = 1e9
let worst = 1000
let least = 1
let im1 = 0
let icascode = 0
let idd = 0
let n = 0
let m1 = 0
let mc1 = 0
let ms = 0
let mcn = 0
let md = 0
let ml = 0
let ma1 = 0
let mt = 0

* GAIN FROM VBASE DOWN TO VBASE - 0.44 V
* The gain is v(pre)/v(in) at 1 Hz with a test current into in, where Cf and the
* 1 GOhm path no longer load pre.
while n lt 12
  let target = targets[n]
  op
  let correction = (target - v(pre)) / 1e9
  alter ipos dc = @ipos[dc] + correction
  op
  let correction = (target - v(pre)) / 1e9
  alter ipos dc = @ipos[dc] + correction
  op
  set vpre_now = "$&v(pre)"
  ac lin 1 1 1
  let gain_now = db(v(pre) / v(in))
  echo "pre $vpre_now V: open-loop gain $&gain_now dB"
  if gain_now lt gain_min
    let gain_min = gain_now
  end
  let n = n + 1
end

* HEADROOM AT VBASE AND VBASE - 0.55 V
let n = 0
while n lt 2
  let target = ends[n]
  op
  let correction = (target - v(pre)) / 1e9
  alter ipos dc = @ipos[dc] + correction
  op
  let correction = (target - v(pre)) / 1e9
  alter ipos dc = @ipos[dc] + correction
  op
* A device that cannot be read leaves -1e6, so the figure fails instead of passing.
  let m1 = -1e6
  let mc1 = -1e6
  let ms = -1e6
  let mcn = -1e6
  let md = -1e6
  let ml = -1e6
  let ma1 = -1e6
  let mt = -1e6
  let m1 = 1000 * (@n.xpre.xm1.nsg13_hv_pmos[vds] - @n.xpre.xm1.nsg13_hv_pmos[vdss])
  let mc1 = 1000 * (@n.xpre.xmcascode.nsg13_lv_pmos[vds] - @n.xpre.xmcascode.nsg13_lv_pmos[vdss])
  let ms = 1000 * (@n.xpre.xmsink.nsg13_hv_nmos[vds] - @n.xpre.xmsink.nsg13_hv_nmos[vdss])
  let mcn = 1000 * (@n.xpre.xmcascode_n.nsg13_lv_nmos[vds] - @n.xpre.xmcascode_n.nsg13_lv_nmos[vdss])
  let md = 1000 * (@n.xpre.xmdrain_sink.nsg13_hv_nmos[vds] - @n.xpre.xmdrain_sink.nsg13_hv_nmos[vdss])
  let ml = 1000 * (@n.xpre.xmload.nsg13_hv_pmos[vds] - @n.xpre.xmload.nsg13_hv_pmos[vdss])
  let ma1 = 1000 * (@n.xpre.xmregulation.nsg13_hv_pmos[vds] - @n.xpre.xmregulation.nsg13_hv_pmos[vdss])
  let mt = 1000 * (@n.xpre.xmtail.nsg13_hv_pmos[vds] - @n.xpre.xmtail.nsg13_hv_pmos[vdss])
  echo "pre $&v(pre) V, Vds - Vdsat in mV: M1 $&m1 cascode $&mc1 sink $&ms cascode_n $&mcn drain_sink $&md load $&ml regulation $&ma1 tail $&mt"
  let least = m1
  if mc1 lt least
    let least = mc1
  end
  if ms lt least
    let least = ms
  end
  if mcn lt least
    let least = mcn
  end
  if md lt least
    let least = md
  end
  if ml lt least
    let least = ml
  end
  if least lt worst
    let worst = least
  end
  if n eq 0
    let im1 = 1e6 * @n.xpre.xm1.nsg13_hv_pmos[ids]
    let icascode = im1 - 1e6 * @n.xpre.xmdrain_sink.nsg13_hv_nmos[ids]
    let idd = -1e6 * i(vvdd) - 5
  end
  let n = n + 1
end

echo "headroom_mv = $&worst"
echo "gain_db = $&gain_min"
echo "im1_ua = $&im1"
echo "icascode_ua = $&icascode"
echo "idd_ua = $&idd"
.endc
.end
