div8_check: divide-by-8 ratio, self-start, tap sample window and power
* ===========================================================================
* div8_check.sp : divide-by-8 ratio, start, tap window and power
* ===========================================================================
* Two copies as in the macro: the reference copy samples smp, the feedback
* copy has smp tied low and its tap_s open.  Each input comes through a
* kit clock buffer from a PULSE source with 40 ps edges; out and tap_s
* drive a kit clock buffer's input and 20 fF each.  Ratio runs at six
* input frequencies, with en rising in the fourth input cycle; start runs
* from eight states set by .ic on the feedback copy, en high from time
* zero, at 1.8 GHz; tap runs at 1.0 GHz with smp = in delayed by T/3 + e.
* Crossings are taken from the waveforms, so a missing edge gives a
* failing value and never a stale one.

* supplies: each copy, bench drivers, loads
Vdr  vdr  0 {vdd}
Vdf  vdf  0 {vdd}
Vdrv vdrv 0 {vdd}
Vld  vld  0 {vdd}

* stimuli, set per run in the control block
Vin  pin  0 PULSE(0 {vdd} 1n 40p 40p 460p 1n)
Vsm  psm  0 PULSE(0 {vdd} 1.333n 40p 40p 460p 1n)
Venr penr 0 PULSE(0 {vdd} 4.98n 40p 40p 1 2)
Venf penf 0 PULSE(0 {vdd} 4.98n 40p 40p 1 2)
Xbr  pin  0 0 vdrv vdrv inr  sky130_fd_sc_hd__clkbuf_4
Xbf  pin  0 0 vdrv vdrv inf  sky130_fd_sc_hd__clkbuf_4
Xbs  psm  0 0 vdrv vdrv smp  sky130_fd_sc_hd__clkbuf_4
Xber penr 0 0 vdrv vdrv enr  sky130_fd_sc_hd__clkbuf_4
Xbef penf 0 0 vdrv vdrv enf  sky130_fd_sc_hd__clkbuf_4
* input charge probes
Vqr  inr  inrc 0
Vqf  inf  infc 0

Xdr  inrc enr smp out  tap  vdr 0 sololock_div8
Xdf  infc enf 0   outf tapf vdf 0 sololock_div8

* loads: a kit clock buffer's input and 20 fF of wire
Xlo  out  0 0 vld vld lo  sky130_fd_sc_hd__clkbuf_4
Xlt  tap  0 0 vld vld lt  sky130_fd_sc_hd__clkbuf_4
Xlf  outf 0 0 vld vld lf  sky130_fd_sc_hd__clkbuf_4
Cwo  out  0 20f
Cwt  tap  0 20f
Cwf  outf 0 20f

* start states of the feedback copy: counter, select latch, sample flop
.param iq1=0 iq2=0 iq3=0 ix1=0 ix2=0 ix3=0 iy1=0 iy2=0 iy3=0 il1=0 im1=0 is1=0
.ic v(xdf.q1)={iq1} v(xdf.q2)={iq2} v(xdf.q3)={iq3}
.ic v(xdf.xt1.x)={ix1} v(xdf.xt2.x)={ix2} v(xdf.xt3.x)={ix3}
.ic v(xdf.xt1.y)={iy1} v(xdf.xt2.y)={iy2} v(xdf.xt3.y)={iy3}
.ic v(xdf.l1)={il1} v(xdf.xf4.m1)={im1} v(xdf.xf4.s1)={is1}

.csparam vsup={vdd}
.save v(inr) v(smp) v(out) v(tap) v(outf) i(vdr) i(vdf) i(vqr) i(vqf)

.control
set num_threads=1
set resplot = $curplot
let vh   = vsup/2
let bad  = 9999
let tol  = 0.005
let t0   = 1e-9

let ratio_errors   = 0
let start_errors   = 0
let power_uw       = bad
let power_fast_uw  = bad
let idle_uw        = bad
let in_cap_rise_ff = bad
let in_cap_fall_ff = bad
let tap_early_ps   = bad
let tap_late_ps    = -bad
let tap_margin_ps  = -bad
let tap_hold_ns    = -bad

