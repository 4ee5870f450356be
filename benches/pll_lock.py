#!/usr/bin/env python3
# ===========================================================================
# benches/pll_lock.py : whole-PLL lock from enable, one corner
# ===========================================================================
"""Tunes band and preset for 1.000 GHz, places the reference, then locks.

Prints locked, lock_ns, spo_ps, power_mw, start_error_ps, band, vpreset,
both inputs' duty at the detector, and from the first compared edge the
cycle slips and the cycles spent beyond 0.45 of a cycle (dwell_ns). start_error_ps is the error at the
first reference edge after run rises, the detector's first comparison. With SIGNOFF_REF_LATE_NS the reference
is held low until that long after en and nothing is placed; it then prints
late_locked and late_lock_ns, the lock time from the first reference edge.

With the argument `pullin` it measures the phase loop's pull-in: after
the same tuning, the reference offset by PULL_IN (or SIGNOFF_PULLIN_PCT)
from the tuned frequency, above and below, or on the side
SIGNOFF_PULLIN_SIGN alone (1: above, -1: below), from en in pin mode
(pullin_plus_*, pullin_minus_*). With `handover` it measures the
acquisition mode's hand-over: after the same tuning, in acq mode at the
DAC code whose level is nearest the tuned preset, the reference HAND_OVER
off that code's frequency on the side SIGNOFF_HANDOVER_SIGN (1 or -1),
hold released HOLD_FALL after en (handover_*, lock time from hold's fall).
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sololock import measure, tuning                  # noqa: E402
from sololock.measure import MeasureError             # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402

PERIOD = 1e-9
ENABLE = 5e-9
# a lock run stops SHORT_SPAN after its origin; one not steady over the
# last 200 ns by then is run again to LOCK_SPAN, where a lock at 400 ns
# still has its 200 ns of steady record
SHORT_SPAN = 400e-9
LOCK_SPAN = 600e-9
FAILED = 9999.0

# pull-in and hand-over (acq mode): the reference offset from the
# preset's frequency at which the phase loop must lock within 400 ns, and
# the acquisition's end bound, half of it; hold falls HOLD_FALL after en.
# A pull-in record may ask another offset (SIGNOFF_PULLIN_PCT).
PULL_IN = 0.01
HAND_OVER = PULL_IN / 2
HOLD_FALL = 30e-9

# tuning: one survey run, every band at three controls, then runs from en
# at the fitted control; a survey segment settles SURVEY_SETTLE after its
# step. The 1.0 GHz setting is the mean frequency from 10 ns after en to
# TUNE_STOP in a run from en, whose ring starts short and settles over
# tens of ns: a band entered in the middle of the survey has band plates
# charged by the bands before it, so the survey only starts the search.
SURVEY_SETTLE = 3e-9
SURVEY_SPAN = 5e-9
TUNE_STOP = ENABLE + 30e-9
TUNE_FROM = 10e-9
TUNE_TOLERANCE = 1e-3
TUNE_RUNS = 4

# placement: the start error is taken at the first reference edge after
# run rises, where the detector first compares; short free runs check it
FIRST_ERROR_AFTER = 3e-9
PLACE_RUNS = 3
PLACE_STOP = ENABLE + 20e-9
PLACE_TOLERANCE = 5e-12
# a phase error beyond this fraction of a cycle counts as dwelling near T/2
DWELL_FRACTION = 0.45

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


# ---------------------------------------------------------------------------
# stimuli
# ---------------------------------------------------------------------------

EDGE = 40e-12
REF_HIGH = [PERIOD / 2 - 40e-12]


class Stimulus:
    """Reference and enable as the bench drives them.

    ref_delay places the first reference edge in (0, T]; the reference is
    held low before ref_start and over each (start, stop) of gaps; runts
    lists times of single 100 ps pulses; enable lists (rise, fall) pairs.
    step = (at, shift) moves every reference edge from the first rise at or
    after `at` by shift (positive: later).
    """

    def __init__(self, ref_delay, stop, ref_start=0.0, gaps=(), runts=(), enable=((ENABLE, None),), step=None,
                 period=PERIOD):
        self.ref_delay, self.stop, self.ref_start, self.period = ref_delay, stop, ref_start, period
        self.gaps, self.runts, self.enable = list(gaps), list(runts), list(enable)
        if step is not None and not -PERIOD / 2 <= step[1] <= PERIOD / 2:
            raise ValueError(f"a reference step of {step[1] * 1e12:g} ps is beyond half a cycle")
        self.step = step

    def step_edge(self):
        """Source rise of the first reference edge at the new phase."""
        at, shift = self.step
        count = max(0, math.ceil((at - shift - self.ref_delay) / self.period - 1e-9))
        return self.ref_delay + count * self.period + shift

    def reference(self, vdd):
        # the calibrated high time, stretched with the period: duty kept
        high = REF_HIGH[0] + (self.period - PERIOD) / 2
        points, moment = [(0.0, 0.0)], self.ref_delay
        pulses = []
        # the cycle before the step is stretched by it, duty kept: a step
        # near half a cycle then gives neither a runt nor merged pulses
        first, shift = (self.step_edge() - self.step[1], self.step[1]) if self.step else (math.inf, 0.0)
        while moment < self.stop:
            held = moment < self.ref_start or any(a <= moment < b for a, b in self.gaps)
            if not held:
                if moment >= first - self.period / 2:
                    pulses.append((moment + shift, high))
                elif moment >= first - 3 * self.period / 2:
                    pulses.append((moment, high + shift / 2))
                else:
                    pulses.append((moment, high))
            moment += self.period
        pulses += [(moment, 100e-12 - EDGE) for moment in self.runts]
        for rise, width in sorted(pulses):
            points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + width, vdd), (rise + 2 * EDGE + width, 0.0)]
        return pwl(points)

    def enable_source(self, vdd):
        points = [(0.0, 0.0)]
        for rise, fall in self.enable:
            points += [(rise - 60e-12, 0.0), (rise - 60e-12 + EDGE, vdd)]
            if fall is not None:
                points += [(fall, vdd), (fall + EDGE, 0.0)]
        return pwl(points)


def pwl(points):
    words = " ".join(f"{moment:.12e} {value:.4f}" for moment, value in points)
    return f"PWL({words})"


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def held_steps(steps, value):
    """PWL of a value held from each (time, value) step, 40 ps ramps."""
    points = [(0.0, value(steps[0][1]))]
    for moment, level in steps[1:]:
        points += [(moment, points[-1][1]), (moment + EDGE, value(level))]
    return pwl(points)


def deck(band, vpreset, stimulus, tune_volts=None, initial=None, snapshot=None, acq=None):
    """The macro with its bench: drivers, supplies, bias, loads.

    acq = (code, hold_fall) drives the acquisition logic's nets as the
    logic leaves them at the end of a search: acq high, the DAC code, and
    hold high until hold_fall (None: held for the whole run). Without it
    the macro is in pin mode: acq, hold and the code low.

    band and tune_volts may each be a list of (time, value) steps, for the
    survey run. initial maps nodes to volts held while the operating point
    is found, for a run that continues another. snapshot = (kept_from,
    cut_from, cut_to) keeps every vector from kept_from on and writes all of
    them between cut_from and cut_to, with their names, to state.txt.
    """
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = float(environment_path("SIGNOFF_VDD"))
    if isinstance(band, list):
        band1 = held_steps(band, lambda number: vdd if number & 2 else 0.0)
        band0 = held_steps(band, lambda number: vdd if number & 1 else 0.0)
    else:
        band1, band0 = (vdd if band & 2 else 0.0), (vdd if band & 1 else 0.0)
    if isinstance(tune_volts, list):
        forced = f"Vtune xpll.vctrl vss {held_steps(tune_volts, float)}"
        vpreset = tune_volts[0][1]
    elif tune_volts is not None:
        forced = f"Vtune xpll.vctrl vss {tune_volts:.6f}"
    else:
        forced = "* vctrl free"
    if acq is None:
        # the DAC beside the macro is off in pin mode and holds vpdac at vss
        mode = "* pin mode: acq and hold low, the DAC off\nVacq acq vss 0\nVhold hold vss 0\nVdac vpdac vss 0"
    else:
        code, hold_fall = acq
        if not 0 <= code <= 127:
            raise ValueError(f"DAC code {code} outside 0-127")
        hold = f"{vdd}" if hold_fall is None else pwl([(0.0, vdd), (hold_fall, vdd), (hold_fall + EDGE, 0.0)])
        # the DAC runs whatever en is, as the bias does, so the filter is
        # preset when en rises
        mode = f"* acq mode, code {code}, the DAC beside the macro\nVacq acq vss {vdd}\nVhold hold vss {hold}\n" + \
            "\n".join(f"Vc{bit} c{bit} vss {vdd if code >> bit & 1 else 0}" for bit in range(7)) + \
            "\nXdac c6 c5 c4 c3 c2 c1 c0 acq nbias vpdac vddm vss sololock_dac"
    held = " ".join(f"v({node})={volts:.9f}" for node, volts in (initial or {}).items())
    held = f".ic {held}" if held else "* no initial conditions"
    stop = stimulus.stop
    saved, kept_from, written = "ref clk0 xpll.vctrl vdd#branch ibias en refok", 0.0, ""
    if snapshot is not None:
        kept_from, cut_from, cut_to = snapshot
        saved = "all"
        written = (f"let cut-tstart = {cut_from:.15e}\nlet cut-tstop = {cut_to:.15e}\ncutout\n"
                   "set wr_vecnames\nwrdata state.txt all")
    return f"""* sololock pll_lock
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/sololock_pll.spice"

