# SoloLock

SoloLock is a divider-less charge-pump PLL hard macro for SKY130. It locks a 1.0 GHz receive
clock to a 1.0 GHz forwarded reference, with an untrimmed static phase offset of at most 25 ps
at every corner (1.62-1.98 V, -40 to 85 C). Its phase detector is open-loop, flip-flop-free
and dead-zone-free: the UP and DN pulses always overlap, and both end on one reset. The
detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase Detector
and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2), ported from
2.5 GHz to 1.0 GHz on `sky130_fd_pr` devices. The detector and pump are drawn as one cell,
`sololock_pdcp`, and every row that the specification holds on them is judged on its extracted
netlist.

## 1. Block diagram

The loop is 1:1. The reference drives the detector's `a` input and the buffered output `clk0`
drives `b`, so a late output widens `up`, raises `vctrl` and speeds the VCO up. A
reference-present qualifier holds the detector in reset and the filter at `vpreset` until five
reference edges have arrived in a row, and again whenever the reference misses for about four
`clk0` cycles.

```
              +--------------- sololock_pdcp (drawn) ---------------+
 ref --+----->[a]                                                    |          vctrl
       |      |  sololock_pd --up/upb, dn/dnb--> sololock_cp --------+--+--------> sololock_vco ==p0,n0==> buf --> clk0 --+--> out
 clk0 -|-+--->[b]  (delay chains,                (dummies steer      |  |        (V-to-I, 3 CML       ==p2,n2==> buf --> clk120
       | |      |   4T cores)                     off-current to      |  |         stages, 4 bands)   ==p1,n1==> buf (load only)
       | |      +------------------- run ---------vdum) --------------+  |
       | |                          ^               ^                   |
       | |                          |               +-- sololock_fol <--+ (follower, vdum = vctrl)
       v v                          |                                   |
  sololock_qual --------------------+---------------------------> sololock_lf (R, C1, C2, preset while run = 0)
  (en, 5 edges to set,                                                  ^
   ~4 clk0 cycles to clear)                 vpreset --------------------+
 ibias ---> sololock_bias --> nbias (pump, follower, VCO floor, buffer tails)     en, band[1:0] --> VCO, buffers
```

The pump's dummy switches steer each source's off-current into `vdum`, which the follower
`sololock_fol` holds on `vctrl`, so the source drains see the same voltage on and off however far
the locked `vctrl` drifts from `vpreset` (design failures, entry 12).

## 2. Results

