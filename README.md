# SoloLock

SoloLock is a divider-less charge-pump PLL hard macro for SKY130. It locks a 1.0 GHz receive
clock to a 1.0 GHz forwarded reference, with an untrimmed static phase offset of at most 25 ps
at every corner (1.62-1.98 V, -40 to 85 C). Its phase detector is open-loop, flip-flop-free
and dead-zone-free: the UP and DN pulses always overlap, and both end on one reset. The
detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase Detector
and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2), ported from
2.5 GHz to 1.0 GHz on `sky130_fd_pr` devices. The detector and pump are drawn as one cell,
`sololock_pdcp`, and every row that the specification holds on them is judged on its extracted
netlist. In its acquisition mode (`acq_en` high) the macro finds its own VCO band and preset
from `en`, with two transistor dividers by eight, a 7-bit preset DAC and a standard-cell search
that holds the loop open until the output is within 0.5% of the reference; with `acq_en` low the
band and preset come from the pins, as before.

## 1. Block diagram

The loop is 1:1. The reference drives the detector's `a` input and the buffered output `clk0`
drives `b`, so a late output widens `up`, raises `vctrl` and speeds the VCO up. A
reference-present qualifier holds the detector in reset and the filter at `vpreset` until five
reference edges have arrived in a row, and again whenever the reference misses for about four
`clk0` cycles; its flag leaves the macro as `refok`. A SystemVerilog lock detector on
`sky130_fd_sc_hd` samples the 120-degree tap `clk120` on the reference divided by eight, and a
timed real-number SystemVerilog model of the loop, with its parameters from the blocks' own runs
at each corner, serves chip-level simulation. The datasheet (`doc/datasheet.md`) gives the pins,
operating conditions and characteristics.

```
              +--------------- sololock_pdcp (drawn) ---------------+
 ref --+----->[a]                                                    |          vctrl
       |      |  sololock_pd --up/upb, dn/dnb--> sololock_cp --------+--+--------> sololock_vco ==p0,n0==> buf --> clk0 --+--> out
 clk0 -|-+--->[b]  (delay chains,                (dummies steer      |  |        (V-to-I, 3 CML       ==p2,n2==> buf --> clk120 --> lock detector
       | |      |   4T cores)                     off-current to      |  |         stages, 4 bands)   ==p1,n1==> buf (load only)
       | |      +------------------- run ---------vdum) --------------+  |
       | |                          ^               ^                   |
       | |                          |               +-- sololock_fol <--+ (follower, vdum = vctrl)
       v v                          |                                   |
  sololock_qual ---- run = refok ---+---------------------------> sololock_lf (R, C1, C2, preset while run = 0)
                                                                        ^
                                 vpreset --> sololock_psel (pin or DAC) ---+
 ibias ---> sololock_bias --> nbias (pump, follower, VCO floor, buffer tails)     en, band[1:0] --> VCO, buffers
```

Acquisition mode (datasheet, section 11; the logic blocks and the DAC sit beside the transistor top):

```
 ref ---> sololock_div8 --> ref8, tap_s --+--> sololock_acq (sky130_fd_sc_hd): band[1:0], code[6:0], hold, done, acq
 clk0 --> sololock_div8 --> fb8 ----------+      counts fb8 against ref8 (Gray-coded crossing), band at mid code,
 sololock_qual: refp (reference present,  |      then a binary search of the code; holds the loop open (hold)
   before the hold gate) -----------------+--> sololock_lockdet: tap_s on ref8, and in acq mode fb8 = ref8 +- 1 count
 code[6:0] --> sololock_dac --> vpdac --> sololock_psel --> filter preset while run is low
 hold --> sololock_qual: run stays low while hold is high
```

