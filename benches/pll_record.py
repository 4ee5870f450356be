#!/usr/bin/env python3
# ===========================================================================
# benches/pll_record.py : whole-PLL mode-change records, one corner
# ===========================================================================
"""SIGNOFF_RECORD numbers the record (ngspice takes every parameter as a number):

1, toggle: lock from a start of -0.45, en low for 20 ns at 500 ns, then a relock
    whose first error is SIGNOFF_RELOCK_PS.
2, late: the reference starts 50 ns after en.
3, runt: a 100 ps runt on ref 10 ns after en, then the reference 50 ns late.
4, stop: lock from -0.45, the reference stopped for 200 ns at 500 ns, restarted.

Prints lock before the event, relock time from the event's end, the first
error after it, vctrl's excursion, the offsets before and after, and the
relock's ringing (undershoot, period, half-cycle ratio, settling to 25, 5
and 2 ps).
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
RECORDS = {"1": "toggle", "2": "late", "3": "runt", "4": "stop"}


def placed(folder, vdd, band, vpreset, data, start_phase):
    delay = bench.reference_delay(data, vdd, start_phase)
    return bench.place(folder, vdd, band, vpreset, delay, start_phase)


def stimulus_for(record, folder, vdd, band, vpreset, data):
    """The stimulus, the event's end (relock counts from it) and the event's start."""
    if record == "toggle":
        wanted = float(environment_path("SIGNOFF_RELOCK_PS")) * 1e-12
        delay = placed(folder, vdd, band, vpreset, data, -0.45)
        # the ring restarts the same way after each en rise, so moving the
        # second rise by shift moves the first error after it by shift
        shift = measure.wrap(wanted - (-0.45 * PERIOD), PERIOD) % PERIOD
        back_on = EVENT + ENABLE_LOW + shift
        stop = back_on + AFTER
        return Stimulus(delay, stop, enable=((ENABLE, EVENT), (back_on, None))), back_on, EVENT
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


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {FAILED if value is None else value:.6g}")


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    number = environment_path("SIGNOFF_RECORD")
    record = RECORDS.get(number.split(".")[0])
    if record is None:
        raise SystemExit(f"unknown record {number!r}: 1 toggle, 2 late, 3 runt, 4 stop")
    tuned = bench.tune(folder, vdd)
    if tuned is None:
        report({"tune_runs_failed": 1})
        return
    band, vpreset, data, _ = tuned
    stimulus, resume, event = stimulus_for(record, folder, vdd, band, vpreset, data)
    data = bench.simulate(folder, "record", bench.deck(band, vpreset, stimulus))

    start = bench.enable_time(data, vdd)
    reference = [edge for edge in bench.edges(data, vdd, "ref") if edge >= start]
    errors = measure.phase_errors(reference, bench.edges(data, vdd), PERIOD)
    figures = {"band": band, "vpreset": vpreset}

    # before the event, for the records that lock first
    if event > ENABLE:
        before = [error for moment, error in errors if event - BEFORE_WINDOW <= moment <= event]
        if len(before) < 3:
            raise MeasureError("too few errors before the event")
        mean_before = sum(before) / len(before)
        figures["locked_before"] = 1 if all(abs(e - mean_before) <= 25e-12 for e in before) else 0
        figures["offset_before_ps"] = mean_before * 1e12
        locked_vctrl = [v for t, v in zip(data["time"], data["vctrl"]) if event - BEFORE_WINDOW <= t <= event]
        reference_vctrl = sum(locked_vctrl) / len(locked_vctrl)
    else:
        reference_vctrl = vpreset

    # relock after it
    stop = stimulus.stop
    after = [(moment, error) for moment, error in errors if moment >= resume]
    if not after:
        raise MeasureError("no phase error after the event")
    settled = [error for moment, error in after if moment >= resume + bench.FIRST_ERROR_AFTER]
    figures["first_error_ps"] = settled[0] * 1e12 if settled else FAILED
    excursion = max(abs(v - reference_vctrl) for t, v in zip(data["time"], data["vctrl"]) if t >= event)
    figures["vctrl_excursion_mv"] = excursion * 1e3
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
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pll_record: {error}", file=sys.stderr)
        sys.exit(1)
