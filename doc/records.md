# SoloLock recorded runs

These runs are too long for CI. Each is a make target that appends what `signoff sim` printed,
failures too, to a file in `runs/`, under a line with the time, the commit and the command. A
commit marked `+changes` had uncommitted edits when the run started; the edits of this revision
at those times were to documents only, as the commits that followed show.

## 1. Crossings

`make crossings` runs each block's shortest benches once at the crossings of the specification's
ranges: slow transistors hot at the low supply, fast transistors cold at the high supply, fast
transistors hot at the low supply, and typical transistors with the passives high and low. The
configuration `runs/crossings.toml` adds the two passive corners to `signoff/sololock.toml`; the
others are its slow and fast corners with `--at temp` or `--at vdd`. The detector and pump are
the extracted cell. The table below gives the figures of the rows those benches carry, and the
crossing and delay of the detector and pump (commit 0466201, `runs/crossings/`).

| Figure | ss 1.62 V 85 C | ff 1.98 V -40 C | ff 1.62 V 85 C | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Pump mismatch, 0.5-1.1 V (%, at most 6) | 1.55 | 2.10 | 2.08 | 1.71 | 1.71 |
| Zero-charge crossing at 0.5 / 0.8 / 1.1 V (ps) | -18.2 / -5.2 / -2.6 | -10.2 / 1.0 / 7.3 | -1.9 / 7.3 / 4.2 | -10.4 / 2.8 / 3.5 | -10.5 / 2.7 / 3.5 |
| Detector delay d / stretch x (ps, `pd_char`) | 198 / 72 | 100 / 51 | 143 / 59 | 138 / 56 | 138 / 56 |
| VCO best band, f at 0.5 V (GHz, at most 0.85) | 0.678 | 0.801 | 0.695 | 0.723 | 0.650 |
| VCO best band, f at 1.1 V (GHz, at least 1.15) | 1.511 | 1.283 | 1.535 | 1.387 | 1.436 |
| VCO coverage margin (%, at least 3) | 20.2 | 5.8 | 18.2 | 15.0 | 23.5 |
| VCO start-up (ns, at most 20) | 0.65 | 0.34 | 0.42 | 0.58 | 0.52 |
| VCO control lag to 63% (ns, at most 0.5) | 0.34 | 0.18 | 0.31 | 0.28 | 0.29 |
| clk0 duty error (%, at most 1) | 2.73, missed | 1.06, missed | 0.29 | 0.01 | 0.01 |
| Qualifier: edges to set / cycles to clear | 5 / 4.17 | 5 / 3.83 | 5 / 3.97 | 5 / 3.95 | 5 / 3.95 |
| Qualifier: runt sets run / glitches | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Filter R (Ohm) / C1 / C2 (pF, `lf_values`) | 1145 / 33.68 / 3.38 | 848 / 26.72 / 2.68 | 886 / 26.72 / 2.68 | 1131 / 33.68 / 3.38 | 856 / 26.72 / 2.68 |

Every block kept working at every crossing. The buffer missed the `clk0_duty` row at two of them
(mended since, section 1.1). At fast and cold the VCO's Kvco fell to
0.9-1.0 GHz/V, against 1.2-2.0 GHz/V at the three corners, which lowers the loop's crossover there.

### 1.1 With the follower and the mended buffer

`make crossings BLOCK_BENCHES="pdcp_zero fol_dc"` (commit 2e26518, with the follower
`sololock_fol` on the pump's dummy node) and `make crossings BLOCK_BENCHES="vco_step"` (commit
4ec580a, with the mended buffer) ran again the benches those changes touch. Their records carry
`+changes` because the five crossings append to `runs/` while they run; the Makefile has since
left `runs/` out of that test. The other rows of the table above were not run again.