The pump's dummy switches steer each source's off-current into `vdum`, which the follower
`sololock_fol` holds on `vctrl`, so the source drains see the same voltage on and off however far
the locked `vctrl` drifts from `vpreset` (design failures, entry 12).

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 692508c, with an
empty HOME and `../shared` beside the clone, so the copy of the locked limits was compared, and
passed; section 5 gives its verdicts and wall time. The whole-PLL benches there step at most
10 ps (design failures, entry 25). The hand-over row stays on the side above the code's frequency,
the pull-in's slower side at every corner; below it a hand-over was run at tt only (`signoff sim`
on commit 4d988ff, at steps of at most 5 ps: 84.9 ns, 2.23 ps). Source "extracted" means that the bench simulated
the extracted `sololock_pdcp` (capacitance only) with the other blocks as schematics; `signoff`
labels these figures "schematic". Each start is placed at the detector's first compared edge, the
first reference edge after `refok` rises. Only SIGNOFF PASS is signed off.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Source | State |
|---|---|---|---|---|---|---|
| Whole PLL locks from `en`, starts -0.45 and +0.45 (dividers loading both detector inputs) | 1 | 1 | 1 | 1 | extracted | met |
| Static phase offset (ps), `ref` from a clkbuf_4 and one clkbuf_4 input on `clk0` (datasheet, section 3) | <= 25 | 2.37 | 6.23 | 2.83 | extracted | met |
| Lock time (ns), starts -0.45 / +0.45 | <= 400 (stretch 250 at tt) | 26.4 / 21.4 | 32.7 / 52.7 | 83.3 / 27.3 | extracted | met |
| Power locked (mW) | <= 12 at tt | 7.21 | | | extracted | met |
| Zero-charge crossing, worst of 30 mismatch samples (ps) | <= 40 | 37.3 | | | extracted | met |
| Charge of correct sign, monotonic over 5-300 ps | 1 | 1 | 1 | 1 | extracted | met |
| Detector-plus-pump gain (fC/ps), ratio to tt | > 0, 0.75-1.25 | 0.0564 | 0.0588 (1.04) | 0.0577 (1.02) | extracted | met |
| Pump up/down mismatch, 0.5-1.1 V (%) | <= 6 | 1.71 | 4.04 | 3.76 | extracted | met |
| VCO best band, f at 0.5 V / 1.1 V (GHz) | <= 0.85 / >= 1.15 | 0.641 / 1.317 | 0.623 / 1.408 | 0.718 / 1.346 | schematic | met |
| VCO start-up from `en` (ns) | <= 20 | 0.55 | 0.85 | 0.36 | schematic | met |
| Loop model phase margin (deg) | >= 45 | 53.6 | 53.6 | 48.1 | model | met |
| Loop model lock time (ns), starts -0.45 / +0.45, against the transistors' at tt | within 20% | 77.3 / 70.4 (193% long) | | | model | not met, pending |
| Lock detector bench failures / unknowns after reset (listed misses) | 0 / 0 | 0 / 0 (2) | | | logic | met |
| Lock detector after routing: violations / setup / hold slack (ns), worst of ss and ff | 0 / >= 0 / >= 0 | 0 / 0.985 / 0.057 | | | layout | met |
| Pump mismatch, worst of 30 seeded samples (%), project row | <= 6 | 5.41 | | | extracted | met |
| Detector sign range, read to 2 ps (ps), project row | >= 490 | 497.1 | 441.7 | 497.5 | extracted | not met at ss, pending |
| Crossing with `vctrl` 100 mV off `vpreset` (ps), project row | <= 25 | 0.17 | 5.30 | 1.84 | extracted | met |
| Crossing move for 10 fF on one switch gate (ps), project row | <= 5 | 3.71 | 6.47 | 3.46 | schematic | not met at ss, pending |
| Lock with the reference 50 ns late, from its first edge (ns), project row | <= 400 | 81.0 | 47.0 | 136 | extracted | met |
| VCO control lag, time to 63% (ns), project row | <= 0.5 | 0.29 | 0.29 | 0.29 | schematic | met |
| `clk0` duty error at the detector (%), project row | <= 1 | 0.24 | 0.43 | 0.19 | schematic | met |
| VCO coverage margin (%), project row | >= 3 | 14.6 | 22.4 | 15.5 | schematic | met |
| Error at the first compared edge (ps), starts -0.45 / +0.45, project row | 440-460 | 449.4 / 450.1 | 449.8 / 451.7 | 449.2 / 450.2 | extracted | met |
| Follower of `vctrl`: overshoot of a 10 mV step, worst of 0.5/0.8/1.1 V (%), project row | <= 23 | 2.36 | 1.11 | 2.90 | extracted pump load | met |
| Qualifier: edges to set / cycles to clear / runt / glitches, project rows | >= 3 / 2-5 / 0 / 0 | 5 / 3.97 / 0 / 0 | 5 / 4.22 / 0 / 0 | 5 / 3.86 / 0 / 0 | schematic | met |
| Qualifier: `run` while `hold` / `hold` release to `run` (ns) / `refp` edges, project rows | 0 / <= 2 / >= 3 | 0 / 0.99 / 5 | 0 / 1.14 / 5 | 0 / 0.92 / 5 | schematic | met |
| Dividers: ratio and start errors over 0.35-1.8 GHz, project rows | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | met |
| Tap sample: phase margin (ps) / hold about `ref8` (ns), project rows | >= 120 / >= 2 | 251.7 / 3.72 | 274.7 / 3.61 | 228.0 / 3.78 | schematic | met |
| Divider power, reference copy at 1.0 GHz (uW), project row | <= 300 | 157 | 120 | 204 | schematic | met |
| Preset DAC: code 0 / code 127 (V), project rows | <= 0.555 / >= 1.045 | 0.547 / 1.046 | 0.492 / 0.965 | 0.603 / 1.092 | schematic | not met at ss (top) and ff (bottom), pending |
| Preset DAC: largest step (mV) / monotonic / settling into the filter (ns), project rows | <= 4 / 1 / <= 1000 | 3.95 / 1 / 586 | 3.74 / 1 / 916 | 3.87 / 1 / 476 | schematic | met |
| Preset DAC: buffer overshoot (%) / power (uW), project rows | <= 23 / <= 200 | 0 / 153 | 0 / 96 | 0 / 188 | schematic | met |
| Acquisition on the model: failed checks / longest time (us) / final error (%), project rows | 0 / <= 30 / <= 0.5 | 0 / 22.0 / 0.29 | 0 / 20.4 / 0.42 | 0 / 15.6 / 0.23 | model | met on the bench's VCO law, read before the ring settles; at ss a 1.10 GHz reference is not reached (datasheet, section 11) |
| Acquisition logic: reset unknowns / spoilt-window bench failures, project rows | 0 / 0 | 0 / 0 | 0 | 0 | logic | met |
| Acquisition logic after routing: violations / setup / hold slack (ns), worst of ss and ff | 0 / >= 0 / >= 0 | 0 / 0.275 / 0.142 | | | layout | met |
| Lock detector counts on ideal clocks (failures), project row | 0 | 0 | | | logic | met |
| Pull-in: lock time (ns), reference 1% above / below the preset's frequency, project rows | <= 400 | 88.3 / 86.1 | 76.4 / 73.0 | 152.7 / 74.1 | extracted | met |
| Hand-over in `acq` mode, 0.5% above the code's frequency: lock time (ns) / SPO (ps), project rows | <= 400 / <= 25 | 74.8 / 2.39 | 49.9 / 5.73 | 134.8 / 2.56 | extracted | met |
| Model phase margin at the lowest Kvco the search can end on (deg), project row | >= 45 | 51.6 | 53.1 | 45.8 | model | met |
| Drawn `sololock_pdcp`: DRC (KLayout, Magic), LVS, its own row | 0, match | see section 5 | | | extracted | |
| Planted faults: pump dummy gate, layout pump unit, filter resistor, lock detector count, DAC unit, divider stage, acquisition window | caught | all caught, section 5 | | | | |
| Filter zero resistor (Ohm), project row | 800-1200 | 997 | 1096 | 885 | schematic | met |

