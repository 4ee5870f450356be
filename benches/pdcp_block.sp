pdcp_block: pump up/down current match of the drawn cell at out = 0.8 V
* ===========================================================================
* pdcp_block.sp : drawn detector and pump, current match at 0.8 V
* ===========================================================================
* run rises at 1 ns and b at 2 ns, so dn is set and held with up off, to
* 40 ns; run then pulses low, which resets both cores, and a rises at
* 42 ns, so up is held on with dn off, to 100 ns. Each current is the
* mean of its last 10 ns and must agree with the 10 ns before within 0.5%.

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* bias: the bench's own 50 uA into one 8/1 nfet diode, as the bias cell's
Ib   vdd nbias 50u
Xnd  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detector inputs through kit clock buffers on the bench supply
Va_a   a_a   0 pwl(0 0 41.96n 0 42n {vdd})
Va_b   a_b   0 pwl(0 0 1.96n 0 2n {vdd} 39.96n {vdd} 40n 0)
Va_run a_run 0 pwl(0 0 1n 0 1.04n {vdd} 40.5n {vdd} 40.54n 0 41.5n 0 41.54n {vdd})
Xba    a_a   0 0 vdrv vdrv a   sky130_fd_sc_hd__clkbuf_4
Xbb    a_b   0 0 vdrv vdrv b   sky130_fd_sc_hd__clkbuf_4
Xbrun  a_run 0 0 vdrv vdrv run sky130_fd_sc_hd__clkbuf_4

* out and vpreset forced to 0.8 V
Vo   out     0 0.8
Vp   vpreset 0 0.8
Xpdcp a b run nbias vpreset out vdd 0 sololock_pdcp

.control
save vo#branch
tran 20p 100n
linearize vo#branch
* charge into out, 20 ps grid: index = t / 20 ps
let q = integ(vo#branch)
let id1 = -(q[1500] - q[1000]) / 10n
let id2 = -(q[2000] - q[1500]) / 10n
let iu1 = (q[4500] - q[4000]) / 10n
let iu2 = (q[5000] - q[4500]) / 10n
let mismatch_pct = 200*abs(iu2 - id2)/(iu2 + id2 + 1e-12)
if iu2 < 5e-6
  let mismatch_pct = 999
end
if id2 < 5e-6
  let mismatch_pct = 999
end
if abs(iu1 - iu2) > 0.005*abs(iu2)
  let mismatch_pct = 999
end
if abs(id1 - id2) > 0.005*abs(id2)
  let mismatch_pct = 999
end
let iup_ua = iu2*1e6
let idn_ua = id2*1e6
echo "mismatch_pct = $&mismatch_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
.endc
.end
