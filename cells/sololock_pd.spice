* ===========================================================================
* sololock_pd.spice : open-loop phase detector, always-overlapping UP/DN
* ===========================================================================
* a is the reference, b the fed-back clock.  ad and bd follow a and b by d
* on both edges (four-stage chains, x = fall - rise delay near zero), so
* they stay high for the input's high time.  UP is set from a rising until
* ad rises and reset while ad and bd are both high; DN is its mirror.  For
* e = t(b) - t(a) > 0, up lasts d + e and dn lasts d (mirror for e < 0).
* run low forces ad and bd high: both cores held in reset, outputs low.

.subckt sololock_pd a b run up upb dn dnb vdd vss

* a delay chain, identical for a and b
* drives set pfet and stage 2, p/n 1.5 sets x near zero
XPa1  ab   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XNa1  ab   a    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* run gate: run low forces this node high, chain output high
XPa2  a2   ab   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
XPa5  a2   run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
* series pair at twice the width
XNa2  a2   ab   an   vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNa5  an   run   vss  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* taper toward the core load
XPa3  a3   a2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XNa3  a3   a2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* drives one set pfet and two reset nfets
XPa4  ad   a3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4036 as=1.4036 pd=10.26 ps=10.26
XNa4  ad   a3   vss  vss  sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* b delay chain, identical for a and b
* drives set pfet and stage 2, p/n 1.5 sets x near zero
XPb1  bb   b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XNb1  bb   b    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* run gate: run low forces this node high, chain output high
XPb2  b2   bb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
XPb5  b2   run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
* series pair at twice the width
XNb2  b2   bb   bn   vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNb5  bn   run   vss  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* taper toward the core load
XPb3  b3   b2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.08 l=0.15 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XNb3  b3   b2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* drives one set pfet and two reset nfets
XPb4  bd   b3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4036 as=1.4036 pd=10.26 ps=10.26
XNb4  bd   b3   vss  vss  sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* UP core: set from a rising until ad rises
* late-arriving ab next to xu for a fast set
XPU1  su   ad   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPU2  xu   ab   su   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset while ad and bd high, 2x nfet mobility
XNU1  xu   ad   ru   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNU2  ru   bd   vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* DN core: mirror of UP's set pair
XPD1  sd   bd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2  xd   bb   sd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset stack in UP's order, ad on top: whichever input comes last, both
* cores end through the same device, so UP and DN end together. Swapped
* stacks ended them 10 ps apart, with the sign of the error.
XND1  xd   ad   rd   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XND2  rd   bd   vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* UP buffer: light load on dynamic xu
* strong nfet, leading edge kept fast
XPIu  yu   xu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNIu  yu   xu   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* strong pfet, drives output pair ~35 fF
XPMu  zu   yu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNMu  zu   yu   vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* upb: inverter, strong pfet matches pass-gate rise
XPOu  upb  zu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XNOu  upb  zu   vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* up: always-on pass gate, delay matches the inverter
XPTu  up   vss  zu   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTu  up   vdd  zu   vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* DN buffer: light load on dynamic xd
* strong nfet, leading edge kept fast
XPId  yd   xd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNId  yd   xd   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* nfet 4.5: ends the pulse early, sets the zero-charge skew near 0
XPMd  zd   yd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNMd  zd   yd   vss  vss  sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* one more stage than UP, so the main switch gate dn comes from an
* inverter as upb does. A pass-gate dn peaked at 1.62 V with 60 ps
* edges, and the pump nfet, conducting only above nsnk + Vt (1.1-1.35 V,
* rising with vctrl), cut its charge to 3.5-5.1 fC against UP's 5.7.
XPOd  wd   zd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XNOd  wd   zd   vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* dn: inverter, full swing into the main switch
XPQd  dn   wd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQd  dn   wd   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dnb: always-on pass gate into the dummy, delay matches the inverter
XPTd  dnb  vss  wd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTd  dnb  vdd  wd   vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends sololock_pd
