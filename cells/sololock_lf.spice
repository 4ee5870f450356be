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

* run inverter, minimum, so run sees one small gate; it drives the two
* lvt nfets (about 20 fF) and the second inverter
XMI1 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverter, rund = run, for the two lvt pfets (about 95 fF)
XMI3 rund runb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 rund runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preset gates, low-threshold. The preset range, 0.49-1.13 V over the
* corners, sits mid-supply, where at 1.62 V and -40 C a standard pair is
* nearly off: the first gates (pfet 2/0.15, nfet 1/0.15) measured over
* 400 kOhm at 0.85 V at ss, so the 33 pF took tens of us to follow a new
* preset (design failures, entry 22). The lvt pair, the preset select's
* size: nfet 8/0.15 carries the low half of the range, pfet 16/0.35 (the
* lvt pfet's shortest length) the high half, about 1.5 kOhm at worst at
* ss. Off while the loop runs: a few nA at ff, against the pump's tens
* of uA, and the turn-off charge lands on 33 pF.
* gate on vctrl
XMP1 vctrl rund vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 vctrl runb vpreset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate on the C1 plate, so C1 does not wait 5 RC through R1
XMP2 nzero rund vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 nzero runb vpreset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sololock_lf
