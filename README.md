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

The table below gives the figures of the first transistor cut, all on schematics with estimated
wire loads. Each names its run: configuration `signoff/sololock.toml`, the corner, and the commit
whose files were simulated. Only SIGNOFF PASS is signed off; the open items are in
`signoff/pending`.

RESULTS_TABLE

## 3. Block power

Each block's power at typical (tt, 1.8 V, 27 C) is measured on its own supply in its own bench,
against the plan's budget. The whole macro is measured on its `vdd` and `ibias` pins alone, in
`pll_lock`.

POWER_TABLE

## 4. Use

Set-up, once, on Debian with the tools of the machine image (ngspice, `signoff`, the SKY130 PDK
under `PDK_ROOT`):

    apt-get install -y python3-venv make
    make setup

The main job runs the whole PLL at typical from `en`, starting 0.45 of a cycle early, prints
lock time, static phase offset and power, and writes `docs/lock_typical.png` (phase error and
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

RUNTIME_TABLE

## 6. Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `sololock_pll` |
| `benches/` | ngspice decks and the command benches (`pll_lock.py`, `pdcp.py`) |
| `sololock/` | measurement code (edges, phase error, lock time, offset, charge, crossings) |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/`, `docs/` | design review, porting note, design failures, review table, plots |
