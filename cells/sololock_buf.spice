* ===========================================================================
* sololock_buf.spice : CML to CMOS clock buffer
* ===========================================================================
* Two mirror-load comparators with swapped inputs give complementary
* rails-ish signals; cross-coupled inverters average their edges, which
* cancels the comparators' rise/fall skew in the duty cycle.
* out is high when inn > inp, and high while en = 0.
* Duty: each comparator's rise (through its mirror) and fall (direct) differ
* by -47 to +32 ps over process, supply and temperature; x and y are pulled
* into step strongly enough that this stays out of the duty, and the driver
* and the NAND are equal delays, so their rise/fall drifts cancel.

.subckt sololock_buf inp inn en nbias out vdd vss

* ---- comparator A: a high when inp > inn ---------------------------------
XMa1   da    inp   ta    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2   a     inn   ta    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror loads 4 um: at 75-150 uA their Vsg is 0.85-1.26 V at ss, so da
* sits 0.07-0.17 V higher than with 2 um and the input pair keeps its gain
* at 1.62 V; a reaches the rail at every corner (2 um: 64 ps of rise/fall
* skew at ss 85 C)
XMa3   da    da    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa4   a     da    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 3 units from nbias, 150 uA whatever the supply; sets the duty
* with the first inverters. The series switch opens it while en = 0.
XMa5   ta    en    sa    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa6   sa    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa7   sa    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa8   sa    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- comparator B: b high when inn > inp ---------------------------------
XMb1   db    inn   tb    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2   b     inp   tb    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3   db    db    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4   b     db    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail as in A
XMb5   tb    en    sb    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb6   sb    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb7   sb    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb8   sb    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- first inverters ------------------------------------------------------
* strong pfet, light on a and b: 3.6:1 centres the duty at every corner
XMi1   x     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMi2   x     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi3   y     b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMi4   y     b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- cross-coupled inverters, edge averaging --------------------------------
* about half the first inverters: pulls x and y into step, so the
* comparator whose fast (direct) edge comes first moves both
XMc1   y     x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMc2   y     x     vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMc3   x     y     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMc4   x     y     vss   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---- drivers ----------------------------------------------------------------
* drives the NAND at a fan-out of ~4: its delay matches the NAND's, so the
* two stages' rise/fall skews, which drift the opposite way with
* temperature and supply, cancel in the duty
XMd1   w     x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2   w     x     vss   vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* dummy on y, equal load
XMd3   wy    y     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4   wy    y     vss   vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* output NAND with en, rests high when en = 0; pfets 2x the series
* nfets for equal rise and fall into ~45 fF
XMo1   out   w     vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo2   out   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo3   out   w     so    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo4   so    en    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sololock_buf
