* ===========================================================================
* sololock_fol.spice : follower of vctrl for the pump's dummy node
* ===========================================================================
* The pump's dummy switches steer each source's off-current into vdum.
* Each source drain carries about 35 fF; when vdum differs from vctrl by
* dV, every switch edge moves that charge (about 3.5 fC per 100 mV, 60 ps
* of skew at 0.055 fC/ps). A fixed vpreset leaves that error whenever the
* locked vctrl drifts with temperature; this follower keeps vdum on vctrl.
* Two single-stage amplifiers, nfet and pfet input pairs, drive vdum in
* parallel so that the follower works from 0.5 to 1.1 V at 1.62 V: where
* one pair's tail runs out of headroom its current falls on both sides
* alike and the other pair carries the loop.
* vdum takes only the pumps' mismatch (a few uA) while both switches are
* off; while both are on it takes nothing. Offset = I / (gm_n + gm_p).

.subckt sololock_fol vctrl vdum nbias vdd vss

* ---- nfet input pair into a pfet mirror ----------------------------------
* tail: nominally half the 50 uA unit (4/1 against 8/1); the three legs
* draw 55 uA together at tt (fol_dc, 0.10 mW)
XMnt  tn    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: 16/0.5, near weak inversion for gm, 2.5 mV sigma offset
XMn1  dn1   vctrl tn    vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMn2  vdum  vdum  tn    vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mirror: long for output resistance
XMn3  dn1   dn1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn4  vdum  dn1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- pfet tail bias from nbias ---------------------------------------------
* a quarter unit (2/1) into an 8/1 lvt diode: low current for the bias leg
XMb1  pb    nbias vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- pfet input pair into an nfet mirror -----------------------------------
* tail: twice the pb diode (16/1 against 8/1); wide for a small Vsd at
* low supply
XMpt  tp    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pair: 32/0.5, near weak inversion for gm
XMp1  dp1   vctrl tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMp2  vdum  vdum  tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMp3  dp1   dp1   vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp4  vdum  dp1   vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- output capacitor --------------------------------------------------------
* 1 pF holds vdum within ~25 mV over a 500 ps up-only pulse during
* acquisition (46 uA x 0.5 ns) and sets the follower's pole at
* gm / C, some 40 MHz
XCd   vdum  vss   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends sololock_fol