The plot shows the typical lock from a start of -0.45 of a cycle (same run, `pll_lock`, drawn by
`sololock/plot_lock.py`, tt_027C_1v80): the phase error at each reference edge and `vctrl`. The
error of -449 ps at the first compared edge passes half a cycle within a few edges, carried by the
ring's short first periods, and the loop captures a cycle away, on the late side.

![Typical lock](doc/lock_typical.png)

The drawn detector and pump, 99.7 x 38.9 um, from `layout/pdcp.py`:

![sololock_pdcp](doc/layout_pdcp.png)

## 3. Block power

Each block's power at typical (tt, 1.8 V, 27 C) is measured on its own supply in its own bench,
against the plan's budget. The whole macro is measured on its `vdd` and `ibias` pins alone, in
`pll_lock`. The table lists them from the run of section 2, except `pd_char` (run by `signoff sim`
on commit f5dc746, no row uses it) and `fol_dc` (`signoff sim` on commit c0c82b5).

| Block | Power (mW) | Budget (mW) | Run |
|---|---|---|---|
| `sololock_vco` at 1 GHz (band 3) | 1.84 | 4.5 | `vco_step` |
| `sololock_buf`, each of three | 0.78 | 1.0 | `vco_step` |
| `sololock_pd` (schematic) | 1.33 | 1.2 | `pd_char` |
| `sololock_cp` with the held detector (extracted) | 0.18 | 0.3 with the follower | `cp_match` |
| `sololock_fol`, follower of `vctrl` on the pump's dummy node | 0.10 | (with the pump) | `fol_dc` |
| `sololock_bias`, with its `ibias` input | 0.22 | 0.2 | `cp_match` |
| `sololock_qual` | 0.22 | 0.3 | `qual_check` |
| `sololock_lf` | 0 | 0 | |
| Whole macro, locked, `vdd` and `ibias` | 7.21 | 10 (limit 12) | `pll_lock` |

