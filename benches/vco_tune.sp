vco_tune: VCO frequency over 4 bands x 7 controls, buffers as load
* ===========================================================================
* vco_tune.sp : VCO tuning curves, coverage and Kvco
* ===========================================================================
* Each point: en rises at 0.2 ns; frequency and duty of clk0 from its
* vdd/2 crossings, from the 4th rising edge on (amplitude settled).
* A point with fewer than 3 edges there reads 0 GHz, so its band fails.

* VCO, buffers and bias on supplies of their own, for their power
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
set resplot = $curplot
let vlist = vector(7) * 0.1 + 0.5
let fq = vector(28) * 0
let dq = vector(28) * 0
let pq = vector(28) * 0
let bq = vector(28) * 0
let k = 0
let vddv = @vdd[dc]
foreach band 0 1 2 3
  let b1 = floor($band / 2)
  let b0 = $band - 2 * b1
  let vb1 = b1 * vddv
  let vb0 = b0 * vddv
  alter vb1 $&vb1
  alter vb0 $&vb0
  foreach vc 0.5 0.6 0.7 0.8 0.9 1.0 1.1
    alter vc $vc
    save v(clk0) vdd#branch vdbf#branch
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
    let dn = (x0 gt 0) * (x1 le 0)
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
    let dn = dn * (tc ge tskip)
    let nup = mean(up) * length(up)
    if tskip eq 0
      let nup = 0
    end
    let tfirst = vecmin(tc * up + (1 - up))
    let tlast = vecmax(tc * up)
    let inw = (tc ge tfirst) * (tc lt tlast)
    let thigh = (mean(tc * dn * inw) - mean(tc * up * inw)) * length(up)
    let f = 0
    let d = 0
    if nup ge 3
      let f = 1e-9 * (nup - 1) / (tlast - tfirst)
      let d = 100 * thigh / (tlast - tfirst)
    end
    * supply power from 4 ns to the end
    let early = time le 4n
    let qv = integ(vdd#branch)
    let qb = integ(vdbf#branch)
    let t4 = vecmax(time * early)
    let span = time[n-1] - t4
    let pv = -1e3 * {$resplot}.vddv * (qv[n-1] - vecmin(qv * early + (1 - early))) / span
    let pb = -1e3 * {$resplot}.vddv * (qb[n-1] - vecmin(qb * early + (1 - early))) / span / 3
    let {$resplot}.pq[{$resplot}.k] = pv
    let {$resplot}.bq[{$resplot}.k] = pb
    let {$resplot}.fq[{$resplot}.k] = f
    let {$resplot}.dq[{$resplot}.k] = d
    echo "point band $band vctrl $vc f_ghz $&f duty $&d"
    let {$resplot}.k = {$resplot}.k + 1
    destroy $curplot
  end
end
setplot $resplot

* best band: largest coverage margin
let best = -1
let bestm = -1e9
let b = 0
while b lt 4
  let flo = fq[7 * b]
  let fhi = fq[7 * b + 6]
  let m = 100 * ((0.85 - flo) / 0.85)
  let mh = 100 * ((fhi - 1.15) / 1.15)
  if mh lt m
    let m = mh
  end
  if m gt bestm
    let bestm = m
    let best = b
  end
  let b = b + 1
end
let f_low_ghz = fq[7 * best]
let f_high_ghz = fq[7 * best + 6]

* Kvco from the two controls either side of 1 GHz
let kvco = 0
let i = 0
while i lt 6
  let fa = fq[7 * best + i]
  let fb = fq[7 * best + i + 1]
  if fa le 1.0
    if fb ge 1.0
      let kvco = 1000 * (fb - fa) / 0.1
    end
  end
  let i = i + 1
end

* duty and power at the point nearest 1 GHz
let dbest = 0
let pvco = 0
let pbuf = 0
let err = 1e9
let i = 0
while i lt 7
  let e = abs(fq[7 * best + i] - 1.0)
  if e lt err
    let err = e
    let dbest = dq[7 * best + i]
    let pvco = pq[7 * best + i]
    let pbuf = bq[7 * best + i]
  end
  let i = i + 1
end

* tuning curve of the best band
let i = 0
foreach tag v050 v060 v070 v080 v090 v100 v110
  let fv = fq[7 * best + i]
  echo "f_best_$tag = $&fv"
  let i = i + 1
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "best_band = $&best"
echo "coverage_margin_pct = $&bestm"
echo "kvco_mhz_per_v = $&kvco"
echo "duty_pct = $&dbest"
echo "vco_power_mw = $&pvco"
echo "buf_power_mw = $&pbuf"
.endc
.end
