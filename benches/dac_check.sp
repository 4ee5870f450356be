dac_check: preset DAC, levels of every code, settling into the filter, power
* ===========================================================================
* dac_check.sp : sololock_dac range, steps, settling and power
* ===========================================================================
* Levels: one operating point per code, 0 to 127, with the filter held in
* preset behind 500 Ohm (the preset selector). Settling: one transient
* through the codes 0, 127, 0, 63, 64, 63, each held 12 us, measured on
* the filter's node vctrl, not on the DAC's output: the DAC drives its
* output from a buffer, which settles before the filter behind the
* selector and the filter's preset gates. The settled level of each
* hold is its average over its last 1 us, and a step has settled at its
* last time outside +-1 mV of that level. A step whose level moves by
* more than 0.2 mV over its last 1 us, lies more than 1 mV from its
* code's operating point, or never enters the band, prints 99999.
* dac_tau_ns is the time to 63% of the step 0 to 127 on vctrl. Power:
* the DAC on its own supply, code 127, en high; off current: en low,
* from a transient.

Vdd  vdd  0 {vdd}
Vdac vdac 0 {vdd}
Ib   vdd ibias 50u
Xb   ibias vdd nbias vdd 0 sololock_bias

* codes: 0, 127 at 12 us, 0 at 24 us, 63 at 36 us, 64 at 48 us, 63 at 60 us
.param tr=100p
* MSB: high in 127 and 64
V6 c6 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 48u 0 {48u+tr} {vdd} 60u {vdd} {60u+tr} 0)
* bits 0-5: high in 127 and 63, low in 0 and 64
V5 c5 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
V4 c4 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
V3 c3 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
V2 c2 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
V1 c1 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
V0 c0 0 dc 0 pwl(0 0 12u 0 {12u+tr} {vdd} 24u {vdd} {24u+tr} 0 36u 0 {36u+tr} {vdd} 48u {vdd} {48u+tr} 0 60u 0 {60u+tr} {vdd})
Ven  en 0 dc {vdd}

Xdac c6 c5 c4 c3 c2 c1 c0 en nbias vpre vdac 0 sololock_dac

* preset selector, then the filter held in preset (run low)
Rsel vpre vpreset 500
Xlf  vctrl vpreset 0 vdd 0 sololock_lf

* a 1 mV band needs tighter than the default 1e-3 relative tolerance
.option reltol=1e-5 vntol=1e-8
.csparam vsup={vdd}
.save v(vpre) v(vctrl) i(vdac)

.control
set num_threads=1
let bad = 99999
let lev = vector(128)*0
let dac_power_uw = bad
let dac_tau_ns = bad
let dac_settle_ns = bad
let s01 = bad
let s10 = bad
let s34 = bad
let s43 = bad
let dac_off_ua = bad

* levels of every code from operating points
let k = 0
while k < 128
  let bits = k
  let b6 = floor(bits/64)
  let bits = bits - 64*b6
  let b5 = floor(bits/32)
  let bits = bits - 32*b5
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  alter v6 dc = b6*vsup
  alter v5 dc = b5*vsup
  alter v4 dc = b4*vsup
  alter v3 dc = b3*vsup
  alter v2 dc = b2*vsup
  alter v1 dc = b1*vsup
  alter v0 dc = b0*vsup
  op
  let lev[k] = v(vpre)
  if k = 127
    let dac_power_uw = -1e6 * vsup * i(vdac)
  end
  destroy all
  let k = k + 1
end
let steps = (lev[1,127] - lev[0,126]) * 1e3
let dac_low_v = lev[0]
let dac_high_v = lev[127]
let dac_mid_v = lev[64]
let dac_step_max_mv = vecmax(steps)
let dac_step_min_mv = vecmin(steps)
let dac_monotonic = 0
if dac_step_min_mv > 0
  let dac_monotonic = 1
end
* law for the loop model: codes 0, 32, 64, 96, 127
let dac_v032 = lev[32]
let dac_v096 = lev[96]

