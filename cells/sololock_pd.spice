* ===========================================================================
* sololock_pd.spice : open-loop phase detector, always-overlapping UP/DN
* ===========================================================================
* a is the reference, b the fed-back clock.  ad and bd follow a and b by d
* (four-stage chains) and fall x later than that (x = fall - rise delay,
* about the reset time), so they stay high for the input's high time
* plus x.  UP is set from a rising until
* ad rises and reset while ad and bd are both high; DN is its mirror.  For
* e = t(b) - t(a) > 0, up lasts d + e and dn lasts d (mirror for e < 0).
* run low forces ad and bd high: both cores held in reset, outputs low.

.subckt sololock_pd a b run up upb dn dnb vdd vss

* a delay chain, identical for a and b
* drives set pfet and stage 2
XPa1  ab   a    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XNa1  ab   a    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* run gate: run low forces this node high, chain output high
XPa2  a2   ab   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
XPa5  a2   run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
* series pair at twice the width
XNa2  a2   ab   an   vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNa5  an   run   vss  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* weak pfet: the delayed input falls late by the stretch x, so near half
* a cycle the true reset window outlasts the reset time
XPa3  a3   a2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak nfet: sets d
XNa3  a3   a2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* drives one set pfet, two reset nfets and about 20 fF of wire across the
* cell; 1.5x the first cut, so the wire adds little to d at ss
XPa4  ad   a3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.26 l=0.15 ad=2.105 as=2.105 pd=15.1 ps=15.1
XNa4  ad   a3   vss  vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18

* b delay chain, identical for a and b
* drives set pfet and stage 2
XPb1  bb   b    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XNb1  bb   b    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* run gate: run low forces this node high, chain output high
XPb2  b2   bb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
XPb5  b2   run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1
* series pair at twice the width
XNb2  b2   bb   bn   vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNb5  bn   run   vss  vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* weak pfet: the delayed input falls late by the stretch x, so near half
* a cycle the true reset window outlasts the reset time
XPb3  b3   b2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak nfet: sets d
XNb3  b3   b2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* drives one set pfet, two reset nfets and about 20 fF of wire across the
* cell; 1.5x the first cut, so the wire adds little to d at ss
XPb4  bd   b3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.26 l=0.15 ad=2.105 as=2.105 pd=15.1 ps=15.1
XNb4  bd   b3   vss  vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18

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
XPIu  yu   xu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
XNIu  yu   xu   vss  vss  sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* strong pfet, drives the output pair; 1.6x the first cut so a 100 ps
* pulse keeps full swing and 10 fF on a switch gate moves it little
XPMu  zu   yu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XNMu  zu   yu   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upb: inverter into the main switch, 2x the first cut for load
* insensitivity (crossing within 5 ps per 10 fF on any switch gate)
XPOu  upb  zu   vdd  vdd  sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XNOu  upb  zu   vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* up: always-on pass gate into the dummy, 2x the first cut; 3x loads zu
* so much that pulses under 100 ps no longer reach the switch
XPTu  up   vss  zu   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTu  up   vdd  zu   vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* DN buffer: light load on dynamic xd
XPId  yd   xd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
XNId  yd   xd   vss  vss  sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* drives two inverters
XPMd  zd   yd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XNMd  zd   yd   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one more stage than UP, so the main switch gate dn comes from an
* inverter as upb does. A pass-gate dn peaked at 1.62 V with 60 ps
* edges, and the pump nfet, conducting only above nsnk + Vt (1.1-1.35 V,
* rising with vctrl), cut its charge to 3.5-5.1 fC against UP's 5.7.
XPOd  wd   zd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XNOd  wd   zd   vss  vss  sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* dn: inverter, full swing into the main switch; strong pfet and a
* strong nfet before it start dn early, because the down path has one
* stage more than the up path and lost about 10 ps of pulse width at ss
XPQd  dn   wd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNQd  dn   wd   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dnb: inverter from zd, one stage ahead of dn, into the dummy. The
* weak nfet makes the dummy turn off only after the main switch is on,
* and the strong pfet turns it on again before the main switch is off:
* with the dummy off first, the sink drew nsnk down in the gap and the
* main switch then took about 1 fC a pulse back from out. 1.5 um keeps
* the overlap short once drawn; at 0.84 um the drawn cell's overlap
* took 0.8-1.4 fC a pulse from the down current at 0.5-0.8 V.
XPTd  dnb  zd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTd  dnb  zd   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends sololock_pd