* ---------------------------------------------------------------------------
* ratio: both copies, en rising in the fourth input cycle, 7 output periods
* ---------------------------------------------------------------------------
foreach fg 0.35 0.5 0.7 1.0 1.4 1.8
  let tp   = 1e-9/$fg
  let hi   = tp/2 - 40e-12
  let tsm  = t0 + tp/3
  let ten  = t0 + 3.5*tp
  let tend = ten + 60*tp
  let tstp = tp/50
  alter @vin[pulse]  = [ 0 $&vsup $&t0 40p 40p $&hi $&tp ]
  alter @vsm[pulse]  = [ 0 $&vsup $&tsm 40p 40p $&hi $&tp ]
  alter @venr[pulse] = [ 0 $&vsup $&ten 40p 40p 1 2 ]
  alter @venf[pulse] = [ 0 $&vsup $&ten 40p 40p 1 2 ]
  tran $&tstp $&tend

  let n  = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let dt = tb - ta
  let pe = 0
  let fail = 0
  foreach cp 1 2
    if $cp eq 1
      let x = v(out) - vh
    else
      let x = v(outf) - vh
    end
    let x0 = x[0,n-2]
    let x1 = x[1,n-1]
    let tc = ta - x0*dt/(x1 - x0 + (x1 eq x0))
    let rr = (x0 le 0)*(x1 gt 0)
    let nr = floor(mean(rr)*(n - 1) + 0.5)
    * last five rising edges, latest first
    let e1 = vecmax(tc*rr)
    let e2 = vecmax(tc*rr*(tc lt e1))
    let e3 = vecmax(tc*rr*(tc lt e2))
    let e4 = vecmax(tc*rr*(tc lt e3))
    let e5 = vecmax(tc*rr*(tc lt e4))
    let pm = (e1 - e5)/4
    let ok = (nr ge 5)*(e5 gt ten)*(tend - e1 lt 8.8*tp)
    let ok = ok*(abs(pm/(8*tp) - 1) le tol)
    * each period too, so that 7 and 9 never pass as 8
    let ok = ok*(abs((e1 - e2)/(8*tp) - 1) le tol)*(abs((e2 - e3)/(8*tp) - 1) le tol)
    let ok = ok*(abs((e3 - e4)/(8*tp) - 1) le tol)*(abs((e4 - e5)/(8*tp) - 1) le tol)
    let rat = pm/tp
    echo "case ratio $cp f_ghz $fg edges $&nr ratio $&rat ok $&ok"
    if ok lt 1
      let fail = 1
    end
    * power over two output periods
    if $cp eq 1
      let iv = i(vdr)
    else
      let iv = i(vdf)
    end
    let i0 = iv[0,n-2]
    let i1 = iv[1,n-1]
    let m = (ta ge e3)*(tb le e1)
    let pw = -mean(0.5*(i0 + i1)*dt*m)/(mean(dt*m) + 1e-30)*vsup*1e6
    if ok lt 1
      let pw = bad
    end
    if pw gt pe
      let pe = pw
    end
  end
  if fail gt 0
    let re = {$resplot}.ratio_errors
    let {$resplot}.ratio_errors = re + 1
  end
  if $fg eq 1.0
    let {$resplot}.power_uw = pe
    * input charge over one rising and one falling edge of the reference copy
    let y = v(inr) - vh
    let y0 = y[0,n-2]
    let y1 = y[1,n-1]
    let tci = ta - y0*dt/(y1 - y0 + (y1 eq y0))
    let ri = (y0 le 0)*(y1 gt 0)
    let fi = (y0 gt 0)*(y1 le 0)
    let tri = vecmax(tci*ri*(tci lt tend - 2*tp))
    let tfi = vecmax(tci*fi*(tci lt tend - 2*tp))
    let iq = i(vqr)
    let q0 = iq[0,n-2]
    let q1 = iq[1,n-1]
    let m = (ta ge tri - 0.2*tp)*(tb le tri + 0.3*tp)
    let qr = mean(0.5*(q0 + q1)*dt*m)*(n - 1)
    let m = (ta ge tfi - 0.2*tp)*(tb le tfi + 0.3*tp)
    let qf = -mean(0.5*(q0 + q1)*dt*m)*(n - 1)
    if (tri gt ten) and (tfi gt ten)
      let {$resplot}.in_cap_rise_ff = qr/vsup*1e15
      let {$resplot}.in_cap_fall_ff = qf/vsup*1e15
    end
  end
  if $fg eq 1.8
    let {$resplot}.power_fast_uw = pe
  end
  destroy $curplot
  setplot $resplot
