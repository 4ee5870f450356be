# SoloLock design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that showed them.

## 1. Pump up current late after enable

The first pump had an enable nfet in the common source of the sink and the mirror leg. While
`en` was low the pfet mirror gate (about 3 pF of gate) floated towards vdd, and after `en` rose
the up current took 25-30 ns to reach full value while the sink started at once (pump bench at
all three corners). The loop would have seen about 25 down-only pulses, roughly 130 fC, at the
start of every lock. The pump now stays biased while `en` is low: the detector holds both main
switches off, so both currents flow through the dummies into `vpreset` and cancel there.

## 2. Sign-dependent offset from swapped reset stacks

The first detector had the `up` reset stack with `ad` on top and `bd` at the bottom, and the `dn`
stack the other way round. The stack node that discharges first differs between the two, so `up`
and `dn` ended about 10 ps apart for the same reset (`pd_char`, typical), and the net width at
zero skew changed sign with the order of arrival. Both stacks now put `ad` on top and `bd` at the
bottom, and `pd_char` gave a net width of -5.8 ps at zero skew.

## 3. Input duty of the detector benches

A 50% pulse through the kit's clock buffer reached the detector at 52-55% duty, because the
buffer's rising and falling delays differ. The detector's sign range ends near min(h, T - h) for
an input high time h, so the benches measured a range that belonged to the driver. `pdcp.py`
now calibrates the source's pulse width, in two short runs, for 50% at the detector's inputs.

## 4. Sign range short of half a cycle

With the delayed inputs high for about half a cycle, the charge keeps its sign up to 450 ps of
error at typical, and not at 470-490 ps (`pdcp_gain`). There the reset window of the current
cycle is shorter than the reset needs, while a longer stretch would open a spurious window with
the previous cycle. The two differ by 2 (T/2 - e), so this is a resolution limit of the level
law near half a cycle. The row stays open.

## 5. Reference placement off by 36 ps

The first whole-PLL run from a start of -0.45 of a cycle gave a first error of -486 ps instead
of -450 ps (`pll_lock`, typical). The tuning runs hold `vctrl`, while in the lock run the pump
already acts on the ring's first settling edges, so the phase had moved before the first
settled error. The bench now makes up to three short free-running starts and corrects the
reference delay until the first settled error is within 5 ps of the asked start.

## 6. Runt pulse on the down switch

The detector-plus-pump zero-charge crossing sat at -6.6, -17.9 and -26.9 ps for `vctrl` = 0.5,
0.8 and 1.1 V (`pdcp_zero`, typical), and the whole PLL locked 26 ps early against the 25 ps
limit (`pll_lock`, typical). Pump mismatch was only 1% and scaling the switches moved the
crossing by 5 ps at most. Probing the pump's drains showed the cause. `dn` was a pass-gate copy
of a node that the weak stage before it pulled only to 1.62 V, with 60 ps edges, while `upb`
came from an inverter with full swing. The down switch conducts only above `nsnk` plus its
threshold (1.1-1.35 V, rising with `vctrl`), so it passed 5.1, 4.0 and 3.5 fC per pulse at the
three levels against 5.7 fC up. `dn` now comes from an inverter, one stage more than the up path,
and the pass gate drives the dummy's `dnb`. The stage before it ends the down pulse a little
early, which balances the charge: the crossing moved to -1.2, +1.8 and -1.3 ps, and the net
logic width at zero skew to +25.9 ps (`pd_char`, typical).
The early end of the down pulse is a compensation, not a cure: about 1 fC of extra down charge
per cycle, left once both switches had full-swing gates, has not been traced to its cause in
the pump. Single-sample `pdcp_zero` runs by `signoff sim` on the files of commit 42f169d put
the crossing at -0.9 to +6.6 ps at ss and -5.8 to +1.6 ps at ff over the three levels.

## 7. Excess down current in short pulses

