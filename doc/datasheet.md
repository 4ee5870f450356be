# SoloLock datasheet

SoloLock is a divider-less charge-pump PLL hard macro for SKY130. It locks a 1.0 GHz receive
clock, `clk0`, to a 1.0 GHz forwarded reference, `ref`, with an untrimmed static phase offset of at
most 25 ps at every corner from 1.62 to 1.98 V and -40 to 85 C. Its phase detector is open-loop,
flip-flop-free and dead-zone-free: the UP and DN pulses overlap on every cycle and both end on one
reset, so a zero phase error still gives two equal pulses and the pump never sits idle. The
detector, pump and VCO follow "A High Speed Phase Locked Loop, Using an Open-Loop Phase Detector
and Carbon Nanotube Field Effect Transistors" (translated title; section 3-2), ported from 2.5 GHz
to 1.0 GHz on `sky130_fd_pr` devices (porting note). A tap 120 degrees from `clk0` feeds a
SystemVerilog lock detector on `sky130_fd_sc_hd`, and a timed real-number SystemVerilog model of
the loop serves chip-level simulation.

## 1. Block diagram

The loop is 1:1. The reference drives the detector's `a` input and `clk0` drives `b`, so a late
output widens `up`, raises `vctrl` and speeds the VCO up. A reference-present qualifier holds the
detector in reset and the filter at `vpreset` until five reference edges have arrived in a row,
and again whenever the reference misses for about four `clk0` cycles; its flag leaves the macro
as `refok`.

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
                                            vpreset --------------------+
 ibias ---> sololock_bias --> nbias (pump, follower, VCO floor, buffer tails)     en, band[1:0] --> VCO, buffers
