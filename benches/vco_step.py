#!/usr/bin/env python3
# ===========================================================================
# benches/vco_step.py : VCO control-to-frequency lag, one corner
# ===========================================================================
"""Tunes the VCO to 1.000 GHz, steps vctrl both ways and times the answer.

Prints lag_ns, lag63_ns (worst of both signs), kvco_mhz_per_v, band,
vctrl, f_ghz, vco_power_mw, buf_power_mw, clk0_duty_pct and
clk0_duty_error_pct.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sololock import measure, tuning                  # noqa: E402
from sololock.measure import MeasureError             # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402

ENABLE = 1e-9
TUNE_STOP = 14e-9
TUNE_FROM = 6e-9
TUNE_RUNS = 8
TUNE_TOLERANCE = 2e-3
KVCO_GUESS = 1.4e9
STEP_AT = 15e-9
STEP_STOP = 35e-9
STEP_VOLTS = 0.02
STEP_EDGE = 20e-12
# the filter's C2 (3 pF) holds vctrl above the loop's crossover: it is
# 180 Ohm at 300 MHz, where a 0.5 ns lag costs 54 degrees, and less above,
# so the VCO's gate is driven from about 100 Ohm
SOURCE_OHMS = 100
FIT_AFTER = 4e-9
FIT_TAUS = 6
FIT_SPAN = 5e-9
STAGES = ["0", "1", "2"]
FAILED = 9999.0
# frequency law for the loop model: after the record, the control held at
# each offset for LAW_HOLD, the frequency read over its last LAW_SPAN
LAW_HOLD = 4e-9
LAW_SPAN = 2.5e-9

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


# ---------------------------------------------------------------------------
# lag measurement
# ---------------------------------------------------------------------------

def ring_crossings(data):
    """Zero crossings of the three differential stage outputs, merged in time.

    Returns a list of (time, label), six per cycle, label naming the stage
    and direction so that two runs can be checked edge for edge.
    """
    found = []
    for stage in STAGES:
        difference = [p - n for p, n in zip(data[f"p{stage}"], data[f"n{stage}"])]
        for direction in ("rise", "fall"):
            found += [(moment, stage + direction) for moment in measure.crossings(data["time"], difference, 0.0, direction)]
    return sorted(found)


def excess_phase(base, stepped, frequency):
    """Excess phase in cycles of the stepped run, at each of its crossings.

    Crossing k of both runs is the same point of the cycle, so the stepped
    run leads by frequency x (t_base[k] - t_stepped[k]).
    """
    count = min(len(base), len(stepped))
    if count < 12:
        raise MeasureError(f"only {count} ring crossings to compare")
    if [label for _, label in base[:count]] != [label for _, label in stepped[:count]]:
        raise MeasureError("the two runs' ring crossings do not follow the same order")
    return [(stepped[k][0], frequency * (base[k][0] - stepped[k][0])) for k in range(count)]


def fit_line(points):
    """Least-squares slope and intercept of (x, y) points."""
    if len(points) < 3:
        raise MeasureError("fewer than three points to fit")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("points to fit share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def frequency_steps(base, stepped, frequency):
    """Instantaneous frequency difference per crossing interval: (t, df).

    An interval covers the same phase in both runs, frequency x its base
    length, so unequal spacing of the six crossings cancels.
    """
    count = min(len(base), len(stepped))
    steps = []
    for k in range(count - 1):
        stepped_span = stepped[k + 1][0] - stepped[k][0]
        base_span = base[k + 1][0] - base[k][0]
        if stepped_span <= 0 or base_span <= 0:
            raise MeasureError("ring crossings out of order")
        steps.append(((stepped[k][0] + stepped[k + 1][0]) / 2,
                      frequency * (base_span / stepped_span - 1)))
    return steps


def step_lag(base, stepped, frequency, step_time, stop):
    """Lag, 63% time and frequency step of a control step at step_time.

    For a first-order lag the excess phase tends to df (t - step_time - lag):
    the late part is fitted and its time intercept gives the lag. The 63%
    time is where the per-interval frequency difference first reaches 0.63
    df. The fit starts FIT_TAUS 63% times (at least FIT_AFTER) after the
    step and must span FIT_SPAN, or the lag is not measured.
    """
    phase = excess_phase(base, stepped, frequency)
    steps = frequency_steps(base, stepped, frequency)

    # coarse frequency step from the last half of the record, for the 63% point
    late = [(t, df) for t, df in steps if t >= (step_time + stop) / 2]
    if len(late) < 6:
        raise MeasureError("too few crossings after the step")
    coarse = sum(df for _, df in late) / len(late)
    if coarse == 0:
        raise MeasureError("no frequency step")
    after = [(t, df / coarse) for t, df in steps if t > step_time]
    reach = None
    for (t1, r1), (t2, r2) in zip([(step_time, 0.0)] + after, after):
        if r2 >= 0.63:
            reach = t1 + (0.63 - r1) * (t2 - t1) / (r2 - r1) if r2 != r1 else t2
            break
    if reach is None:
        raise MeasureError("the frequency never reaches 63% of its step")
    lag63 = reach - step_time

    start = step_time + max(FIT_AFTER, FIT_TAUS * lag63)
    if stop - start < FIT_SPAN:
        raise MeasureError(f"63% time {lag63 * 1e9:.3f} ns leaves too short a record to fit")
    slope, intercept = fit_line([(t, p) for t, p in phase if start <= t <= stop])
    if slope * coarse <= 0:
        raise MeasureError("fitted frequency step of the wrong sign")
    return {"lag": -intercept / slope - step_time, "lag63": lag63, "df": slope}


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def deck(band, volts, step, stop, law=()):
    """VCO, buffers and bias with the top level's loads; vctrl from a PWL through SOURCE_OHMS.

    law lists control offsets held for LAW_HOLD each after STEP_STOP.
    """
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = float(environment_path("SIGNOFF_VDD"))
    band1, band0 = (vdd if band & 2 else 0.0), (vdd if band & 1 else 0.0)
    return f"""* sololock vco_step