With the gate-wire estimates removed, the first cut's zero-charge crossing moved from +1.9 to
-7.5 ps, and the balance rested on the down pulse ending 26 ps early (entry 6). A probe deck with
ammeters on the four switch drains (typical, `vctrl` = `vpreset` = 0.8 V, zero skew, not kept in
the repository) showed the cause. The dummy's gate `dnb`, a pass-gate copy of the node before the
`dn` inverter, fell 12 ps before `dn` rose. In that gap neither down switch conducted, the sink
pulled `nsnk` down, and the main switch then took the charge back from `out`: 5.79 fC in a 97 ps
pulse, 60 uA against 48 uA static. `dnb` now comes from its own inverter on the node two stages
ahead of `dn`, with a weak nfet (0.84 um) and a strong pfet (8 um), so the dummy turns off only
after the main switch is on and turns on again before it is off. The down switch then carried
5.87 fC in a 123 ps pulse (47.6 uA), and the early end was removed (the stage before `dn` has the
same nfet as the up path's).

## 8. Crossing moved by the switch-gate load

A bench that adds 10 fF to one switch gate at a time (`pdcp_gatenet`, detector and pump as
separate schematics) holds the crossing's move to 5 ps (second review S3). Three attempts:

| Attempt | Output stages | Largest move per 10 fF (ps) |
|---|---|---|
| 1 | first cut | 9.1 on `dn`, 7.9 on `up` (probe deck, typical) |
| 2 | last two stages 2x, the one before 1.6x | 4.63 (tt), 6.58 (ss), 4.00 (ff), on `up` (`pdcp_gatenet`) |
| 3 | as 2, with the `up` pass gate 3x and its driver 2.6x | 0.79 (ss), but at typical the up pulse shrank to 23 ps at zero skew and vanished at -20 ps |

The third attempt loaded the node that drives both `upb` and `up` so much that pulses under about
100 ps no longer reached the switch: a dead zone, so it was dropped. The design keeps attempt 2,
and the row stays open at the slow corner, where the `up` pass gate is weakest.

After the follower was added, `pdcp_gatenet` gave no value at ss and ff: ngspice stopped with
'timestep too small' at a falling edge of the inputs (3.4535 ns at ss, 10 fF on `upb`, zero skew).
The cause was the bench, not the circuit: the two calibrated input high times differed by 0.2 fs,
so at zero skew the two sources put breakpoints 0.2 fs apart. The bench now writes high times on a
0.1 ps grid (`benches/pdcp.py`), and the runs gave 6.47 ps at ss (10 fF on `up`; 5.65 ps on `upb`)
and 3.46 ps at ff (`signoff sim ... pdcp_gatenet --corner`, one run each); `.ci/run` on commit
a12285a gave the same, with 3.72 ps at tt. The row stays open at ss.

## 9. Sign near half a cycle, attempts two and three

Entry 4 left the sign range at 450 ps. The reset near half a cycle needs the true window (h + x -
e) to outlast the reset time while the previous cycle's spurious window (h + x + e - T) stays
shorter, so the delayed inputs were stretched by x of about the reset time.

| Attempt | Chain's third stage (pfet / nfet, um) | d / x at typical (ps) | Result |
|---|---|---|---|
| 1 | 3.08 / 1.4 | 131 / 2-5 | sign to 450 ps (`pdcp_gain`, first cut) |
| 2 | 1.54 / 1.4 | 118 / 35 | sign to 490 ps in a probe deck, but d fell and up pulses vanished at -20 ps of skew (a dead zone), so it was dropped |
| 3 | 1.0 / 0.8 | 127 / 43 | sign to 490 ps at tt, ss and ff at every level (`pdcp_gain`) |

With attempt 3 the charge changes sign between 490 and 499 ps of error (at 0.8 V: -17.0 fC at
+499 ps at tt, +9.0 fC at -499 ps at ss). That point repels the phase, so it is not a false lock,
but strictly it leaves a few ps next to T/2 of the wrong sign.

## 10. VCO control lag

The relock rang at 46 ns with each half-cycle 0.68 of the one before (second review S2). The new
`vco_step` bench measured the first cut's control-to-frequency lag as 5.55, 4.99 and 6.56 ns to 63%
of the step at tt, ss and ff (its intercept figure failed, the lag outlasting the record). The
V-to-I fed the load replica and the tails through a pfet mirror of 64 um of gate and a tail node
with 14 gates of 8/1 um. `vctrl` now drives the load replica directly through a 20/0.5 um nfet with
2.4 kOhm, the tails copy half of the replica current through one mirror of 4/0.25 um devices, and
the loads are 6.5/0.15 um. The lag is 0.29 ns to 63% at every corner, with intercepts of 0.13,
0.05 and 0.17 ns. Kvco moved to 1.50, 2.04 and 1.21 GHz/V at tt, ss and ff (`vco_tune`).

## 11. Crossing moved by the drawn cell

The first extraction of `sololock_pdcp` moved the zero-charge crossing from -7.2, -0.8 and -2.4 ps
(schematic, typical, 0.5, 0.8 and 1.1 V) to -28.0, -7.8 and -7.3 ps, and at ss to -27.7, -16.3 and
-8.4 ps (`pdcp_zero`, one sample each). The whole PLL locked 39.7 ps early at ss (`pll_lock`). The
drawn cell adds 10-23 fF of wire on the delayed inputs and output-stage nodes, and its junctions are
larger than the schematic's estimates (0.35-0.70 um of diffusion beside each gate against 0.29 um).
The down path, one stage longer, lost pulse width, and the down dummy's weak nfet stayed on longer
into each down pulse, taking 0.8-1.4 fC from the down current. The last chain stage was made 1.5x
stronger, the down path's last two stages stronger, and the dummy's nfet 1.5 um instead of 0.84 um.
Extracted, the crossing then sat at -10.5, +2.8 and +3.5 ps at typical and -14.6, -4.2 and +4.0 ps
at ss, and the PLL locked 1.8, 10.9 and 4.2 ps from the reference at tt, ss and ff (`pll_lock`,
start -0.45, all on commit 0466201).

## 12. Crossing moved by a drift of vctrl from vpreset

With `vctrl` held at 0.8 V and `vpreset` moved 100 mV either way after `en` (`pdcp_drift`, the drift
of a locked loop with temperature), the extracted cell's crossing moved to 32.7, 18.1 and 63.7 ps
at tt, ss and ff (CI run of commit 300b584), against 10.3, 9.2 and 19.5 ps for the first cut's
schematic. Cause: each source drain (`psrc`, 8 x 12/2 um of pfet drain and gate overlap, and
`nsnk`) sits at `vpreset` while its dummy conducts and at `vctrl` while its main switch does, so
every switch edge moves C x (vctrl - vpreset) into the filter: about 36 fC/V, or 3.6 fC per
100 mV. The first cut hid half of it behind a detector-plus-pump gain of 0.089 fC/ps; once the
short-pulse current was mended (entry 7) the gain is 0.055 fC/ps, the pump current, and the same
charge is 65 ps. Sizing can't remove it (the sources must be long and wide). Fix: the dummies
now steer into `vdum`, which a new block, `sololock_fol`, holds on `vctrl`: two single-stage
amplifiers with lvt nfet and pfet input pairs in parallel, so that one of them works from 0.5 to
1.1 V at 1.62 V (the pfet mirror of the first try, regular devices, left the nfet pair in triode
above 0.9 V at ss, -40 C: 48 mV of offset at 1.1 V), 1 pF on `vdum`, 0.10 mW. `vpreset` now only
presets the filter. `fol_dc` at tt: offset 6.5, 1.4 and -3.3 mV at 0.5, 0.8 and 1.1 V (1/A of the
single stage; input pairs at L = 0.5 um gave 11 and -7.5 mV and moved the mean crossing at 0.5 V
by -9 ps over 30 samples), transconductance 284 uS, so the pumps' 1-2 uA of mismatch adds
3-7 mV. `pdcp_drift` then gave 0.00 ps at tt and 1.35 ps at ff (input pairs at L = 0.5 um).

## 13. clk0 duty at the crossings

`make crossings` put `clk0`'s duty at the detector at 52.73% at ss 1.62 V 85 C and 48.94% at ff
1.98 V -40 C (`vco_step`), against 50.02, 50.94 and 49.25% at the three corners. The VCO was not
the cause: the zero crossings of `p0 - n0` in the same runs gave 49.87 and 49.98%. Probing the
buffer's nodes showed it. The comparators' 2 um mirror loads needed a Vsg of 0.9-1.36 V, so at 1.62
V, slow and hot, the mirror node sat at 0.38-0.68 V under inputs at 1.06-1.61 V: the input pair ran
in triode, `a` stopped at 1.56 V, and its rise through the mirror trailed its fall by 64 ps (12 ps
at tt, 0.6 ps at ff -40 C). The cross-coupled inverters, a quarter of the first inverters, averaged
little of it (-25 ps left at `x`), and the first inverters' strong pfet, which centred tt,
over-corrected where the comparators were symmetric (+13 ps at `x` at ff -40 C). The driver,
lighter loaded than the output NAND, did not cancel the NAND's rise/fall drift with temperature
either. The mirror loads are now 4 um (the mirror node 0.07-0.17 V higher, `a` to the rail at every
corner, skew -4 ps at ss 85 C), the cross-coupled inverters half the first inverters (0.8/0.6 um
against 1.8/0.5 um), and the driver 2/0.8 um, at the NAND's delay. The comparators' own skew still
spans -47 to +32 ps over the points; the averaging keeps it out of the duty. On commit 5b693a2
`clk0` is at 49.76, 49.57 and 49.81% at tt, ss and ff, 50.23% at ss 85 C, 49.64% at ff -40 C,
50.31% at ff 1.62 V and 49.75-49.76% at the typical passive crossings, with 0.78 mW a buffer at tt
(was 0.80) and the 63% lag unchanged at 0.18-0.34 ns (`vco_step`, `signoff sim ... --samples 0`,
the crossings recorded again by `make crossings` in `runs/crossings/`).
`vco_tune` at tt kept a coverage margin of 14.6%.

## 14. Loop model against the transistors' lock

The loop model (`model/sololock_loop.sv`, parameters from the block runs of `benches/model.py`)
first locked in 89.1 ns from a start of -0.45 at tt (`signoff sim ... model_lock`, on a commit
that was lost before it landed) against 28.5 ns on transistors (`pll_lock`, same corner and
start). The transistors' record showed why: the first errors after `en` were -172 and -348 ps,
then +397 ps, so the ring slipped through half a cycle before the qualifier let the detector act,
and the loop then pulled in from +0.4 of a cycle. The ring's first periods after `en` are
880-960 ps and reach the settled period only after about 30 ns (the tuning runs of `pll_lock`
show the same), about 0.8 of a cycle of excess phase that the model's VCO did not have. The model
now carries that excess phase against time from `en`, read from the unstepped run of the VCO
block bench, and its reference is placed from the first error 3 ns after `en` as `pll_lock`
places its own; `vpreset` is the control that gives 1.000 GHz over 10-30 ns after `en`, as
`pll_lock`'s tuning asks. The model's preset then came to 0.8346 V against the transistors'
0.8348 V, and its first errors to -153, -345 and +392 ps against -172, -348 and +397 ps. Its lock
time became 14.5 ns (on a commit that was lost before it landed; `.ci/run` on commit a12285a gave
14.51 and 14.53 ns again), 49% short, because its undershoot stops at -16 ps from the final error
while the transistors' reaches -36 ps and leaves the 25 ps band until 28.5 ns (27.6 ns from +0.45,
where the transistors' undershoot is -38 ps from final). A third attempt with the
detector-plus-pump charge at 13 skews instead of 7 (on a commit that was lost before it landed)
changed nothing. The model's undershoot grows to -29 ps with R 20% higher and to -79 ps with Kvco
20% higher (the model rerun with each changed, on the same block runs), so the difference is a
loop gain some 10% higher on transistors than the block runs give; its cause is not found.
The goal `model_lock_error_pct` stays pending with these figures.

## 15. Lock detector registers on the 1 GHz tap

The first lock detector clocked a modulo-6 Johnson code and a 16-flop watchdog from `clk120`, to
check the tap's activity and to clear `lock` when the reference (and so `clk_ref8`) stopped. The
flow routed it cleanly, but setup failed by 1.14 ns at ss_100C_1v60: no sky130_fd_sc_hd flop
meets a 1 ns period there (clock to Q of `dfrtp_1` alone is 0.73 ns, and every flop wants a low
clock pulse of 0.51-0.60 ns against the tap's 0.5 ns). No register is now clocked by the tap. Two
flags, set on every `clk_ref8` edge, are cleared asynchronously while the tap is high and while it
is low, and both must read back cleared through synchronisers; a lost reference clears `lock`
through a new input `ref_ok`, driven by the macro's reference-present flag on the new pin `refok`.
The bench around the model also showed `lock` rising 447 and 451 ns after the loop had settled
from phase steps of +-0.4 of a cycle, since the tap reads the lock level over a window of about
500 ps while the loop still settles inside it. The hold-off now restarts on every unexpected
sample as well as on `en`, so `lock` rises on the 128th expected sample in a row (64 of hold-off
and 64 counted), at least 959 ns after settling in every case of the bench.

## 16. Both lock starts were one case

The lock bench placed its start 3 ns after `en`, but the qualifier holds the detector until `run`
rises, about 4.5 ns after `en`, and the ring's first periods after `en` run 60-130 ps short. So
starts of -0.45 and +0.45 both reached the detector's first compared edge as +0.38 to +0.40 of a
cycle, and the early side was never captured from `en`. The start is now placed at that edge, the
first reference edge after `run` rises, by the same short free runs, and `run` (the pin `refok`)
is saved in the lock run. Moving the reference also moves `run`'s rise, so the compared edge can
become the one before or after, where the error differs by the ring's period deficit: the first
placement run misses by 55-75 ps and the second corrects it (`signoff sim ... pll_lock` at tt and
ss, run folders under `build/lead` and `build/records`). From -0.45 at tt (-448.5 ps at that edge)
the next error is +450 ps, since the ring is still fast, and the loop captures from the late side
in 57-67 ns against 28.5 ns before; at ss the `clk0` spacing at that edge is 927 ps, so no error
beyond 463 ps can be placed there (recorded runs, section 8).

## 17. Loop model compared the edge that raises run

Attempts four and five on entry 14 read each first-cycle parameter from a block run at the corner
(`run`'s delay of 171 ps after the fifth reference edge and the -0.06 mV step its release puts on
`vctrl`, from `benches/model_release.sp`; the VCO law from five settled points over +-50 mV of the
tuned control; the pump currents with the follower on `vdum`, `benches/model_pump.sp`; the charge
per cycle at 13 skews from -499 to +499 ps at the corner's preset). The cause of the model's early
rise of `vctrl` at the fifth reference edge was in its detector: while `run` is low the cell holds
both delayed inputs high, so the edge that raises `run` is never compared, but the model compared
it and gave a pulse of about 400 ps of up. The model now holds its detector while `run` is low and
releases it d + x after `run` rises. With the far charge points used as measured (attempt four)
the model locked in 79.3 and 70.4 ns from -0.45 and +0.45 at tt; in attempt five the detector
law's correction beyond +-450 ps is held at its +-450 ps value, because the block bench repeats
one skew every cycle and near half a cycle one cycle's charge depends on the cycle before, so the
measured far points are not the charge of the single cycle the loop passes through: 77.3 and
70.4 ns (`signoff sim ... model_lock`, tt). Against the transistors' 67.4 ns from -0.45 in the run
beside it that is 14.8%. The model has no default parameters left: it stops when one is missing.

## 18. Lock detector counted 128 samples

The hold-off of entry 15 made `lock` rise on the 128th expected sample in a row, about 1.04 us,
against the specification's 64, and the bench took its expected counts from the design's own
parameters, so a wrong count could not fail it. The hold-off is gone: the count restarts on every
unexpected sample and is held at zero only while `en` or `ref_ok` is low, and the bench's counts
are the specification's numbers written as literals (`lockdet_bench`, tt: `lock` on the 66th
`clk_ref8` edge after `en`, two of them the synchroniser's). The planted fault that counts 63
samples now fails four of its cases.
In the `.ci/run` on commit df218a7 the transistors locked in 57.4 ns from -0.45 at tt, from a
preset of 0.8347 V, where the run beside attempt five had 0.8360 V, both inside the tuning's 0.1%
of 1.000 GHz; against 57.4 ns the model's 77.3 ns is 34.8% apart. The transistors' lock time from
that start moves by 10 ns with 1.3 mV of preset, since their undershoot of about -40 ps leaves the
25 ps band for longer or shorter, so the goal is decided by the tuning's tolerance as much as by
the model. It stays pending.

## 19. Whole-PLL runs slowed by the acquisition blocks

With the dividers, the preset DAC and the qualifier's `hold` in the transistor top, a 15 ns run
from `en` took 33.2 s of analysis against 19.4 s before (the same deck, `rusage`, one thread, tt),
with the same number of time points: every device is evaluated at every time point. The DAC's 181
devices, inert in pin mode, were the largest part; the two dividers cost 31%. The DAC now sits
beside the top like the logic blocks: its output reaches the preset select through the port
`vpdac`, and pin-mode benches hold that port at vss, as the DAC does when `acq` is low. The logic's
inputs are loaded by capacitors of a standard-cell input and its wire instead of kit buffers, and
the whole-PLL decks use ngspice's KLU solver, which gave the same crossings and `vctrl` to the
printed digit and 15% less analysis time. With these, a whole-PLL lock run of 400 ns took about
13 minutes at each corner with eight simulations sharing the machine (`make handover` on commit
27cb25a, `runs/handover.txt`), so the pull-in and hand-over rows run in CI with the other rows. As
one serial bench (a tuning and three lock runs a corner) they started among the last rows of the
`.ci/run` on commit e04700a and held it for 66 minutes at ss, to 8590 s of rows; they are now three
runs a corner, one tuning and one lock run each, side by side, and their rows come first.

## 20. Preset DAC: span and settling across corners

The rows ask 0.55-1.05 V in 127 steps of at most 4 mV, so the span must hold within 0.49-0.508 V
at every corner. The first cut (current steering of identical pfet units into a `res_high_po`
divider, monotonic by construction) gives 0.542-1.047 V at tt, 0.487-0.936 V at ss and 0.597-1.127
V at ff (`dac_check`): its code-0 level is 0.30 vdd, and its step is a mirrored current times a
resistor, both of which move about 10% over the corners. Settling is passive: 0.28-0.38 us into
the filter's 33 pF through about 13 kOhm, so a full-scale step needs 2.4-3.6 us to come within 1
mV against the 1 us row; a one-code step needs 0.5-0.6 us. An output buffer for 0.55-1.05 V does not
fit 1.62 V with these thresholds (nfet 0.68 V, pfet 1.24 V at ss). The acquisition logic waits on
the measured time constant (`TAU_LN2` = 34 ref8 cycles for 0.39 us), and its bench takes the DAC's
law from a block run at each corner. The span at ss tops at 0.936 V, where band 3 runs near 1.02
GHz, so references above that are out of reach at ss (the acquisition bench's cases at 1.05 and
1.10 GHz). A reference good to about 1% (a bandgap on the kit's pnp, with its amplifier's
stability shown) would close both; the rows stay pending.

Second attempt, on settling. Measured on the filter node rather than at the DAC's output, the
first cut took 3730 ns at tt and never settled at ss, and an ideal source behind 500 Ohm in its
place still took 1043 ns at tt and never settled at ss: the filter's preset gates were the limit
(entry 22). With those gates made lvt, the divider was raised to three times its resistance (39
kOhm Thevenin) and a unity-gain buffer of two single-stage amplifiers, nfet and pfet inputs in
parallel, drives the select and the filter; each tail is sized for the end of the range where the
other pair has no headroom at ss. `dac_check` then gave settling of 586, 916 and 476 ns at tt, ss
and ff, the largest step 3.95, 3.74 and 3.87 mV and 152, 96 and 188 uW, and the new `dac_stability`
row no overshoot of a 10 mV step at codes 0, 64 and 127 (`signoff sim` of each bench at each
corner on the working tree of commit 5eff60e). The span, 0.547-1.046, 0.492-0.965 and 0.603-1.092
V, still misses `dac_low_v` at ff and `dac_high_v` at ss, for the reason above; at ss the top
leaves band 3 short of a 1.10 GHz reference (entry 24).

## 21. Qualifier: run later with hold

The `hold` gate puts a second pfet in series with `run`'s pull-up (each now 6 um for the one 3 um
before) and the reference-present latch on `setn`: `run` rises 173 ps after the reference edge
against 149 ps before (`qual_check`, tt). The detector compares the next reference edge, so the
start is unchanged in kind; `hold` is sampled as the reference falls, so `run` never rises part-way
through a reference high phase (`qual_hold_release`, 0.99 ns at tt and 1.15 ns at ss).

## 22. Filter preset gates nearly off mid-supply at ss

Cause: the filter's preset gates were a minimum standard pair (pfet 2/0.15, nfet 1/0.15), taken
to be about 1 kOhm over 0.5-1.1 V. At ss, 1.62 V and -40 C, the presets sit where neither device
is on: with body effect the nfet's threshold leaves it 0.7 V short and the pfet's 1.1 V threshold
leaves it short too. Measured at DC through the gates and the zero resistor: 4.6-6.4 kOhm at
0.95-1.05 V at tt, and 37, 424 and 148 kOhm at 0.75, 0.85 and 0.95 V at ss. The pin-mode benches
start from the preset as an initial condition, so they never showed it; the DAC's settling bench,
taken on the filter node with an ideal source behind 500 Ohm, did: 1043 ns at tt and never at ss.
A preset at ss then takes tens of microseconds to reach the filter, and in `acq` mode the search
would decide on a filter that had not followed the code.

Fix: both preset gates, and the preset select's, are lvt pairs, nfet 8/0.15 for the low half of
the range and pfet 16/0.35 for the high half, at most about 1.5 kOhm from 0.45 to 1.15 V at ss
(the select's pair, measured from its operating points). The pfets' 95 fF of gate hangs on a
second inverter inside the filter, so `run` still sees one minimum gate. Off while the loop runs,
the pair leaks a few nA at ff against the pump's tens of uA.

## 23. Acquisition logic: window sum too deep for the slow corner

Cause: each counted `ref8` cycle converted the Gray counts, took the step, added it to the
window's total, subtracted twice the length and took the magnitude, and the band choice compared
that with the best so far, all in one cycle. After routing the worst setup slack at ss 1.60 V 100 C
was -1.46 ns at 8 ns (`acq_flow`), and with the clock at 7.27 ns, the bench's fastest reference of
1.10 GHz over eight, the flow's repair chained 40 buffers onto one path and ended at -5.40 ns.

Fix: the step is registered, as in the lock detector, so a window sums steps one edge older
(`PIPE_WAIT` grows from 4 to 5 cycles); the window keeps H = edges - 2 L and -H as two registers,
each updated by one adder, so |H| is a choice between registers. `acq_flow` then met at 7.27 ns:
setup slack 0.275 ns, hold 0.142 ns, no routing violation, and the acquisition bench and the
window bench gave the same verdicts (`signoff sim` on the working tree of commit 5eff60e).

## 24. Datasheet: conditions of the offset and lock left unstated; an acquisition claim at ss

Cause: the rows were met under the benches' conditions, which the datasheet did not state or
stated so that a user reads them otherwise. Whole-PLL runs outside the project's benches, not
kept in `runs/`, showed each case:
- the offset moves with the reference's edge at the detector: every bench drives `ref` from one
  `sky130_fd_sc_hd__clkbuf_4`, and a `sky130_fd_sc_hd__clkbuf_16` drive took it beyond 25 ps at ss;
- the load row read "one clock buffer and 30 fF", but the 30 fF is the wire already in
  `sololock_pll` (`Cw_clk0`, `Cw_c120`); 30 fF more on each pin took the offset at ss beyond 25 ps;
- with `en` tied high through a supply ramp the qualifier released the filter well below
  `vpreset`, and in pin mode, with no frequency detector, the loop did not lock within 400 ns at
  tt or at ss;
- `acq_vco_law` reads `clk0` in the first 16 ns after `en`, while the ring's periods are still
  short, so the acquisition bench's law lies above the settled frequency; with the settled law
  band 3 at the DAC's top at ss (0.965 V) stops short of 1.10 GHz, and the search ends at code 127,
  slow, from either start. The claim that every reference of the bench is found at ss stood on
  the early law.

Fix, in the documents alone: the datasheet states `ref` from one clkbuf_4, one clkbuf_4 input
and no further wire on `clk0` and `clk120`, and a wait of 0.7 us from settled supplies and preset
to `en` (five of the preset path's time constants at ss, about 130 ns); it says that pin mode
does not acquire frequency; and it withdraws the claim at ss, writing the 1.10 GHz case there as
failing. No circuit or bench changed.

## 25. CI past its 7200 s: whole-PLL runs at 5 ps steps, and a fault rerun on one core

Cause: `.ci/run` on commit aebe000 took 9659 s here (6366 s of rows, 3264 s of fault reruns), and
the project's CI stopped the next one at its 7200 s. Of the rows' 50,500 s of core time (first to
last file of each case's run folder), the whole-PLL benches (`pll_lock`, `pll_pullin`,
`pll_handover`) held 31,500 s, every deck at steps of at most 5 ps. `signoff` gives each of the
five faults 8 // 5 = 1 core, so the filter fault reran `model_loop` at the three corners one
after another, 16-20 minutes each; 6.4 minutes of each was the acquisition's VCO law over every
band, for `margin_low_kvco`, a figure the fault is not aimed at.

Fix: the whole-PLL decks step at most 10 ps. `signoff sim` of `pll_lock` on the working tree of
commit 827af51 with only the step changed, every case at tt, ss and ff, gave at 10 ps offsets of
2.37, 6.23 and 2.83 ps against 2.32, 6.58 and 2.49 ps at 5 ps (`.ci/run` on e04700a), lock times
within 1 ns, and the late reference's lock within 1 ns. At 20 ps the offset at tt fell to 1.36 ps
and the lock from -0.45 took 72.4 ns against 26.4 ns, captured on the other side; at 40 ps the
survey at ss found no frequency in bands 1 and 2 at 0.70 V and the tuning failed. These runs are
not kept in `runs/`. `margin_low_kvco` now comes from `model_margin`, the same block runs and the
law; `model_loop` and `model_margin` at tt (`signoff sim` on the tree of commit 692508c) gave the figures of
the last `.ci/run` to the digit. In the `.ci/run` on commit 692508c the `pll_lock` cases took
891-968 s against 1290-1447 s, and the rows 4740 s. The step was compared on `pll_lock` alone;
in that run the pull-in and hand-over figures moved by up to 1 ns and 0.44 ps from the 5 ps run
on e04700a. `make acquire` (`benches/acq_transistor.py`, no row) still steps 5 ps.