Two runs give the figures; the column "Run" names the one for each row. **A** is `.ci/run` on
a clean clone of commit dbbe771 (with the follower and the mended buffer), run twice at once,
with `../shared` beside the clone and with nothing beside it, each with an empty HOME, while
the recorded runs shared the machine (load near 19 on 8 cores). Both ended in SIGNOFF PASS for
`signoff/sololock_pdcp.toml` and SIGNOFF FAIL (exit 2) for `signoff/sololock.toml`, after
7538 and 7504 s: `pll_lock` did not finish within its 45 minutes and `pdcp_gain` (then 30) and
`pdcp_gatenet` within theirs, so their rows have no value from A. `pdcp_gain` now has 45
minutes, as `pll_lock`. **B** is the earlier `.ci/run` on commit 300b584, before the follower
and the buffer mend; its figures are given where A has none, and are not those of the present
design. **D** is `signoff sim`, one bench at one corner: `pll_lock` at tt and ss on the follower's
commit c0c82b5 (before the buffer mend), `pll_lock` at ff (start -0.45 and the late reference)
and `pdcp_gain` at tt on commit 5821b1f (after it). Source "extracted" means that the bench
simulated the extracted `sololock_pdcp`
(capacitance only) with the other blocks as schematics; `signoff` labels these figures
"schematic", and the runs' `cells.spice` was read to confirm the extracted cell. Only SIGNOFF
PASS is signed off; a clean run of the present commit on an idle machine has not been made.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Source | Run | State |
|---|---|---|---|---|---|---|---|
| Whole PLL locks from `en` | 1 | 1 | 1 | 1 | extracted | D | met |
| Static phase offset (ps) | <= 25 | 1.4 | 10.7 | 3.1 | extracted | D | met |
| Lock time (ns) | <= 400 (stretch 250 at tt) | 28.5 | 58.8 | 18.4 | extracted | D | met |
| Power locked (mW) | <= 12 | 6.93 | | | extracted | D | met |
| Zero-charge crossing, worst of 30 mismatch samples (ps) | <= 40 | 37.3 | | | extracted | A | met |
| Charge of correct sign, monotonic over 5-300 ps | 1 | 1 | 1 | 1 | extracted | D (tt), B (ss, ff) | met where run |
| Detector-plus-pump gain (fC/ps) | > 0, within 25% of tt | 0.0564 | 0.0587 (B) | 0.0564 (B) | extracted | D (tt), B (ss, ff) | met where run; ratios 1.04 and 1.00 against D's tt |
| Pump up/down mismatch, 0.5-1.1 V (%) | <= 6 | 1.71 | 4.04 | 3.76 | extracted | A | met |
| VCO best band, f at 0.5 V (GHz) | <= 0.85 | 0.641 | 0.623 | 0.718 | schematic | A | met |
| VCO best band, f at 1.1 V (GHz) | >= 1.15 | 1.317 | 1.408 | 1.346 | schematic | A | met |
| VCO start-up from `en` (ns) | <= 20 | 0.55 | 0.85 | 0.36 | schematic | A | met |
| Pump mismatch, worst of 30 seeded samples (%), project row | <= 6 | 5.41 | | | extracted | A | met |
| Detector sign range (ps), project row | >= 490 | 490.2 | 400.3 | 489.8 | extracted | D (tt), B (ss, ff) | not met at ss and ff, pending |
| Crossing with `vctrl` 100 mV off `vpreset` (ps), project row | <= 25 | 0.24 | 5.25 | 1.83 | extracted | A | met |
| Crossing move for 10 fF on one switch gate (ps), project row | <= 5 | 3.64 | 6.45 | 3.28 | schematic | B | not met at ss, pending |
| Lock with the reference 50 ns late, from its first edge (ns), project row | <= 400 | 82 | 42 | 139 | extracted | D | met |
| VCO control lag, time to 63% (ns), project row | <= 0.5 | 0.29 | 0.29 | 0.29 | schematic | A | met |
| `clk0` duty error at the detector (%), project row | <= 1 | 0.24 | 0.43 | 0.19 | schematic | A | met |
| VCO coverage margin (%), project row | >= 3 | 14.6 | 22.4 | 15.5 | schematic | A | met |
| First error after `en` (ps), project row | 440-460 | 449.6-450.1 | 449.8-450.0 | 450.0 (start -0.45 only) | extracted | D | met |
| Qualifier: edges to set / cycles to clear / runt / glitches, project rows | >= 3 / 2-5 / 0 / 0 | 5 / 3.95 / 0 / 0 | 5 / 4.20 / 0 / 0 | 5 / 3.85 / 0 / 0 | schematic | A | met |
| Drawn `sololock_pdcp`: DRC (KLayout, Magic), LVS, pump match at 0.8 V, two planted faults | 0, match, <= 6 %, caught | | | | extracted | A | met (SIGNOFF PASS) |
| Loop model: phase margin, lock time | >= 45 deg, within 20% | | | | | | model not built yet |
| Lock detector: bench, reset, route, slack | 0 failures, >= 0 ns | | | | | | not built yet |

The plot shows the typical lock from a start of -0.45 of a cycle (same run, `pll_lock`,
tt_027C_1v80): the phase error at each reference edge and `vctrl`.

![Typical lock](doc/lock_typical.png)

The drawn detector and pump, 99.7 x 38.9 um, from `layout/pdcp.py`:

![sololock_pdcp](doc/layout_pdcp.png)

## 3. Block power

