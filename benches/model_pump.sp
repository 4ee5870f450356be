model_pump: pump currents with the follower on the dummy node, for the loop model
* ===========================================================================
* model_pump.sp : pump up and down currents with vdum on the follower
* ===========================================================================
* As in the macro, the follower drives vdum from out. Per level: run rises
* at 1 ns and b at 2 ns, so dn is set and held (a stays low, so no reset)
* with up off, to 60 ns; run then pulses low, which resets both cores,
* and a rises at 62 ns, so up is held on with dn off, to 100 ns. Each
* current is the mean of its last 10 ns, and must agree with the 10 ns
* before within 0.5%. A held switch leaves the other source's whole
* current on vdum, beyond the follower's tails: vdum then sits 0.25-0.4 V
* from out and settles slowly, and at ss the down current still creeps
* 0.5% per 10 ns at 40 ns, hence its longer hold.

* detector, pump and follower, bias and drivers on supplies of their own
Vdcp vcp  0 {vdd}
Vdrv vdrv 0 {vdd}
Ib   vdrv ibias 50u
Xb   ibias vdrv nbias vdrv 0 sololock_bias

* detector inputs through kit clock buffers on the bench supply
Va_a   a_a   0 pwl(0 0 61.96n 0 62n {vdd})
Va_b   a_b   0 pwl(0 0 1.96n 0 2n {vdd} 59.96n {vdd} 60n 0)
Va_run a_run 0 pwl(0 0 1n 0 1.04n {vdd} 60.5n {vdd} 60.54n 0 61.5n 0 61.54n {vdd})
Xba    a_a   0 0 vdrv vdrv a   sky130_fd_sc_hd__clkbuf_4
Xbb    a_b   0 0 vdrv vdrv b   sky130_fd_sc_hd__clkbuf_4
Xbrun  a_run 0 0 vdrv vdrv run sky130_fd_sc_hd__clkbuf_4

* out forced to each level; the follower drives vdum from it
Vo   out 0 0.8
Xpdcp a b run nbias vdum out vcp 0 sololock_pdcp
Xfol  out vdum nbias vcp 0 sololock_fol
Cw_nb nbias 0 30f

.control
set num_threads=1
save vo#branch
let bad = 0
foreach lev 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alter vo dc = $lev
  tran 20p 100n
  linearize vo#branch
  * charge into out, 20 ps grid: index = t / 20 ps
  let q = integ(vo#branch)
  let id1 = -(q[2500] - q[2000]) / 10n
  let id2 = -(q[3000] - q[2500]) / 10n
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
  echo "level $lev V: Iup $&iu2 A, Idn $&id2 A, settled to $&iu1 and $&id1"
  destroy all
end
echo "unsettled = $&bad"
.endc
.end
