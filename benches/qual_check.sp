qual_check: reference-present qualifier, set, clear, runt and power
* ===========================================================================
* qual_check.sp : reference-present qualifier sequences and power
* ===========================================================================
* Runs 1-9: en at 5 ns, the reference from 55 ns, clk0 at nine phase and
* duty settings; run 1 is phase 0 at 50% duty.  Run 10 is one sequence:
* a 100 ps runt at 15 ns, the reference from 55 ns, stopped low from 79 to
* 280 ns, held high from 295 to 310.5 ns, running again from 311 ns, and
* en falling at 318.3 ns.  Run 11: hold high until 70.3 ns, the reference
* from 55 ns: run stays low, refp rises as run does in run 1, and run
* rises on a reference edge once hold has fallen.  Crossings are taken from the waveforms, so a
* missing event gives a failing value and never a stale one.

* supplies: qualifier, bench drivers, loads on run
Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}
Vld  vld  0 {vdd}

* reference: three trains, a runt and a held-high step in series
Vra  pref ra   PULSE(0 {vdd} 54.98n  40p 40p 460p   1n 25)
Vrb  ra   rb   PULSE(0 {vdd} 279.98n 40p 40p 460p   1n 15)
Vrc  rb   rcn  PULSE(0 {vdd} 310.98n 40p 40p 460p   1n 10)
Vrr  rcn  rr   PULSE(0 {vdd} 14.98n  40p 40p 60p    1u 1)
Vrh  rr   0    PULSE(0 {vdd} 294.98n 40p 40p 15.46n 1u 1)
Xdr  pref 0 0 vdrv vdrv ref  sky130_fd_sc_hd__clkbuf_4

* clk0 rests high until the VCO starts after en, as in the macro
Vck  pck  0 PULSE({vdd} 0 5.48n 40p 40p 460p 1n)
Xdc  pck  0 0 vdrv vdrv clk0 sky130_fd_sc_hd__clkbuf_4
Ven  pen  0 PWL(0 0 4.98n 0 5.02n {vdd} 318.28n {vdd} 318.32n 0)
Xde  pen  0 0 vdrv vdrv en   sky130_fd_sc_hd__clkbuf_4

* hold from the acquisition logic, high from 0 to 70.3 ns in run 11 only
Vhd  hold 0 PULSE(0 0 70.3n 40p 40p 1u 2u)
Xq   ref clk0 en hold run refp vdd 0 sololock_qual
Cwp  refp 0 5f

* run loads: detector hold, filter preset switches, wire
Xpd  ref clk0 run up upb dn dnb vld 0 sololock_pd
Cu   up   0 10f
Cub  upb  0 10f
Cd   dn   0 10f
Cdb  dnb  0 10f
Vps  vps  0 0.8
Rps  vps  vpreset 1k
Xlf  vctrl vpreset run vld 0 sololock_lf
Cw   run  0 20f
* pin wires
Cwr  ref  0 10f
Cwc  clk0 0 10f

.csparam vsup={vdd}
.save v(ref) v(en) v(run) i(vdd) v(refp)

.control
set num_threads=1
set resplot = $curplot
let vh   = vsup/2
let vlo  = 0.1*vsup
let vhi  = 0.9*vsup
let tper = 1e-9
let bad  = 9999

* run settings: clk0 phase and reference high time at 50%, in ps
compose phv values 0   100 250 500 750 900 990 0   0   0      0
compose hiv values 500 500 500 500 500 500 500 490 510 500    500
compose endv values 64e-9 64e-9 64e-9 64e-9 64e-9 64e-9 64e-9 64e-9 64e-9 320e-9 80e-9

let set_edges      = 0
let set_delay_ps   = bad
let set_edges_min  = bad
let set_edges_max  = 0
let set_delay_max  = 0
let glitches       = 0
let runt_run       = 1
let clear_cycles   = bad
let relatch_edges  = bad
let clear_high     = bad
let relatch_high   = bad
let en_clear_ps    = bad
let qual_power_mw  = bad
let hold_run       = 1
let hold_release_ns = bad
let refp_edges     = bad

