#!/usr/bin/env python3
# ===========================================================================
# benches/pll_record.py : whole-PLL mode-change records, one corner
# ===========================================================================
"""SIGNOFF_RECORD numbers the record (ngspice takes every parameter as a number):

1, toggle: lock from a start of -0.45, en low for 20 ns at 500 ns, then a relock
    whose first error is SIGNOFF_RELOCK_PS, to within 10 ps.
2, late: the reference starts 50 ns after en.
3, runt: a 100 ps runt on ref 10 ns after en, then the reference 50 ns late.
4, stop: lock from -0.45, the reference stopped for 200 ns at 500 ns, restarted.
5, step: lock from -0.45, then the reference's phase steps at 500 ns so that
    the first error after it is SIGNOFF_RELOCK_PS plus the locked offset; en
    is never touched.

Prints lock before the event, relock time from the event's end, the first
error after it, vctrl's excursion, the offsets before and after, and the
relock's ringing (undershoot, period, half-cycle ratio, settling to 25, 5
and 2 ps). The toggle record adds en's low time and the placement runs it
took; it exits non-zero if no en rise within three runs gives the first
error asked. The step record adds slipped (1 if the error wrapped through
+-T/2 after the step, a cycle slip) and wraps, the number of such wraps.

The toggle record runs in two parts. The lock runs until 2-3 ns before en
may rise and writes every node's voltage there; short runs then continue
from that state, each with its own en rise, held while their operating
point is found, and the rise is corrected from the first error each gives,
since the ring's restart after 20 ns low (filter short of vpreset, nodes
left floating) differs from its start at time zero in the tuning run that
the first forecast assumes. The relock record continues from the same
state with the rise found. Every node is carried, not only the filter's:
nodes left floating while en is low (band capacitor plates, buffer and
qualifier stacks) keep their charge, and a continuation that held the
filter alone began 34 ps off the uninterrupted run, where one that holds
every node matches it to 0.1 ps.

The first error is the nearest clk0 edge's, so it can be no larger than
half the spacing of the two clk0 edges about that reference edge. The ring
restarts fast (about 914 ps between those edges at tt), so first errors
beyond about +-457 ps have no en rise, and the record fails there. It
prints that spacing as first_edge_spacing_ps, and a failed placement
gives it for each run.

The step record reaches those errors by the reference instead. The error
is e = t(clk0) - t(ref), positive when the output is late, so a positive
relock_ps moves every reference edge from the first at or after 500 ns
earlier by that much, and a negative one later. The cycle before the first
moved edge is shortened or stretched by the step with the calibrated duty
kept (a 510 ps cycle for +490 ps), so no runt or merged pulse comes near
half a cycle. Relock time counts from the first moved reference edge at
the source, and the first error is the one at that edge.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

import pll_lock as bench                               # noqa: E402
from pll_lock import ENABLE, FAILED, PERIOD, Stimulus  # noqa: E402
from sololock import measure                           # noqa: E402
from sololock.measure import MeasureError              # noqa: E402
from sololock.spice import SimulationError, environment_path  # noqa: E402

EVENT = 500e-9
ENABLE_LOW = 20e-9
REF_LATE = 50e-9
RUNT_AT = 10e-9
STOPPED = 200e-9
AFTER = 600e-9
BEFORE_WINDOW = 150e-9
RECORDS = {"1": "toggle", "2": "late", "3": "runt", "4": "stop", "5": "step"}

# en toggle: continuation from the lock's state, en rise placed by count
RESTART_MARGIN = 2e-9      # continuation starts at least this long before en may rise
RESTART_LEAD = 0.2e-9      # and this long before a reference source rise: ref low and settled
CUT = 30e-12               # state written over the last steps up to the restart
KEPT_BEFORE = 1e-9         # lock vectors kept from this long before the window before the event
TRIAL_AFTER = bench.FIRST_ERROR_AFTER + 3e-9   # first error's edge and its nearest clk0 edge
TOGGLE_RUNS = 3
TOGGLE_TOLERANCE = 10e-12


class PlacementError(MeasureError):
    pass


def placed(folder, vdd, band, vpreset, data, start_phase):
    delay = bench.reference_delay(data, vdd, start_phase)
    return bench.place(folder, vdd, band, vpreset, delay, start_phase)


# ---------------------------------------------------------------------------
# records of one run, times moved by offset for a continuation
# ---------------------------------------------------------------------------

def phase_record(data, vdd, offset=0.0, start=None):
    """(time, error) of each reference edge from en's rise, or from start."""
    start = bench.enable_time(data, vdd) if start is None else start
    reference = [edge for edge in bench.edges(data, vdd, "ref") if edge >= start]
    errors = measure.phase_errors(reference, bench.edges(data, vdd), PERIOD)
    return [(moment + offset, error) for moment, error in errors]


