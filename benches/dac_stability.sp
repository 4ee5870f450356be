dac_stability: preset DAC buffer, small-step stability into its real loads
* ===========================================================================
* dac_stability.sp : sololock_dac buffer, overshoot of a 10 mV input step
* ===========================================================================
* The buffer's feedback input is vpre itself inside the cell (the gates
* of XBN2 and XBP2), so the loop can't be broken from outside. Its input
* is the divider's node vd: a source through 1 Ohm holds vd at the level
* of the code under test, found first by an operating point with the
* source behind 1 TOhm, and steps it 10 mV up at 0.2 us and down at
* 2.2 us. Each step is held 2 us. The source removes the divider's own
* time constant, so the step reaches the loop faster than any code
* change does.
* Codes 0, 64 and 127: at code 0 only the pfet pair carries the loop at
* the slow corner, at 127 only the nfet pair, at 64 both. Two loads, as
* in the macro: the preset select with acq high (its DAC gate on) and a
* 20 fF route, then
*   preset: the filter held in preset (run low), its 33 pF behind the
*           select's and the preset gates' resistance;
*   run:    the filter's preset gates off (run high), so the buffer sees
*           its own 4 pF, the gates' capacitance and the route.
* Figures: overshoot of vpre above the settled level, in % of the step,
* the worse of up and down, at each code and load, and the worst of the
* six, and the smallest settled rise of vpre (dac_rise_min_mv, about
* 10 mV less the buffer's gain error). Limit: overshoot <= 23% of the
* step, which for a second-order loop is a damping of 0.42, a phase
* margin of 45 deg. A case that does not settle (vpre moving by more
* than 0.2 mV over the last 0.2 us of a hold, or a settled step off
* 10 mV by more than 10%) prints 999.

Vdd  vdd  0 {vdd}
Vdac vdac 0 {vdd}
Ib   vdd ibias 50u
Xb   ibias vdd nbias vdd 0 sololock_bias

* code bits, en high
.param b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
V6 c6 0 {b6*vdd}
V5 c5 0 {b5*vdd}
V4 c4 0 {b4*vdd}
V3 c3 0 {b3*vdd}
V2 c2 0 {b2*vdd}
V1 c1 0 {b1*vdd}
V0 c0 0 {b0*vdd}
Ven  en 0 {vdd}

Xdac c6 c5 c4 c3 c2 c1 c0 en nbias vpre vdac 0 sololock_dac

* input: vd held at lev, 10 mV up at 0.2 us, down at 2.2 us; rs = 1 TOhm
* lets the divider set vd for the operating point that finds lev
.param lev=0.8 rs=1e12 dv=0.01
Rst  xdac.vd nst {rs}
Vst  nst 0 dc {lev} pulse({lev} {lev+dv} 0.2u 100p 100p {2u-100p} 1)

* preset select, DAC gate on; the filter, run high or low
.param run=0
Vacq acq 0 {vdd}
Vext vext 0 0.8
Xps  vext vpre acq vpsel vdd 0 sololock_psel
Cw_ps vpsel 0 20f
Vrun vrun 0 {run*vdd}
Xlf  vctrl vpsel vrun vdd 0 sololock_lf

.option reltol=1e-5 vntol=1e-8
.csparam vsup={vdd}
.save v(vpre) v(xdac.vd)

.control
set num_threads=1
let ovsv = vector(6)*0
let riv = vector(6)*0
let k = 0
foreach ld 0 1
  foreach code 0 64 127
    let c = $code
    let b6 = floor(c/64)
    let c = c - 64*b6
    let b5 = floor(c/32)
    let c = c - 32*b5
    let b4 = floor(c/16)
    let c = c - 16*b4
    let b3 = floor(c/8)
    let c = c - 8*b3
    let b2 = floor(c/4)
    let c = c - 4*b2
    let b1 = floor(c/2)
    let b0 = c - 2*b1
    alterparam b6 = $&b6
    alterparam b5 = $&b5
    alterparam b4 = $&b4
    alterparam b3 = $&b3
    alterparam b2 = $&b2
    alterparam b1 = $&b1
    alterparam b0 = $&b0
    alterparam run = $ld
    * the code's own level at vd, the source open
    alterparam rs = 1e12
    reset
    op
    let vd0 = v(xdac.vd)
    set vdl = "$&vd0"
    destroy all
    * the source holds vd there and steps it
    alterparam lev = $vdl
    alterparam rs = 1
    reset
    * each measure starts from a failing value, which a failed one keeps
    tran 0.1n 4.2u 0 0.2n
    let v0 = 0
    let v1 = 0
    let v2 = 0
    let pp1 = 1
    let pp2 = 1
    let vhi = 1
    let vlo = -1
    meas tran v0 avg v(vpre) from=0.1u to=0.2u
    meas tran v1 avg v(vpre) from=2.1u to=2.2u
    meas tran v2 avg v(vpre) from=4.1u to=4.2u
    meas tran pp1 pp v(vpre) from=2.0u to=2.2u
    meas tran pp2 pp v(vpre) from=4.0u to=4.2u
    meas tran vhi max v(vpre) from=0.2u to=2.2u
    meas tran vlo min v(vpre) from=2.2u to=4.2u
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
    * not settled: moving at the end, or a step not near 10 mV
    if (pp1 > 2e-4) | (pp2 > 2e-4) | (abs(rise - 0.01) > 1e-3) | (abs(fall - 0.01) > 1e-3)
      let ovs = 999
    end
    let ovsv[k] = ovs
    let riv[k] = rise*1e3
    destroy all
    let k = k + 1
  end
end
let dac_ovs_000_preset_pct = ovsv[0]
let dac_ovs_064_preset_pct = ovsv[1]
let dac_ovs_127_preset_pct = ovsv[2]
let dac_ovs_000_run_pct = ovsv[3]
let dac_ovs_064_run_pct = ovsv[4]
let dac_ovs_127_run_pct = ovsv[5]
let dac_overshoot_max_pct = vecmax(ovsv)
let dac_rise_min_mv = vecmin(riv)
echo "dac_ovs_000_preset_pct = $&dac_ovs_000_preset_pct"
echo "dac_ovs_064_preset_pct = $&dac_ovs_064_preset_pct"
echo "dac_ovs_127_preset_pct = $&dac_ovs_127_preset_pct"
echo "dac_ovs_000_run_pct = $&dac_ovs_000_run_pct"
echo "dac_ovs_064_run_pct = $&dac_ovs_064_run_pct"
echo "dac_ovs_127_run_pct = $&dac_ovs_127_run_pct"
echo "dac_overshoot_max_pct = $&dac_overshoot_max_pct"
echo "dac_rise_min_mv = $&dac_rise_min_mv"
.endc
.end