* supplies: macro alone on vddm, drivers and loads on vbench
Vss   vss    0 0
Vdd   vddm   vss {vdd}
Vbch  vbench vss {vdd}

* reference current and control preset, 1 kOhm source
Ibias vbench ibias 50u
Vpre  vpsrc  vss {vpreset:.6f}
Rpre  vpsrc  vpreset 1k

* reference and enable through kit clock buffers
Vrefs refs vss {stimulus.reference(vdd)}
Xdref refs vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4
Vens  ens  vss {stimulus.enable_source(vdd)}
Xden  ens  vss vss vbench vbench en  sky130_fd_sc_hd__clkbuf_4
Vb1   band1 vss {band1}
Vb0   band0 vss {band0}

{mode}

Xpll ref en band1 band0 vpreset ibias acq hold vpdac nbias
+ clk0 clk120 refok refp ref8 fb8 tap_s vddm vss sololock_pll
{forced}
{held}

* clock loads outside the macro
Xl0  clk0   vss vss vbench vbench out0   sky130_fd_sc_hd__clkbuf_4
Xl1  clk120 vss vss vbench vbench out120 sky130_fd_sc_hd__clkbuf_4
* refok into a kit clock buffer, more load than the lock detector's one input gate
Xl2  refok  vss vss vbench vbench outok  sky130_fd_sc_hd__clkbuf_4
* the logic's inputs: divided clocks, tap sample and reference flag, each
* a standard-cell input (about 2.4 fF, a clkbuf_4's) and 20 fF of wire
Cl3  ref8   vss 22f
Cl4  fb8    vss 22f
Cl5  tap_s  vss 22f
Cl6  refp   vss 22f

* KLU: the same solution as the default solver on this macro, about 15%
* sooner (a 15 ns run from en compared at two clk0 edges and vctrl)
.options klu
* steps of at most 10 ps: against 5 ps a whole case (tuning, placement,
* lock) ran in about two thirds of the time in .ci/run, and the offset
* moved by 0.35 ps at most and the lock time by 1 ns at most (pll_lock at
* tt, ss and ff); 20 ps moved the offset by 1 ps and turned the tt lock
* from -0.45 to the other side (design failures, entry 25)

.control
set num_threads=1
set wr_singlescale
save {saved}
tran 2p {stop:.15e} {kept_from:.15e} 10p
wrdata wave.txt v(ref) v(clk0) v(xpll.vctrl) i(vdd) v(ibias) v(en) v(refok)
{written}
.endc
.end
"""


COLUMNS = ["ref", "clk0", "vctrl", "ivdd", "vibias", "en", "refok"]


def waveforms(folder, name):
    return measure.read_wrdata(os.path.join(folder, f"{name}.txt"), COLUMNS)


def simulate(folder, name, text):
    run(text, folder, name)
    os.replace(os.path.join(folder, "wave.txt"), os.path.join(folder, f"{name}.txt"))
    return waveforms(folder, name)


def edges(data, vdd, node="clk0"):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def enable_time(data, vdd):
    rises = measure.crossings(data["time"], data["en"], vdd / 2, "rise")
    if not rises:
        raise MeasureError("en never rises")
    return rises[0]


# ---------------------------------------------------------------------------
# tuning: band and preset for 1.000 GHz with vctrl forced
# ---------------------------------------------------------------------------

def window_frequency(data, vdd, start, stop):
    try:
        return measure.frequency(edges(data, vdd), start, stop)
    except MeasureError:
        return 0.0


def tune(folder, vdd):
    """(band, volts, data, frequency) within TUNE_TOLERANCE of 1 GHz, or None.

    One survey run steps every band through three controls; the band whose
    frequency at 0.8 V lies nearest 1 GHz is taken and its control fitted.
    Runs from en at the fitted control then close in, by a secant on the
    survey's slope. The last run's data serve the placement, since up to
    the detector's first compared edge the free loop holds vctrl at the
    preset exactly as the forced one does.
    """
    plan = tuning.survey_plan(ENABLE, SURVEY_SETTLE, SURVEY_SPAN)
    segments = [0.0] + [start - SURVEY_SETTLE for _, _, start, _ in plan[1:]]
    bands = [(moment, band) for moment, (band, _, _, _) in zip(segments, plan)]
    controls = [(moment, volts) for moment, (_, volts, _, _) in zip(segments, plan)]
    stop = plan[-1][3] + 0.5e-9
    data = simulate(folder, "survey", deck(bands, controls[0][1], Stimulus(0.3e-9, stop), tune_volts=controls))
    calibrate_reference(data, vdd, enable_time(data, vdd), stop)
    survey = {(band, volts): window_frequency(data, vdd, start, end) for band, volts, start, end in plan}
    for (band, volts), value in sorted(survey.items()):
        print(f"survey_b{band}_{volts:.2f}_ghz = {value / 1e9:.6f}".replace("0.", "0p", 1))
    choice = tuning.choose(survey)
    if choice is None:
        return None
    band, volts = choice
    slope = tuning.local_slope(survey, band, volts)
    for attempt in range(TUNE_RUNS):
        volts = min(1.1, max(0.5, volts))
        data = simulate(folder, f"tune{attempt + 1}", deck(band, volts, Stimulus(0.3e-9, TUNE_STOP), tune_volts=volts))
        if attempt == 0:
            calibrate_reference(data, vdd, enable_time(data, vdd), TUNE_STOP)
        value = window_frequency(data, vdd, enable_time(data, vdd) + TUNE_FROM, TUNE_STOP)
        if value > 0 and abs(value / 1e9 - 1) <= TUNE_TOLERANCE:
            return band, volts, data, value
        if value <= 0 or slope <= 0:
            return None
        if attempt > 0 and value != last[1] and volts != last[0]:
            slope = max(slope / 4, (value - last[1]) / (volts - last[0]))
        last = (volts, value)
        volts += (1e9 - value) / slope
    return None


def duty(data, vdd, node, start, stop):
    rises = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data[node], vdd / 2, "fall")
    return measure.duty_cycle(rises, falls, start, stop)


def calibrate_reference(data, vdd, start, stop):
    """Source high time for a 50% reference at the macro's ref pin.

    The kit clock buffer delays its edges unequally, so a 50% source
    reached the detector at 52%; the survey and the first tuning run
    correct it.
    """
    measured = duty(data, vdd, "ref", start + 2e-9, stop)
    REF_HIGH[0] -= (measured - 0.5) * PERIOD


def compared_edge(data, vdd):
    """(time, error) at the first reference edge after run rises.

    The qualifier holds the detector in reset until run rises, so this is
    the first edge the detector compares; the error there is the start.
    """
    start = enable_time(data, vdd)
    rises = [moment for moment in measure.crossings(data["time"], data["refok"], vdd / 2, "rise") if moment > start]
    if not rises:
        raise MeasureError("run never rises after en")
    reference = [edge for edge in edges(data, vdd, "ref") if edge > rises[0]]
    if not reference:
        raise MeasureError("no reference edge after run rises")
    errors = measure.phase_errors(reference[:1], edges(data, vdd), PERIOD)
    return errors[0]


def reference_delay(data, vdd, start_phase, delay=0.3e-9):
    """Reference delay so that the error at the first compared edge is start_phase x T.

    data is a run whose reference had `delay`; moving every reference edge
    by the same amount leaves the ring's edges where they were.
    """
    _, error = compared_edge(data, vdd)
    shift = measure.wrap(error - start_phase * PERIOD, PERIOD)
    return (delay + shift) % PERIOD


def first_error(data, vdd):
    return compared_edge(data, vdd)[1]


def place(folder, vdd, band, vpreset, delay, start_phase):
    """Short free runs from en that check the placement at the first compared edge.

    The forced tuning run forecasts the error at the same edge within a few
    ps, but moving the reference also moves run's rise, and the compared
    edge can become the one before or after. The ring's periods there are
    still 40-60 ps short of settled, so the error then jumps by that much;
    runs with the loop free, stopped some ns after the edge, correct it.
    """
    wanted = start_phase * PERIOD
    for attempt in range(PLACE_RUNS):
        stimulus = Stimulus(delay, PLACE_STOP)
        data = simulate(folder, f"place{attempt + 1}", deck(band, vpreset, stimulus))
        miss = measure.wrap(first_error(data, vdd) - wanted, PERIOD)
        if abs(miss) <= PLACE_TOLERANCE:
            break
        delay = (delay + miss) % PERIOD
    return delay


# ---------------------------------------------------------------------------
# lock
# ---------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def lock_report(data, vdd, origin, stop, start_phase=None, period=PERIOD):
    """Figures of one lock run; origin is where lock time counts from.

    period is the reference's: the output must run at its frequency.
    """
    start = enable_time(data, vdd)
    reference = [edge for edge in edges(data, vdd, "ref") if edge >= start]
    feedback = edges(data, vdd)
    figures = {}
    window = stop - 200e-9
    time = data["time"]
    power = [-(current * vdd) + 50e-6 * bias for current, bias in zip(data["ivdd"], data["vibias"])]
    figures["power_mw"] = measure.integrate(time, power, window, stop) / (stop - window) * 1e3
    try:
        figures["ref_duty_pct"] = duty(data, vdd, "ref", window, stop) * 100
        figures["clk0_duty_pct"] = duty(data, vdd, "clk0", window, stop) * 100
    except MeasureError:
        figures["ref_duty_pct"] = figures["clk0_duty_pct"] = FAILED
    try:
        errors = measure.phase_errors(reference, feedback, period)
        if start_phase is not None:
            first = compared_edge(data, vdd)[1]
            figures["start_error_ps"] = abs(first) * 1e12 if first * start_phase > 0 else -abs(first) * 1e12
        # from the first compared edge: before it the detector is held and the
        # ring's short first periods sweep the error freely
        compared = [(moment, error) for moment, error in errors if moment >= compared_edge(data, vdd)[0]]
        figures["slips"] = len(measure.wraps(compared, period))
        figures["dwell_ns"] = measure.dwell(compared, DWELL_FRACTION * period) * period * 1e9
        lock = measure.lock_figures(errors, origin, stop, period)
        output_frequency = measure.frequency(feedback, window, stop)
        locked = lock["steady"] and abs(output_frequency * period - 1) <= 1e-3
        figures["f_ghz"] = output_frequency / 1e9
        figures["final_error_ps"] = lock["final"] * 1e12
    except (MeasureError, IndexError):
        locked, lock = False, None
        if start_phase is not None:
            figures.setdefault("start_error_ps", 0)
        figures.setdefault("slips", FAILED)
        figures.setdefault("dwell_ns", FAILED)
    figures["locked"] = 1 if locked else 0
    figures["lock_ns"] = lock["lock_time"] * 1e9 if locked else FAILED
    figures["spo_ps"] = lock["spo"] * 1e12 if locked else FAILED
    return figures


def first_arrival(data, vdd):
    arrivals = [edge for edge in edges(data, vdd, "ref") if edge >= ENABLE]
    if not arrivals:
        raise MeasureError("no reference edge after en")
    return arrivals[0]


def lock_run(folder, vdd, build, start, origin=None, **report_args):
    """Figures of a lock run from build(stop), stopped SHORT_SPAN after
    start, or LOCK_SPAN where the short run was not steady. Lock time
    counts from origin(data), or from start."""
    for span in (SHORT_SPAN, LOCK_SPAN):
        stop = start + span
        data = simulate(folder, "lock", build(stop))
        figures = lock_report(data, vdd, origin(data) if origin else start, stop, **report_args)
        if figures["locked"]:
            break
    figures["span_ns"] = span * 1e9
    return figures


def dac_levels(folder, vdd):
    """DAC output at every code, acq high, from operating points."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    sources = "\n".join(f"Vc{bit} c{bit} vss 0" for bit in range(7))
    text = f"""* sololock dac levels
.include "{header}"
.include "{netlist}"
Vss  vss  0 0
Vdd  vdd  vss {vdd}
Vbch vbench vss {vdd}
Ibias vbench ibias 50u
Vacq acq  vss {vdd}
Ven  en   vss {vdd}
{sources}
Xbias ibias en nbias vdd vss sololock_bias
Xdac  c6 c5 c4 c3 c2 c1 c0 acq nbias vpdac vdd vss sololock_dac
Rld   vpdac vss 1g
.control
set num_threads=1
let k = 0
while k < 128
  let b = k
  foreach bit 0 1 2 3 4 5 6
    let level = (b - 2 * floor(b / 2)) * {vdd}
    alter vc$bit dc = $&level
    let b = floor(b / 2)
  end
  op
  let v = v(vpdac)
  echo "dac $&k $&v"
  let k = k + 1
end
.endc
.end
"""
    run(text, folder, "dac_levels")
    levels = {}
    with open(os.path.join(folder, "dac_levels.log")) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == "dac":
                levels[int(float(words[1]))] = float(words[2])
    if sorted(levels) != list(range(128)):
        raise MeasureError(f"DAC levels: {len(levels)} of 128 codes read")
    return levels


def pull_in(folder, vdd, band, vpreset, tuned_frequency, offset=PULL_IN, signs=(1, -1)):
    """Pull-in in pin mode on each side of `signs`."""
    figures = {"pullin_pct": offset * 100}
    for sign in signs:
        name = "plus" if sign > 0 else "minus"
        period = 1 / (tuned_frequency * (1 + sign * offset))
        result = lock_run(folder, vdd, lambda stop: deck(band, vpreset, Stimulus(0.3e-9, stop, period=period)),
                          ENABLE, origin=lambda data: enable_time(data, vdd), period=period)
        os.replace(os.path.join(folder, "lock.txt"), os.path.join(folder, f"pullin_{name}.txt"))
        figures.update({f"pullin_{name}_{key}": result[key] for key in ("locked", "lock_ns", "spo_ps", "slips", "span_ns")})
    return figures


def side(name):
    """1 or -1 from the environment variable `name`; None where it is unset."""
    asked = os.environ.get(name)
    if asked is None:
        return None
    try:
        sign = float(asked)
    except ValueError:
        sign = None
    if sign not in (1.0, -1.0):
        raise SystemExit(f"{name} {asked} is neither 1 nor -1")
    return int(sign)


def hand_over_run(folder, vdd, band, vpreset, sign):
    """acq mode at the DAC code nearest the tuned preset, the reference
    HAND_OVER off that code's frequency on the side `sign`, hold released
    HOLD_FALL after en; lock time from hold's fall."""
    # the code whose level is nearest the tuned preset; its frequency from en, held open
    levels = dac_levels(folder, vdd)
    code = min(levels, key=lambda number: abs(levels[number] - vpreset))
    data = simulate(folder, "acq_tune", deck(band, vpreset, Stimulus(0.3e-9, TUNE_STOP), acq=(code, None)))
    code_frequency = window_frequency(data, vdd, enable_time(data, vdd) + TUNE_FROM, TUNE_STOP)
    if code_frequency <= 0:
        raise MeasureError(f"no frequency at DAC code {code} with hold high")
    period = 1 / (code_frequency * (1 + sign * HAND_OVER))
    release = ENABLE + HOLD_FALL
    result = lock_run(folder, vdd, lambda stop: deck(band, vpreset, Stimulus(0.3e-9, stop, period=period),
                                                      acq=(code, release)), release, period=period)
    figures = {"handover_code": code, "handover_level_v": levels[code], "code_ghz": code_frequency / 1e9,
               "handover_offset_pct": sign * HAND_OVER * 100,
               "dac_low_v": levels[0], "dac_high_v": levels[127]}
    figures.update({f"handover_{key}": result[key] for key in ("locked", "lock_ns", "spo_ps", "slips", "span_ns", "power_mw")})
    return figures


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    late = os.environ.get("SIGNOFF_REF_LATE_NS")
    acquisition = sys.argv[1:] in (["pullin"], ["handover"])
    if sys.argv[1:] not in ([], ["pullin"], ["handover"]):
        raise SystemExit(f"pll_lock: unknown arguments {sys.argv[1:]}")
    pullin_sign = side("SIGNOFF_PULLIN_SIGN") if sys.argv[1:] == ["pullin"] else None
    handover_sign = side("SIGNOFF_HANDOVER_SIGN") if sys.argv[1:] == ["handover"] else None
    if sys.argv[1:] == ["handover"] and handover_sign is None:
        raise SystemExit("pll_lock handover: SIGNOFF_HANDOVER_SIGN is not set")
    offset = float(os.environ.get("SIGNOFF_PULLIN_PCT", PULL_IN * 100)) / 100
    if late is None and not acquisition:
        start_phase = float(environment_path("SIGNOFF_START_PHASE"))
        if not -0.5 < start_phase <= 0.5:
            raise SystemExit(f"start_phase {start_phase} outside (-0.5, 0.5]")

    tuned = tune(folder, vdd)
    if tuned is None:
        failed = {"late_locked": 0, "late_lock_ns": FAILED} if late is not None else {
            "pullin_plus_lock_ns": FAILED, "pullin_minus_lock_ns": FAILED, "handover_lock_ns": FAILED,
            "handover_spo_ps": FAILED} if acquisition else {
            "locked": 0, "lock_ns": FAILED, "spo_ps": FAILED, "power_mw": FAILED, "start_error_ps": 0}
        report({**failed, "band": -1, "vpreset": 0, "tune_runs_failed": 1})
        return
    band, vpreset, data, tuned_frequency = tuned
    figures = {"band": band, "vpreset": vpreset, "tuned_ghz": tuned_frequency / 1e9}

    if handover_sign is not None:
        figures.update(hand_over_run(folder, vdd, band, vpreset, handover_sign))
        report(figures)
        return
    if acquisition:
        signs = (pullin_sign,) if pullin_sign is not None else (1, -1)
        figures.update(pull_in(folder, vdd, band, vpreset, tuned_frequency, offset, signs))
        report(figures)
        return

    if late is not None:
        # reference from en + late; lock time from its first edge
        first_edge = ENABLE + float(late) * 1e-9
        late_figures = lock_run(folder, vdd, lambda stop: deck(band, vpreset, Stimulus(0.3e-9, stop, ref_start=first_edge)),
                                first_edge, origin=lambda data: first_arrival(data, vdd))
        figures.update({f"late_{name}": value for name, value in late_figures.items()})
        report(figures)
        return

    delay = place(folder, vdd, band, vpreset, reference_delay(data, vdd, start_phase), start_phase)
    figures.update(lock_run(folder, vdd, lambda stop: deck(band, vpreset, Stimulus(delay, stop)), ENABLE,
                            origin=lambda data: enable_time(data, vdd), start_phase=start_phase))
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pll_lock: {error}", file=sys.stderr)
        sys.exit(1)
