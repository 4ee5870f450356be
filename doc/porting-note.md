# SoloLock porting note

The detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase
Detector and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2, figures 8-9,
tables 3-4), published in 0.18 um CMOS for a 2.5 GHz loop. This note states what changed for a
1.0 GHz loop on SKY130. Every figure names its run: configuration `signoff/sololock.toml`, the
corner, and the commit whose files were simulated.

## 1. Frequency

The loop runs at 1.0 GHz instead of 2.5 GHz, with no divider. The VCO is a three-stage
differential ring on `nfet_01v8` and `pfet_01v8` with pfet triode loads and a cross-coupled
nfet pair, as published, but its control is a degenerated nfet V-to-I (10/0.5 um with 3.6 kOhm
of `res_high_po`) with a current floor of 150 uA per stage from `nbias`, so the loads stay above
threshold over 0.5-1.1 V at 1.62 V. Kvco is therefore positive and the reference goes to the
detector's `a` input. Four bands switch MIM capacitors onto the stage outputs.

The table below gives the best band's range (`vco_tune`, commit b756a61).

| Corner | Best band | f at 0.5 V (GHz) | f at 1.1 V (GHz) | Coverage margin (%) | Kvco at 1 GHz (GHz/V) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 0.704 | 1.381 | 17.2 | 1.41 |
| ss_n40C_1v62 | 3 | 0.754 | 1.301 | 11.3 | 1.31 |
| ff_085C_1v98 | 0 | 0.805 | 1.653 | 5.3 | 1.46 |

Kvco came out near 1.4 GHz/V, above the plan's 0.8 GHz/V, because the bands were sized for at
least +-25% each. The loop values below were recomputed on it.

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

With a single overlap per cycle, the charge keeps its sign up to 450 ps of error at typical
(`pdcp_gain`). Near half a cycle the true reset window and the next cycle's spurious one differ
by only 2 (T/2 - e), 20 ps at 490 ps, so the project's 490 ps row is still open.

## 3. Loop values

The published loop (section 5, table 7) used Rp = 0.2 kOhm, Cp = 1 pF, C2 = 0.1 pF, Ip = 50 uA
and Kvco = 588 MHz/V, for a 3.8 MHz bandwidth and about 35 degrees of margin. The specification
starts instead from 50 uA, 2 kOhm, 30 pF and 3 pF, and this design recomputes R from the
measured Kvco and detector gain.

The open-loop gain is L(s) = Kpd Kvco Z(s) / s, with Z(s) = (1 + s R C1) / (s (C1 + C2)
(1 + s R C1 C2 / (C1 + C2))). Kpd is the measured detector-plus-pump gain, charge per cycle over
skew, which is an average current per second of error. At typical `pdcp_gain` gave
0.0891 fC/ps, that is 89 uA per second of error, 1.9 times the 48 uA pump current. The cause of
the excess over the pump current is not measured yet; the loop values use the measured gain.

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

## 4. Charge pump

The published pump has nine transistors, four switches and five mirror devices (section 3-3,
figure 12). Here the pump cell holds eight of them: the nfet sink and its mirror leg, the pfet
diode and source, and the two main and two dummy switches. The ninth, the reference diode that
the published mirror takes its current from, is the output diode of `sololock_bias`, which every
block mirrors. The pump has no enable device: one in the mirror leg let the pfet gates float while
`en` was low, and the up current then came up 25-30 ns after `en` (design failures, entry 1). The
pump stays biased, and while the detector is held both currents flow through the dummies into
`vpreset`.

The down dummy's gate comes from its own skewed inverter, so the dummy turns off only after the
main switch is on (design failures, entry 7). The sink and the mirror leg are written as two
4/1 um halves each, as they are drawn (ABBA); two 4/1 um devices carry about 6% less than one
8/1 um device at the same gate voltage, so the pump current is about 46 uA.
