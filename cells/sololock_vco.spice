* ===========================================================================
* sololock_vco.spice : three-stage differential ring VCO with bands
* ===========================================================================
* vctrl sees only a gate. Kvco > 0. band = 0 slowest, 3 fastest.
* Load replica vp carries 100 uA from nbias (floor) + I(V-to-I); each
* stage's tail carries 1.5 x that, so the swing stays put as it tunes.
* en = 0 steers stage 0's tail into n0 with the tails running: the ring
* rests fully switched at its normal levels and restarts the same way.
* Ring: (p2,n2) -> stage 0 -> (p0,n0) -> stage 1 -> (p1,n1) -> stage 2.
* Each stage inverts and adds T/6: p1 leads p0 by 120 deg, p2 lags p0 by
* 120 deg.

.subckt sololock_vco vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd vss

* enable inverter
XMe1   enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2   enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- V-to-I and load gate --------------------------------------------------
* vctrl reaches the load gate vp through one node and the tails through
* two, each with a floor current: about 0.2 ns in all.
* off below ~0.55-0.75 V; above, I = (vctrl - Vgs) / 2.4 kOhm into vp
XMv    vp    vctrl vr    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* degeneration, sets Kvco
XRv1   vr    vss   vss  sky130_fd_pr__res_high_po w=1 l=10
XRv2   vr    vss   vss  sky130_fd_pr__res_high_po w=1 l=20
* floor, 2 units from nbias: keeps vp and vn fast at low control
XMnm1  vp    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnm2  vp    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load replica: loads copy its Vsg, same L as the loads
XMpd   vp    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- tail gate --------------------------------------------------------------
* half the replica current into the tail diode; short devices keep vn fast
XMpb   vn    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnd   vn    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- stage 0: in (p2,n2), out (p0,n0) ----------------------------------------
* input pair
XMa0   p0    p2    t0    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb0   n0    n2    t0    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode loads, 2 x 6.5/0.15: short, for a small gate on vp; swing ~0.6 V
XMla0  p0    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlc0  p0    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlb0  n0    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMld0  n0    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* cross-coupled pair on 1/4 of the current: never latches
XMxa0  p0    n0    x0    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxb0  n0    p0    x0    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 3 units of the tail diode
XMtv00 t0    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv01 t0    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv02 t0    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-pair tail, 1 unit
XMxv0  x0    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- stage 1: in (p0,n0), out (p1,n1) ----------------------------------------
* input pair
XMa1   p1    p0    t1    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1   n1    n0    t1    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode loads, 2 x 6.5/0.15: short, for a small gate on vp; swing ~0.6 V
XMla1  p1    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlc1  p1    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlb1  n1    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMld1  n1    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* cross-coupled pair on 1/4 of the current: never latches
XMxa1  p1    n1    x1    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxb1  n1    p1    x1    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 3 units of the tail diode
XMtv10 t1    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv11 t1    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv12 t1    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-pair tail, 1 unit
XMxv1  x1    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- stage 2: in (p1,n1), out (p2,n2) ----------------------------------------
* input pair
XMa2   p2    p1    t2    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2   n2    n1    t2    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode loads, 2 x 6.5/0.15: short, for a small gate on vp; swing ~0.6 V
XMla2  p2    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlc2  p2    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMlb2  n2    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMld2  n2    vp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
* cross-coupled pair on 1/4 of the current: never latches
XMxa2  p2    n2    x2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxb2  n2    p2    x2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 3 units of the tail diode
XMtv20 t2    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv21 t2    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtv22 t2    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-pair tail, 1 unit
XMxv2  x2    vn    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- hold -----------------------------------------------------------------
* while en = 0, steals stage 0's tail from its input pair: n0 at its
* normal low, p0 high, stages 1-2 fully switched from them
XMh0   n0    enb   t0    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same device, gate off, on every other output: equal loading
XMh1   p0    vss   t0    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh2   p1    vss   t1    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh3   n1    vss   t1    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh4   p2    vss   t2    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh5   n2    vss   t2    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- fixed and band capacitance ---------------------------------------------
* fixed, ~19 fF nfet gate cap: tracks the devices, not the MIM corner
XMf0   vss   p0    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMf1   vss   n0    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMf2   vss   p1    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMf3   vss   n1    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMf4   vss   p2    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMf5   vss   n2    vss   vss  sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* band0 = 0: ~8 fF in, through a pfet to vdd
XCa0   p0    sa0   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa0  sa0   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa1   n0    sa1   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa1  sa1   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa2   p1    sa2   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa2  sa2   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa3   n1    sa3   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa3  sa3   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa4   p2    sa4   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa4  sa4   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa5   n2    sa5   sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMsa5  sa5   band0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band1 = 0: ~14 fF in
XCb0   p0    sb0   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb0  sb0   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb1   n0    sb1   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb1  sb1   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb2   p1    sb2   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb2  sb2   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb3   n1    sb3   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb3  sb3   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb4   p2    sb4   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb4  sb4   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb5   n2    sb5   sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XMsb5  sb5   band1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sololock_vco