Each block's power at typical (tt, 1.8 V, 27 C) is measured on its own supply in its own bench,
against the plan's budget. The whole macro is measured on its `vdd` and `ibias` pins alone, in
`pll_lock`. The table lists them from run A of section 2, except `pd_char` (run by `signoff sim`
on commit f5dc746, no row uses it), `fol_dc` (`signoff sim` on commit c0c82b5) and the whole macro
(run D).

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
| Whole macro, locked, `vdd` and `ibias` | 6.93 | 10 (limit 12) | `pll_lock` |

The detector is 0.13 mW over its budget, since its output stages were made stronger for the
switch-gate sensitivity (design failures, entry 8), and the bias 0.02 mW, since it runs three
50 uA branches; the whole macro stays well inside its budget.

## 4. Use

Set-up, once, on Debian with the tools of the machine image (ngspice, Magic, Netgen, KLayout and
its Python module under `$PYTHON_EXE`, `signoff`, the SKY130 PDK under `PDK_ROOT`):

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
with the commit and the command: `make records` (mode changes), `make crossings` (each block's
shortest benches at the crossings of the ranges) and `make mismatch` (the whole PLL over seeded
mismatch).

## 5. Sign-off

`signoff` is a tool this project needs; it is part of the machine image and is not in this
repository. It judges every row of `signoff/sololock.toml`, which includes
`signoff/sololock.limits.toml`, an exact copy of the locked limits, and of
`signoff/sololock_pdcp.toml`, the drawn detector and pump (DRC with the kit's KLayout deck and
Magic's full rules, LVS with Magic and Netgen, one row on the cell alone). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending` with its reason and best figure.

`.ci/run` on commit 300b584 took 76 min of wall time on 8 cores while the recorded runs shared
the machine; at its later landing the whole run took 2153 s. On commit dbbe771, two runs at once
beside the recorded runs took 7538 and 7504 s and ran out of patience on `pll_lock`, `pdcp_gain`
and `pdcp_gatenet` (section 2). The aim is 30 minutes on an otherwise idle machine.

## 6. Recorded runs

`make crossings` kept every block working at the crossings of the ranges. The buffer's `clk0`
duty, which missed its 1% at ss 1.62 V 85 C (2.73%) and ff 1.98 V -40 C (1.06%), is within
0.36% at every crossing since the buffer was mended (design failures, entry 13), and the
detector-plus-pump crossing was recorded again with the follower in place. `make mismatch` gave
a whole-PLL offset of 14.1 ps at worst over 8 seeded samples (mean 9.2 ps, sigma 3.2 ps) on
commit 7a519c6 with uncommitted changes (as its record says), before the follower and the buffer
mend; it has not been run since.
`make records` (before the follower, on the records bench's own commits) relocked after a 20 ns
`en` toggle from first errors placed within 10 ps from -400 to +450 ps; the bench could not place
a first error at -490, -470 or +470 ps (+490 had not finished), because the ring's first cycles after `en` run 86-102 ps short
(edges 898-914 ps apart), so the first error steps over the last 100 ps before half a cycle, and
those runs are recorded as failed (`runs/records_toggle.txt`; the tables in the design document
"SoloLock recorded runs" are those of the earlier toggle set). The reference stopped for 200 ns and restarted relocked in
74 ns, and the detector's sign range with either input at 49 or 51% duty was at least 489.9 ps
on each side at typical.
The design document "SoloLock recorded runs" gives the tables and the runs.

## 7. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `sololock_pdcp` (detector and pump as one drawn cell), and the top `sololock_pll` |
| `layout/` | `pdcp.py`, the klayout.db script of `sololock_pdcp` |
| `benches/` | ngspice decks and the command benches (`pll_lock.py`, `pll_record.py`, `pdcp.py`, `vco_step.py`) |
| `sololock/` | measurement code (edges, phase error, lock time, offset, charge, crossings, sign range, ringing) and the 1.0 GHz search |
| `tests/` | unit tests of that code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copy of the locked limits, the pending list |
| `runs/` | recorded long runs and their configurations |
| `doc/` | design review table, porting note, design failures, recorded runs, plots |
