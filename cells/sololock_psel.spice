* ===========================================================================
* sololock_psel.spice : preset source select, pin or DAC
* ===========================================================================
* vpreset = vext while acq is low (the pin, as before the acquisition
* mode), vdac while acq is high. acq is static while en is high, so the
* gates inject no charge into the filter once the loop runs.

.subckt sololock_psel vext vdac acq vpreset vdd vss

* acq inverter
XMi1 acqb acq  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 acqb acq  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pin gate, on while acq low: 4/8 um, a few hundred Ohm at 0.5-1.1 V,
* small beside the preset gates' 1 kOhm at the slow corner
XMe1 vpreset acqb vext vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe2 vpreset acq  vext vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC gate, on while acq high, the same size
XMd1 vpreset acq  vdac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 vpreset acqb vdac vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sololock_psel