.include "{header}"
.include "{netlist}"

* VCO, buffers and bias on supplies of their own, for their power
Vdd   vdd    0 {vdd}
Vdbf  vbuf   0 {vdd}
Vdbs  vbias  0 {vdd}
Vdb   vddb   0 {vdd}
Ib    vddb   ibias 50u
Xbias ibias en nbias vbias 0 sololock_bias

* enable through a kit clock buffer
Ven   enin   0 PWL(0 0 {ENABLE - 20e-12:.6e} 0 {ENABLE + 20e-12:.6e} {vdd})
Xen   enin 0 0 vddb vddb en sky130_fd_sc_hd__clkbuf_4
Vb1   band1  0 {band1}
Vb0   band0  0 {band0}

* control: the edge is in every run, of size zero when unstepped
Vc    vsrc   0 PWL(0 {volts:.6f} {STEP_AT:.6e} {volts:.6f} {STEP_AT + STEP_EDGE:.6e} {volts + step:.6f}{staircase(volts + step, law)})
Rc    vsrc   vctrl {SOURCE_OHMS}

Xvco  vctrl en band1 band0 nbias p0 n0 p1 n1 p2 n2 vdd 0 sololock_vco
Xbuf0 p0 n0 en nbias clk0   vbuf 0 sololock_buf
Xbuf1 p1 n1 en nbias load1  vbuf 0 sololock_buf
Xbuf2 p2 n2 en nbias clk120 vbuf 0 sololock_buf

* top level's wire estimates
Cw_clk0 clk0   0 30f
Cw_c120 clk120 0 30f
Cw_ld1  load1  0 30f
Cw_ctl  vctrl  0 20f
Cw_nb   nbias  0 30f

