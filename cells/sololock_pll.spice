* ===========================================================================
* sololock_pll.spice : SoloLock top level, leaves and wire loads
* ===========================================================================
* The acquisition logic, the lock detector and the preset DAC are blocks
* beside this one; their nets reach it as ports: acq and hold in, refp,
* ref8, fb8 and tap_s out, and the DAC's output vpdac in with nbias out to
* it. band1/band0 come from the acquisition logic, which passes the band
* pins through while acq is low. While acq is low the DAC is off and
* holds vpdac at vss, behind the preset select's open gates.

.subckt sololock_pll ref en band1 band0 vpreset ibias acq hold vpdac nbias
+ clk0 clk120 refok refp ref8 fb8 tap_s vdd vss

* bias, reference qualifier, detector and pump with the follower of
* vctrl on the dummy node, filter; the qualifier's run leaves the macro
* as refok for the lock detector
Xbias ibias en nbias vdd vss sololock_bias
Xqual ref clk0 en hold refok refp vdd vss sololock_qual
Xpdcp ref clk0 refok nbias vdum vctrl vdd vss sololock_pdcp
Xfol  vctrl vdum nbias vdd vss sololock_fol
Xlf   vctrl vpsel refok vdd vss sololock_lf

* preset: the pin while acq is low, the DAC while it is high
Xpsel vpreset vpdac acq vpsel vdd vss sololock_psel

* oscillator and output buffers
Xvco  vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd vss sololock_vco
Xbuf0 p0 n0 en nbias clk0   vdd vss sololock_buf
Xbuf1 p1 n1 en nbias load1  vdd vss sololock_buf
Xbuf2 p2 n2 en nbias clk120 vdd vss sololock_buf

* dividers, one copy on each detector input so both see the same load;
* the reference copy samples clk120 for the lock detector
Xdref ref  en clk120 ref8 tap_s vdd vss sololock_div8
Xdfb  clk0 en vss    fb8  tapfb vdd vss sololock_div8

* wire estimates on nets between undrawn blocks
Cw_clk0 clk0   vss 30f
Cw_c120 clk120 vss 30f
Cw_ld1  load1  vss 30f
Cw_ctl  vctrl  vss 20f
Cw_run  refok  vss 20f
Cw_nb   nbias  vss 30f
Cw_ps   vpsel  vss 20f

.ends sololock_pll
