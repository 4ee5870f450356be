# SoloLock

SoloLock is a divider-less charge-pump PLL hard macro for SKY130. It locks a 1.0 GHz receive
clock to a 1.0 GHz forwarded reference, with an untrimmed static phase offset aimed at 25 ps or
less at every corner (1.62-1.98 V, -40 to 85 C). Its phase detector is open-loop, flip-flop-free
and dead-zone-free: the UP and DN pulses always overlap, and both end on one reset. The
detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase Detector
and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2), ported from
2.5 GHz to 1.0 GHz on `sky130_fd_pr` devices.

## 1. Block diagram

The loop is 1:1. The reference drives the detector's `a` input and the buffered output `clk0`
drives `b`, so a late output widens `up`, raises `vctrl` and speeds the VCO up.

```
 ref ---->[a]                                            vctrl
         sololock_pd --up/upb--> sololock_cp ----------+------> sololock_vco ==p0,n0==> buf --> clk0 --+--> out
 clk0 --->[b]        --dn/dnb--> (dummies steer        |        (V-to-I, 3 CML      ==p2,n2==> buf --> clk120
                                  off-current to        |         stages, 4 bands)  ==p1,n1==> buf (load only)
                                  vpreset)              |
 vpreset -------------------------------------------> sololock_lf (R, C1, C2, preset switch while en = 0)
 ibias ---> sololock_bias --> nbias (pump, VCO floor)          en, band[1:0] --> VCO;  en --> pd, lf, buf
```

## 2. Results

The figures are those of the first transistor cut, on schematics with estimated wire loads.
`signoff run` ends in SIGNOFF OPEN: only SIGNOFF PASS is signed off, and the open items are in
`signoff/pending`.

The table gives the worst figure at each corner over both starts (`start_phase` -0.45 and
+0.45) where a row has them. Every figure is from the run of `signoff/sololock.toml` at commit
b756a61, made by `.ci/run` on a clean clone.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | State |
|---|---|---|---|---|---|
| Whole PLL locks from `en` | 1 | 1 | 1 | 1 | met |
| Static phase offset (ps) | <= 25 | 6.5 | 12.6 | 2.5 | met |
| Lock time (ns) | <= 400 (stretch 250 at tt) | 94.3 | 87.1 | 150.3 | met |
| Power locked (mW) | <= 12 | 5.83 | | | met |
| Zero-charge crossing, worst of 30 mismatch samples (ps) | <= 40 | 10.6 | | | met |
| Charge of correct sign, monotonic over 5-300 ps | 1 | 1 | 1 | 1 | met |
| Detector-plus-pump gain (fC/ps) | > 0, within 25% of tt | 0.0891 | 0.0813 (0.91) | 0.0820 (0.92) | met |
| Pump up/down mismatch, 0.5-1.1 V (%) | <= 6 | 1.58 | 3.72 | 3.14 | met |
| VCO best band, f at 0.5 V (GHz) | <= 0.85 | 0.704 | 0.754 | 0.805 | met |
| VCO best band, f at 1.1 V (GHz) | >= 1.15 | 1.381 | 1.301 | 1.653 | met |
| VCO start-up from `en` (ns) | <= 20 | 0.70 | 2.57 | 0.44 | met |
| Detector sign range (ps), project row | >= 490 | 450 | 450 | 470 | not met, pending |
| VCO coverage margin (%), project row | >= 3 | 17.2 | 11.3 | 5.3 | met |
| First error after `en` (ps), project row | 440-460 | 450.8 | 452.8 | 450.1 | met |
| Crossing with `vctrl` 100 mV off `vpreset` (ps), project row | <= 25 | 10.3 | 9.2 | 19.5 | met |
| Loop model: phase margin, lock time | >= 45 deg, within 20% | | | | model not built yet |
| Lock detector: bench, reset, route, slack | 0 failures, >= 0 ns | | | | not built yet |

Every figure is from schematics; the detector and pump are not drawn yet. The plot shows the
typical lock from a start of -0.45 of a cycle (same run, `pll_lock`, tt_027C_1v80): the phase
error at each reference edge and `vctrl`.

![Typical lock](doc/lock_typical.png)

## 3. Block power

Each block's power at typical (tt, 1.8 V, 27 C) is measured on its own supply in its own bench,
against the plan's budget. The whole macro is measured on its `vdd` and `ibias` pins alone, in
`pll_lock`.

The table lists the power of each block at typical, from runs of commit b756a61: `pd_char` by
`signoff sim`, the others in the CI run.

| Block | Power (mW) | Budget (mW) | Run |
|---|---|---|---|
| `sololock_vco` at 1 GHz (band 1) | 1.82 | 4.5 | `vco_tune` |
| `sololock_buf`, each of three | 0.87 | 1.0 | `vco_tune` |
| `sololock_pd` | 0.96 | 1.2 | `pd_char` |
| `sololock_cp` | 0.17 | 0.3 | `cp_match` |
| `sololock_bias`, with its `ibias` input | 0.22 | 0.2 | `cp_match` |
| `sololock_lf` | 0 | 0 | |
| Whole macro, locked, `vdd` and `ibias` | 5.83 | 10 (limit 12) | `pll_lock` |

The bias is 0.02 mW over its budget because it runs three 50 uA branches (input diode, pfet
turn-around, output diode); the whole macro stays well inside its budget.

## 4. Use

Set-up, once, on Debian with the tools of the machine image (ngspice, `signoff`, the SKY130 PDK
under `PDK_ROOT`):

    apt-get install -y python3-venv make
    make setup

The main job runs the whole PLL at typical from `en`, starting 0.45 of a cycle early, prints
lock time, static phase offset and power, and writes `doc/lock_typical.png` (phase error and
`vctrl`):

    make lock

The tests run the measurement package's unit tests, then `signoff run` on every configuration in
`signoff/`, and print `signoff/pending`:

    make test

`.ci/run` installs what is missing and runs `make test`.

## 5. Sign-off

`signoff` is a tool this project needs; it is part of the machine image and is not in this
repository. It judges every row of `signoff/sololock.toml`, which includes
`signoff/sololock.limits.toml`, an exact copy of the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason and best figure.

The table lists the run time of each bench at the slow corner, one ngspice thread each, from
the same CI run. `pdcp_zero` runs only at typical, with 30 mismatch samples; `pd_char` and
`lf_values` are design benches that no row uses, so `signoff run` leaves them out and
`signoff sim` runs them.

| Bench | Run time at ss_n40C_1v62 |
|---|---|
| `pll_lock`, each start | 6.4 min |
| `pdcp_gain` | 3.9 min |
| `vco_tune` | 2.4 min |
| `vco_start` | 1.0 min |
| `pdcp_drift` | 0.7 min |
| `cp_match` | 7 s |
| `pdcp_zero` (typical, one sample; 30 samples take 4.2 min on 8 cores) | 1.0 min |

The whole of `.ci/run` took 12 min 44 s of wall time on 8 cores (93 min of CPU time), set-up
included.

## 6. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `sololock_pll` |
| `benches/` | ngspice decks and the command benches (`pll_lock.py`, `pdcp.py`) |
| `sololock/` | measurement code (edges, phase error, lock time, offset, charge, crossings) |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review table, porting note, design failures, plots |