| Figure | ss 1.62 V 85 C | ff 1.98 V -40 C | ff 1.62 V 85 C | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Zero-charge crossing at 0.5 / 0.8 / 1.1 V (ps) | -24.4 / -5.8 / 5.9 | -18.7 / -2.5 / 8.0 | -8.6 / 6.3 / 12.1 | -18.1 / -0.2 / 7.7 | -18.2 / -0.3 / 7.6 |
| Follower offset at 0.5 / 0.8 / 1.1 V (mV, `fol_dc`) | 5.5 / 0.0 / -4.7 | 7.1 / 2.7 / -1.9 | 6.4 / 0.8 / -4.0 | 6.5 / 1.4 / -3.3 | 6.5 / 1.4 / -3.3 |
| Follower transconductance, least (uS) / step overshoot (%) | 249 / 0.1 | 330 / 1.6 | 291 / 1.6 | 284 / 0.4 | 284 / 1.5 |
| clk0 duty error (%, at most 1) | 0.23 | 0.36 | 0.31 | 0.25 | 0.24 |

The follower's offset, 1/A of its single stage, moves the crossing at 0.5 V by -6 to -9 ps and at
1.1 V by +1 to +9 ps against the same cell with a fixed dummy level (first table); at 0.8 V, where
the locked loop sits at every corner, it stays within 2.7 mV. The buffer now holds `clk0`'s duty
within 0.36% of 50% at every crossing (design failures, entry 13).

## 2. Mismatch

`make mismatch` runs the whole PLL at typical from a start of -0.45 of a cycle over 8 seeded
mismatch samples (`runs/mismatch.toml`, `runs/mismatch.txt`). On the present design (commit
c7cc832, with the follower, the mended buffer and the extracted `sololock_pdcp`; its `+changes`
were edits to the model and the lock detector, which this bench does not use) the static phase
offset was 20.94 ps at worst (sample 4), 8.10 ps on average, with a sigma of 6.77 ps, against
25 ps, and 2.35 ps without mismatch. Every sample locked, in 26.3-85.4 ns, and `clk0`'s duty at
the detector spread from 46.6% to 51.3%. The earlier record, on commit 7a519c6 before the follower
and the buffer mend, gave 14.08 ps at worst. A first start of this rerun was stopped by hand after
20 minutes, because the lock bench's file was edited while it ran and its later samples would have
run other bench code; it left no record. The pump's own
mismatch over 30 seeded samples is the project row `pump_mismatch_seeded` in CI.

## 3. Relock after an `en` toggle

`make records` locks the whole PLL at typical from -0.45 of a cycle, holds `en` low for 20 ns at
500 ns and lets it rise again at a time chosen for a relock phase (`runs/records_toggle.txt`).
The ring restarts the same way after every `en` rise, but 20 ns of preset do not bring `vctrl`
fully back to `vpreset` (the preset switches and C1 have a time constant of about 33 ns), and the
detector waits five reference edges, so the first error after the relock differs from the one
asked. Each row gives the first error measured, the relock time to within 25 ps of the final
error, `vctrl`'s largest excursion, the second extreme of the error, the ringing period, the mean
ratio of successive half-cycle extremes and the settling to 25, 5 and 2 ps. The offset before
every toggle was 1.6 ps. All sixteen phases were recorded (commits 7a519c6 and bbbf60c, the
latter with uncommitted documents only). Because of the partial preset, the relocks asked at
+400 to +490 ps began at +285 to +375 ps, so the record holds no relock that began beyond
+415 ps or -427 ps.