end

* ---------------------------------------------------------------------------
* tap window: reference copy at 1.0 GHz, smp = in delayed by T/3 + e; from
* e = 0 outward on each side in 50 ps steps to the first high reading, then
* five halvings; each reading is tap at the out rising edges after the
* first sample.  The edge is the last low reading's e, measured at the pins.
* ---------------------------------------------------------------------------
let tp   = 1e-9
let hi   = tp/2 - 40e-12
let ten  = t0 + 3.5*tp
let tend = ten + 19*tp
let tstp = tp/50
alter @vin[pulse]  = [ 0 $&vsup $&t0 40p 40p $&hi $&tp ]
alter @venr[pulse] = [ 0 $&vsup $&ten 40p 40p 1 2 ]
alter @venf[pulse] = [ 0 0 $&ten 40p 40p 1 2 ]

let side = 0
let ecur = 0
let dir  = 0
let mode = 0
let nbis = 0
let elo  = 0
let ehi  = 0
let eplo = 0
let ep0  = 0
let early = bad
let late  = -bad
let islow = 0
let epin  = 0
while side lt 3
  let tsm = t0 + tp/3 + ecur
  alter @vsm[pulse] = [ 0 $&vsup $&tsm 40p 40p $&hi $&tp ]
  tran $&tstp $&tend
  let n  = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let dt = tb - ta
  let x  = v(out) - vh
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let tc = ta - x0*dt/(x1 - x0 + (x1 eq x0))
  let rr = (x0 le 0)*(x1 gt 0)*(ta gt ten)
  * reads: every out rising edge after the first one after en
  let r1 = vecmin(tc*rr + (1 - rr))
  let rd = rr*(tc gt r1)
  let z  = v(tap)
  let z0 = z[0,n-2]
  let z1 = z[1,n-1]
  let zc = z0 + (tc - ta)*(z1 - z0)/dt
  let nread = floor(mean(rd)*(n - 1) + 0.5)
  let nlow  = floor(mean(rd*(zc lt vh))*(n - 1) + 0.5)
  let islow = (nread ge 2)*(nlow eq nread)
  * e at the pins, from an input edge after en
  let y  = v(inr) - vh
  let y0 = y[0,n-2]
  let y1 = y[1,n-1]
  let tci = ta - y0*dt/(y1 - y0 + (y1 eq y0))
  let ri = (y0 le 0)*(y1 gt 0)*(ta gt ten + 5*tp)
  let tin = vecmin(tci*ri + (1 - ri))
  let w  = v(smp) - vh
  let w0 = w[0,n-2]
  let w1 = w[1,n-1]
  let tcs = ta - w0*dt/(w1 - w0 + (w1 eq w0))
  let rs = (w0 le 0)*(w1 gt 0)*(tcs gt tin)
  let tsr = vecmin(tcs*rs + (1 - rs))
  let epin = tsr - tin - tp/3
  if epin gt tp/2
    let epin = epin - tp
  end
  let ecps = ecur*1e12
  let eps  = epin*1e12
  echo "case tap e_ps $&ecps e_pin_ps $&eps reads $&nread low $&nlow"
  let {$resplot}.islow = islow
  let {$resplot}.epin = epin
  destroy $curplot
  setplot $resplot

  if side eq 0
    if islow gt 0
      let side = 1
      let dir  = -1
      let mode = 0
      let elo  = 0
      let ep0  = epin
      let eplo = epin
      let ecur = -50e-12
    else
      let side = 3
    end
  else
    if mode eq 0
      if islow gt 0
        let elo  = ecur
        let eplo = epin
        if abs(ecur) ge 489e-12
          * no high reading on this side: no edge found
          let mode = 2
        else
          let ecur = ecur + dir*50e-12
          if abs(ecur) gt 490e-12
            let ecur = dir*490e-12
          end
        end
      else
        let ehi  = ecur
        let mode = 1
        let nbis = 0
        let ecur = (elo + ehi)/2
      end
    else
      if islow gt 0
        let elo  = ecur
        let eplo = epin
      else
        let ehi  = ecur
      end
      let nbis = nbis + 1
      let ecur = (elo + ehi)/2
    end
    if (mode eq 2) or (nbis ge 5)
      if (side eq 1) and (mode eq 1)
        let early = eplo*1e12
      end
      if (side eq 2) and (mode eq 1)
        let late = eplo*1e12
      end
      let side = side + 1
      let dir  = 1
      let mode = 0
      let nbis = 0
      let elo  = 0
      let eplo = ep0
      let ecur = 50e-12
    end
  end
