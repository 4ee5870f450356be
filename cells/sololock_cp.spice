* ===========================================================================
* sololock_cp.spice : current-mirror charge pump with dummy switches
* ===========================================================================
* up sources Icp into out, dn sinks it. While a main switch is off its
* dummy carries the same current into vdum, which sololock_fol holds on
* out, so the source drains psrc and nsnk sit at the same voltage on and
* off whatever out drifts to.
* The pump has no enable and stays biased while the detector is held:
* both main switches are then off, so both currents flow through the
* dummies into vdum and cancel there. An enable device in the mirror
* leg let the pfet gates (about 3 pF) float, and the up current came up
* 30 ns after enable.

.subckt sololock_cp up upb dn dnb nbias vdum out vdd vss

* sink and mirror leg, the 50 uA unit of nbias, each as two 4/1 halves
* drawn ABBA; two 4/1 carry about 6% less than one 8/1 at one gate voltage
XM1a  nsnk    nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1b  nsnk    nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a  pg      nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b  pg      nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet diode, 8 x 12/2: long for output resistance, wide for low Vsg
XM4a  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4b  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4c  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4d  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4e  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4f  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4g  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4h  pg      pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pfet source, 8 x 12/2 as the diode
XM5a  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5b  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5c  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5d  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5e  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5f  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5g  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5h  psrc    pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* up main and dummy: width sets the edge charge balance
XM6   out     upb   psrc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7   vdum    up    psrc vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* down main and dummy, narrow: they cascode the sink
XM8   out     dn    nsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   vdum    dnb   nsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sololock_cp