| Asked (ps) | First error (ps) | Relock (ns) | vctrl excursion (mV) | Second extreme (ps) | Period (ns) | Half-cycle ratio | Settle 25 / 5 / 2 ps (ns) | Offset after (ps) |
|---|---|---|---|---|---|---|---|---|
| -490 | 395 | 39.7 | 10.1 | 393 | 40.7 | 0.48 | 40 / 103 / 114 | 2.1 |
| -470 | 415 | 40.7 | 10.9 | 413 | 41.3 | 0.50 | 41 / 103 / 114 | 2.1 |
| -400 | -427 | 45.6 | 12.0 | 412 | 48.7 | 0.42 | 46 / 99 / 114 | 2.1 |
| -300 | -327 | 61.5 | 14.0 | 452 | 29.0 | 0.61 | 62 / 79 / 120 | 2.1 |
| -200 | -227 | 81.4 | 16.6 | -448 | 32.0 | 3.09 | 81 / 98 / 142 | 2.1 |
| -100 | -127 | 95.3 | 23.0 | -461 | 86.7 | 1.66 | 95 / 133 / 161 | 2.1 |
| -50 | -77 | 94.3 | 21.3 | -420 | 86.7 | 1.20 | 94 / 106 / 159 | 2.1 |
| 0 | -27 | 93.2 | 19.6 | -380 | 87.3 | 0.92 | 93 / 106 / 158 | 2.1 |
| 50 | 23 | 92.2 | 17.9 | -341 | 88.0 | 0.74 | 92 / 106 / 155 | 2.1 |
| 100 | 72 | 91.1 | 16.4 | -304 | 87.3 | 0.61 | 91 / 105 / 152 | 2.1 |
| 200 | 172 | 88.0 | 13.5 | -238 | 53.0 | 0.44 | 88 / 105 / 143 | 2.1 |
| 300 | 185 | 83.9 | 10.5 | 372 | 35.3 | 0.56 | 84 / 105 / 111 | 2.1 |
| 400 | 285 | 77.8 | 7.8 | 370 | 36.7 | 0.53 | 78 / 104 / 113 | 2.1 |
| 450 | 335 | 73.8 | 7.7 | 420 | 38.7 | 0.58 | 74 / 103 / 113 | 2.1 |
| 470 | 355 | 71.8 | 8.4 | 440 | 38.7 | 0.61 | 72 / 103 / 113 | 2.1 |
| 490 | 375 | 67.8 | 9.2 | 373 | 39.3 | 0.46 | 68 / 103 / 113 | 2.1 |

Every relock locked, within 96 ns. Starting near zero error, the phase still swung out to
-300 to -460 ps before it settled: `vctrl` restarts up to 23 mV from its locked value, which is
a frequency error of about 3%, so the record measures the recovery from that error more than
the loop's own damping, and its ratio figures above 1 come from that swing, not from growing
ringing. The same record on the first cut's cells (commit d16a703 with this revision's
benches, relock asked at +491 ps, first error +495 ps) gave a period of 48.3 ns, a half-cycle
ratio of 0.61 and settling to 25, 5 and 2 ps in 103, 175 and 204 ns; from similar starts
(+395 to +415 ps) the present design settles in 40, 103 and 114 ns with ratios of 0.48-0.50.
That run was made in a separate work tree; its output is `runs/records_toggle_first_cut.txt`.

## 4. Late reference and runt

The same target records the reference starting 50 ns after `en`, and a 100 ps runt on `ref`
10 ns after `en` before that late reference (`runs/records_late.txt`, `runs/records_runt.txt`,
commit bbbf60c with uncommitted documents only). Both locked 81.4 ns after the first reference
edge, from a first error of -374 ps, with `vctrl` moving at most 14.6 mV and an offset of 1.9 ps
after; the two records are the same to the printed digits, so the runt left no trace. The
stopped-reference record and the sign range at 49 and 51% input duty were not run to the end.

## 5. Records with the en-toggle placement from the first error

The records bench now continues the locked state through the 20 ns `en` toggle and moves the `en`
rise from the measured first error, at most three runs, failing when none lands within 10 ps
(commit a456741, `make records`, `runs/records_toggle.txt`, typical). These runs were made before
the follower and the buffer mend (section 1.1) and were not repeated on them. The figures are as
the bench printed them; the undershoot is the bench's largest excursion past zero after the first
error, and the +490 ps run had not finished when this was written.

