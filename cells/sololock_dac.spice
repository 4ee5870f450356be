* ===========================================================================
* sololock_dac.spice : 7-bit preset DAC, current steering into a divider,
* buffered
* ===========================================================================
* vd = vdd x R2/(R1+R2) + code x Iunit x (R1 || R2), Iunit from nbias
* through a pfet mirror; vpre follows vd through a unity-gain buffer.
* Every weight is a number of identical unit devices: in this kit a
* wider pfet does not carry a proportional current (w=8 against eight
* w=1 units: 3.6, 1.7 and 4.6 at tt, ss, ff), so only repeated units
* give binary weights that hold at every corner, and with them the code
* is monotonic. Each unit is always on and steered to vd or to vss, so
* the mirror sees one load in both states. No switch is in series with
* the output: the pfet threshold (1.1-1.2 V at ss) leaves no standard
* gate that passes 0.9-1.05 V at 1.62 V.
* Settling: the divider alone would charge the filter's 33 pF through
* its Thevenin resistance, and 1 mV after a 0.5 V step takes 6.2 time
* constants; 1 us needs under 4 kOhm, and a divider that low spends some
* 350 uW. Here the divider is three times the first cut's (39 kOhm, a
* third of its current) and a buffer of about 30 uA per input pair
* drives the filter; the divider's node sees only the buffer's gates.
* Buffer: two single-stage amplifiers, nfet and pfet input pairs, drive
* vpre in parallel, so that it follows from 0.49 to 1.13 V at 1.62 to
* 1.98 V: where one pair's tail runs out of headroom the other carries
* the loop. At 1.62 V and -40 C each end of the range has one pair
* left (the nfet tail has 8 uA at 0.5 V, the pfet tail 0.5 uA at
* 1.1 V), so a full-range step slews 37 pF and settles on that pair
* alone: each tail is sized for that, 30 uA (nfet) and 25 uA (pfet)
* where the other pair is out, and the pfet tail's bias leg is a stack
* that holds 4.5-4.9 uA at every corner. Both tails are set by the
* power at ff, 188 uW at code 127 and 192 uW at code 64.
* Each amplifier is compensated by its load: the filter behind the
* selector, or 4 pF of its own with the filter's preset gates off. A
* 10 mV step of vd does not overshoot vpre at codes 0, 64 and 127 with
* either load at tt, ss and ff (dac_stability).
* The finite gain leaves +6.5 to -6.0 mV of offset over 0.5-1.15 V, a
* gain 1.1-1.5% under one, which lowers the step by as much.
* en low: no current; vd held at vss through R2, vpre at vss.

.subckt sololock_dac c6 c5 c4 c3 c2 c1 c0 en nbias vpre vdd vss

