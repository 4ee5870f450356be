* ===========================================================================
* sololock_pll.spice : SoloLock top level, leaves and wire loads
* ===========================================================================

.subckt sololock_pll ref en band1 band0 vpreset ibias clk0 clk120 refok vdd vss

* bias, reference qualifier, detector and pump with the follower of
* vctrl on the dummy node, filter; the qualifier's run leaves the macro
* as refok for the lock detector
Xbias ibias en nbias vdd vss sololock_bias
Xqual ref clk0 en refok vdd vss sololock_qual
Xpdcp ref clk0 refok nbias vdum vctrl vdd vss sololock_pdcp
Xfol  vctrl vdum nbias vdd vss sololock_fol
Xlf   vctrl vpreset refok vdd vss sololock_lf

* oscillator and output buffers
Xvco  vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd vss sololock_vco
Xbuf0 p0 n0 en nbias clk0   vdd vss sololock_buf
Xbuf1 p1 n1 en nbias load1  vdd vss sololock_buf
Xbuf2 p2 n2 en nbias clk120 vdd vss sololock_buf

* wire estimates on nets between undrawn blocks
Cw_clk0 clk0   vss 30f
Cw_c120 clk120 vss 30f
Cw_ld1  load1  vss 30f
Cw_ctl  vctrl  vss 20f
Cw_run  refok  vss 20f
Cw_nb   nbias  vss 30f

.ends sololock_pll