* clk0 into the detector's b chain (reference input held low) and a kit buffer
Xpd   0 clk0 en up upb dn dnb vddb 0 sololock_pd
Xl0   clk0   0 0 vddb vddb out0   sky130_fd_sc_hd__clkbuf_4
Xl2   clk120 0 0 vddb vddb out120 sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
set wr_singlescale
save p0 n0 p1 n1 p2 n2 clk0 vctrl en vdd#branch vdbf#branch
tran 1p {stop:.6e} 0 2p
wrdata wave.txt v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(clk0) v(vctrl) v(en) i(vdd) i(vdbf)
.endc
.end
"""


def staircase(held, law):
    """PWL points of the law's control levels after STEP_STOP."""
    points, level = [], held
    for index, offset in enumerate(law):
        moment = STEP_STOP + index * LAW_HOLD
        points += [(moment, level), (moment + STEP_EDGE, held + offset)]
        level = held + offset
    return "".join(f" {moment:.6e} {value:.6f}" for moment, value in points)


def law_points(crossings, volts, law):
    """(control, frequency) at each law level from the ring crossings.

    Each of the six crossing labels gives its own mean period over the
    level's last LAW_SPAN; their frequencies are averaged.
    """
    points = []
    for index, offset in enumerate(law):
        stop = STEP_STOP + (index + 1) * LAW_HOLD
        start = stop - LAW_SPAN
        values = []
        for label in {label for _, label in crossings}:
            times = [t for t, name in crossings if name == label and start <= t <= stop]
            if len(times) < 2:
                raise MeasureError(f"ring crossings missing at the law level {offset * 1e3:+.0f} mV")
            values.append((len(times) - 1) / (times[-1] - times[0]))
        if len(values) != 6:
            raise MeasureError(f"{len(values)} ring crossing labels at the law level {offset * 1e3:+.0f} mV, 6 wanted")
        points.append((volts + offset, sum(values) / len(values)))
    return points


COLUMNS = ["p0", "n0", "p1", "n1", "p2", "n2", "clk0", "vctrl", "en", "ivdd", "ivbuf"]


def simulate(folder, name, text):
    run(text, folder, name)
    path = os.path.join(folder, f"{name}.txt")
    os.replace(os.path.join(folder, "wave.txt"), path)
    return measure.read_wrdata(path, COLUMNS)


def enable_time(data, vdd):
    rises = measure.crossings(data["time"], data["en"], vdd / 2, "rise")
    if not rises:
        raise MeasureError("en never rises")
    return rises[0]


def clock_frequency(data, vdd, start, stop):
    """clk0's mean frequency in [start, stop]; 0 when it does not run."""
    try:
        return measure.frequency(measure.crossings(data["time"], data["clk0"], vdd / 2, "rise"), start, stop)
    except MeasureError:
        return 0.0


# ---------------------------------------------------------------------------
# tuning: band and vctrl for 1.000 GHz
# ---------------------------------------------------------------------------

def tune(folder, vdd):
    runs = 0

    def frequency_at(band, volts):
        nonlocal runs
        runs += 1
        data = simulate(folder, f"tune{runs}", deck(band, volts, 0.0, TUNE_STOP))
        return clock_frequency(data, vdd, enable_time(data, vdd) + TUNE_FROM, TUNE_STOP)

    found = tuning.search(frequency_at, TUNE_RUNS, tolerance=TUNE_TOLERANCE, kvco_guess=KVCO_GUESS)
    return None if found is None else found[:2]


# ---------------------------------------------------------------------------
# step runs
# ---------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def failed(reason, **known):
    print(f"vco_step: {reason}", file=sys.stderr)
    figures = {"lag_ns": FAILED, "lag63_ns": FAILED, "kvco_mhz_per_v": 0, "f_ghz": 0,
               "vco_power_mw": FAILED, "buf_power_mw": FAILED, "clk0_duty_pct": 0,
               "clk0_duty_error_pct": FAILED, "band": -1, "vctrl": 0}
    figures.update(known)
    report(figures)


def mean_power(data, column, vdd, start, stop):
    current = measure.integrate(data["time"], data[column], start, stop) / (stop - start)
    return -current * vdd * 1e3


def step_time(data, volts, step):
    """vctrl's 50% point of the step, at the VCO's gate."""
    direction = "rise" if step > 0 else "fall"
    found = [t for t in measure.crossings(data["time"], data["vctrl"], volts + step / 2, direction) if t >= STEP_AT - 1e-12]
    if not found:
        raise MeasureError("vctrl never steps")
    return found[0]


