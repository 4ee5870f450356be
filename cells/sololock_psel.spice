* ===========================================================================
* sololock_psel.spice : preset source select, pin or DAC
* ===========================================================================
* vpreset = vext while acq is low (the pin, as before the acquisition
* mode), vdac while acq is high. acq is static while en is high, so the
* gates inject no charge into the filter once the loop runs.
* Both gates are low-threshold: the preset range, 0.49-1.13 V over the
* corners, sits mid-supply, where at 1.62 V and -40 C a standard pair
* is nearly off (nfet Vgs 0.7 V under its threshold with body effect,
* pfet Vsg 0.9 V under 1.1 V): 144 kOhm at 0.85 V. The lvt pair, on
* from its own operating points: at most 0.47 kOhm (tt), 1.5 kOhm (ss,
* at 0.85 V) and 0.24 kOhm (ff) from 0.45 to 1.15 V; off, 5.5 nA at ff
* 1.1 V across it, taken by the pin or by the DAC's pull-down.

.subckt sololock_psel vext vdac acq vpreset vdd vss

* acq inverter
XMi1 acqb acq  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 acqb acq  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pin gate, on while acq low: nfet 8/0.15 carries the low half of the
* range, pfet 16/0.35 (the lvt pfet's shortest length) the high half
XMe1 vpreset acqb vext vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMe2 vpreset acq  vext vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DAC gate, on while acq high, the same size
XMd1 vpreset acq  vdac vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd2 vpreset acqb vdac vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends sololock_psel
