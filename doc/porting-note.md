# SoloLock porting note

The detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase
Detector and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2, figures 8-9,
tables 3-4), published in 0.18 um CMOS for a 2.5 GHz loop. This note states what changed for a
1.0 GHz loop on SKY130. Every figure names its run: configuration `signoff/sololock.toml`, the
corner, and the commit whose files were simulated.

## 1. Frequency

The loop runs at 1.0 GHz instead of 2.5 GHz, with no divider. The VCO is a three-stage
differential ring on `nfet_01v8` and `pfet_01v8` with pfet triode loads and a cross-coupled
nfet pair, as published, but its control is a degenerated nfet V-to-I (20/0.5 um with 2.4 kOhm
of `res_high_po`) that feeds the load replica directly, with a floor of two 50 uA units from
`nbias`, and the tails copy half of the replica current through one short mirror. The first
cut's V-to-I fed the loads and tails through a wide pfet mirror and lagged the control by
5-6.6 ns (design failures, entry 10); this one lags it by 0.29 ns to 63% of a step at every
corner (`vco_step`). Kvco is positive and the reference goes to the detector's `a` input. Four
bands switch MIM capacitors onto the stage outputs.

The table below gives the best band's range from the CI run of commit 300b584 (`vco_tune`).

| Corner | Best band | f at 0.5 V (GHz) | f at 1.1 V (GHz) | Coverage margin (%) | Kvco at 1 GHz (GHz/V) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 3 | 0.724 | 1.466 | 14.8 | 1.50 |
| ss_n40C_1v62 | 3 | 0.616 | 1.403 | 22.0 | 2.04 |
| ff_085C_1v98 | 0 | 0.712 | 1.334 | 16.0 | 1.21 |

## 2. Delay chains

The published detector delays A and B through equal strings of inverters (section 3-2). At
1.0 GHz the reset near half a cycle needs `ad` and `bd` high together, and a plain string keeps
that window only at the input duty, so a stretch x of the delayed pulse was first planned at
150 ps. That makes `ad` and `bd` overlap twice per cycle for errors above about 350 ps, and the
net charge falls to near zero there. The chains here are four stages each (inverter, NAND
with `en`, two inverters), sized so that `ad` and `bd` rise d after their inputs and stay high
for about half a cycle (x of a few ps). `pd_char` (by `signoff sim`, commit b756a61) gave
d = 131 ps at typical, 189 ps at ss and 105 ps at ff, with x of 2-5 ps. The A and B paths
are mirror images, and both reset stacks put `ad` on top and `bd` at the bottom, because
swapped stacks gave a sign-dependent offset of about 10 ps (design failures, entry 2). The down
output has one inverter more than the up output, so that both main switches of the pump get a
full-swing gate (design failures, entry 6).

With a single overlap per cycle, the first cut kept the charge's sign up to 450 ps of error at
typical. Near half a cycle the true reset window and the previous cycle's spurious one differ by
only 2 (T/2 - e), so the third stage of each chain now has a weak pfet that stretches the
delayed input's high time by x of about the reset time: d = 138 ps and x = 56 ps at typical
(`pd_char`, commit f5dc746). On the schematic that kept the sign to 490 ps at every corner; on
the extracted cell it holds to 490 ps at tt and ff and to 400 ps at ss, where x has grown enough
for the spurious window to reset too (design failures, entries 9 and 11).

## 3. Loop values

The published loop (section 5, table 7) used Rp = 0.2 kOhm, Cp = 1 pF, C2 = 0.1 pF, Ip = 50 uA
and Kvco = 588 MHz/V, for a 3.8 MHz bandwidth and about 35 degrees of margin. The specification
starts instead from 50 uA, 2 kOhm, 30 pF and 3 pF, and this design recomputes R from the
measured Kvco and detector gain.

The open-loop gain is L(s) = Kpd Kvco Z(s) / s, with Z(s) = (1 + s R C1) / (s (C1 + C2)
(1 + s R C1 C2 / (C1 + C2))). Kpd is the measured detector-plus-pump gain, charge per cycle over
skew, which is an average current per second of error. The first cut's `pdcp_gain` gave
0.0891 fC/ps at typical, 1.9 times the 48 uA pump current; part of the excess was the down
switch's extra current in short pulses (design failures, entry 7).

With the specification's starting values (R = 2 kOhm, C1 = 30 pF, C2 = 3 pF) and the measured
Kvco and Kpd, the crossover is 27 MHz and the phase margin 42 degrees, below the 45 degree
limit. For C2 / C1 = 0.1 the margin peaks near R = 1 kOhm, so R was halved and C1, C2 kept.
The table below gives the margin against R at typical, with C1 and C2 at their typical values.

| R (kOhm) | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| Phase margin (deg) | 52.3 | 54.8 | 56.1 | 56.4 | 54.9 | 50.1 | 41.6 |
| Crossover (MHz) | 14.2 | 15.5 | 16.8 | 18.1 | 20.5 | 23.5 | 26.8 |