class StepFailure(RuntimeError):
    """A step run that gives no lag; carries the figures found so far."""

    def __init__(self, reason, figures):
        super().__init__(reason)
        self.figures = figures


def characterise(folder, vdd, law=()):
    """Figures of the tuned 1.000 GHz point and of the +-STEP_VOLTS steps.

    Returns the figures and the unstepped run's start: en's time and
    clk0's rising edges. With law offsets, the unstepped run goes on past
    STEP_STOP through them and the start also carries the settled
    (control, frequency) points under "law"; nothing else changes. Raises
    StepFailure with the figures found before the failure.
    """
    tuned = tune(folder, vdd)
    if tuned is None:
        raise StepFailure("no band reaches 1.000 GHz inside 0.5-1.1 V", {})
    band, volts = tuned

    base = simulate(folder, "base", deck(band, volts, 0.0, STEP_STOP + len(law) * LAW_HOLD, law))
    start = enable_time(base, vdd)
    frequency = clock_frequency(base, vdd, start + TUNE_FROM, STEP_AT)
    figures = {"band": band, "vctrl": volts, "f_ghz": frequency / 1e9}
    if frequency <= 0:
        raise StepFailure("the tuned point does not oscillate", figures)

    # power before the step, duty over the whole settled record
    figures["vco_power_mw"] = mean_power(base, "ivdd", vdd, STEP_AT - 5e-9, STEP_AT)
    figures["buf_power_mw"] = mean_power(base, "ivbuf", vdd, STEP_AT - 5e-9, STEP_AT) / 3
    rises = [t for t in measure.crossings(base["time"], base["clk0"], vdd / 2, "rise") if t <= STEP_STOP]
    falls = [t for t in measure.crossings(base["time"], base["clk0"], vdd / 2, "fall") if t <= STEP_STOP]
    duty = 100 * measure.duty_cycle(rises, falls, start + TUNE_FROM, STEP_STOP)
    figures["clk0_duty_pct"] = duty
    figures["clk0_duty_error_pct"] = abs(duty - 50)

    every_crossing = ring_crossings(base)
    base_crossings = [crossing for crossing in every_crossing if crossing[0] <= STEP_STOP]
    settled = [t for t, _ in base_crossings if t >= start + TUNE_FROM]
    if len(settled) < 12:
        raise StepFailure("the tuned point's ring does not run", figures)
    ring_frequency = (len(settled) - 1) / 6 / (settled[-1] - settled[0])
    results = {}
    for sign, step in (("up", STEP_VOLTS), ("down", -STEP_VOLTS)):
        stepped = simulate(folder, f"step_{sign}", deck(band, volts, step, STEP_STOP))
        try:
            results[sign] = step_lag(base_crossings, ring_crossings(stepped), ring_frequency,
                                     step_time(stepped, volts, step), STEP_STOP)
        except MeasureError as error:
            raise StepFailure(f"{sign} step: {error}", figures) from error
        figures[f"lag_{sign}_ns"] = results[sign]["lag"] * 1e9
        figures[f"lag63_{sign}_ns"] = results[sign]["lag63"] * 1e9
        figures[f"df_{sign}_mhz"] = results[sign]["df"] / 1e6

    figures["kvco_mhz_per_v"] = (results["up"]["df"] - results["down"]["df"]) / (2 * STEP_VOLTS) / 1e6
    figures["lag_ns"] = measure.worst([figures["lag_up_ns"], figures["lag_down_ns"]], key=lambda x: x)
    figures["lag63_ns"] = measure.worst([figures["lag63_up_ns"], figures["lag63_down_ns"]], key=lambda x: x)
    found = {"enable": start, "rises": rises, "stop": STEP_STOP}
    if law:
        try:
            found["law"] = law_points(every_crossing, volts, law)
        except MeasureError as error:
            raise StepFailure(f"law: {error}", figures) from error
    return figures, found


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    try:
        figures, _ = characterise(folder, vdd)
    except StepFailure as error:
        failed(str(error), **error.figures)
        return
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"vco_step: {error}", file=sys.stderr)
        sys.exit(1)
