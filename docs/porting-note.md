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

The table below gives the best band's range (`vco_tune`, commit PORT_COMMIT).

| Corner | Best band | f at 0.5 V (GHz) | f at 1.1 V (GHz) | Coverage margin (%) | Kvco at 1 GHz (GHz/V) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 0.704 | 1.381 | 17.2 | 1.41 |
| ss_n40C_1v62 | 3 | 0.754 | 1.301 | 11.3 | 1.31 |
| ff_085C_1v98 | 0 | 0.805 | 1.653 | 5.3 | 1.46 |

Kvco came out near 1.4 GHz/V, above the plan's 0.8 GHz/V, because the bands were sized for at
least +-25% each. The loop values below were recomputed on it.

## 2. Delay chains

The published detector stretches the delayed inputs by x of about 150 ps beyond half a cycle.
At 1.0 GHz that makes `ad` and `bd` overlap twice per cycle for errors above about 350 ps, and
the net charge falls to near zero there. The chains here are four stages each (inverter, NAND
with `en`, two inverters), sized so that `ad` and `bd` rise d after their inputs and stay high
for about half a cycle (x of a few ps). The `pd_char` run gave d = 131 ps at typical, 189 ps
at ss and 105 ps at ff. The A and B paths are mirror images, and both reset stacks put `ad` on
top and `bd` at the bottom, because swapped stacks gave a sign-dependent offset of about 10 ps
(design failures, entry 2).

With a single overlap per cycle, the charge keeps its sign up to 450 ps of error at typical
(`pdcp_gain`). Near half a cycle the true reset window and the next cycle's spurious one differ
by only 2 (T/2 - e), 20 ps at 490 ps, so the project's 490 ps row is still open.

## 3. Loop values

The open-loop gain is L(s) = Kpd Kvco Z(s) / s, with Z(s) = (1 + s R C1) / (s (C1 + C2)
(1 + s R C1 C2 / (C1 + C2))). Kpd is the measured detector-plus-pump gain, charge per cycle over
skew, which is an average current per second of error. At typical `pdcp_gain` gave
0.082 fC/ps, that is 82 uA per second of error, 1.7 times the 48 uA pump current, because the
reset moves with the error near the zero-charge crossing.

With the specification's starting values (R = 2 kOhm, C1 = 30 pF, C2 = 3 pF) and the measured
Kvco and Kpd, the crossover is 25 MHz and the phase margin 43 degrees, below the 45 degree
limit. For C2 / C1 = 0.1 the margin peaks near R = 1 kOhm, so R was halved and C1, C2 kept.

| R (kOhm) | 0.7 | 0.8 | 0.9 | 1.0 | 1.2 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| Phase margin (deg), typical | 51.3 | 54.1 | 55.8 | 56.4 | 55.4 | 51.2 | 42.9 |
| Crossover (MHz) | 13.3 | 14.4 | 15.6 | 16.8 | 19.1 | 22.1 | 25.3 |

The filter is R = `res_high_po` w = 1 um, l = 1.9 um, C1 = four MIM plates of 61.2 x 61.2 um,
C2 = one of 38.7 x 38.7 um. The table below gives their values at each corner (an ngspice
operating point and a constant-current charge on the same corner's models) and the phase margin
from the equation above with that corner's Kvco and Kpd.

PM_TABLE

The crossover is about f_ref / 60, so the continuous-time equation is an approximation; the
loop model will check it.