* settling: holds of 12 us; each measure starts from a failing value,
* which a failed one keeps
alter v6 dc = 0
alter v5 dc = 0
alter v4 dc = 0
alter v3 dc = 0
alter v2 dc = 0
alter v1 dc = 0
alter v0 dc = 0
tran 2n 72u 0 20n
let f0 = -1
let f1 = -1
let f2 = -1
let f3 = -1
let f4 = -1
let f5 = -1
let p1 = 1
let p2 = 1
let p3 = 1
let p4 = 1
let p5 = 1
let t1 = 1
let t2 = 1
let t4 = 1
let t5 = 1
let tq = 1
meas tran f0 avg v(vctrl) from=11u to=12u
meas tran f1 avg v(vctrl) from=23u to=24u
meas tran f2 avg v(vctrl) from=35u to=36u
meas tran f3 avg v(vctrl) from=47u to=48u
meas tran f4 avg v(vctrl) from=59u to=60u
meas tran f5 avg v(vctrl) from=71u to=72u
meas tran p1 pp v(vctrl) from=23u to=24u
meas tran p2 pp v(vctrl) from=35u to=36u
meas tran p3 pp v(vctrl) from=47u to=48u
meas tran p4 pp v(vctrl) from=59u to=60u
meas tran p5 pp v(vctrl) from=71u to=72u
let e1 = abs(v(vctrl) - f1)
let e2 = abs(v(vctrl) - f2)
let e4 = abs(v(vctrl) - f4)
let e5 = abs(v(vctrl) - f5)
meas tran t1 when e1=1e-3 cross=last from=12u to=24u
meas tran t2 when e2=1e-3 cross=last from=24u to=36u
meas tran t4 when e4=1e-3 cross=last from=48u to=60u
meas tran t5 when e5=1e-3 cross=last from=60u to=72u
let vq = f0 + 0.632*(f1 - f0)
meas tran tq when v(vctrl)=vq cross=1 from=12u to=24u
let s01 = (t1 - 12e-6)*1e9
let s10 = (t2 - 24e-6)*1e9
let s34 = (t4 - 48e-6)*1e9
let s43 = (t5 - 60e-6)*1e9
let dac_tau_ns = (tq - 12e-6)*1e9
* a step that still moves, or whose level is not near its operating
* point, has not settled
if (p1 > 2e-4) | (abs(f1 - lev[127]) > 1e-3) | (s01 < 0)
  let s01 = bad
end
if (p2 > 2e-4) | (abs(f2 - lev[0]) > 1e-3) | (s10 < 0)
  let s10 = bad
end
if (p4 > 2e-4) | (abs(f4 - lev[64]) > 1e-3) | (s34 < 0)
  let s34 = bad
end
if (p5 > 2e-4) | (abs(f5 - lev[63]) > 1e-3) | (s43 < 0)
  let s43 = bad
end
if (p1 > 2e-4) | (dac_tau_ns < 0)
  let dac_tau_ns = bad
end
let dac_settle_ns = s01
if s10 > dac_settle_ns
  let dac_settle_ns = s10
end
if s34 > dac_settle_ns
  let dac_settle_ns = s34
end
if s43 > dac_settle_ns
  let dac_settle_ns = s43
end
destroy all

* off current: en low, from a transient
alter ven dc = 0
tran 1n 2u
let ioff = 1
meas tran ioff avg i(vdac) from=1u to=2u
let dac_off_ua = abs(ioff)*1e6

echo "dac_low_v = $&dac_low_v"
echo "dac_high_v = $&dac_high_v"
echo "dac_v032 = $&dac_v032"
echo "dac_mid_v = $&dac_mid_v"
echo "dac_v096 = $&dac_v096"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_tau_ns = $&dac_tau_ns"
echo "dac_settle_01_ns = $&s01"
echo "dac_settle_10_ns = $&s10"
echo "dac_settle_34_ns = $&s34"
echo "dac_settle_43_ns = $&s43"
echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_power_uw = $&dac_power_uw"
echo "dac_off_ua = $&dac_off_ua"
.endc
.end
