fol_dc: follower of vctrl, offset, load regulation and small-step stability
* ===========================================================================
* fol_dc.sp : sololock_fol at 0.5, 0.8 and 1.1 V, offset and stability
* ===========================================================================
* The pump's dummy node takes the up/down mismatch (a few uA) while both
* switches are off. Prints the unloaded offset vdum - vctrl at each level,
* the worst of them, the follower's transconductance from the +-3 uA
* load step at each level (the smallest is printed) and its power at 0.8 V
* on a supply of its own.
* Stability: the feedback input is vdum itself inside the cell (the gates
* of Mn2 and Mp2), so the loop can't be broken from outside; a second
* follower drives the drawn pump as in the macro and takes a 10 mV step of
* vctrl up and down at each level. Its load is the extracted
* sololock_pdcp held with run low: both dummies on, as for all but the
* reset overlap of each locked cycle, plus a 20 fF route estimate.
* Limit: overshoot <= 23% of the step, which for a second-order loop is a
* damping of 0.42, a phase margin of 45 deg. A level that does not settle
* (still moving over the last 5 ns of a 50 ns step, or a settled step off
* the 10 mV by more than 10%) prints 999.

Vdd  vdd  0 {vdd}
Vdf  vdf  0 {vdd}
Ib   vdd ibias 50u
Xb   ibias vdd nbias vdd 0 sololock_bias
* 10 mV up at 10 ns, down at 60 ns; op takes the dc value
.param lev=0.8
Vc   vctrl 0 dc {lev} pulse({lev} {lev+0.01} 10n 100p 100p 49.9n 1)
Xf   vctrl vdum nbias vdf 0 sololock_fol
Il   vdum 0 0

* loaded follower: its own bias, the drawn pump held on vdl
Ibl  vdd ibiasl 50u
Xbl  ibiasl vdd nbiasl vdd 0 sololock_bias
Xfl  vctrl vdl nbiasl vdd 0 sololock_fol
Xpdcp 0 0 0 nbiasl vdl vctrl vdd 0 sololock_pdcp
Cw_dum vdl 0 20f

.control
set num_threads=1
let offv = vector(3)*0
let gmv = vector(3)*0
let ovsv = vector(3)*0
let setv = vector(3)*0
let fol_power_mw = 0
let vsink = 0
let k = 0
foreach lev 0.5 0.8 1.1
  alterparam lev = $lev
  reset
  alter il dc = 0
  op
  let offv[k] = (v(vdum) - v(vctrl))*1e3
  if k = 1
    let fol_power_mw = -1e3 * v(vdf) * i(vdf)
  end
  destroy all
  * Il from vdum to ground: +3 uA sinks from vdum, -3 uA sources into it
  alter il dc = 3u
  op
  let vsink = v(vdum)
  destroy all
  alter il dc = -3u
  op
  let gmv[k] = 6e-6 / (v(vdum) - vsink) * 1e6
  destroy all
  alter il dc = 0

  * small step up at 10 ns and down at 60 ns on the loaded follower;
  * each measure starts from a failing value, which a failed one keeps
  tran 10p 110n 0 20p
  let v0 = 0
  let v1 = 0
  let v2 = 0
  let pp1 = 1
  let pp2 = 1
  let vhi = 1
  let vlo = -1
  let tup = 1
  let tdn = 1
  meas tran v0 avg v(vdl) from=8n to=10n
  meas tran v1 avg v(vdl) from=55n to=60n
  meas tran v2 avg v(vdl) from=105n to=110n
  meas tran pp1 pp v(vdl) from=55n to=60n
  meas tran pp2 pp v(vdl) from=105n to=110n
  meas tran vhi max v(vdl) from=10n to=60n
  meas tran vlo min v(vdl) from=60n to=110n
  let sup = abs(v(vdl) - v1)
  let sdn = abs(v(vdl) - v2)
  meas tran tup when sup=2e-4 fall=last from=10n to=60n
  meas tran tdn when sdn=2e-4 fall=last from=60n to=110n
  let rise = v1 - v0
  let fall = v1 - v2
  let ovs = 100 * (vhi - v1) / rise
  let ovsdn = 100 * (v2 - vlo) / fall
  if ovsdn > ovs
    let ovs = ovsdn
  end
  if ovs < 0
    let ovs = 0
  end
  let settle = (tup - 10n) * 1e9
  if (tdn - 60n) * 1e9 > settle
    let settle = (tdn - 60n) * 1e9
  end
  * not settled: moving at the end, or a step not near 10 mV
  if (pp1 > 2e-4) | (pp2 > 2e-4) | (abs(rise - 0.01) > 1e-3) | (abs(fall - 0.01) > 1e-3) | (settle > 50)
    let ovs = 999
    let settle = 999
  end
  let ovsv[k] = ovs
  let setv[k] = settle
  destroy all
  let k = k + 1
end
let off_0p5_mv = offv[0]
let off_0p8_mv = offv[1]
let off_1p1_mv = offv[2]
let off_abs_mv = vecmax(abs(offv))
let gm_min_us = vecmin(gmv)
let fol_overshoot_0p5_pct = ovsv[0]
let fol_overshoot_0p8_pct = ovsv[1]
let fol_overshoot_1p1_pct = ovsv[2]
let fol_overshoot_max_pct = vecmax(ovsv)
let fol_settle_0p5_ns = setv[0]
let fol_settle_0p8_ns = setv[1]
let fol_settle_1p1_ns = setv[2]
echo "off_0p5_mv = $&off_0p5_mv"
echo "off_0p8_mv = $&off_0p8_mv"
echo "off_1p1_mv = $&off_1p1_mv"
echo "off_abs_mv = $&off_abs_mv"
echo "gm_min_us = $&gm_min_us"
echo "fol_power_mw = $&fol_power_mw"
echo "fol_overshoot_0p5_pct = $&fol_overshoot_0p5_pct"
echo "fol_overshoot_0p8_pct = $&fol_overshoot_0p8_pct"
echo "fol_overshoot_1p1_pct = $&fol_overshoot_1p1_pct"
echo "fol_overshoot_max_pct = $&fol_overshoot_max_pct"
echo "fol_settle_0p5_ns = $&fol_settle_0p5_ns"
echo "fol_settle_0p8_ns = $&fol_settle_0p8_ns"
echo "fol_settle_1p1_ns = $&fol_settle_1p1_ns"
.endc
.end
