pd_char: phase detector transfer, delays and power
* ===========================================================================
* pd_char.sp : phase detector transfer, delays and power
* ===========================================================================
* a and b are 1 GHz, 50% duty clocks through kit clock buffers on their own
* supply; b lags a by e, swept in the control block.  Each pump switch gate
* is loaded by its switch and a 10 fF wire.  Every figure comes from the
* 6th cycle; a missing edge prints a failing value.

* supplies: detector, drivers, pump switch loads
Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}
Vld  vld  0 {vdd}

* stimuli: 40 ps edges, 460 ps flat top gives 500 ps at 50%
Va  pa  0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Vb  pb  0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Ven pen 0 PWL(0 0 2.2n 0 2.24n {vdd})
Xda pa  0 0 vdrv vdrv a  sky130_fd_sc_hd__clkbuf_4
Xdb pb  0 0 vdrv vdrv b  sky130_fd_sc_hd__clkbuf_4
Xde pen 0 0 vdrv vdrv en sky130_fd_sc_hd__clkbuf_4

Xpd a b en up upb dn dnb vdd 0 sololock_pd

* pump switch gates and wires
XLu  vld up  vld vld sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLub vld upb vld vld sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLd  0   dn  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdb 0   dnb 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwu  up  0 10f
Cwub upb 0 10f
Cwd  dn  0 10f
Cwdb dnb 0 10f

.csparam vsup={vdd}
.csparam vhalf={vdd/2}
.save v(a) v(b) v(up) v(upb) v(dn) v(dnb) v(xpd.ad) v(xpd.bd) i(vdd)

.control
set num_threads=1
* failing value for a signed net width
let bad = 9999
set rstw = -1
set skw = -1
set sr = 0
set srok = 1
set nneg = 0
foreach ev 0 -100 100 -300 300 -450 450 -490 490
  let ea = abs($ev)
  set lab = p$&ea
  if $ev lt 0
    set lab = m$&ea
  end
  let tdb = 0.5e-9 + $ev*1e-12
  alter @vb[pulse] = [ 0 $&vsup $&tdb 40p 40p 460p 1n ]
  tran 1p 7.2n
  let ep = $ev*1e-12
  let ta = -1
  let tb = -1
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  let tubf = -1
  let tubr = -1
  let tdbf = -1
  let tdbr = -1
  let tadr = -1
  let tbdr = -1
  * 6th rising edge of a, matching edge of b
  meas tran ta when v(a)=$&vhalf rise=1 td=5.3n
  let tw = ta + ep - 250e-12
  meas tran tb when v(b)=$&vhalf rise=1 td=$&tw
  let tw = ta - 100e-12
  meas tran tur when v(up)=$&vhalf rise=1 td=$&tw
  meas tran tuf when v(up)=$&vhalf fall=1 td=$&tur
  meas tran tubf when v(upb)=$&vhalf fall=1 td=$&tw
  meas tran tubr when v(upb)=$&vhalf rise=1 td=$&tubf
  let tw = tb - 100e-12
  meas tran tdr when v(dn)=$&vhalf rise=1 td=$&tw
  meas tran tdf when v(dn)=$&vhalf fall=1 td=$&tdr
  meas tran tdbf when v(dnb)=$&vhalf fall=1 td=$&tw
  meas tran tdbr when v(dnb)=$&vhalf rise=1 td=$&tdbf
  meas tran tadr when v(xpd.ad)=$&vhalf rise=1 td=$&ta
  meas tran tbdr when v(xpd.bd)=$&vhalf rise=1 td=$&tb
  * guards: edges found, set within 450 ps of its input (280-310 ps at ss),
  * shorter than a cycle
  let okt = (ta gt 0) and (tb gt 0) and (tadr gt 0) and (tbdr gt 0)
  let oku = okt and (tur gt 0) and (tuf gt tur) and (tur lt ta + 450e-12) and (tuf lt tur + 950e-12)
  let okd = okt and (tdr gt 0) and (tdf gt tdr) and (tdr lt tb + 450e-12) and (tdf lt tdr + 950e-12)
  let oksu = oku and (tubf gt 0) and (tubr gt tubf)
  let oksd = okd and (tdbf gt 0) and (tdbr gt tdbf)
  let wu = -1
  let wd = -1
  let net = bad
  if $ev ge 0
    let net = -bad
  end
  if oku
    let wu = (tuf - tur)*1e12
  end
  if okd
    let wd = (tdf - tdr)*1e12
  end
  if oku and okd
    let net = wu - wd
  end
  echo "up_$lab[0]_ps = $&wu"
  echo "dn_$lab[0]_ps = $&wd"
  echo "net_$lab[0]_ps = $&net"
  * complementary skew, worst of the four edges, |e| <= 100 ps
  let sk = bad
  if oksu and oksd
    let sk = abs(tubf - tur)
    let s2 = abs(tubr - tuf)
    let s3 = abs(tdbf - tdr)
    let s4 = abs(tdbr - tdf)
    if s2 gt sk
      let sk = s2
    end
    if s3 gt sk
      let sk = s3
    end
    if s4 gt sk
      let sk = s4
    end
    let sk = sk*1e12
  end
  let sw = $skw
  if (sk gt sw) and ($&ea le 100)
    set skw = "$&sk"
  end
  * reset time from the later of ad, bd at 50% to the later output fall
  if $&ea le 100
    let rs = bad
    if oku and okd
      let tr = tadr
      if tbdr gt tr
        let tr = tbdr
      end
      let tf = tuf
      if tdf gt tf
        let tf = tdf
      end
      let rs = (tf - tr)*1e12
    end
    let rw = $rstw
    if rs gt rw
      set rstw = "$&rs"
    end
  end
  * delays, ad high time and power at zero skew
  if $ev eq 0
    let taf = -1
    let tadf = -1
    let iav = 0
    meas tran taf when v(a)=$&vhalf fall=1 td=$&ta
    meas tran tadf when v(xpd.ad)=$&vhalf fall=1 td=$&taf
    meas tran iav avg i(vdd) from=4.5n to=6.5n
    * outputs held low while en is low, after two a edges
    let offu = 9
    let offd = 9
    meas tran offu max v(up) from=0.3n to=2.2n
    meas tran offd max v(dn) from=0.3n to=2.2n
    let dr = -1
    let df = -1
    let xs = bad
    let hh = -1
    let hin = -1
    if (taf gt ta) and (tadf gt taf) and (tadr gt ta)
      let dr = (tadr - ta)*1e12
      let df = (tadf - taf)*1e12
      let xs = df - dr
      let hh = (tadf - tadr)*1e12
      let hin = (taf - ta)*1e12
    end
    let pw = -iav*vsup*1e3
    echo "d_rise_ps = $&dr"
    echo "d_fall_ps = $&df"
    echo "x_ps = $&xs"
    echo "h_ps = $&hh"
    echo "h_in_ps = $&hin"
    echo "power_mw = $&pw"
    let offv = offu
    if offd gt offv
      let offv = offd
    end
    echo "off_max_v = $&offv"
  end
  * sign range over the growing |e| set
  if $ev lt 0
    set nneg = "$&net"
  end
  if $ev gt 0
    let nm = $nneg
    if (net gt 0) and (net lt bad) and (nm lt 0) and (nm gt -bad)
      if $srok
        set sr = $ev
      end
    else
      set srok = 0
    end
  end
  destroy all
end
echo "reset_ps = $rstw"
echo "skew_ps = $skw"
echo "sign_range_ps = $sr"
.endc
.end
