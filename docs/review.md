# SoloLock review table

The plan's review found ten faults (R1-R10), and a second reading found three more cases. The
cases and their fixes are in the design review document (section 2). The table below names the
test or run of this project that covers each, or the part that will once it is built.

| # | Finding | Covered by | State |
|---|---|---|---|
| R1 | VCO loads cut off inside the control range | `vco_tune` and `vco_start` at every corner, in CI; a point that does not oscillate reads 0 GHz and fails its band | run in CI |
| R2 | Detector dwell near half a cycle | `pdcp_gain` at 400, 450, 470, 480 and 490 ps, project row `detector_sign_range` (at least 490 ps, every corner) | run in CI, failing (450 ps at typical), pending |
| R3 | Pump charge sharing swamps the offset | `pdcp_zero` and `pdcp_gain` with `vctrl` = `vpreset` = 0.5, 0.8 and 1.1 V, worst printed | run in CI |
| R4 | Detector and pump run before the VCO | project row `start_error` (0.44-0.46 of a period, both starts); held state and start from `en` in every `pll_lock` run | run in CI; the `en` toggle and late-reference records are not built yet (pending) |
| R5 | Margin budget counted R once | locked row `model_phase_margin`; the porting note's hand calculation from measured Kvco, gain, R and C | model not built yet (pending) |
| R6 | VCO bands cannot guarantee coverage | project row `vco_coverage_margin` (at least 3%, every corner) | run in CI |
| R7 | No simulation-time budget | bench run times at the slow corner and the CI wall time in the README | recorded |
| R8 | Power budget added up wrong | locked row `power` in `pll_lock`; each block's power from its own bench in the README | run in CI |
| R9 | Gain within 25% of typical was not measurable | locked rows `transfer_gain_typical`, `_slow`, `_fast` and their two goals | run in CI |
| R10 | Lock detector asserts on a stopped tap, and early | `lockdet_bench` cases: stopped tap, `en` low, start inside the window, phase step after lock | lock detector not built yet (pending) |
| 1 | Delayed pulses stretched by 150 ps give zero net charge near half a cycle | `pdcp_gain.sign_range_ps` and `monotonic` | run in CI |
| 2 | Offset moves when `vctrl` drifts away from `vpreset` after enable | project row `drift_phase_offset` on `pdcp_drift` (at most 25 ps, every corner) | run in CI |
| 3 | Clock-tree delay moves the lock detector's sampling point onto a tap edge | `lockdet_flow`, with the first flop's clock-to-data arrival constrained and checked after routing | lock detector not built yet (pending) |