```

| Block | Function | Power at tt (mW) |
|---|---|---|
| `sololock_pd` | open-loop detector, four transistors per path, skewed delay chains | 1.33 |
| `sololock_cp` | eight-transistor pump with dummy switches into `vdum` (the ninth device is the bias diode) | 0.18 |
| `sololock_fol` | follower holding `vdum` on `vctrl` | 0.10 |
| `sololock_lf` | R = 1 kOhm `res_high_po`, C1 = 30 pF and C2 = 3 pF `cap_mim_m3_1`, preset gates | 0 |
| `sololock_vco` | three-stage differential ring, pfet triode loads, cross-coupled pairs, four bands | 1.84 |
| `sololock_buf` (three) | CML-to-CMOS buffers for `clk0`, `clk120` and a matched load | 0.78 each |
| `sololock_qual` | reference-present qualifier | 0.22 |
| `sololock_bias` | mirrors `ibias` to the blocks | 0.22 |
| `sololock_lockdet` | lock detector, `sky130_fd_sc_hd` | |

## 2. Pins

The macro `sololock_pll` has the pins below; the lock detector `sololock_lockdet` is a separate
digital block placed beside it.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62-1.98 V | one supply; the macro's power is measured on `vdd` and `ibias` |
| `ibias` | in | 50 uA into the pin | reference current, sunk by a diode-connected nfet |
| `ref` | in | CMOS, 1.0 GHz, from one `sky130_fd_sc_hd__clkbuf_4` | forwarded reference, the detector's `a` input; the offset moves with its edge, and a `sky130_fd_sc_hd__clkbuf_16` drive takes it beyond 25 ps at ss |
| `en` | in | CMOS | 0: VCO held with `clk0` and `clk120` high, detector cleared, filter at `vpreset`; 1: run. Raise it no sooner than 0.7 us after `vdd`, `ibias` and `vpreset` have settled (section 4) |
| `band1`, `band0` | in | CMOS, static | coarse band of the VCO |
| `vpreset` | in | 0.5-1.1 V, source at most 1 kOhm | filter preset while `refok` is low; settled at least 0.7 us before `en` rises (section 4) |
| `clk0` | out | CMOS | receive clock; also the detector's `b` input |
| `clk120` | out | CMOS | tap 120 degrees after `clk0`, for the lock detector |
| `refok` | out | CMOS | reference present (the qualifier's `run`); low while `en` is low or the reference is missing |
| `acq` | in | CMOS, static while `en` is high | from the acquisition logic: the preset from the DAC (`vpdac`) in place of `vpreset`; the DAC is on only while it is high |
| `hold` | in | CMOS | from the acquisition logic: holds `refok` (`run`) low, the loop open at the preset, taken as the reference falls |
| `vpdac` | in | 0.49-1.13 V | the preset DAC's output (`sololock_dac`, beside the macro); held at vss in pin mode |
| `nbias` | out | analog | the bias cell's nfet gate, for the DAC's reference leg |
| `refp` | out | CMOS | reference present, before the `hold` gate, for the acquisition logic |
| `ref8`, `fb8` | out | CMOS | `ref` / 8 and `clk0` / 8 from the two dividers, running while `en` is high |
| `tap_s` | out | CMOS | the held sample of `clk120`, steady about each `ref8` rising edge |

The lock detector's pins are in section 6 and the acquisition logic's in section 11; `acq_en`
and `done` are the acquisition logic's pins, and the logic drives `band1`, `band0` (from the band
pins in pin mode), the DAC's code, `acq` and `hold`.

## 3. Operating conditions

The macro is specified over the conditions below; the three sign-off corners are tt 1.8 V 27 C,
ss 1.62 V -40 C with R and C high, and ff 1.98 V 85 C with R and C low, and each block was also
run at the crossings of these ranges (SoloLock recorded runs, section 1).

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| `ibias` | | 50 | | uA |
| Reference frequency | | 1.000 | | GHz |
| Reference duty at `ref` | 49 | 50 | 51 | % |
| `vpreset` | 0.5 | | 1.1 | V |
| `vpreset` source resistance | | | 1 | kOhm |
| Drive of `ref` | | one `sky130_fd_sc_hd__clkbuf_4`, as in every bench | | |
| Load on `clk0` and `clk120`, each | | one `sky130_fd_sc_hd__clkbuf_4` input, no further wire | | |
| Wait from `vdd`, `ibias` and `vpreset` settled to `en` rising | 0.7 | | | us |

The static phase offset holds under these conditions. It moves with the reference's edge at the
detector: a `sky130_fd_sc_hd__clkbuf_16` drive takes it beyond 25 ps at ss. The macro's netlist
already holds 30 fF of wire on `clk0` and on `clk120` (`Cw_clk0`, `Cw_c120`); more load on `clk0`
moves `clk0` earlier against `ref`, and 30 fF more takes the offset at ss beyond 25 ps.

## 4. Start-up and enable

Before `en` rises, the band and `vpreset` are set to the corner's 1.0 GHz point, and `en` stays
low until `vdd`, `ibias` and `vpreset` have settled and 0.7 us more, so that the filter starts at
`vpreset`: the filter's 33 pF reaches it through at most 1 kOhm of source and up to about 3 kOhm
of the select's and the filter's preset gates at ss (section 11), a time constant of about 130 ns,
and 0.7 us covers five of them. In pin mode the loop has no frequency detector, so `en` tied high,
or raised sooner, releases the filter away from the preset and can leave the loop unlocked, a
failing case. `pll_lock` finds the band and preset as a tuning block would. One survey run from
`en`, with `vctrl` forced, holds each band at 0.7, 0.8 and 0.9 V in turn; the band whose
frequency at 0.8 V lies nearest 1.0 GHz is taken, and a quadratic through its three points gives
the first `vpreset`. Runs from `en` at that control then close in by a secant until the VCO runs at
1.000 GHz +- 0.1%, averaged from 10 to 30 ns after `en` (two runs at each corner in the runs of
section 5). The survey only starts the search, because a band entered in the middle of it has its
capacitor plates charged by the bands before. The ring starts deterministically from its held
state, with its first full-swing `clk0` edge within 0.9 ns of `en` at every corner, but its first
periods are short (870-960 ps at tt) and reach the settled period only after about 30 ns, about 0.8
of a cycle of excess phase (design failures, entry 14), so the phase error of the first cycles is
not the phase at `en`.

The start of a lock is the phase error at the detector's first compared edge, the first reference
edge after `refok` rises, about 4.5 ns after `en` (design failures, entry 16). There the two
`clk0` edges about the reference are 930-940 ps apart at tt and 927 ps at ss, so the error can be
placed up to about +-463 ps; from -0.45 of a cycle the ring's short periods carry the error to
the late side at the next edge, and the loop captures from there, a cycle away from the first
compared edge (the lock bench counts it as one slip at every corner).

The detector and pump act only once `refok` is high: five consecutive reference edges after `en`,
each within about four `clk0` cycles of the one before. A reference that starts late therefore finds the VCO at its
preset, and a reference that stops for about four `clk0` cycles lowers `refok`, which resets the
detector and presets the filter again; the loop relocks when the reference returns, without a
toggle of `en`. A runt of 100 ps on `ref` never raises `refok`. The detector's charge keeps its
sign for errors up to min(h_a, T - h_b) less its reset time, where h_a and h_b are the high times
of `ref` and `clk0` at the detector; with either input at 49 or 51% the sign range stayed at least
489.9 ps on each side at tt (SoloLock recorded runs, section 5), so a reference duty of 50 +- 1%
is accepted.

## 5. Electrical characteristics

The table below gives each figure with its limit, the corner, its source and the run that made
it. Source "extracted" means the detector and pump as the extracted `sololock_pdcp` (capacitance
only) with the other blocks as schematics; "schematic" means every block as a schematic with
estimated wire loads; "model" means the loop model with parameters from that corner's block runs.

All figures in this table come from one run of `.ci/run` on a clean clone of commit 692508c with an
empty HOME and `../shared` beside the clone (`signoff run` on both configurations), except the
crossings and recorded runs, which name their own. Its whole-PLL benches step at most 10 ps
(design failures, entry 25).

| Characteristic | Limit | tt 1.8 V 27 C | ss 1.62 V -40 C | ff 1.98 V 85 C | Source |
|---|---|---|---|---|---|
| Locks from `en`, starts -0.45 and +0.45 of a cycle | 1 | 1, 1 | 1, 1 | 1, 1 | extracted |
| Static phase offset (ps) | <= 25 | 2.37 | 6.23 | 2.83 | extracted |
| Lock time from `en` (ns), starts -0.45 / +0.45 | <= 400 (250 stretch, tt) | 26.4 / 21.4 | 32.7 / 52.7 | 83.3 / 27.3 | extracted |
| Lock with the reference 50 ns late, from its first edge (ns) | <= 400 | 81.0 | 47.0 | 136 | extracted |
| Error at the first compared edge (ps), starts -0.45 / +0.45 | 440-460 | 449.4 / 450.1 | 449.8 / 451.7 | 449.2 / 450.2 | extracted |
| Power locked, `vdd` and `ibias` (mW) | <= 12 at tt | 7.21 | 5.56 | 9.50 | extracted |
| `clk0` / `ref` duty at the detector, locked (%) | | 49.83 / 50.00 | 49.54 / 50.00 | 49.90 / 50.00 | extracted |
| Zero-charge crossing, worst of 30 mismatch samples (ps) | <= 40 | 37.3 | | | extracted |
| Charge of correct sign and monotonic, 5-300 ps | 1 | 1 | 1 | 1 | extracted |
| Detector-plus-pump gain near the crossing (fC/ps) | > 0, within 25% of tt | 0.0564 | 0.0588 (1.04) | 0.0577 (1.02) | extracted |
| Sign range of the charge, read to 2 ps (ps) | >= 490 | 497.1 | 441.7, not met | 497.5 | extracted |
| Crossing with `vctrl` 100 mV off `vpreset` (ps) | <= 25 | 0.17 | 5.30 | 1.84 | extracted |
| Crossing move for 10 fF on one switch gate (ps) | <= 5 | 3.71 | 6.47, not met | 3.46 | schematic |
| Pump up/down mismatch, 0.5-1.1 V (%) | <= 6 | 1.71 | 4.04 | 3.76 | extracted |
| Pump mismatch, worst of 30 seeded samples (%) | <= 6 | 5.41 | | | extracted |
| VCO best band | | 2 | 3 | 0 | schematic |
| VCO best band, f at 0.5 V / 1.1 V (GHz) | <= 0.85 / >= 1.15 | 0.641 / 1.317 | 0.623 / 1.408 | 0.718 / 1.346 | schematic |
| VCO coverage margin beyond 0.85-1.15 GHz (%) | >= 3 | 14.6 | 22.4 | 15.5 | schematic |
| Kvco at 1.0 GHz (GHz/V, `vco_step`) | | 1.46 | 1.87 | 1.21 | schematic |
| Follower of `vctrl`, overshoot of a 10 mV step, worst of 0.5/0.8/1.1 V (%) | <= 23 | 2.36 | 1.11 | 2.90 | schematic, extracted pump as load |
| VCO start-up from `en`, worst band and control (ns) | <= 20 | 0.55 | 0.85 | 0.36 | schematic |
| VCO control lag, time to 63% (ns) | <= 0.5 | 0.29 | 0.29 | 0.29 | schematic |
| `clk0` duty error at 1.0 GHz (%) | <= 1 | 0.24 | 0.43 | 0.19 | schematic |
| Qualifier: edges to set / `clk0` cycles to clear | >= 3 / 2-5 | 5 / 3.97 | 5 / 4.22 | 5 / 3.86 | schematic |
| Qualifier: a runt sets `refok` / glitches | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic |
| Loop phase margin (deg) | >= 45 | 53.6 | 53.6 | 48.1 | model |
| Loop crossover (MHz) | | 12.99 | 17.21 | 10.55 | model |
| Lock time from `en`, starts -0.45 / +0.45 (ns) | within 20% of the transistors' at tt | 77.3 / 70.4, 193% apart, not met | | | model |
| Lock detector: bench failures / unknowns after reset (listed misses) | 0 / 0 | 0 / 0 (2) | | | logic |
| Lock detector: routing violations / setup / hold slack (ns) | 0 / >= 0 / >= 0 | 0 / 0.985 / 0.057, worst of ss and ff | | | layout (flow) |
| `sololock_pdcp`: DRC (KLayout, Magic) / LVS | clean / match | clean / match | | | layout |

The whole PLL over eight seeded mismatch samples at tt (`make mismatch`, commit c7cc832) gave a
static phase offset of 20.9 ps at worst, 8.1 ps on average, against 2.35 ps without mismatch,
every sample locked within 85 ns (SoloLock recorded runs, section 2).

The crossings of the ranges (slow transistors hot at 1.62 V, fast transistors cold at 1.98 V and
hot at 1.62 V, passives against typical transistors) kept every block working, with `clk0`'s duty
within 0.36% of 50% at every one of them (SoloLock recorded runs, section 1). The tuning curves of
the four bands and the detector-plus-pump charge at 0.8 V are plotted below (`vco_tune` run by
`make plots` on commit a12285a, and the block runs of `model_jitter` on commit cbf86df), with the
typical lock from `en` (`pll_lock` of the same `.ci/run`).

![VCO tuning](vco_tuning.png)

![Detector-plus-pump charge](pdcp_charge.png)

![Typical lock](lock_typical.png)

The plots of this datasheet are made from the recorded runs by `sololock/plot_datasheet.py`
(`make plots`), and the typical lock by `sololock/plot_lock.py` (as `make lock` does).

## 6. Lock detector

At true lock `clk0` rises with the reference, so `clk120` is low from T/6 before each reference
edge to T/3 after it, a window of 500 ps, and high at a false lock half a cycle off. No
standard-cell flop samples the tap: the reference's divider by eight (`sololock_div8`) samples
`clk120` with a transistor flop clocked by the reference itself, on one reference edge in eight,
four cycles from `ref8`'s rising edge, and holds the sample, `tap_s`, steady for about 2 ns about
each rising edge of `ref8` (`div8_tap_margin` and `div8_tap_hold`, section 11). The detector
reads `tap_s` as a plain synchronous input on `clk_ref8` and counts samples of the low level, not
only equal samples. `clk120` itself reaches only two flags, set on every `clk_ref8` edge and
cleared while the tap is high and while it is low, which must both read back cleared for a sample
to count, so a stopped tap is seen. `lock` rises on the 64th expected, active sample in a row,
512 ns of samples, and falls on the first that differs: on the third `clk_ref8` edge after `en`
falls or a phase step, the fourth after the tap sticks, and within one qualifier clear time (about
4 ns) of the reference stopping, through `ref_ok`. The count is held at zero only while `en`
(synchronised) or `ref_ok` is low. Because the tap reads the lock level over a window of 500 ps,
the 64 samples start when the phase error enters that window: `lock` rises 530-543 ns after the
error enters the window and 456-517 ns after the loop has settled within 25 ps, never before.

In `acq` mode (the input `acq`, static while `en` is high) a count stands beside the samples: `fb8`
is counted on its own edges, Gray-coded, passed to `clk_ref8` through two flops, and summed over
back-to-back windows of 64 `clk_ref8` cycles from `en`. A window within 64 +- 1 edges sets a
frequency flag; one outside clears it, the count and `lock`. A VCO at 7/8 or 9/8 of the reference
gives tap samples that alias to a constant at the lock level, and a count 8 edges off, so it never
reads as lock in `acq` mode; in pin mode it does, a listed miss, since pin mode has no count.

| Lock detector pin | Direction | Function |
|---|---|---|
| `clk_ref8` | in | `ref8`, the reference divided by eight |
| `rst_n` | in | asynchronous reset, active low |
| `en` | in | the macro's `en`, asynchronous |
| `ref_ok` | in | the macro's `refok`, asynchronous |
| `clk120` | in | the macro's `clk120`, for the activity flags only |
| `tap_s` | in | the divider's held tap sample, synchronous to `clk_ref8` |
| `fb8` | in | `clk0` divided by eight, up to 225 MHz |
| `acq` | in | the acquisition logic's `acq`: the count check is on |
| `lock` | out | locked, synchronous to `clk_ref8` |

The table below gives the lock detector's timing after routing in OpenROAD-flow-scripts on
`sky130_fd_sc_hd` (`lockdet_flow` in the `.ci/run` on commit 692508c, each corner's figures read from that run's timing
reports by `sololock/flow_report.py`), each corner timed alone with a 5% derate, early and late,
`clk_ref8` at 8 ns and `fb8` at 225 MHz.

| Figure | ss 1.60 V 100 C | ff 1.95 V -40 C |
|---|---|---|
| Routing violations (DRC and antenna) | 0 | 0 |
| Worst setup slack (ns) | 0.985 | 1.028 |
| Worst hold slack (ns) | 0.063 | 0.057 |
| Minimum pulse width slack, tap-cleared flags (ns) | 0.061 | 0.246 |

The pulse-width check takes `clk120` at exactly 50% duty; 49% costs 10 ps of it.

The self-checking bench around the loop model (`tb/sololock_lockdet_tb.sv`, `lockdet_bench`, with
the tap sampled as the divider samples it) checks every case below; the reset test checks that no
output is unknown after reset.

| Case | Expected and seen |
|---|---|
| Lock from en, starts +0.45, -0.45 and inside the window (-0.25) | `lock` rises on the 66th `clk_ref8` edge after `en` (two of synchroniser, 64 counted), 537-543 ns after the error entered the tap's window |
| `en` low | never rises; falls on the 3rd edge after `en` falls |
| Tap stuck high or low, after lock and from `en` | falls on the 4th edge; never rises while stuck |
| Phase steps of +-0.4 of a cycle after lock | falls on the 3rd edge, rises again on the 64th expected sample |
| `clk_ref8` 0.3 and 0.8 ns late | locks at true lock, stays clear half a cycle off |
| Tap at 0.875 and 1.125 GHz, pin mode | listed misses: the samples alias to a constant at the lock level and `lock` rises on the 66th edge |
| Tap and `fb8` at 0.875 and 1.125 GHz, `acq` mode | never rises: 224 and 288 edges in four windows against 256 |
| `fb8` in step, one edge over and one under a window, `acq` mode | locks on the 66th edge and holds |
| `fb8` two edges over or under a window, `acq` mode | never rises; after lock, falls at the window's end and rises again 128 edges later |
| Loop held half a cycle off (pump held) | never rises in 1000 cycles |
| Reference lost, restored | falls 3.5 ns after the last reference edge, through `ref_ok`; rises again after relock |

The bench prints the listed misses as `miss:` lines and their count as `misses`, apart from
`failures`; `lockdet_count` checks the counts alone on ideal clocks, in seconds.

## 7. Loop model

`model/sololock_loop.sv` is a timed real-number model (`timescale 1ps/1fs`) with the macro's
ports `en`, `refclk`, `clk0` and `clk120`, for Icarus Verilog (`iverilog -g2012`). It follows the
detector's level law with the true overlap: each delayed input rises d after its input and falls
d + x after it, a core is set while its input is high and its delayed copy low, and both cores
reset once both delayed inputs have been high together for x; the outputs fall after the measured
reset delay, which depends on which delayed input came last. While `run` is low both delayed
inputs are held high, as the cell holds them, so the edge that raises `run` is never compared;
they are released d + x after `run` rises (design failures, entry 17). The pump adds its static up and down
currents against `vctrl` while the outputs are high, and the measured detector-plus-pump charge
beyond that at 13 skews from -499 to +499 ps at the corner's preset, so the gain near the
crossing (0.056 fC/ps at tt) and far from it are both the extracted cell's; beyond +-450 ps the
correction to the level law is held at its +-450 ps value, since the block bench repeats one skew
every cycle and there one cycle's charge depends on the cycle before. The pump currents are
measured with the follower on `vdum`. The filter is solved exactly between events, the VCO's
frequency is fitted to five settled points over +-50 mV of its 1.0 GHz control, with the
measured control lag and the ring's start-up excess phase. The qualifier's counts, `run`'s delay
after the fifth reference edge (171 ps at tt) and the step its release puts on `vctrl` come from
a block run of the qualifier and filter with the 1 kOhm preset source. Every parameter comes
from block runs at the corner being modelled, made by `benches/model.py` through the sign-off
header and netlist of that corner; `+params=FILE` loads them, and the model stops if one is
missing.

The model's crossover and phase margin are found by simulating it with a reference phase-modulated
by 5 ps at nine frequencies about the crossover, L = theta_out / (-e) at each; the equation
L(s) = Kpd Kvco Z(s) / s exp(-s T/2) / (1 + s lag), with the same block runs, gives the value
beside it.

The table below gives the model's crossover and margin at each corner beside the equation's
(`model_loop`, same `.ci/run`).

| Corner | Crossover, model (MHz) | Phase margin, model (deg) | Crossover, equation (MHz) | Phase margin, equation (deg) |
|---|---|---|---|---|
| tt_027C_1v80 | 12.99 | 53.6 | 12.68 | 52.1 |
| ss_n40C_1v62 | 17.21 | 53.6 | 17.14 | 52.4 |
| ff_085C_1v98 | 10.55 | 48.1 | 10.59 | 46.8 |

The lock time from `en`, the one figure the specification compares, is 77.3 and 70.4 ns on the
model from -0.45 and +0.45 against 57.4 and 21.4 ns on transistors at tt, 35% apart on the worst
starts against the 20% asked. The first cycles agree within 2-20 ps, through the ring's crossing
to the late side, but the model undershoots to about -50 ps from the final error where the
transistors reach -27 ps, so it leaves the 25 ps band later (design failures, entries 14 and 17;
SoloLock recorded runs, section 9).

![Model against transistors](trajectory_typical.png)

The en-toggle relocks are compared below, recorded with the model before its first-cycle parameters, at the phases that
the transistors' records reached (`make model-toggle`, commit cbf86df; transistors `make toggle`,
commit a456741, before the follower and the buffer mend; both at tt).

| First error (ps) | -400 | -300 | -200 | -100 | 0 | 100 | 200 | 300 | 400 | 450 |
|---|---|---|---|---|---|---|---|---|---|---|
| Relock to 25 ps, transistors (ns) | 48.6 | 65.5 | 88.4 | 95.3 | 93.2 | 90.1 | 87.0 | 77.8 | 39.7 | 42.7 |
| Relock to 25 ps, model (ns) | 16.5 | 27.4 | 94.3 | 92.2 | 88.0 | 83.9 | 79.8 | 72.7 | 59.6 | 14.5 |
| Settled to 2 ps, transistors (ns) | 114.6 | 124.5 | 149.4 | 161.3 | 157.2 | 150.1 | 110.0 | 112.8 | 113.7 | 113.7 |
| Settled to 2 ps, model (ns) | 88.5 | 101.4 | 161.3 | 159.2 | 150.0 | 142.9 | 103.8 | 102.7 | 99.6 | 97.5 |

From -200 to +300 ps the model's relock is within 3-9% of the transistors' and its settling to
2 ps within 1-9%; where the ring's start-up carries the phase through half a cycle the relock is a
capture from the other side and the two differ by up to a factor of three, as in the lock from
`en`. The model's margin therefore counts for the linear loop that these relocks show, and its lock
time is not a substitute for the transistors' (SoloLock recorded runs, section 7.1).

The jitter transfer and a long phase-step record run on the model (`make jitter-transfer`,
`make phase-step`). The model's devices are noiseless, so no jitter figure is given; a noise
figure of the macro would be an estimate from `.noise` and is not part of this datasheet.

The jitter transfer peaks at 2.49 dB near 7 MHz, with its -3 dB point at 20.8 MHz. Phase steps of
100 to 480 ps of either sign, every 600 ns over 7.5 us, relock within 17-88 ns with an overshoot of
24-28% of the step and no cycle slip (SoloLock recorded runs, sections 7.2 and 7.3, commit cbf86df).

![Jitter transfer](jitter_transfer.png)

![Phase steps](phase_steps.png)

![Relock after an en toggle](relock_toggle.png)

## 8. Layout

The detector and pump are drawn as one cell, `sololock_pdcp`, 99.7 x 38.9 um, by the klayout.db
script `layout/pdcp.py`: the pump's pfet diode and source interdigitated with dummies at each end,
the nfet sink and mirror leg as ABBA, each main switch beside its dummy, and the detector's a and b
halves mirror images about one axis, so that `up`/`upb` and `dn`/`dnb` are routed as matched
pairs inside the cell. It is DRC clean under the kit's KLayout deck and Magic's full rules and
matches its schematic in LVS (Magic and Netgen), and every row that the specification holds on the
detector and pump is judged on its extracted netlist.

![sololock_pdcp](layout_pdcp.png)

## 9. Integration

- Drive `ref` and `clk_ref8` from one source so that `clk_ref8` rises with a reference edge; the
  lock detector's window assumes it within the 25 ps offset budget.
- Bring `vpreset` from a DAC or resistor tap of at most 1 kOhm; it carries no current while the
  loop runs, since the pump's dummies steer into the follower's node, not into `vpreset`.
- Load `clk0` and `clk120` with one `sky130_fd_sc_hd__clkbuf_4` input each and no further wire:
  the macro's netlist already holds 30 fF of wire on each. More load on `clk0` moves `clk0` earlier
  against `ref`, and 30 fF more takes the offset at ss beyond 25 ps; it also changes the duty at the detector,
  on which the sign range depends.
- Tie the lock detector's `ref_ok` to `refok` and its `en` to the macro's `en`.
- Use the loop model with the parameter file of the corner being simulated; `benches/model.py`
  writes it as `model.params` in its run folder.

## 10. Not met

Five figures of the specification and the project are not met; they stay in `signoff/pending`
with their best figures and recorded attempts (the `.ci/run` on commit 692508c).

| Figure | Limit | Best figure | Reason |
|---|---|---|---|
| Sign range of the detector-plus-pump charge | >= 490 ps, every corner | 497.1 ps tt, 497.5 ps ff, 441.7 ps ss, read to 2 ps | the chain's stretch, strengthened for the drawn wire, lets the spurious reset window of the previous cycle reset too at ss, on the early side (design failures, entries 9 and 11) |
| Crossing move for 10 fF on one switch gate | <= 5 ps, every corner | 3.71 ps tt, 3.46 ps ff, 6.47 ps ss | the up pass gate is weakest at ss; the third attempt met the row but lost pulses under 100 ps (entry 8) |
| Model lock time against the transistors' | within 20% at tt | 77.3 ns against 26.4 ns, 193% | with the dividers loading both detector inputs the transistors' lock from -0.45 captures a cycle away on the late side, carried by the ring's short first periods; the model does not (entries 14 and 17) |
| Preset DAC, code 0 | <= 0.555 V, every corner | 0.547 V tt, 0.492 V ss, 0.603 V ff | the span moves about 10% over the corners; with the step row it needs a voltage reference (entry 20) |
| Preset DAC, code 127 | >= 1.045 V, every corner | 1.046 V tt, 0.965 V ss, 1.092 V ff | the same cause (entry 20); at ss it leaves a 1.10 GHz reference out of reach (section 11) |

Records are at typical only where they say so. The relocks from near half a cycle by a reference
step ran at tt. At ss, where the extracted cell's charge has the wrong sign on the early side
beyond 442 ps (441.7-444.5 ps over 0.5-1.1 V, +1.0 to +3.7 fC from -450 to -499 ps), starts
placed 0.47 and 0.49 of a cycle after the `clk0` edge before the first compared edge locked in
52-53 ns without a slip, because the ring's short first periods carry the error to the late side
before the detector acts (SoloLock recorded runs, section 8); no reference step was run there.

## 11. Acquisition mode

With `acq_en` high when `en` rises, the macro finds its VCO band and preset by itself and then
hands over to the phase loop; with `acq_en` low the band and preset come from the pins and nothing
below takes part. `acq_en` is taken as `en` rises (a flop clocked by `en`); a change while `en` is
high waits for the next `en`.

| Block | Function |
|---|---|
| `sololock_div8` (two copies, transistors) | `ref` / 8 = `ref8` and `clk0` / 8 = `fb8`, from 0.35 to 1.8 GHz at every corner, any start state; the reference copy samples `clk120` with a flop clocked by `ref` itself on one edge in eight, four cycles from `ref8`'s edge, and holds it as `tap_s`; the copies are alike, so the detector's inputs see the same 2 fF |
| `sololock_dac` (transistors, beside the top) | 7-bit preset level: identical pfet current units steered into a `res_high_po` divider, monotonic by construction, followed by a unity-gain buffer of two single-stage amplifiers (nfet and pfet inputs) in parallel, compensated by its load (`dac_stability`); off (no current, output at vss) while `acq` is low |
| `sololock_lf`, `sololock_psel` | the filter's preset gates and the select's are lvt pairs, at most about 1.5 kOhm over the preset range at ss, so the filter follows the DAC (design failures, entry 22) |
| `sololock_psel` | the filter's preset from the `vpreset` pin while `acq` is low, from the DAC while it is high |
| `sololock_qual` | `run` held low while `hold` is high (`hold` is taken as the reference falls); `refp`, the reference-present flag before that gate, for the logic |
| `sololock_acq` (`sky130_fd_sc_hd`) | holds the loop open (`hold`), sets the code to 64, picks the band whose `fb8` count over 32 `ref8` cycles is nearest the reference's, then searches the code bit by bit, waiting on the DAC's time constant after each step; a window in which `refp` fell is counted again; ends when a window proves the error within 0.5% or the last two codes' shared window names the nearer one; then `done` rises and `hold` falls |

| Logic pin | Direction | Function |
|---|---|---|
| `ref8`, `fb8` | in | the dividers' outputs |
| `refp` | in | the qualifier's reference-present flag |
| `en`, `acq_en`, `rst_n` | in | enable, mode (taken as `en` rises), asynchronous reset |
| `band_pin[1:0]` | in | the macro's band pins, passed to `band` while `acq` is low |
| `band[1:0]`, `code[6:0]` | out | to the VCO and the DAC |
| `hold`, `done`, `acq` | out | loop held open; search finished; the mode taken at `en` |

The logic after routing in OpenROAD-flow-scripts on `sky130_fd_sc_hd` (`acq_flow` in the `.ci/run` on commit 692508c),
each Liberty corner alone with a 5% derate, `ref8` at 7.27 ns (a 1.10 GHz reference, the
bench's fastest) and `fb8` at 225 MHz (1.8 GHz, above the search's fastest output):

| Figure | ss 1.60 V 100 C | ff 1.95 V -40 C |
|---|---|---|
| Routing violations (DRC and antenna) | 0 | 0 |
| Worst setup slack (ns) | 0.275 | 1.571 |
| Worst hold slack (ns) | 0.208 | 0.142 |

Timing on the model (`acq_bench`: the logic in Icarus around a model of the VCO, DAC, dividers
and qualifier, with this corner's VCO law in every band and DAC law from block runs; starts in
band 0, 1, 3 with the filter at code 0, 64, 127, references 0.90-1.10 GHz, the reference lost in
the first and the last window, `en` and `acq_en` toggled):

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Limit |
|---|---|---|---|---|
| Cases / failed checks | 53 / 0 | 53 / 0 | 53 / 0 | 0 failed |
| Acquisition time, longest case (us) | 22.01 | 20.37 | 15.58 | <= 30 |
| Output against the reference at `done`, largest, on the bench's VCO law (%) | 0.286 | 0.421 | 0.227 | <= 0.5 |
| Unknown outputs after reset | 0 | 0 | 0 | 0 |
| DAC law: code 0 (V) / largest step (mV) / time constant into the filter (ns) | 0.547 / 3.93 / 215 | 0.492 / 3.72 / 264 | 0.603 / 3.85 / 180 | |
| VCO at 0.80 V, bands 0 / 1 / 2 / 3 (GHz) | 0.692 / 0.774 / 0.860 / 0.982 | 0.541 / 0.617 / 0.697 / 0.817 | 0.951 / 1.039 / 1.141 / 1.267 | |

The figures are `acq_bench` in the `.ci/run` on commit 692508c. The bench's VCO law
(`acq_vco_law`) reads `clk0` over the first 16 ns after `en`, from its fourth rising edge,
before the ring settles, so it lies above the settled frequency. At ss a 1.10 GHz reference
is not reached: the DAC's top there, 0.965 V, leaves band 3 short of it (design failures,
entries 20 and 24; `signoff/pending`), a failing case. The search takes 32-cycle windows for the
band, waits of `TAU_LN2` = 34 `ref8` cycles (0.27 us, ln 2 of the DAC's largest time constant in
the first cut) before each code window, and windows of up to 200 cycles for the last decisions; a
window in which `refp` fell is counted again from its start once `refp` has been high on two `ref8`
edges in a row (the last two codes' shared window from its last complete pair of segments). On
ideal clocks (`acq_window`, the same run) a loss on the 32nd cycle of the first window, on the 32nd
of a middle one and on the 200th of the last one made the search 37, 37 and 205 `ref8` cycles
longer, on the same band and code.

![Acquisition on the model at typical](acquisition_model.png)

The plot is the bench's traced case at tt (0.95 GHz, the filter starting at code 127 in band 0;
`make acq-plots` on commit c0dcb6d, drawn by `sololock/plot_acq.py`): the band steps through 0-3
at code 64 and keeps band 3, the code search halves its step after each window, the last two codes,
58 and 59, share one window in alternating segments, and the search ends at code 59 with the
output 0.28% fast, 20.4 us after `en`.

Hand-over on transistors (`pll_pullin` and `pll_handover`, the whole PLL with the dividers, the DAC
and the preset select, at each corner after the lock bench's tuning): the phase loop's pull-in from
the tuned preset with the reference 1% above and 1% below, and the acquisition mode released 30 ns
after `en` at the DAC code nearest the tuned preset, with the reference 0.5% (the search's end
bound) above that code's frequency, the side on which the pull-in locked slower at every corner:

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Limit |
|---|---|---|---|---|
| Pull-in, reference 1% above: lock time from `en` (ns) / SPO (ps) | 88.3 / 2.21 | 76.4 / 5.78 | 152.7 / 1.82 | <= 400 |
| Pull-in, reference 1% below: lock time from `en` (ns) / SPO (ps) | 86.1 / 2.70 | 73.0 / 7.12 | 74.1 / 2.94 | <= 400 |
| Hand-over, 0.5% above the code's frequency: DAC code | 73 | 116 | 49 | |
| Hand-over: lock time from `hold`'s fall (ns) / SPO (ps) | 74.8 / 2.39 | 49.9 / 5.73 | 134.8 / 2.56 | <= 400 / <= 25 |

The figures are the `.ci/run` on commit 692508c. Below the code's frequency, run at tt only, the
hand-over locked in 84.9 ns with 2.23 ps (`signoff sim` of `pll_handover` on commit 4d988ff, at
steps of at most 5 ps).

![Hand-over on transistors at typical](handover_typical.png)

The plot is the hand-over at tt with the reference 0.5% above the code's frequency (`make
acq-plots` on commit c0dcb6d, drawn by `sololock/plot_lock.py`): `hold` keeps the loop open at the
DAC's level for 30 ns while the phase drifts, then the loop locks 74.8 ns after `hold` falls, with
a static phase offset of 1.95 ps.

A full acquisition on transistors (`make acquire`, the logic in Icarus inside ngspice through
XSPICE `d_cosim`) ran at 59 minutes of wall time a simulated microsecond at tt, so the 12-22 us of a
search is about a day: the record (`runs/acquire.txt`, commit 5eff60e) is a part-run to 2.5 us, in
which `hold` and `acq` rose with `en` and the band search had stepped twice, to band 2 at code 64
with the output at 0.82 GHz; `done` had not risen, as on the model at that time.