| Asked first error (ps) | Achieved (ps) | Relock (ns) | Undershoot (ps) | Settled to 2 ps (ns) |
|---|---|---|---|---|
| -490 | failed: first errors -605.2, -401.6, -578.4 ps |  |  |  |
| -470 | failed: first errors -585.2, -381.5, -556.5 ps |  |  |  |
| -400 | -400.0 | 48.6 | 439 | 114.6 |
| -300 | -300.0 | 65.5 | 436 | 124.5 |
| -200 | -200.0 | 88.4 | -465 | 149.4 |
| -100 | -100.1 | 95.3 | -438 | 161.3 |
| -50 | -50.0 | 94.3 | -397 | 158.3 |
| +0 | -0.1 | 93.2 | -359 | 157.2 |
| +50 | 49.9 | 92.2 | -320 | 154.2 |
| +100 | 100.0 | 90.1 | -285 | 150.1 |
| +200 | 200.0 | 87.0 | -221 | 110.0 |
| +300 | 299.9 | 77.8 | 385 | 112.8 |
| +400 | 399.7 | 39.7 | 398 | 113.7 |
| +450 | 451.9 | 42.7 | 450 | 113.7 |
| +470 | failed: first errors +354.8, +558.4, +381.6 ps |  |  |  |

The first errors at +-470 and -490 ps could not be placed: in every attempt the `clk0` edges about
the first error were 898-914 ps apart, since the ring's first cycles after `en` run short, so the
first error steps across the last 100 ps before half a cycle. These stay listed in
`signoff/pending` (records_enable).

The reference stopped for 200 ns after lock and restarted (record 4, commit 70dc44e,
`runs/records_stop.txt`): locked before (offset 1.6 ps), first error after the restart -216.9 ps,
`vctrl` excursion 22.7 mV, relocked in 73.7 ns to an offset of 2.2 ps, settled to 2 ps in 99.7 ns.

The detector's sign range with each input at 49% and 51% duty (`pdcp_sign`, typical, extracted
cell, commit d7f4a6e, `runs/records_sign.txt`), late / early side in ps: a 49%: 489.9 / 499.2;
a 51%: 498.8 / 490.1; b 49%: 498.9 / 490.2; b 51%: 498.9 / 499.1. The late side at a 49% is
0.1 ps short of the 490 ps of the `detector_sign_range` row.

## 6. Relock from a reference phase step

The `en`-toggle set of section 5 could not place a first error at -490, -470 or +470 ps, and its
+490 ps run never finished: the ring's first cycles after `en` run 86-102 ps short, so the first
error steps over the last 100 ps before half a cycle. Record 5 of the records bench starts the
relock there by the reference instead, with `en` never touched (`make steps`, part of
`make records`). The loop locks from -0.45 of a cycle as in section 3; at 500 ns every reference
edge from the first at or after that time moves by the step, through the same PWL source with
40 ps edges and kit clock buffer, with the calibrated duty. The cycle before the first moved edge
is shortened or stretched by the step, its duty kept (510 ps for +490 ps), so no runt or merged
pulse comes near half a cycle. The error is e = t(`clk0`) - t(`ref`), positive when the output is
late: a step asked at +490 ps moves the reference 490 ps earlier, and the first error is the step
plus the locked offset. Relock time counts from the first moved reference edge; `slipped` is 1 if
the error wrapped through +-T/2 after the step.

The table below gives the records at typical (commit a12285a, `make steps`,
`runs/records_step.txt`). The file also holds two earlier sets. The first ran on commit 9bb6baf,
which was lost before it landed (its work was recommitted as cbf86df), and gave the same figures
to the digits below. The second ran on cbf86df: the three negative steps it finished stopped in
ngspice with 'timestep too small' at the end of the run, because the record's stop fell on a
reference edge and the deck wrote the stop and the source's breakpoint with different digits,
0.2 as apart. The bench now stops a quarter cycle after that edge. The offset before every step
was -2.55 ps, and after every relock -1.88 ps.

