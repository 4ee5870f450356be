* ===========================================================================
* sololock_bias.spice : reference mirror for pump and VCO
* ===========================================================================
* nbias is the gate of an nfet_01v8 W=8 L=1 diode carrying 50 uA; every
* current source biased from it uses that unit (W=8 L=1 per 50 uA).
* The bias runs whatever en is, so the VCO and pump start from a settled
* nbias when en rises.

.subckt sololock_bias ibias en nbias vdd vss

* input diode, sinks the external 50 uA
XM1  ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* turn-around to pfet, 1:1
XM2  pgate ibias vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet diode, W/L 3x the nfet for similar Vov
XM3  pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4  nbias pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output diode, the unit every block mirrors
XM5  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* decoupling against switching kick-back from pump and V-to-I, 1 pF MIM
XC1  nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends sololock_bias