The detector is 0.13 mW over its budget, since its output stages were made stronger for the
switch-gate sensitivity (design failures, entry 8), and the bias 0.02 mW, since it runs three
50 uA branches; the whole macro stays well inside its budget.

## 4. Use

Set-up, once, on Debian with the tools of the machine image (ngspice, Magic, Netgen, KLayout and
its Python module under `$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, `signoff`, the SKY130 PDK under `PDK_ROOT`):

    apt-get install -y python3-venv make
    make setup

The main job runs the whole PLL at typical from `en`, starting 0.45 of a cycle early, prints
lock time, static phase offset, power and both input duties at the detector, and writes
`doc/lock_typical.png` (phase error and `vctrl`):

    make lock

The tests run the unit tests of the measurement code, draw the detector and pump
(`make layout`, which writes `build/gds/sololock_pdcp.gds` and `doc/layout_pdcp.png`), run
`signoff run` on every configuration in `signoff/`, and print `signoff/pending`:

    make test

`.ci/run` installs what is missing, checks the tools of the machine image, and runs `make test`.

The runs too long for CI are make targets that append what they print, failures too, to `runs/`
with the commit and the command: `make records` (mode changes, with the relocks from near half a
cycle started by a reference phase step, and `make starts`, the starts near half a cycle at ss),
`make crossings` (each block's shortest benches at the crossings of the ranges), `make mismatch`
(the whole PLL over seeded mismatch), `make trajectory` (the model against the transistors over
the first 100 ns from both starts, `doc/trajectory_typical.png`), and on the loop
model `make model-toggle` (the `en`-toggle relocks beside the transistors'), `make jitter-transfer`
and `make phase-step`. For the acquisition mode, `make handover` runs the pull-in and hand-over
rows alone at the three corners, `make pullin` the phase loop's pull-in at offsets beyond 1% at
typical, and `make acquire` a whole acquisition on transistors at typical with the logic in Icarus
inside ngspice (`ACQ_STOP_US=n` stops it after n us, as a part-run). `make plots` draws the
datasheet's plots from those records. `make lockdet`
runs the lock detector's bench around the model in Icarus, and `make flow` takes the lock
detector through OpenROAD-flow-scripts on `sky130_fd_sc_hd`.

## 5. Sign-off

`signoff` is a tool this project needs; it is part of the machine image and is not in this
repository. It judges every row of `signoff/sololock.toml`, which includes
`signoff/sololock.limits.toml`, an exact copy of the locked limits, and of
`signoff/sololock_pdcp.toml`, the drawn detector and pump (DRC with the kit's KLayout deck and
Magic's full rules, LVS with Magic and Netgen, one row on the cell alone). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason and best figure.

`.ci/run` on commit 692508c (section 2), on a clean clone with `../shared` beside it and an empty
HOME, on an otherwise idle machine with 8 cores, exited 0 in 6329 s: `signoff run` ended SIGNOFF
OPEN for `signoff/sololock.toml` (spec 60 of 64, goals 4 of 5, all five faults caught; what
failed is in `signoff/pending`) after 4740 s of rows and 1562 s of fault reruns, and SIGNOFF PASS
for `signoff/sololock_pdcp.toml` (DRC, LVS, pex, its two rows, both layout faults caught). The
project's CI stops at 7200 s; the run before it, on commit aebe000, took 9659 s here, and its
whole-PLL benches now step at most 10 ps where they stepped 5 ps (design failures, entry 25). The
aim of 30 minutes is still missed by far. The table below gives each bench's time at ss in the run
on 692508c, from the first to the last file of its run folder.

| Bench at ss_n40C_1v62 | Time (min) |
|---|---|
| `pll_handover` (the hand-over, side above) | 18.3 |
| `pll_pullin`, 1% below / above | 17.0 / 15.5 |
| `pll_lock`, each start and the late reference | 14.5-15.6 |
| `model_margin` / `model_loop` | 12.3 / 9.5 |
| `pdcp_gain` | 10.9 |
| `qual_check` | 9.4 |
| `acq_bench` | 6.7 |
| `div8_check` | 6.0 |
| `vco_step` / `vco_tune` / `dac_stability` | 2.6 / 2.9 / 2.1 |
| `pdcp_gatenet` / `pdcp_drift` / `vco_start` | 1.5 / 1.2 / 1.3 |
| `cp_match`, `fol_dc`, `dac_check` | under 1 |
| `lockdet_bench` (tt only) | 25.9 |
| `acq_flow` / `lockdet_flow` (no corner) | 5.4 / 2.0 |
| `model_lock` (tt only, each start) | 6.3-6.8 |

The planted faults of the lock detector and of the acquisition logic are aimed at benches of
seconds on ideal clocks (`lockdet_count`, `acq_window`), so the fault reruns do not repeat the
lock detector's 26-minute bench. `signoff` gives each of the five faults one of the eight cores,
so the filter's fault reruns the loop model at each corner in turn, most of the 1562 s of fault
reruns; it stays aimed at the model's margin, since a circuit fault must move a figure of the
model, and the margin at the lowest Kvco, which needs the VCO law over every band, is a bench of
its own (`model_margin`) that the fault does not rerun. The filter's own row,
`filter_zero_resistor` (1 kOhm within 20%), gave 997, 1096 and 885 Ohm in that run, and 6535 Ohm
at tt with the fault (`signoff sim` of `lf_values` on commit 7181149 and a patched copy).

## 6. Recorded runs

`make handover` on commit 27cb25a (`runs/handover.txt`), before the preset gates were made lvt
and the DAC buffered, met the pull-in and hand-over rows at every corner: pull-in +1% / -1% in
88.3 / 85.1, 76.4 / 73.0 and 152.7 / 74.1 ns at tt, ss and ff, and the hand-over in 74.5, 53.3 and
135.6 ns with 1.87, 6.28 and 2.20 ps. `make acquire` on commit 5eff60e (`runs/acquire.txt`) ran the
whole acquisition on transistors at tt to 2.5 us, at 59 minutes of wall time a microsecond: `hold`
and `acq` rose with `en` and the band search had reached band 2 at code 64; the whole search, 12-22
us on the model, is about a day of wall time and is open in `signoff/pending`.

`make crossings` kept every block working at the crossings of the ranges. The buffer's `clk0`
duty, which missed its 1% at ss 1.62 V 85 C (2.73%) and ff 1.98 V -40 C (1.06%), is within
0.36% at every crossing since the buffer was mended (design failures, entry 13), and the
detector-plus-pump crossing was recorded again with the follower in place.

`make mismatch` on the present design (commit c7cc832, `runs/mismatch.txt`) gave a whole-PLL
offset of 20.9 ps at worst over eight seeded samples at tt, from 0.53 to 20.9 ps, against 2.35 ps
without mismatch; every sample locked, within 26-85 ns. The record before the follower and the
drawn cell gave 14.1 ps at worst.

`make starts` placed the reference 0.47 and 0.49 of a cycle after the `clk0` edge before the
detector's first compared edge at ss. The ring's short first periods carry both onto the late
side before the detector acts, and both locked in 52-53 ns with no slip, so the wrong-sign region
of the extracted cell at ss, from -442 to -499 ps, is not entered from `en` (SoloLock recorded
runs, section 8).

`make steps` (commit a12285a) relocked from reference phase steps of -499 to +488 ps within
80-92 ns without a cycle slip; a step to +495 ps, beyond the late side's sign range then read on
a coarse grid, slipped one cycle and relocked, and none dwelt at half a cycle. The reference
stopped for 200 ns and restarted relocked in 74 ns, and the detector's sign range with either
input at 49 or 51% duty was at least 489.9 ps on each side at typical. The loop model's records
(`make model-toggle`, `make jitter-transfer`, `make phase-step`, commit cbf86df) predate its
present first-cycle parameters and were not run again: the jitter transfer then peaked at
2.49 dB with a -3 dB point at 20.8 MHz, and phase steps up to +-480 ps relocked without a slip.
The design document "SoloLock recorded runs" gives the tables and the runs.

## 7. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `sololock_pdcp` (detector and pump as one drawn cell), and the top `sololock_pll` |
| `layout/` | `pdcp.py`, the klayout.db script of `sololock_pdcp` |
| `model/` | `sololock_loop.sv`, the timed real-number loop model |
| `rtl/` | `sololock_lockdet.sv`, the lock detector |
| `tb/` | Icarus benches: the reference around the model, the lock detector's bench and reset test |
| `flow/` | the lock detector's OpenROAD-flow-scripts set-up and its one script, `run.sh` |
| `benches/` | ngspice decks and the command benches (`pll_lock.py`, `pll_record.py`, `pdcp.py`, `vco_step.py`, `model.py`, `lockdet_bench.py`, `lockdet_flow.py`) |
| `sololock/` | measurement code (edges, phase error, lock time, offset, charge, crossings, sign range, ringing, the model's parameters and open-loop response, Icarus and flow reports), the 1.0 GHz search and the plot scripts |
| `tests/` | unit tests of that code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copy of the locked limits, the pending list |
| `runs/` | recorded long runs and their configurations |
| `doc/` | datasheet, design review table, porting note, design failures, recorded runs, plots |