| Asked (ps) | First error (ps) | Slipped | Relock (ns) | vctrl excursion (mV) | Undershoot (ps) | Period (ns) | Half-cycle ratio | Settle 25 / 5 / 2 ps (ns) |
|---|---|---|---|---|---|---|---|---|
| -490 | -492.4 | 0 | 82.1 | 19.1 | 128 | 117 | 0.26 | 82 / 94 / 144 |
| -470 | -472.4 | 0 | 81.1 | 18.5 | 123 | 118 | 0.26 | 81 / 93 / 143 |
| -450 | -452.4 | 0 | 80.1 | 17.8 | 117 | 118 | 0.26 | 80 / 93 / 141 |
| +450 | +447.9 | 0 | 85.1 | 19.7 | -135 | 116 | 0.18 | 85 / 132 / 149 |
| +470 | +468.0 | 0 | 86.1 | 20.4 | -141 | 115 | 0.18 | 86 / 134 / 151 |
| +490 | +488.2 | 0 | 92.1 | 20.7 | -146 | 120 | 0.18 | 92 / 141 / 157 |
| -497 | -499.35 | 0 | 82.1 | 19.2 | 130 | 118 | 0.26 | 82 / 94 / 145 |
| +497 | +495.2 | 1 | 90.1 | 19.3 | -498 | 80.7 | 0.63 | 90 / 102 / 152 |

Every step relocked, and no run failed; all but the one from +495 ps did so without a cycle
slip. On the early side the charge had the right sign from the first cycle up to -499.35 ps: from
-492 ps `vctrl` fell 4.9 mV in the first cycle, the error was 25 ps nearer zero after 4 ns, and
no record came nearer half a cycle than where it began. On the late side the pull weakens close
to half a cycle. From +468 ps `vctrl` rose 3.5-5.0 mV a cycle over the first three; from +488 ps
it fell and rose again by about 5 mV within each cycle, netting only 1.7, 1.0 and 0.7 mV, and the
error rose once to 489.1 ps and took 9 ns to come 25 ps nearer zero. From +495 ps `vctrl` rose
1.2 mV over two cycles while the error still rose, through 496.8, 497.8 and 498.9 ps, and wrapped
to -499.8 ps 5 ns after the step; from there the early side's charge pulled it in, one cycle
late, so its ringing figures describe the swing through the wrap. (The early figures in this
paragraph were read from the runs' waveforms; the bench does not print them.)

So half a cycle is no stable false lock at typical: the early side repels the phase from as
close as 0.65 ps to it. The start from +495.2 ps, beyond the late side's sign range (490.2 ps at
typical, `signoff/pending`, detector_sign_range), was not pulled back: it crossed half a cycle and
slipped one cycle instead of dwelling there. The +490 ps record began 2 ps inside that range,
because of the -2.55 ps offset. These records are at typical only; at ss the extracted cell has
wrong-sign charge on the early side beyond 450 ps, and no step record has been run there.

## 7. Loop model records

These records run on the loop model (`model/sololock_loop.sv`) at typical, with the parameters
that `benches/model.py` takes from the blocks' own runs at tt_027C_1v80 in the same run (commit
cbf86df; `runs/model_toggle.txt`, `runs/model_jitter.txt`, `runs/model_steps.txt`). Each file
also holds two earlier sets, on commits that were lost before they landed (823cdf7 and 2de0b75).
The first came before the en rise of the model's toggle was placed from its first error, and before
the records kept every figure; it is superseded. The second ran the same model and benches as
cbf86df, which recommitted that work, and printed the same figures to the last digit.

### 7.1 Relock after an `en` toggle, model beside transistors