The filter is R = `res_high_po` w = 1 um, l = 1.9 um, C1 = four MIM plates of 61.2 x 61.2 um,
C2 = one of 38.7 x 38.7 um. The table below gives their values at each corner, read from the
filter's admittance at 1 kHz and 1 GHz on the same corner's models, and the phase margin
from the equation above with that corner's Kvco (`vco_tune`) and Kpd (`pdcp_gain`). R, C1 and
C2 are from `lf_values` (by `signoff sim`), the others from the CI run, all at commit b756a61.

| Corner | R (Ohm) | C1 (pF) | C2 (pF) | Kvco (GHz/V) | Kpd (fC/ps) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 997 | 30.11 | 3.02 | 1.410 | 0.0891 | 18.1 | 56.4 |
| ss_n40C_1v62 | 1097 | 33.68 | 3.38 | 1.309 | 0.0813 | 16.5 | 56.1 |
| ff_085C_1v98 | 886 | 26.72 | 2.68 | 1.455 | 0.0820 | 16.2 | 55.1 |

The crossover is about f_ref / 55, so the continuous-time equation is an approximation; the
loop model will check it.

The second revision adds to L(s) the VCO's control lag, 1 / (1 + s tau) with tau = 0.29 ns
(`vco_step`, time to 63%), and the sampling delay of half a period, exp(-s T / 2). The table
below uses the extracted cell's gain near the crossing (`pdcp_gain`), Kvco (`vco_tune`), both from
the CI run of commit 300b584, and the filter values above. The crossover and margin are found
numerically on |L| = 1; without the lag and the delay the margin would be the figure in
brackets.

| Corner | Kpd (fC/ps) | Kvco (GHz/V) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|
| tt_027C_1v80 | 0.0548 | 1.50 | 12.6 | 51.4 (54.9) |
| ss_n40C_1v62 | 0.0587 | 2.04 | 18.2 | 50.4 (55.6) |
| ff_085C_1v98 | 0.0564 | 1.21 | 10.3 | 46.0 (48.9) |

With the first cut's lag of 5.5 ns at typical the same equation loses about 30 degrees at the
crossover, which is the ringing the first relock records showed (design review, section 3, S2).
The relock records of this revision settle faster but are dominated by the frequency error left
by a 20 ns preset (SoloLock recorded runs, section 3), so they do not confirm the margin by
themselves.

The loop model (`model/sololock_loop.sv`) takes the same quantities from its own block runs at each
corner, with the gain as the extracted cell's charge at 13 skews, and finds the margin by
simulating its loop with a phase-modulated reference. The table below gives its crossover and
margin beside the equation's with the same block runs (`model_loop`, `.ci/run` on commit a12285a).
The simulated margin runs 1-2 degrees above the equation's, whose sampling delay of T/2 is a
conservative stand-in for the detector's, and whose Kvco is the slope at the VCO bench's own tuned
point (1.46 GHz/V at tt), 2-3% below the slope at the preset that the simulated loop runs at.

| Corner | Crossover, model (MHz) | Phase margin, model (deg) | Crossover, equation (MHz) | Phase margin, equation (deg) |
|---|---|---|---|---|
| tt_027C_1v80 | 12.97 | 53.6 | 12.63 | 52.1 |
| ss_n40C_1v62 | 17.34 | 53.6 | 17.09 | 52.4 |
| ff_085C_1v98 | 10.80 | 48.4 | 10.59 | 46.8 |

The model's `en`-toggle relocks agree with the transistors' within 3-9% where the ring's start-up
does not carry the phase through half a cycle (SoloLock recorded runs, section 7.1).

## 4. Charge pump

The published pump has nine transistors, four switches and five mirror devices (section 3-3,
figure 12). Here the pump cell holds eight of them: the nfet sink and its mirror leg, the pfet
diode and source, and the two main and two dummy switches. The ninth, the reference diode that
the published mirror takes its current from, is the output diode of `sololock_bias`, which every
block mirrors. The pump has no enable device: one in the mirror leg let the pfet gates float while
`en` was low, and the up current then came up 25-30 ns after `en` (design failures, entry 1). The
pump stays biased, and while the detector is held both currents flow through the dummies into
`vdum`. The published pump returns the dummies to a fixed level; here `vdum` is held on `vctrl` by
a follower, `sololock_fol` (two single-stage amplifiers, lvt nfet and pfet input pairs in
parallel, 1 pF, 0.10 mW), because each source drain carries about 36 fC/V between the two
levels, and a locked loop's `vctrl` drifts from `vpreset` with temperature (design failures,
entry 12).

The down dummy's gate comes from its own skewed inverter, so the dummy turns off only after the
main switch is on (design failures, entry 7). The sink and the mirror leg are written as two
4/1 um halves each, as they are drawn (ABBA); two 4/1 um devices carry about 6% less than one
8/1 um device at the same gate voltage, so the pump current is about 46 uA.