end
let tap_early_ps = early
let tap_late_ps  = late
if (early lt 0) and (late gt 0) and (early gt -bad) and (late lt bad)
  let tap_margin_ps = (abs(early) + abs(late) - abs(abs(early) - abs(late)))/2
end


* ---------------------------------------------------------------------------
* tap hold: smp toggles once every eight input cycles, half an input cycle
* away from the input's rising edges, so each sample differs from the last
* ---------------------------------------------------------------------------
let tsm  = t0 + 0.5*tp
let hs   = 8*tp - 40e-12
let ps   = 16*tp
let tend = ten + 60*tp
alter @vsm[pulse] = [ 0 $&vsup $&tsm 40p 40p $&hs $&ps ]
tran $&tstp $&tend
let n  = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
let x  = v(out) - vh
let x0 = x[0,n-2]
let x1 = x[1,n-1]
let tc = ta - x0*dt/(x1 - x0 + (x1 eq x0))
let rr = (x0 le 0)*(x1 gt 0)*(ta gt ten)
let z  = v(tap) - vh
let z0 = z[0,n-2]
let z1 = z[1,n-1]
let tz = ta - z0*dt/(z1 - z0 + (z1 eq z0))
let cz = ((z0 le 0)*(z1 gt 0) + (z0 gt 0)*(z1 le 0))*(ta gt ten)
let nchg = floor(mean(cz)*(n - 1) + 0.5)
let nout = floor(mean(rr)*(n - 1) + 0.5)
* nearest out rising edge to each change, shortest over the changes
let hmin = bad
let tcur = ten
let k = 0
while k lt nchg
  let m  = cz*(tz gt tcur)
  let tk = vecmin(tz*m + (1 - m))
  let m  = rr*(tc le tk)
  let db = tk - vecmax(tc*m)
  let m  = rr*(tc gt tk)
  let da = vecmin(tc*m + (1 - m)) - tk
  let dk = (db + da - abs(db - da))/2
  if dk lt hmin
    let hmin = dk
  end
  let tcur = tk
  let k = k + 1
end
echo "case hold tap_changes $&nchg out_edges $&nout"
* idle: the feedback copy, en low, its input running
let iv = i(vdf)
let i0 = iv[0,n-2]
let i1 = iv[1,n-1]
let m  = ta gt ten
let {$resplot}.idle_uw = -mean(0.5*(i0 + i1)*dt*m)/(mean(dt*m) + 1e-30)*vsup*1e6
if (nchg ge 4) and (nout ge 6)
  let {$resplot}.tap_hold_ns = hmin*1e9
end
destroy $curplot
setplot $resplot

