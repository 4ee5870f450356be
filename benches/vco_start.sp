vco_start: VCO start-up from en, 4 bands x {0.5, 1.1 V}
* ===========================================================================
* vco_start.sp : VCO start-up time and first clk0 edge
* ===========================================================================
* en low at t = 0 (held state), rises at 1 ns through a kit buffer.
* The held ring already shows +A on p0 - n0; start-up is the time from
* en (50%) until p0 - n0 first swings to -0.9 A, A being the settled
* amplitude over the last 5 ns. first_edge_ns: en (50%) to the first
* falling clk0 edge (clk0 rests high). A case that never gets there
* prints 1000.

Vdd vdd 0 {vdd}
* bench supply for the drivers
Vdb vddb 0 {vdd}
Ib vdd ibias 50u
Xbias ibias en nbias vdd 0 sololock_bias

* enable through a kit clock buffer
Ven enin 0 PWL(0 0 1n 0 1.04n {vdd})
Xen enin 0 0 vddb vddb en sky130_fd_sc_hd__clkbuf_4

Vc vctrl 0 0.8
Vb1 band1 0 0
Vb0 band0 0 0

Xvco vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd 0 sololock_vco
Xb0 p0 n0 en nbias clk0 vdd 0 sololock_buf
Xb2 p2 n2 en nbias clk120 vdd 0 sololock_buf
Xb1 p1 n1 en nbias clk240 vdd 0 sololock_buf

* clk0: detector input, clock buffer, wire
Cpd clk0 0 10f
Xl0 clk0 0 0 vdd vdd l0 sky130_fd_sc_hd__clkbuf_4
Cw0 clk0 0 30f
Xl2 clk120 0 0 vdd vdd l2 sky130_fd_sc_hd__clkbuf_4
Cw2 clk120 0 30f
Xl1 clk240 0 0 vdd vdd l1 sky130_fd_sc_hd__clkbuf_4
Cw1 clk240 0 30f

.control
set resplot = $curplot
let vddv = @vdd[dc]
let worst_start = 0
let worst_edge = 0
let tstop = 25e-9
foreach band 0 1 2 3
  let b1 = floor($band / 2)
  let b0 = $band - 2 * b1
  let vb1 = b1 * vddv
  let vb0 = b0 * vddv
  alter vb1 $&vb1
  alter vb0 $&vb0
  foreach vc 0.5 1.1
    alter vc $vc
    save v(en) v(p0) v(n0) v(clk0)
    tran 2p 25n 0 4p
    let vh = {$resplot}.vddv / 2
    let ts = {$resplot}.tstop
    let n = length(time)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    * en, 50% rising
    let x = v(en) - vh
    let x0 = x[0,n-2]
    let x1 = x[1,n-1]
    let tc = t0 - x0 * (t1 - t0) / (x1 - x0 + (x1 eq x0))
    let r = (x0 le 0) * (x1 gt 0)
    let ten = vecmin(tc * r + (1 - r))
    * settled amplitude and first swing to -0.9 A
    let d = v(p0) - v(n0)
    let amp = vecmax(-d * (time ge ts - 5e-9))
    let c = (-d ge 0.9 * amp) * (time gt ten)
    let tsw = vecmin(time * c + (1 - c))
    let su = 1000
    if amp gt 0.1
      if tsw lt 1
        let su = 1e9 * (tsw - ten)
      end
    end
    * first falling clk0 edge
    let y = v(clk0) - vh
    let y0 = y[0,n-2]
    let y1 = y[1,n-1]
    let tcy = t0 - y0 * (t1 - t0) / (y1 - y0 + (y1 eq y0))
    let fl = (y0 gt 0) * (y1 le 0) * (t0 gt ten)
    let tfe = vecmin(tcy * fl + (1 - fl))
    let fe = 1000
    if tfe lt 1
      let fe = 1e9 * (tfe - ten)
    end
    echo "case band $band vctrl $vc startup_ns $&su first_edge_ns $&fe amp_v $&amp"
    let ws = {$resplot}.worst_start
    let we = {$resplot}.worst_edge
    if su gt ws
      let {$resplot}.worst_start = su
    end
    if fe gt we
      let {$resplot}.worst_edge = fe
    end
    destroy $curplot
  end
end
setplot $resplot
echo "startup_ns = $&worst_start"
echo "first_edge_ns = $&worst_edge"
.endc
.end