`make model-toggle` places the model's first error 3 ns after `en` rises again, as the transistors'
records do. The table below sets the model beside the transistors' placed records (section 5,
commit a456741, before the follower and the buffer mend); times run from the `en` rise.

| First error (ps) | Relock to 25 ps (ns), transistors / model | Ring period (ns) | Half-cycle ratio | Settled to 2 ps (ns) |
|---|---|---|---|---|
| -400 | 48.6 / 16.5 | 53.3 / 35.3 | 0.45 / 0.57 | 114.6 / 88.5 |
| -300 | 65.5 / 27.4 | 31.0 / 46.0 | 0.55 / 0.51 | 124.5 / 101.4 |
| -200 | 88.4 / 94.3 | 64.0 / 82.7 | 2.28 / 1.86 | 149.4 / 161.3 |
| -100 | 95.3 / 92.2 | 86.7 / 82.7 | 1.38 / 1.26 | 161.3 / 159.2 |
| -50 | 94.3 / 91.1 | 87.3 / 82.0 | 1.03 / 0.96 | 158.3 / 157.1 |
| 0 | 93.2 / 88.0 | 88.0 / 81.3 | 0.81 / 0.66 | 157.2 / 150.0 |
| 50 | 92.2 / 85.9 | 86.7 / 83.3 | 0.77 / 0.57 | 154.2 / 146.9 |
| 100 | 90.1 / 83.9 | 53.0 / 46.0 | 0.63 / 0.51 | 150.1 / 142.9 |
| 200 | 87.0 / 79.8 | 52.0 / 30.7 | 0.44 / 0.64 | 110.0 / 103.8 |
| 300 | 77.8 / 72.7 | 36.7 / 29.3 | 0.54 / 0.67 | 112.8 / 102.7 |
| 400 | 39.7 / 59.6 | 40.7 / 29.3 | 0.48 / 0.70 | 113.7 / 99.6 |
| 450 | 42.7 / 14.5 | 45.3 / 31.3 | 0.53 / 0.78 | 113.7 / 97.5 |

From -200 to +300 ps, where the relock is set by the frequency error that the 20 ns preset leaves
and by the ring's start-up, the model's relock time is within 3-9% of the transistors' and its
settling to 2 ps within 1-9%. Where the start-up carries the phase through half a cycle (-400, -300, +400
and +450 ps) the relock is a capture from near the other side, and there the two differ by up to
a factor of three in either direction, as in the lock from `en` (design failures, entry 14). The
model, like the transistors, cannot place a first error of -490, -470, +470 or +490 ps 3 ns after
`en`: the ring's short first periods carry the error over the last 100 ps before half a cycle, and
those four records fail with the errors reached (`runs/model_toggle.txt`). The half-cycle ratio
printed here is the mean ratio of successive extremes of a record whose second extreme may be the
preset's frequency error, so it is not a damping figure.

### 7.2 Jitter transfer

`make jitter-transfer` modulates the reference's phase by 5 ps at each frequency, lets the loop
settle for 300 ns, and takes theta_out / theta_ref over whole modulation periods. The table below
gives the magnitude.

| Modulation (MHz) | 0.5 | 1 | 2 | 3 | 5 | 7 | 10 | 14 | 20 | 30 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transfer (dB) | 0.06 | 0.13 | 0.41 | 0.95 | 1.97 | 2.49 | 2.10 | 0.40 | -2.57 | -6.83 | -13.23 | -23.96 |

The peaking is 2.49 dB near 7 MHz and the -3 dB bandwidth 20.8 MHz. The model's devices are
noiseless, so this is the loop's transfer only; no jitter figure is given.

### 7.3 Phase steps

`make phase-step` steps the reference's phase every 600 ns, each step taken from the phase the
loop holds after the one before, 7.5 us in all. The table below gives, for each step, the relock
time to within 25 ps of the final error and the overshoot beyond it.

