fol_dc: follower of vctrl, offset and load regulation over 0.5-1.1 V
* ===========================================================================
* fol_dc.sp : sololock_fol at 0.5, 0.8 and 1.1 V, unloaded and +-3 uA
* ===========================================================================
* The pump's dummy node takes the up/down mismatch (a few uA) while both
* switches are off. Prints the unloaded offset vdum - vctrl at each level,
* the worst of them, the follower's transconductance from the +-3 uA
* load step at each level (the smallest is printed) and its power at 0.8 V
* on a supply of its own. A 10 mV step of vctrl at 0.8 V shows the loop's
* stability: overshoot (%) and settling to 2% of the step.

Vdd  vdd  0 {vdd}
Vdf  vdf  0 {vdd}
Ib   vdd ibias 50u
Xb   ibias vdd nbias vdd 0 sololock_bias
* a 10 mV step at 10 ns for the transient; op takes the dc value
Vc   vctrl 0 dc 0.8 pulse(0.8 0.81 10n 100p 100p 1 2)
Xf   vctrl vdum nbias vdf 0 sololock_fol
Il   vdum 0 0

.control
set num_threads=1
let offv = vector(3)*0
let gmv = vector(3)*0
let fol_power_mw = 0
let vsink = 0
let k = 0
foreach lev 0.5 0.8 1.1
  alter vc dc = $lev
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
  let k = k + 1
end
let off_0p5_mv = offv[0]
let off_0p8_mv = offv[1]
let off_1p1_mv = offv[2]
let off_abs_mv = vecmax(abs(offv))
let gm_min_us = vecmin(gmv)
* step response, unloaded, at 0.8 V
alter vc dc = 0.8
alter il dc = 0
tran 10p 110n
let stepv = (v(vdum) - 0.8 - offv[1]*1e-3) / 0.01
meas tran peak max stepv from=10n to=110n
let step_overshoot_pct = (peak - 1) * 100
if step_overshoot_pct < 0
  let step_overshoot_pct = 0
end
let err = abs(stepv - 1)
meas tran tlast when err=0.02 fall=last from=10n to=110n
let step_settle_ns = (tlast - 10n) * 1e9
echo "off_0p5_mv = $&off_0p5_mv"
echo "off_0p8_mv = $&off_0p8_mv"
echo "off_1p1_mv = $&off_1p1_mv"
echo "off_abs_mv = $&off_abs_mv"
echo "gm_min_us = $&gm_min_us"
echo "fol_power_mw = $&fol_power_mw"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_settle_ns = $&step_settle_ns"
.endc
.end