let i = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let ph  = phv[i]
  let hi  = hiv[i]
  let tend = endv[i]
  let tdc = 5.48e-9 + ph*1e-12
  let pwr = (hi - 40)*1e-12
  alter @vck[pulse] = [ $&vsup 0 $&tdc 40p 40p 460p 1n ]
  alter @vra[pulse] = [ 0 $&vsup 54.98n 40p 40p $&pwr 1n 25 ]
  * the runt only in the sequence run
  let vrunt = 0
  if $k eq 10
    let vrunt = vsup
  end
  alter @vrr[pulse] = [ 0 $&vrunt 14.98n 40p 40p 60p 1u 1 ]
  * hold only in run 11
  let vhold = 0
  if $k eq 11
    let vhold = vsup
  end
  alter @vhd[pulse] = [ $&vhold 0 70.3n 40p 40p 1u 2u ]
  tran 5p $&tend

  * crossings, linear between time points
  let n  = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let x  = v(run) - vh
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let tcr = t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))
  let rr = (x0 le 0)*(x1 gt 0)
  let rf = (x0 gt 0)*(x1 le 0)
  let y  = v(ref) - vh
  let y0 = y[0,n-2]
  let y1 = y[1,n-1]
  let tce = t0 - y0*(t1 - t0)/(y1 - y0 + (y1 eq y0))
  let er = (y0 le 0)*(y1 gt 0)
  let z  = v(en) - vh
  let z0 = z[0,n-2]
  let z1 = z[1,n-1]
  let tcn = t0 - z0*(t1 - t0)/(z1 - z0 + (z1 eq z0))
  let nf = (z0 gt 0)*(z1 le 0)

  * partial swings: every 50% crossing of run has one at 10% and 90%
  let g = 0
  let nr50 = floor(mean(rr)*length(rr) + 0.5)
  let nf50 = floor(mean(rf)*length(rf) + 0.5)
  foreach lev 0.1 0.9
    let w  = v(run) - $lev*vsup
    let w0 = w[0,n-2]
    let w1 = w[1,n-1]
    let nrl = floor(mean((w0 le 0)*(w1 gt 0))*(n - 1) + 0.5)
    let nfl = floor(mean((w0 gt 0)*(w1 le 0))*(n - 1) + 0.5)
    let g = g + abs(nrl - nr50) + abs(nfl - nf50)
  end

  * pulses shorter than 1 ns
  let tcur = 0
  foreach p 1 2 3 4 5 6
    let m = rr*(tcr gt tcur)
    let tup = vecmin(tcr*m + (1 - m))
    if tup lt 1
      let m = rf*(tcr gt tup)
      let tdn = vecmin(tcr*m + (1 - m))
      if tdn gt 1
        let tdn = tend
      end
      if tdn - tup lt 1e-9
        let g = g + 1
      end
      let tcur = tdn
    else
      let tcur = 1
    end
  end

  * first run rise after the reference starts, edges up to it
  let m = rr*(tcr gt 54e-9)
  let trun = vecmin(tcr*m + (1 - m))
  let nedge = 0
  let dly = bad
  if trun lt tend
    let m = er*(tce gt 54e-9)*(tce lt trun)
    let nedge = floor(mean(m)*(n - 1) + 0.5)
    let tlast = vecmax(tce*m)
    let dly = (trun - tlast)*1e12
  end
  echo "case run $k phase_ps $&ph high_ps $&hi edges $&nedge delay_ps $&dly glitches $&g"

  * run 11: run low while hold is high, refp set as run is without
  * hold, run set on a reference rise once hold has fallen
  if $k eq 11
    let vmax = vecmax(v(run)*(time lt 70.3e-9))
    let {$resplot}.hold_run = vmax gt vh
    if trun lt tend
      let {$resplot}.hold_release_ns = (trun - 70.3e-9)*1e9
    end
    let q  = v(refp) - vh
    let q0 = q[0,n-2]
    let q1 = q[1,n-1]
    let tcq = t0 - q0*(t1 - t0)/(q1 - q0 + (q1 eq q0))
    let m = (q0 le 0)*(q1 gt 0)*(tcq gt 54e-9)
    let tq = vecmin(tcq*m + (1 - m))
    if tq lt tend
      let m = er*(tce gt 54e-9)*(tce lt tq)
      let {$resplot}.refp_edges = floor(mean(m)*(n - 1) + 0.5)
    end
    echo "case hold vmax_held_v $&vmax refp_rise_s $&tq run_rise_s $&trun"
    let nedge = {$resplot}.set_edges
    let dly = 0
  end

  * worst cases, kept in the results plot
  if $k eq 1
    let {$resplot}.set_edges = nedge
    let {$resplot}.set_delay_ps = dly
  end
  let emin = {$resplot}.set_edges_min
  let emax = {$resplot}.set_edges_max
  let dmax = {$resplot}.set_delay_max
  let gsum = {$resplot}.glitches
  if nedge lt emin
    let {$resplot}.set_edges_min = nedge
  end
  if nedge gt emax
    let {$resplot}.set_edges_max = nedge
  end
  if dly gt dmax
    let {$resplot}.set_delay_max = dly
  end
  let {$resplot}.glitches = gsum + g

  if $k eq 10
    * runt: run high before the steady reference's N-th edge
    let nset = {$resplot}.set_edges
    let m = er*(tce gt 54e-9)
    let tedge = 0
    let tc = 54e-9
    let j = 0
    while j lt nset
      let mm = m*(tce gt tc)
      let tc = vecmin(tce*mm + (1 - mm))
      let j = j + 1
    end
    if (nset gt 0) and (tc lt 1)
      let vmax = vecmax(v(run)*(time lt tc))
      let {$resplot}.runt_run = vmax gt vh
      echo "case runt vmax_before_edge_v $&vmax set_edges $&nedge"
    end

    * reference stopped low after its edge at 79 ns
    let m = er*(tce gt 60e-9)*(tce lt 100e-9)
    let tlast = vecmax(tce*m)
    let m = rf*(tcr gt trun)
    let tclr = vecmin(tcr*m + (1 - m))
    if (trun lt 1) and (tlast gt 0) and (tclr lt 279e-9)
      let {$resplot}.clear_cycles = (tclr - tlast)/tper
    end
    let m = rr*(tcr gt 270e-9)
    let trun2 = vecmin(tcr*m + (1 - m))
    if trun2 lt 294e-9
      let m = er*(tce gt 275e-9)*(tce lt trun2)
      let {$resplot}.relatch_edges = floor(mean(m)*(n - 1) + 0.5)
    end

    * reference held high from its edge at 295 ns
    let m = er*(tce gt 294.5e-9)
    let thigh = vecmin(tce*m + (1 - m))
    let m = rf*(tcr gt trun2)
    let tclr2 = vecmin(tcr*m + (1 - m))
    if (trun2 lt 294e-9) and (thigh lt 296e-9) and (tclr2 lt 310.5e-9)
      let {$resplot}.clear_high = (tclr2 - thigh)/tper
    end
    let m = rr*(tcr gt 305e-9)
    let trun3 = vecmin(tcr*m + (1 - m))
    if trun3 lt 318e-9
      let m = er*(tce gt 305e-9)*(tce lt trun3)
      let {$resplot}.relatch_high = floor(mean(m)*(n - 1) + 0.5)
    end

    * en falling while everything runs
    let m = nf*(tcn gt 300e-9)
    let tenf = vecmin(tcn*m + (1 - m))
    let m = rf*(tcr gt tenf)
    let tclr3 = vecmin(tcr*m + (1 - m))
    if (trun3 lt tenf) and (tenf lt 1) and (tclr3 lt 1)
      let {$resplot}.en_clear_ps = (tclr3 - tenf)*1e12
    end

    * power: reference and clk0 running, run high
    let iq = -1
    meas tran iq avg i(vdd) from=65n to=75n
    if (trun lt 65e-9) and (tclr gt 75e-9)
      let {$resplot}.qual_power_mw = -iq*vsup*1e3
    end
  end

  let inext = {$resplot}.i + 1
  let {$resplot}.i = inext
  destroy $curplot
end
setplot $resplot

echo "set_edges = $&set_edges"
echo "set_delay_ps = $&set_delay_ps"
echo "set_edges_min = $&set_edges_min"
echo "set_edges_max = $&set_edges_max"
echo "set_delay_max_ps = $&set_delay_max"
echo "glitches = $&glitches"
echo "runt_run = $&runt_run"
echo "clear_cycles = $&clear_cycles"
echo "relatch_edges = $&relatch_edges"
echo "clear_high_cycles = $&clear_high"
echo "relatch_high_edges = $&relatch_high"
echo "en_clear_ps = $&en_clear_ps"
echo "qual_power_mw = $&qual_power_mw"
echo "hold_run = $&hold_run"
echo "hold_release_ns = $&hold_release_ns"
echo "refp_edges = $&refp_edges"
.endc
.end