* ---------------------------------------------------------------------------
* start: feedback copy from eight states, en high from time zero, 1.8 GHz;
* each state must give four periods of eight input cycles after the first
* four output periods
* ---------------------------------------------------------------------------
let tp   = 1e-9/1.8
let hi   = tp/2 - 40e-12
let tsk  = t0 + 32*tp
let tend = tsk + 42*tp
let tstp = tp/50
let vs   = vsup
* states: q1 q2 q3, input stages x (some against q), precharged y,
* select latch, sample flop master and slave
compose sq1 values 0 1 0 1 0 1 0 1
compose sq2 values 0 0 1 1 0 0 1 1
compose sq3 values 0 0 0 0 1 1 1 1
compose sx1 values 1 1 1 0 0 0 1 0
compose sx2 values 1 0 0 0 1 1 1 0
compose sx3 values 1 1 0 1 0 0 1 0
compose sy1 values 1 0 0 1 0 1 1 0
compose sy2 values 1 1 0 0 1 0 1 0
compose sy3 values 1 0 1 0 0 1 1 0
compose sl1 values 0 1 0 1 1 0 1 0
compose sm1 values 0 0 1 1 0 1 0 1
compose ss1 values 1 0 1 0 0 1 1 0
let j = 0
while j lt 8
  let a1 = sq1[j]*vs
  let a2 = sq2[j]*vs
  let a3 = sq3[j]*vs
  let b1 = sx1[j]*vs
  let b2 = sx2[j]*vs
  let b3 = sx3[j]*vs
  let c1 = sy1[j]*vs
  let c2 = sy2[j]*vs
  let c3 = sy3[j]*vs
  let d1 = sl1[j]*vs
  let d2 = sm1[j]*vs
  let d3 = ss1[j]*vs
  alterparam iq1 = $&a1
  alterparam iq2 = $&a2
  alterparam iq3 = $&a3
  alterparam ix1 = $&b1
  alterparam ix2 = $&b2
  alterparam ix3 = $&b3
  alterparam iy1 = $&c1
  alterparam iy2 = $&c2
  alterparam iy3 = $&c3
  alterparam il1 = $&d1
  alterparam im1 = $&d2
  alterparam is1 = $&d3
  reset
  alter @vin[pulse]  = [ 0 $&vsup $&t0 40p 40p $&hi $&tp ]
  alter @vsm[pulse]  = [ 0 0 $&t0 40p 40p $&hi $&tp ]
  alter @venr[pulse] = [ 0 0 $&t0 40p 40p 1 2 ]
  alter @venf[pulse] = [ $&vsup $&vsup 0 40p 40p 1 2 ]
  tran $&tstp $&tend
  let n  = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let dt = tb - ta
  let x  = v(outf) - vh
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let tc = ta - x0*dt/(x1 - x0 + (x1 eq x0))
  let rr = (x0 le 0)*(x1 gt 0)*(ta gt tsk)
  let nr = floor(mean(rr)*(n - 1) + 0.5)
  let e1 = vecmin(tc*rr + (1 - rr))
  let m  = rr*(tc gt e1)
  let e2 = vecmin(tc*m + (1 - m))
  let m  = rr*(tc gt e2)
  let e3 = vecmin(tc*m + (1 - m))
  let m  = rr*(tc gt e3)
  let e4 = vecmin(tc*m + (1 - m))
  let m  = rr*(tc gt e4)
  let e5 = vecmin(tc*m + (1 - m))
  let ok = (nr ge 5)*(e5 lt tend)
  let ok = ok*(abs((e2 - e1)/(8*tp) - 1) le tol)*(abs((e3 - e2)/(8*tp) - 1) le tol)
  let ok = ok*(abs((e4 - e3)/(8*tp) - 1) le tol)*(abs((e5 - e4)/(8*tp) - 1) le tol)
  echo "case start $&j edges $&nr ok $&ok"
  if ok lt 1
    let se = {$resplot}.start_errors
    let {$resplot}.start_errors = se + 1
  end
  destroy $curplot
  setplot $resplot
  let j = j + 1
end

echo "ratio_errors = $&ratio_errors"
echo "start_errors = $&start_errors"
echo "tap_early_ps = $&tap_early_ps"
echo "tap_late_ps = $&tap_late_ps"
echo "tap_margin_ps = $&tap_margin_ps"
echo "tap_hold_ns = $&tap_hold_ns"
echo "power_uw = $&power_uw"
echo "power_fast_uw = $&power_fast_uw"
echo "idle_uw = $&idle_uw"
echo "in_cap_rise_ff = $&in_cap_rise_ff"
echo "in_cap_fall_ff = $&in_cap_fall_ff"
.endc
.end