* en inverter, minimum
XNE0 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPE0 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference leg, about 3.4 uA from the nbias unit (W=8 L=1 per 50 uA).
* 1.4/2.8 sets the step, 3.95 mV at typical; between the first cut's
* 1/2 (current -18%/+17% at ss/ff, against the resistor's +9%/-11%)
* and 2/4 (-7%/+5%), so that current times resistance holds within
* -5% and -2% at ss and ff
XMR  nref nbias vss  vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 ad=0.406 as=0.406 pd=3.38 ps=3.38
* enable in series
XME  pg   en    nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en low: pfet gates to vdd, every source off
XMO  pg   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet diode, 33 units: Iunit, 0.1 uA, is a 33rd of the reference leg
XPD00 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD01 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD02 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD03 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD04 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD05 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD06 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD07 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD08 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD09 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD10 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD11 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD12 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD13 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD14 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD15 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD16 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD17 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD18 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD19 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD20 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD21 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD22 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD23 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD24 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD25 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD26 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD27 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD28 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD29 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD30 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD31 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD32 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0: 1 unit w=1 l=4
XU0_00 s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1: 2 units w=1 l=4
XU1_00 s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_01 s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2: 4 units w=1 l=4
XU2_00 s2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_01 s2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_02 s2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_03 s2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3: 8 units w=1 l=4
XU3_00 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_01 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_02 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_03 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_04 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_05 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_06 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_07 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4: 16 units w=1 l=4
XU4_00 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_01 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_02 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_03 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_04 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_05 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_06 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_07 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_08 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_09 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5: 32 units w=1 l=4
XU5_00 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_01 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_02 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_03 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_04 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_05 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_06 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_07 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_08 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_09 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_10 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_11 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_12 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_13 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_14 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_15 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_16 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_17 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_18 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_19 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_20 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_21 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_22 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_23 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_24 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_25 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_26 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_27 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_28 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_29 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_30 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_31 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 6: 64 units w=1 l=4
XU6_00 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_01 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_02 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_03 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_04 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_05 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_06 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_07 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_08 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_09 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_10 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_11 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_12 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_13 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_14 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_15 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_16 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_17 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_18 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_19 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_20 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_21 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_22 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_23 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_24 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_25 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_26 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_27 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_28 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_29 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_30 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_31 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_32 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_33 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_34 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_35 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_36 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_37 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_38 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_39 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_40 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_41 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_42 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_43 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_44 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_45 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_46 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_47 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_48 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_49 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_50 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_51 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_52 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_53 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_54 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_55 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_56 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_57 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_58 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_59 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_60 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_61 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_62 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6_63 s6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code inverters, minimum
XNI0 b0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI0 b0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI1 b1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI1 b1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI2 b2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI2 b2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI3 b3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI3 b3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI4 b4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI4 b4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI5 b5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI5 b5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI6 b6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI6 b6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steering pairs: to vd when the bit is high, else to vss; the source
* node sits near one pfet threshold in both states
XPV0 vd   b0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG0 vss  c0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV1 vd   b1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG1 vss  c1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV2 vd   b2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 vss  c2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV3 vd   b3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG3 vss  c3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV4 vd   b4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG4 vss  c4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV5 vd   b5 s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG5 vss  c5 s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPV6 vd   b6 s6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG6 vss  c6 s6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, three times the first cut: R2 nine pieces to vss, R1 about
* twenty pieces with the switch: vd = 0.30 vdd at code 0, seen through
* some 39 kOhm
* top switch, wide so its 0.3 kOhm is under 0.3% of R1
XPT  nt  enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR100 nt nr1 vss sky130_fd_pr__res_high_po w=1 l=18
XR101 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=18
XR102 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=18
XR103 nr3 nr4 vss sky130_fd_pr__res_high_po w=1 l=18
XR104 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=18
XR105 nr5 nr6 vss sky130_fd_pr__res_high_po w=1 l=18
XR106 nr6 nr7 vss sky130_fd_pr__res_high_po w=1 l=18
XR107 nr7 nr8 vss sky130_fd_pr__res_high_po w=1 l=18
XR108 nr8 nr9 vss sky130_fd_pr__res_high_po w=1 l=18
XR109 nr9 nr10 vss sky130_fd_pr__res_high_po w=1 l=18
XR110 nr10 nr11 vss sky130_fd_pr__res_high_po w=1 l=18
XR111 nr11 nr12 vss sky130_fd_pr__res_high_po w=1 l=18
XR112 nr12 nr13 vss sky130_fd_pr__res_high_po w=1 l=18
XR113 nr13 nr14 vss sky130_fd_pr__res_high_po w=1 l=18
XR114 nr14 nr15 vss sky130_fd_pr__res_high_po w=1 l=18
XR115 nr15 nr16 vss sky130_fd_pr__res_high_po w=1 l=18
XR116 nr16 nr17 vss sky130_fd_pr__res_high_po w=1 l=18
XR117 nr17 nr18 vss sky130_fd_pr__res_high_po w=1 l=18
* last three pieces short: trim the code-0 level
XR118 nr18 nr19 vss sky130_fd_pr__res_high_po w=1 l=16.1
XR119 nr19 nr20 vss sky130_fd_pr__res_high_po w=1 l=16.1
XR120 nr20 vd vss sky130_fd_pr__res_high_po w=1 l=16.1
XR200 vd nq1 vss sky130_fd_pr__res_high_po w=1 l=18
XR201 nq1 nq2 vss sky130_fd_pr__res_high_po w=1 l=18
XR202 nq2 nq3 vss sky130_fd_pr__res_high_po w=1 l=18
XR203 nq3 nq4 vss sky130_fd_pr__res_high_po w=1 l=18
XR204 nq4 nq5 vss sky130_fd_pr__res_high_po w=1 l=18
XR205 nq5 nq6 vss sky130_fd_pr__res_high_po w=1 l=18
XR206 nq6 nq7 vss sky130_fd_pr__res_high_po w=1 l=18
XR207 nq7 nq8 vss sky130_fd_pr__res_high_po w=1 l=18
XR208 nq8 vss vss sky130_fd_pr__res_high_po w=1 l=18

* ---- buffer ------------------------------------------------------------

* nfet pair tail: 6/1 against the 8/1 unit, 30-35 uA mid-range (the
* slow corner's 0-127 step settles on this pair alone)
XBNT tn   nbias ten  vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* enable at the tail source, wide: 2 mV at tt
XBNE ten  en    vss  vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet pair: lvt 96/2, near weak inversion for gm; long for the gain
XBN1 dn   vd    tn   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
XBN2 vpre vpre  tn   vss sky130_fd_pr__nfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
* pfet mirror: lvt 16/2, long for output resistance
XBN3 dn   dn    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBN4 vpre dn    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet tail bias: four 4/1 in series against the 8/1 unit, 4.5-4.9 uA
* into a 4/1 lvt diode at ss-ff (a single 1/1, narrow, gave 3.9-5.9 uA)
XBB1A pb  nbias pb1  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB1B pb1 nbias pb2  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB1C pb2 nbias pb3  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB1D pb3 nbias pbe  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB2 pbe  en    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBB3 pb   pb    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en low: the lvt diode's gate to vdd, so the tail carries no leakage
XBB4 pb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pfet pair tail: 26/1 lvt against the 4/1 diode, 25-30 uA at 0.5 V (the
* slow corner's 127-0 step settles on this pair alone)
XBPT tp   pb    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
* pfet pair: lvt 192/2, near weak inversion; long for the gain
XBP1 dp   vd    tp   vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
XBP2 vpre vpre  tp   vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
* nfet mirror: 8/2, long for output resistance
XBP3 dp   dp    vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP4 vpre dp    vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output capacitor, 4 pF MIM: with the filter's preset gates off it is
* most of the load, and the loop's dominant pole
XBC  vpre vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* en low: vpre to vss
XBO  vpre enb   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sololock_dac