| Step (ps) | +100 | -100 | +200 | -200 | +300 | -300 | +400 | -400 | +450 | -450 | +480 | -480 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Relock (ns) | 16.7 | 46.6 | 65.8 | 69.6 | 73.9 | 77.6 | 80.0 | 83.6 | 82.1 | 86.6 | 83.1 | 87.6 |
| Overshoot (ps) | 24 | -27 | 48 | -54 | 72 | -83 | 97 | -112 | 110 | -126 | 118 | -134 |

No step slipped a cycle, up to 480 ps on either side. The overshoot is 24-28% of the step at
every size, as a linear loop with this margin gives.

The records of sections 7.1-7.3 were made with the model before the changes of design failures,
entry 14, attempts four and five (commit cbf86df); they were not run again on the present model.

## 8. Starts near half a cycle at the slow corner

`make starts` runs the whole PLL at ss (1.62 V, -40 C) with the reference placed so that the error
at the detector's first compared edge, the first reference edge after `run` rises, is -0.47 and
-0.49 of a cycle (`runs/records_start.txt`, commit c7cc832 with the model and lock detector files
still being edited, which this bench does not use). The ring's first periods after `en` run short,
and at that edge the two `clk0` edges about the reference are 927 ps apart, so the nearest-edge
error there can be no larger than 463 ps. The placement therefore ends with the reference 469.9
and 490.0 ps after the preceding `clk0` edge, as asked, which the nearest-edge error reads as
+457.0 and +436.8 ps: the row `start_error` of these runs fails for that reason. The table below
gives what each start did. Slips and the dwell (reference edges with |e| of at least 450 ps) are
counted from the first compared edge, read from the same runs' waveforms after the bench was
changed to count from that edge; the record itself printed one slip in each, counted from `en`,
where the detector is still held.

| Start at the compared edge (ps after the preceding `clk0` edge) | 469.9 | 490.0 |
|---|---|---|
| Nearest-edge error there (ps) | +457.0 | +436.8 |
| Lock time from `en` (ns) | 51.7 | 52.7 |
| Cycle slips after the first compared edge | 0 | 0 |
| Dwell at or beyond 450 ps (edges) | 1 (the start itself) | 0 |
| Static phase offset (ps) | 7.55 | 7.55 |

In both the ring's short periods carry the error from the early side onto the late one before the
detector acts, and the loop pulls in from there without a slip: the region from -442 to -499 ps,
where the extracted cell's charge at ss has the wrong sign, is not entered from `en`. At tt the
start of -0.45 (-448.5 ps at the compared edge) crosses to +450 ps at the next edge the same way.

## 9. Model against transistors over the first 100 ns

`make trajectory` runs `model_lock` and `pll_lock` from both starts at tt and plots the phase error
at each reference edge over the first 100 ns (`sololock/plot_trajectory.py`). The record in
`runs/trajectory.txt` and `doc/trajectory_typical.png` were drawn from the run folders of the
`.ci/run` on commit df218a7 rather than from a run of their own, with the same script. The table
below gives the comparison.

| Start at the compared edge | -0.45 | +0.45 |
|---|---|---|
| `run` after `en`, model / transistors (ns) | 4.514 / 4.561 | 4.558 / 4.605 |
| First compared error, model / transistors (ps) | -450.0 / -448.4 | +450.0 / +450.2 |
| Undershoot from the final error, model / transistors (ps) | -50.5 / -26.7 | -38.1 / -16.3 |
| Lock time, model / transistors (ns) | 77.3 / 57.4 | 70.4 / 21.4 |
| RMS difference of the error over 100 ns (ps) | 13.5 | 14.6 |

The first cycles now agree within 2-20 ps, through the ring's crossing to the late side, but the
model undershoots about twice as deep as the transistors, where before its fourth revision it
undershot less. Its lock time therefore leaves the 25 ps band later, and the lock times, decided
by whether the undershoot crosses that band, differ by 35% and by a factor of three.

![Model against transistors](trajectory_typical.png)
