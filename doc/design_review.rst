.. ==========================================================================
.. design_review.rst : faults found in the SoloLock plan
.. ==========================================================================

SoloLock design review
======================

1. Scope
--------

The plan was read before any circuit existed, and again once the first
transistor cut was in hand. Each entry below is a case that held for the plan,
worked through by hand and, where a block existed, by the shortest simulation
that shows it. The last column names the test or run that covers the case, or
the part that will.

2. Findings
-----------

The table below lists each case with its severity (high: the loop fails its
function or a binding row; medium: a row can fail at some corner or condition;
low: cost or reporting).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 1.62 V, -40 C and 1.1 V control, pfet loads biased straight
       from ``vctrl`` reach threshold, so the ring stops or latches and Kvco
       soars.
     - high
     - ``vctrl`` drives a degenerated nfet V-to-I with a current floor from
       ``nbias``. Kvco is positive, so ``ref`` goes to the detector's ``a``.
       A point that does not oscillate prints a failing value.
     - ``vco_start`` and ``vco_tune`` at every corner
   * - R2
     - Near half a cycle of error the reset window (duty x T - e) closes, both
       outputs stay high and the phase drifts.
     - high
     - Delay chains keep the delayed inputs high for half a cycle plus a
       stretch x of about the reset time (43 ps at typical), so a single
       reset window exists up to 490 ps (design failures, entry 9); the
       extracted cell misses it at ss (400 ps), listed as pending.
     - ``pdcp_gain`` at 400-499 ps on both sides, project row
       ``detector_sign_range`` (at least 490 ps, every corner)
   * - R3
     - Pump source drains parked at a rail swing at every edge and carry
       several fC per cycle, which moves the offset with ``vctrl``.
     - high
     - Dummy switches steer each off-current into ``vdum``, which
       ``sololock_fol`` holds on ``vctrl``.
     - ``pdcp_zero`` and ``pdcp_gain`` at 0.5, 0.8 and 1.1 V
   * - R4
     - The detector and pump run before the ring does, so the first errors
       and the +-0.45 starts are not what the rows claim.
     - medium
     - Held state with ``clk0`` and ``clk120`` high, deterministic start from
       ``en``, reference placed at the detector's first compared edge, the
       first reference edge after ``run`` rises (third revision, T1).
     - project row ``start_error`` on that edge; ``make records`` (``en`` toggle at 16
       relock phases, late reference, runt, stopped reference)
   * - R5
     - The margin budget counted R once, although the margin follows
       Icp R^2 C1 Kvco.
     - medium
     - Loop values recomputed from the measured Kvco and detector gain in
       the porting note. R was halved to 1 kOhm, since 2 kOhm gave 42 deg.
     - locked row ``model_phase_margin`` on ``model_loop`` (every corner,
       the loop model's simulated margin with the equation's beside it);
       planted fault ``lf_zero_resistor``, aimed at that margin; project
       row ``filter_zero_resistor`` (1 kOhm within 20% at every corner, on
       the filter's own bench)
   * - R6
     - Bands of +-20% with 20% spacing leave gaps in 0.85-1.15 GHz.
     - medium
     - Bands of at least +-25% and a coverage-margin row.
     - project row ``vco_coverage_margin``
   * - R7
     - Whole-PLL runs of 800 ns at every corner overrun the CI time.
     - low
     - 600 ns runs, tuning in at most 8 short runs, faults on short benches.
     - bench run times at ss and CI wall time in the README
   * - R8
     - The power budget summed to 11.8 mW against 12 mW once wires and
       ``ibias`` were counted.
     - medium
     - Budget rebuilt at 9.8 mW. Each block's power is measured on its own
       bench.
     - locked row ``power``, block powers in the README
   * - R9
     - Gain "within 25% of typical" could not be measured across benches.
     - medium
     - One gain row per corner and two goals on their ratios.
     - locked rows ``transfer_gain_*`` and their goals
   * - R10
     - The lock detector asserts on a stopped tap, and sooner than 512 ns
       after lock.
     - medium
     - Activity check without a tap-clocked flop (two flags cleared by the
       tap's levels), hold-off from ``en`` and from every unexpected sample,
       and ``ref_ok`` from the macro's qualifier for a stopped reference
       (design failures, entry 15).
     - locked rows ``lockdet_bench`` and ``lockdet_reset``: cases stopped
       tap high and low, ``en`` low, start inside the window, phase steps
       after lock, loop held at half a cycle, reference lost and restored;
       planted fault ``lockdet_count_short``
   * - 1
     - With the plan's chains (d = 120 ps, x = 150 ps), at e = +450 ps the
       delayed inputs overlap twice per cycle, so ``up`` and ``dn`` both last
       about d and the net charge is near zero from about e = 350 ps.
     - high
     - The chains were first sized with x near zero, so the delayed inputs
       overlap once per cycle. A stretch of about the reset time then let
       the true window outlast the reset while the spurious one, 2 (T/2 - e)
       shorter, does not.
     - ``pdcp_gain.sign_range_ps`` and ``monotonic``
   * - 2
     - After enable, a temperature drift moves ``vctrl`` away from the
       fixed ``vpreset``, and the source drains carry C x dV between the two
       at every edge, shifting the zero-charge crossing.
     - high
     - The first cut's crossing offset was removed at its cause, a runt
       pulse on the down switch. With ``vctrl`` 100 mV either side of
       ``vpreset`` the first cut's crossing stayed within 10.3, 9.2 and
       19.5 ps at tt, ss and ff; the extracted second revision missed it
       (32.7, 18.1 and 63.7 ps), since the mended pump gain (0.055 fC/ps)
       turns the same 3.6 fC per 100 mV into more skew. The dummies now
       steer into ``vdum``, held on ``vctrl`` by ``sololock_fol`` (design
       failures, entry 12); ``pdcp_drift`` gave 0.20, 5.30 and 1.86 ps at
       tt, ss and ff (``.ci/run`` on commit a12285a), and ``fol_dc`` shows the follower's step response (overshoot
       0-1.7 %, settled to 2 % in 8-11 ns) and offset at every corner.
     - project row ``drift_phase_offset`` on ``pdcp_drift`` (at most 25 ps,
       every corner)
   * - 3
     - Clock-tree delay on the divided clock and buffer delay on ``clk120``
       can move the lock detector's first sampling flop onto a tap edge, so
       ``lock`` never asserts or keeps dropping.
     - medium
     - The first sampling flop is clocked from the pin ahead of the tree,
       and its clock-to-data arrival, with setup and hold, is constrained
       inside the tap's stable window at every corner and checked after
       routing. No flop is clocked by the tap.
     - locked rows ``lockdet_route``, ``lockdet_setup_slack`` and
       ``lockdet_hold_slack`` on ``lockdet_flow``, whose worst setup and
       hold at the slow corner are the tap window on ``tap_sample``

3. Second revision
------------------

The first transistor cut was run outside its own benches (a detector-plus-pump
bench with ammeters on the switch drains, the whole PLL through mode changes)
and the revised plan was read again. The table below keeps those cases in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Reference held low until 50 ns after ``en``: ``dn`` stays set,
       ``vctrl`` falls from 0.815 to 0.703 V and the loop had not locked
       950 ns after the first reference edge.
     - high
     - Reference-present qualifier ``sololock_qual``: ``run`` rises on the
       fifth reference edge and holds detector and filter until then.
     - project rows ``late_reference_lock`` (every corner), ``qual_set_edges``,
       ``qual_clear``, ``qual_glitch``; ``make records`` (late reference)
   * - S2
     - A relock after an ``en`` toggle rang at 46 ns, each half-cycle 0.68 of
       the one before, while the hand calculation gave 56 deg.
     - high
     - The VCO's control lag was 5-6.6 ns (``vco_step``), not the estimated
       1.4 ns. The control path was rebuilt: 0.29 ns to 63% at every corner.
     - project row ``vco_control_lag``; ``make records`` (``en`` toggle);
       ``model_phase_margin``; ``make model-toggle`` (the model's relock
       beside the transistors'); goal ``model_lock_error_pct`` (pending,
       design failures, entry 14)
   * - S3
     - The down switch carried 58-61 uA in short pulses against 50 uA
       static, and the crossing moved 9 ps for 10 fF on one switch gate.
     - high
     - The down dummy turned off before the main switch turned on; it now
       has its own skewed inverter (design failures, entry 7). Output
       stages were strengthened (entry 8).
     - project row ``gate_net_sensitivity`` on ``pdcp_gatenet`` (open at
       ss, listed as pending)
   * - S4
     - ``clk0`` at 53% duty ends the sign range below the 440-460 ps starts;
       the reference reached the detector at 52%.
     - medium
     - Buffer tails biased from ``nbias``; ``pll_lock`` calibrates the
       reference to 50% at the pin and prints both duties.
     - project row ``clk0_duty`` on ``vco_step``; ``pdcp_sign`` with each
       input at 49 and 51% (``make records``)
   * - S5
     - Wrong-sign charge on both sides of T/2 makes half a cycle a stable
       false lock.
     - high
     - Stretched delayed inputs keep the sign to 490 ps on both sides on the
       schematic. On the extracted cell at tt a start at +495 ps, beyond the
       late side's 490.2 ps, is not pushed back but crosses half a cycle and
       slips one cycle; none dwells there. On the extracted cell this holds at tt and ff; at ss the early
       side has the wrong sign beyond 450 ps (open, design failures, entry 11).
     - ``detector_sign_range``; ``pdcp_gain`` prints the charge at 470-499 ps
       on both sides; ``make records`` (relock at +-450, +-470, +-490 and
       +-497 ps from a reference step, recorded runs section 6; at tt a
       start at +495 ps slipped one cycle and relocked, none dwelt at half a
       cycle); ``lockdet_bench`` (loop held at half a cycle never asserts
       ``lock``)
   * - S6
     - Drawn as two cells, the switch-gate nets would never be extracted.
     - medium
     - Detector and pump drawn as one cell, ``sololock_pdcp``, with the
       switch gates routed inside it as matched pairs.
     - ``signoff/sololock_pdcp.toml`` (DRC, LVS, row); every pump and
       detector row of ``signoff/sololock.toml`` runs on the extracted cell
   * - S7
     - A one-shot qualifier is set by one runt and kept when the reference
       stops.
     - high
     - ``run`` needs five consecutive reference edges and clears after about
       four ``clk0`` cycles without one.
     - project rows ``qual_runt``, ``qual_clear``; ``make records`` (runt,
       stopped reference)

4. Third revision
-----------------

The landed design was run again on a clean clone, run outside its own benches
(transistor jitter transfer, slow-corner starts, crossings, an independent
detector-plus-pump bench) and read line by line. The cases below are those
where a row passed on a narrower case than it claims.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The ring's first periods after ``en`` run short and the detector first
       compares when ``run`` rises, so starts of -0.45 and +0.45 placed 3 ns
       after ``en`` reached that edge as +0.38 to +0.40 of a cycle: one case,
       and the early side was never captured from ``en``.
     - high
     - The start error is the error at the first reference edge after
       ``run`` rises; ``pll_lock`` and ``model_lock`` place both starts
       there. From -0.45 at tt the ring's short periods carry the error
       through half a cycle and the loop captures after one slip (design
       failures, entry 16).
     - project row ``start_error`` on the compared edge at every corner;
       ``make starts`` (-0.47 and -0.49 at ss, recorded runs section 7)
   * - T2
     - The model locked 49% faster than the transistors: its detector
       compared the edge that raises ``run``, and its VCO law, pump currents
       and charge law were idealised.
     - medium
     - The model holds its detector while ``run`` is low; ``run``'s delay,
       the release step, the VCO law over +-50 mV of the locked control, the
       pump with the follower and the charge over +-499 ps come from block
       runs at the corner; the model has no default parameters.
     - goal ``model_lock_error_pct``; ``make trajectory`` (first 100 ns,
       both starts, ``doc/trajectory_typical.png``)
   * - T3
     - The lock detector asserted on the 128th expected sample, its bench
       read the expected counts from the design, and the sample depends on
       where ``clk_ref8`` falls.
     - medium
     - ``lock`` on the 64th equal sample, cleared on the first that differs,
       hold-off only while ``en`` or ``ref_ok`` is low; the bench's counts
       are the specification's numbers; ``clk_ref8`` window stated in the
       datasheet.
     - ``lockdet_bench`` (cases with ``clk_ref8`` late by 0-0.8 ns and the
       tap at 0.875 and 1.125 GHz; misses listed)
   * - T4
     - The follower of ``vctrl`` is a feedback amplifier whose stability was
       never shown at ss.
     - medium
     - None needed: small steps with the drawn pump on its output give at
       most 2.9% overshoot at every corner and level.
     - project row ``follower_stability`` on ``fol_dc``, every corner
   * - T5
     - CI repeated the same work: 17 tuning searches and 5 sets of model
       block runs, 64-93 minutes.
     - low
     - The lock bench's band survey is one run; its placement starts from
       the last tuning run; the model's block runs take no longer than before.
     - CI wall time and each bench's time at ss in the README
   * - T6
     - Offset and lock need ``ref`` from a clkbuf_4, no wire added on
       ``clk0`` and a settled preset, unstated; the acquisition bench's
       VCO law is read early.
     - medium
     - Conditions stated; 1.10 GHz at ss failing.
     - datasheet, sections 2-4, 9-11

5. Acquisition mode
-------------------

The plan's acquisition mode (the macro finds its band and preset from
``en``) was read against the landed design before it was built. Each
finding below names the block that answers it and the row or bench that
covers it; the figures are in the README's results table and the
datasheet, section 11.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - A divider rated to 1.4 GHz drops pulses when the search drives the
       VCO to 1.67 GHz, and sampling ``fb8`` with ``ref8`` aliases 1.10 GHz
       onto 0.90 GHz.
     - high
     - ``sololock_div8``: a ripple of single-clock toggle stages, every
       state legal, sized for 1.8 GHz at ss. The logic counts both edges of
       ``fb8`` in its own domain and passes the counts across Gray-coded
       through two flops.
     - project rows ``div8_ratio`` (0.35-1.8 GHz) and ``div8_start`` at
       every corner; ``acq_bench`` (a start in band 3 at code 127 at ff);
       ``acq_setup_slack`` with ``fb8`` timed at 225 MHz
   * - U2
     - A standard-cell flop clocked by ``ref8`` samples the tap outside its
       500 ps window at ss.
     - high
     - A transistor flop inside the reference's divider, clocked by the
       reference itself, samples ``clk120`` once in eight cycles, four
       cycles from ``ref8``'s edge, and holds it (``tap_s``); the lock
       detector reads ``tap_s`` as a plain synchronous input.
     - project rows ``div8_tap_margin`` and ``div8_tap_hold`` at every
       corner; ``lockdet_bench``
   * - U3
     - Exact count equality chatters at true lock.
     - medium
     - The lock detector's count check in ``acq`` mode accepts 64 +- 1
       counts of ``fb8`` over a 64-cycle window of ``ref8``.
     - ``lockdet_bench`` cases: ``fb8`` in step, one count and two counts
       off, and the tap at 0.875 and 1.125 GHz in ``acq`` mode
   * - U4
     - The hand-over error sits at the edge of the pull-in, and the search
       can end where the margin fails.
     - high
     - The band is chosen at mid code nearest the reference; the search
       ends within 0.5%, half the 1% pull-in that the rows hold at every
       corner; the margin is computed at the lowest Kvco the search can end
       on.
     - project rows ``pull_in_plus``, ``pull_in_minus``, ``handover_lock``,
       ``handover_spo``, ``acq_final_error``, ``margin_low_kvco`` and the
       DAC's ``dac_step`` and ``dac_settle`` (into the filter, through the
       lvt preset gates)
   * - U5
     - A reference lost during a window corrupts a decision, and nothing
       restarts the search.
     - high
     - ``sololock_qual`` gives ``refp``, its reference-present flag before
       the ``hold`` gate; a window in which it fell is repeated; ``acq_en``
       is taken as ``en`` rises.
     - ``acq_bench`` cases: the reference lost inside the first and the
       last window, ``en`` and ``acq_en`` toggled; project row
       ``acq_window`` (ideal clocks: the loss in the first, a middle and
       the last window, each counted again, the same band and code);
       project rows ``qual_hold``, ``qual_hold_release``,
       ``qual_refp_edges``; planted fault ``acq_window_not_repeated``,
       caught by ``acq_window``