def control_record(data, offset=0.0):
    return [(moment + offset, volts) for moment, volts in zip(data["time"], data["vctrl"])]


def first_error(errors, resume):
    later = [error for moment, error in errors if moment >= resume + bench.FIRST_ERROR_AFTER]
    if not later:
        raise MeasureError("no phase error after the VCO has settled")
    return later[0]


# ---------------------------------------------------------------------------
# en toggle
# ---------------------------------------------------------------------------

def restart_time(delay, latest):
    """Latest time no later than `latest` that lies RESTART_LEAD before a reference source rise."""
    count = int((latest + RESTART_LEAD - delay) // PERIOD)
    return delay + count * PERIOD - RESTART_LEAD


def held_state(folder, restart):
    """Time and node voltages of the lock's last written step at or before restart."""
    moment, values = measure.row_at(measure.read_named_wrdata(os.path.join(folder, "lock_state.txt")), restart)
    # circuit nodes only: no branch currents, no nodes inside device models
    nodes = {name: volts for name, volts in values.items()
             if "#branch" not in name and not name.startswith("m.") and not name.startswith("cut-")}
    if "xpll.vctrl" not in nodes or "xpll.xlf.nzero" not in nodes:
        raise MeasureError("the lock's state lacks the filter nodes")
    return moment, nodes


def continuation(folder, vdd, band, vpreset, held, back_on, stop, name):
    """Run on from the held state, en rising at back_on; times as in the lock.

    held = (moment of the state, node voltages, next reference source rise).
    Returns the run, its phase errors and the spacing of the two clk0 edges
    about the first error's reference edge, which bounds that error to half
    of it.
    """
    moment, nodes, next_rise = held
    stimulus = Stimulus(next_rise - moment, stop - moment, enable=((back_on - moment, None),))
    data = bench.simulate(folder, name, bench.deck(band, vpreset, stimulus, initial=nodes))
    errors = phase_record(data, vdd, moment)
    reference = [edge + moment for edge in bench.edges(data, vdd, "ref")]
    feedback = [edge + moment for edge in bench.edges(data, vdd)]
    measured = min(edge for edge in reference if edge >= back_on + bench.FIRST_ERROR_AFTER)
    before = [edge for edge in feedback if edge <= measured]
    after = [edge for edge in feedback if edge > measured]
    if not before or not after:
        raise MeasureError("no clk0 edge on one side of the first error's reference edge")
    return data, errors, after[0] - before[-1]


def toggle(folder, vdd, band, vpreset, data, figures):
    """The lock's and the relock's records: (errors, vctrl, event, resume, stop)."""
    wanted = relock_wanted()
    delay = placed(folder, vdd, band, vpreset, data, -0.45)
    earliest = EVENT + ENABLE_LOW
    restart = restart_time(delay, earliest - RESTART_MARGIN)

    # lock, en falling at EVENT, up to the restart; every node written there
    lock = Stimulus(delay, restart + CUT / 2, enable=((ENABLE, EVENT),))
    kept_from = EVENT - BEFORE_WINDOW - KEPT_BEFORE
    text = bench.deck(band, vpreset, lock, snapshot=(kept_from, restart - CUT, restart + CUT / 2))
    locked = bench.simulate(folder, "lock", text)
    os.replace(os.path.join(folder, "state.txt"), os.path.join(folder, "lock_state.txt"))
    moment, nodes = held_state(folder, restart)
    held = (moment, nodes, restart + RESTART_LEAD)

    # forecast from the tuning run, then correct the rise by the miss; the
    # rise stays within one period of the earliest, so en is low 20-21 ns
    back_on = earliest + measure.wrap(wanted + 0.45 * PERIOD, PERIOD) % PERIOD
    misses, spacings = [], []
    for attempt in range(TOGGLE_RUNS):
        _, errors, spacing = continuation(folder, vdd, band, vpreset, held, back_on,
                                          back_on + TRIAL_AFTER, f"place_relock{attempt + 1}")
        miss = measure.wrap(first_error(errors, back_on) - wanted, PERIOD)
        misses.append(miss)
        spacings.append(spacing)
        if abs(miss) <= TOGGLE_TOLERANCE:
            break
        back_on = earliest + (back_on - miss - earliest) % PERIOD
    else:
        achieved = ", ".join(f"{(wanted + miss) * 1e12:+.1f}" for miss in misses)
        spaced = ", ".join(f"{spacing * 1e12:.1f}" for spacing in spacings)
        raise PlacementError(f"no en rise within {TOGGLE_RUNS} runs gives a first error of "
                             f"{wanted * 1e12:+.1f} ps within {TOGGLE_TOLERANCE * 1e12:.0f} ps: "
                             f"first errors {achieved} ps, clk0 edges about them {spaced} ps apart")
    figures["en_low_ns"] = (back_on - EVENT) * 1e9
    figures["placement_runs"] = len(misses)

    stop = back_on + AFTER
    relock, errors, spacing = continuation(folder, vdd, band, vpreset, held, back_on, stop, "record")
    figures["first_edge_spacing_ps"] = spacing * 1e12
    achieved = first_error(errors, back_on)
    if abs(measure.wrap(achieved - wanted, PERIOD)) > TOGGLE_TOLERANCE:
        raise PlacementError(f"the relock record's first error {achieved * 1e12:+.1f} ps differs from "
                             f"its placement run's, asked {wanted * 1e12:+.1f} ps")
    all_errors = phase_record(locked, vdd, start=ENABLE) + [(t, e) for t, e in errors if t >= back_on]
    vctrl = control_record(locked) + control_record(relock, moment)
    return all_errors, vctrl, EVENT, back_on, stop


# ---------------------------------------------------------------------------
# reference phase step
# ---------------------------------------------------------------------------

def relock_wanted():
    wanted = float(environment_path("SIGNOFF_RELOCK_PS")) * 1e-12
    if not -PERIOD / 2 < wanted <= PERIOD / 2:
        raise SystemExit(f"relock_ps {wanted * 1e12:g} outside (-500, 500]")
    return wanted


def step_stimulus(delay, wanted):
    """Reference stepped at EVENT so that the first error after it is `wanted` more."""
    stimulus = Stimulus(delay, EVENT + AFTER, step=(EVENT, -wanted))
    # stop a quarter cycle past a reference edge, not on it: the deck's stop
    # and the source's breakpoint there, written with different digits, lay
    # 0.2 as apart and ngspice stopped with 'timestep too small'
    stimulus.stop = stimulus.step_edge() + AFTER + PERIOD / 4
    return stimulus


def step(folder, vdd, band, vpreset, data, figures):
    """The lock's and the relock's records in one run: (errors, vctrl, event, resume, stop)."""
    wanted = relock_wanted()
    delay = placed(folder, vdd, band, vpreset, data, -0.45)
    stimulus = step_stimulus(delay, wanted)
    moved = stimulus.step_edge()
    run = bench.simulate(folder, "record", bench.deck(band, vpreset, stimulus))
    errors = phase_record(run, vdd)
    wraps = measure.wraps([(moment, error) for moment, error in errors if moment >= moved], PERIOD)
    figures["slipped"] = 1 if wraps else 0
    figures["wraps"] = len(wraps)
    return errors, control_record(run), moved, moved, stimulus.stop


# ---------------------------------------------------------------------------
# late reference, runt, stopped reference: one run each
# ---------------------------------------------------------------------------

def stimulus_for(record, folder, vdd, band, vpreset, data):
    """The stimulus, the event's end (relock counts from it) and the event's start."""
    if record == "late":
        start = ENABLE + REF_LATE
        return Stimulus(0.3e-9, start + AFTER, ref_start=start), start, ENABLE
    if record == "runt":
        start = ENABLE + REF_LATE
        return Stimulus(0.3e-9, start + AFTER, ref_start=start, runts=[ENABLE + RUNT_AT]), start, ENABLE
    if record == "stop":
        delay = placed(folder, vdd, band, vpreset, data, -0.45)
        back = EVENT + STOPPED
        return Stimulus(delay, back + AFTER, gaps=[(EVENT, back)]), back, EVENT
    raise SystemExit(f"unknown record {record!r}: toggle, late, runt or stop")


def single(record, folder, vdd, band, vpreset, data):
    stimulus, resume, event = stimulus_for(record, folder, vdd, band, vpreset, data)
    data = bench.simulate(folder, "record", bench.deck(band, vpreset, stimulus))
    return phase_record(data, vdd), control_record(data), event, resume, stimulus.stop


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {FAILED if value is None else value:.6g}")


def relock_figures(errors, vctrl, event, resume, stop, vpreset, figures, first_after=bench.FIRST_ERROR_AFTER):
    # before the event, for the records that lock first
    if event > ENABLE:
        before = [error for moment, error in errors if event - BEFORE_WINDOW <= moment <= event]
        if len(before) < 3:
            raise MeasureError("too few errors before the event")
        mean_before = sum(before) / len(before)
        figures["locked_before"] = 1 if all(abs(e - mean_before) <= 25e-12 for e in before) else 0
        figures["offset_before_ps"] = mean_before * 1e12
        locked_vctrl = [v for t, v in vctrl if event - BEFORE_WINDOW <= t <= event]
        reference_vctrl = sum(locked_vctrl) / len(locked_vctrl)
    else:
        reference_vctrl = vpreset

    # relock after it
    after = [(moment, error) for moment, error in errors if moment >= resume]
    if not after:
        raise MeasureError("no phase error after the event")
    settled = [error for moment, error in after if moment >= resume + first_after]
    figures["first_error_ps"] = settled[0] * 1e12 if settled else FAILED
    figures["vctrl_excursion_mv"] = max(abs(v - reference_vctrl) for t, v in vctrl if t >= event) * 1e3
    try:
        lock = measure.lock_figures(errors, resume, stop, PERIOD)
        locked = lock["steady"]
    except MeasureError:
        lock, locked = None, False
    figures["locked_after"] = 1 if locked else 0
    figures["relock_ns"] = lock["lock_time"] * 1e9 if locked else FAILED
    figures["offset_after_ps"] = lock["final"] * 1e12 if lock else FAILED
    if locked:
        ring = measure.ringing(after, lock["final"])
        figures["undershoot_ps"] = None if ring["undershoot"] is None else ring["undershoot"] * 1e12
        figures["ring_period_ns"] = None if ring["period"] is None else ring["period"] * 1e9
        figures["half_cycle_ratio"] = ring["ratio"]
        for tolerance in (25, 5, 2):
            try:
                settle = measure.settle_time(after, lock["final"], tolerance * 1e-12, resume) * 1e9
            except MeasureError:
                settle = None
            figures[f"settle_{tolerance}ps_ns"] = settle
    return figures


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    number = environment_path("SIGNOFF_RECORD")
    record = RECORDS.get(number.split(".")[0])
    if record is None:
        raise SystemExit(f"unknown record {number!r}: 1 toggle, 2 late, 3 runt, 4 stop, 5 step")
    tuned = bench.tune(folder, vdd)
    if tuned is None:
        report({"tune_runs_failed": 1})
        return
    band, vpreset, data, _ = tuned
    figures = {"band": band, "vpreset": vpreset}
    first_after = bench.FIRST_ERROR_AFTER
    if record == "toggle":
        errors, vctrl, event, resume, stop = toggle(folder, vdd, band, vpreset, data, figures)
    elif record == "step":
        errors, vctrl, event, resume, stop = step(folder, vdd, band, vpreset, data, figures)
        first_after = 0.0
    else:
        errors, vctrl, event, resume, stop = single(record, folder, vdd, band, vpreset, data)
    report(relock_figures(errors, vctrl, event, resume, stop, vpreset, figures, first_after))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pll_record: {error}", file=sys.stderr)
        sys.exit(1)
