cp_match: pump up/down current match over out = 0.5-1.1 V
* ===========================================================================
* cp_match.sp : pump up/down current match over out
* ===========================================================================
* The pump is driven by its own detector, in the cell that is drawn.
* Per level: run rises at 1 ns and b at 2 ns, so dn is set and held (a
* stays low, so no reset) with up off, to 40 ns; run then pulses low,
* which resets both cores, and a rises at 42 ns, so up is held on with dn
* off, to 100 ns. Each current is the mean of its last 10 ns, and must
* agree with the 10 ns before within 0.5%.

* detector and pump, and bias, on supplies of their own; the held detector
* draws only leakage, so the first is the pump's power
Vdd  vdd  0 {vdd}
Vdcp vcp  0 {vdd}
Vdrv vdrv 0 {vdd}
Ib   vdrv ibias 50u
Xb   ibias vdd nbias vdd 0 sololock_bias

* detector inputs through kit clock buffers on the bench supply
Va_a   a_a   0 pwl(0 0 41.96n 0 42n {vdd})
Va_b   a_b   0 pwl(0 0 1.96n 0 2n {vdd} 39.96n {vdd} 40n 0)
Va_run a_run 0 pwl(0 0 1n 0 1.04n {vdd} 40.5n {vdd} 40.54n 0 41.5n 0 41.54n {vdd})
Xba    a_a   0 0 vdrv vdrv a   sky130_fd_sc_hd__clkbuf_4
Xbb    a_b   0 0 vdrv vdrv b   sky130_fd_sc_hd__clkbuf_4
Xbrun  a_run 0 0 vdrv vdrv run sky130_fd_sc_hd__clkbuf_4

* out and vpreset forced to the same level
Vo   out     0 0.8
Vp   vpreset 0 0.8
Xpdcp a b run nbias vpreset out vcp 0 sololock_pdcp

.control
save vo#branch vdd#branch vdcp#branch vdd ibias
let pump_power_mw = 0
let bias_power_mw = 0
let iupv = vector(7)*0
let idnv = vector(7)*0
let bad  = 0
let k = 0
foreach lev 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alter vo dc = $lev
  alter vp dc = $lev
  tran 20p 100n
  linearize vo#branch vdd#branch vdcp#branch vdd ibias
  * charge into out, 20 ps grid: index = t / 20 ps
  let q = integ(vo#branch)
  let id1 = -(q[1500] - q[1000]) / 10n
  let id2 = -(q[2000] - q[1500]) / 10n
  let iu1 = (q[4500] - q[4000]) / 10n
  let iu2 = (q[5000] - q[4500]) / 10n
  if iu2 < 5e-6
    let bad = 1
  end
  if id2 < 5e-6
    let bad = 1
  end
  if abs(iu1 - iu2) > 0.005*abs(iu2)
    let bad = 1
  end
  if abs(id1 - id2) > 0.005*abs(id2)
    let bad = 1
  end
  * supply power at 0.8 V, 2-100 ns: both switch states
  if k = 3
    let vs = v(vdd)[100]
    let pump_power_mw = -1e3 * vs * mean(vdcp#branch[100,4999])
    let bias_power_mw = 1e3 * (-vs * mean(vdd#branch[100,4999]) + 50u * mean(v(ibias)[100,4999]))
  end
  let iupv[k] = iu2
  let idnv[k] = id2
  echo "level $lev V: Iup $&iu2 A, Idn $&id2 A, settled to $&iu1 and $&id1"
  let k = k + 1
  destroy all
end
let mm = 200*abs(iupv - idnv)/(iupv + idnv + 1e-12)
let mismatch_pct = vecmax(mm)
if bad > 0
  let mismatch_pct = 999
end
let iup_ua = iupv[3]*1e6
let idn_ua = idnv[3]*1e6
echo "mismatch_pct = $&mismatch_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "pump_power_mw = $&pump_power_mw"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
