* ===========================================================================
* sololock_lf.spice : second-order loop filter with preset switches
* ===========================================================================
* vdd is an addition to the planned ports: the transmission gates need an
* inverted run and an nwell bias.

.subckt sololock_lf vctrl vpreset run vdd vss

* zero resistor, 1 kOhm for the measured Kvco of 1.4 GHz/V (porting note);
* 325 Ohm/sq body plus 300 Ohm of heads at w=1
XR1  vctrl nzero vss sky130_fd_pr__res_high_po w=1 l=1.9

* integrating capacitor C1, 30 pF as four 7.5 pF plates
XC11 nzero vss sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
XC12 nzero vss sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
XC13 nzero vss sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
XC14 nzero vss sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2

* ripple capacitor C2, 3 pF
XC2  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* run inverter
XMI1 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset gate on vctrl, ~1 kOhm on at 0.5-1.1 V; small to keep off leakage low
XMP1 vctrl run  vpreset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vctrl runb vpreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset gate on the C1 plate, so C1 does not wait 5 RC through R1
XMP2 nzero run  vpreset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 nzero runb vpreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sololock_lf
