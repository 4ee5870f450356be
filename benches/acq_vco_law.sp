acq_vco_law: VCO frequency over 4 bands x 15 controls, buffers as load
* ===========================================================================
* acq_vco_law.sp : VCO law for the acquisition model, 0.45-1.15 V
* ===========================================================================
* Each point: en rises at 0.2 ns; frequency of clk0 from its vdd/2
* crossings, from the 4th rising edge on (amplitude settled). A point with
* fewer than 3 edges there reads 0 GHz, which the bench refuses. The
* ring's periods are still short in these 16 ns (it settles after about
* 30 ns), so the law lies above the settled frequency.

* VCO, buffers and bias as in vco_tune; the divider's load on clk0 is not
* in yet
Vdd vdd 0 {vdd}
Vdbf vbuf 0 {vdd}
Vdbs vbias 0 {vdd}
* bench supply for the drivers and loads
Vdb vddb 0 {vdd}
Ib vddb ibias 50u
Xbias ibias en nbias vbias 0 sololock_bias

* enable through a kit clock buffer
Ven enin 0 PWL(0 0 0.2n 0 0.24n {vdd})
Xen enin 0 0 vddb vddb en sky130_fd_sc_hd__clkbuf_4

Vc vctrl 0 0.8
Vb1 band1 0 0
Vb0 band0 0 0

Xvco vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd 0 sololock_vco
Xb0 p0 n0 en nbias clk0 vbuf 0 sololock_buf
Xb2 p2 n2 en nbias clk120 vbuf 0 sololock_buf
Xb1 p1 n1 en nbias clk240 vbuf 0 sololock_buf

* clk0: detector input, clock buffer, wire
Cpd clk0 0 10f
Xl0 clk0 0 0 vddb vddb l0 sky130_fd_sc_hd__clkbuf_4
Cw0 clk0 0 30f
Xl2 clk120 0 0 vddb vddb l2 sky130_fd_sc_hd__clkbuf_4
Cw2 clk120 0 30f
Xl1 clk240 0 0 vddb vddb l1 sky130_fd_sc_hd__clkbuf_4
Cw1 clk240 0 30f

.control
set num_threads=1
set resplot = $curplot
let vddv = @vdd[dc]
foreach band 0 1 2 3
  let b1 = floor($band / 2)
  let b0 = $band - 2 * b1
  let vb1 = b1 * vddv
  let vb0 = b0 * vddv
  alter vb1 $&vb1
  alter vb0 $&vb0
  foreach vc 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15
    alter vc $vc
    save v(clk0)
    tran 2p 16n 0 4p
    let vh = {$resplot}.vddv / 2
    let n = length(time)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let x = v(clk0) - vh
    let x0 = x[0,n-2]
    let x1 = x[1,n-1]
    let tc = t0 - x0 * (t1 - t0) / (x1 - x0 + (x1 eq x0))
    let up = (x0 le 0) * (x1 gt 0)
    let nup = mean(up) * length(up)
    * drop the first three rising edges: amplitude still settling
    let tskip = 0
    if nup ge 6
      let upk = up
      let m = 0
      while m lt 3
        let tm = vecmin(tc * upk + (1 - upk))
        let upk = upk * (tc gt tm)
        let m = m + 1
      end
      let tskip = vecmin(tc * upk + (1 - upk))
    end
    let up = up * (tc ge tskip)
    let nup = mean(up) * length(up)
    if tskip eq 0
      let nup = 0
    end
    let tfirst = vecmin(tc * up + (1 - up))
    let tlast = vecmax(tc * up)
    let f = 0
    if nup ge 3
      let f = 1e-9 * (nup - 1) / (tlast - tfirst)
    end
    echo "point band $band vctrl $vc f_ghz $&f"
    destroy $curplot
  end
end
.endc
.end
