# ===========================================================================
# sololock/model.py : loop model parameters, records and response
# ===========================================================================
"""Parameters of the loop model from block runs, and figures of its runs.

Block outputs are read as ngspice prints them; the model's edge records as
tb/sololock_loop_tb.sv writes them ("ref t", "clk0 t vctrl", "en t",
"run t").
"""

import cmath
import math
import re

from . import measure
from .measure import MeasureError

PERIOD = 1e-9
LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
DETECTOR_SKEWS = (-300, -100, 0, 100, 300)
# the whole skew range: the starts reach the detector near +-450 ps
SHORT_SKEWS = (-499, -450, -300, -200, -100, -20, 0, 20, 100, 200, 300, 450, 499)
SKEW_POINTS = 16
STEP_VOLTS = 0.02
START_POINTS = 64
# the short-pulse remainder is taken up to this skew and held beyond
REMAINDER_REACH = 460e-12
# VCO law: settled frequency at these offsets from the tuned control (V)
LAW_OFFSETS = (-0.05, -0.025, 0.0, 0.025, 0.05)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------------------
# block outputs
# ---------------------------------------------------------------------------

def printed_values(text):
    """Every `name = value` line of an ngspice output, in order, as (name, float)."""
    found = []
    for line in text.split("\n"):
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def first_values(text, names):
    """The first printed value of each name; a missing one fails."""
    values = {}
    for name, value in printed_values(text):
        values.setdefault(name, value)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"block output has no {', '.join(missing)}")
    return {name: values[name] for name in names}


def skew_label(skew):
    return f"p{skew}" if skew >= 0 else f"m{-skew}"


def detector_law(text):
    """Level-law timing of the detector from pd_char's output (seconds).

    d_rise and stretch are the delayed input's rising delay and its extra
    falling delay; set_up and set_dn the input-to-output rising delays at
    zero skew; reset_up and reset_dn, per skew of DETECTOR_SKEWS, the time
    from the later delayed input rising to each output falling, which is
    the measured pulse width less the core's.
    """
    names = ["ta", "tur", "tb", "tdr", "d_rise_ps", "x_ps"]
    names += [f"{side}_{skew_label(skew)}_ps" for skew in DETECTOR_SKEWS for side in ("up", "dn")]
    values = first_values(text, names)
    d_rise = values["d_rise_ps"] * 1e-12
    stretch = values["x_ps"] * 1e-12
    set_up = values["tur"] - values["ta"]
    set_dn = values["tdr"] - values["tb"]
    if not (0 < d_rise < 0.5 * PERIOD and 0 <= stretch < 0.5 * PERIOD and 0 < set_up < PERIOD and 0 < set_dn < PERIOD):
        raise MeasureError("detector delays outside (0, T)")
    reset_up, reset_dn = [], []
    for skew in DETECTOR_SKEWS:
        width_up = values[f"up_{skew_label(skew)}_ps"] * 1e-12
        width_dn = values[f"dn_{skew_label(skew)}_ps"] * 1e-12
        if width_up <= 0 or width_dn <= 0:
            raise MeasureError(f"no detector pulse at {skew} ps")
        e = skew * 1e-12
        # up rises set_up after a, falls reset_up after the later delayed input
        reset_up.append(width_up + set_up - d_rise - max(e, 0.0))
        reset_dn.append(width_dn + set_dn - d_rise - max(-e, 0.0))
    return {"d_rise": d_rise, "stretch": stretch, "set_up": set_up, "set_dn": set_dn,
            "skews": [skew * 1e-12 for skew in DETECTOR_SKEWS], "reset_up": reset_up, "reset_dn": reset_dn}


def pump_currents(text):
    """Up and down currents (A) at LEVELS from cp_match's per-level lines."""
    found = {}
    for match in re.finditer(rf"level ({NUMBER}) V: Iup ({NUMBER}) A, Idn ({NUMBER}) A", text):
        found[round(float(match.group(1)), 3)] = (float(match.group(2)), float(match.group(3)))
    missing = [level for level in LEVELS if round(level, 3) not in found]
    if missing:
        raise MeasureError(f"pump output has no level {missing[0]} V")
    up = [found[round(level, 3)][0] for level in LEVELS]
    down = [found[round(level, 3)][1] for level in LEVELS]
    if min(up + down) <= 0:
        raise MeasureError("a pump current is not positive")
    if "unsettled" in dict(printed_values(text)) and first_values(text, ["unsettled"])["unsettled"] != 0:
        raise MeasureError("a pump current did not settle within 0.5%")
    return {"levels": list(LEVELS), "i_up": up, "i_dn": down}


def interpolate(x, xs, ys):
    """Linear between points, held beyond the ends (as the model's lookup)."""
    if x <= xs[0]:
        return ys[0]
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def law_charge(law, pump, skew, level=0.8):
    """Charge per cycle that the level law and the static currents give at a skew."""
    e = skew
    reset_up = interpolate(e, law["skews"], law["reset_up"])
    reset_dn = interpolate(e, law["skews"], law["reset_dn"])
    width_up = max(e, 0.0) + law["d_rise"] + reset_up - law["set_up"]
    width_dn = max(-e, 0.0) + law["d_rise"] + reset_dn - law["set_dn"]
    i_up = interpolate(level, pump["levels"], pump["i_up"])
    i_dn = interpolate(level, pump["levels"], pump["i_dn"])
    return i_up * width_up - i_dn * width_dn


def short_pulse_charge(law, pump, points, level=0.8, reach=REMAINDER_REACH):
    """Measured charge per cycle less the law's, at each measured skew.

    points are (skew, charge) of the detector plus pump with vctrl and
    vpreset at `level`. Beyond `reach` a cycle's charge depends on the
    cycle before (that cycle's delayed input is still high when the next
    edge comes), which the level law's true overlap carries; the block run
    repeats one skew, so its remainder there is not one cycle's and the
    remainder at the farthest skew within reach is held. Returns (skews,
    charges), sorted by skew.
    """
    if len(points) < 3:
        raise MeasureError("too few detector-plus-pump points")
    ordered = sorted(points)
    inside = [(skew, charge - law_charge(law, pump, skew, level)) for skew, charge in ordered if abs(skew) <= reach]
    if not any(skew < 0 for skew, _ in inside) or not any(skew > 0 for skew, _ in inside):
        raise MeasureError("no detector-plus-pump point within reach on one side")
    charges = []
    for skew, charge in ordered:
        if abs(skew) <= reach:
            charges.append(charge - law_charge(law, pump, skew, level))
        else:
            held = inside[0] if skew < 0 else inside[-1]
            charges.append(held[1])
    return [skew for skew, _ in ordered], charges


def start_excess(start, frequency=None, settled_cycles=5):
    """Excess phase of the ring after en, from an unstepped run (cycles).

    start holds en's time, clk0's rising edges and the run's stop. The ring
    restarts from a third of its high half-cycle (phase 0.4 of a cycle in
    the model, whose clk0 rises at whole cycles), so edge k after en is at
    phase 1 + k; the excess is that less 0.4 + f t, with f the given
    frequency (the law's at the run's control), or else that of the last
    settled_cycles periods. Returns (f, [(t from en, excess)]).
    """
    rises = [edge for edge in start["rises"] if edge > start["enable"]]
    if len(rises) < settled_cycles + 10:
        raise MeasureError("too few clk0 edges after en for the start-up record")
    if frequency is None:
        tail = rises[-(settled_cycles + 1):]
        frequency = settled_cycles / (tail[-1] - tail[0])
    table = [(0.0, 0.0)]
    for index, edge in enumerate(rises):
        moment = edge - start["enable"]
        table.append((moment, 1 + index - 0.4 - frequency * moment))
    return frequency, table


def law_fit(points, centre):
    """Least-squares f = f0 + k1 (v - centre) + k2 (v - centre)^2 over (v, f) points."""
    if len(points) < 3:
        raise MeasureError("fewer than three VCO law points to fit")
    if len({volts for volts, _ in points}) < 3:
        raise MeasureError("VCO law points share a control")
    # normal equations of the three coefficients
    rows = [[(volts - centre) ** power for power in range(3)] for volts, _ in points]
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * value for row, (_, value) in zip(rows, points)) for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, 3):
            share = matrix[row][column] / matrix[column][column]
            matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
            vector[row] -= share * vector[column]
    found = [0.0, 0.0, 0.0]
    for row in (2, 1, 0):
        found[row] = (vector[row] - sum(matrix[row][k] * found[k] for k in range(row + 1, 3))) / matrix[row][row]
    return tuple(found)


def vco_law(figures, start, points, window=(15e-9, 25e-9)):
    """f(v) = f_tuned + k1 dv + k2 dv^2 about the tuned control, and the start-up.

    points are the settled (control, frequency) pairs about the 1.0 GHz
    point, fitted by least squares; the lag comes from the steps. vpreset
    is the control that gives 1.000 GHz averaged over `window` after en,
    start-up included, as pll_lock's tuning asks of its runs.
    """
    for name in ("vctrl", "lag_ns"):
        if name not in figures:
            raise MeasureError(f"VCO figures have no {name}")
    if figures["lag_ns"] <= 0:
        raise MeasureError("no VCO control lag")
    centre = figures["vctrl"]
    span = max(volts for volts, _ in points) - min(volts for volts, _ in points) if points else 0.0
    if span < 0.08:
        raise MeasureError("the VCO law points span less than 80 mV")
    settled, k1, k2 = law_fit(points, centre)
    if k1 <= 0:
        raise MeasureError("the VCO law does not rise with the control")
    _, table = start_excess(start, settled)
    if table[-1][0] < window[1]:
        raise MeasureError("the start-up record ends before the tuning window")
    times = [t for t, _ in table]
    excess = [x for _, x in table]
    drift = (interpolate(window[1], times, excess) - interpolate(window[0], times, excess)) / (window[1] - window[0])
    # control for f_settled + k1 dv + k2 dv^2 = 1 GHz - drift, nearest branch
    wanted = 1e9 - drift - settled
    if abs(k2) < 1e-3 * k1:
        dv = wanted / k1
    else:
        dv = (-k1 + math.sqrt(k1 * k1 + 4 * k2 * wanted)) / (2 * k2)
    return {"f_tuned": settled, "v_tuned": centre, "k1": k1, "k2": k2,
            "lag": figures["lag_ns"] * 1e-9, "vpreset": centre + dv, "start": table}


def release_figures(data, vdd, after=0.5e-9, before=0.1e-9):
    """The qualifier's release of the filter from model_release's record.

    data holds ref, en, run, vctrl and nzero (the C1 plate). Returns
    set_edges (reference rises from en up to run, that one included),
    run_delay (that edge to run, 50% points), release_ctl and release_c1
    (each node's move from `before` run rises to `after` it, the preset
    gates being off by then) and clear_cycles (the last reference rise to
    run falling, in periods).
    """
    level = vdd / 2
    enable = measure.crossings(data["time"], data["en"], level, "rise")
    if not enable:
        raise MeasureError("en never rises in the release record")
    rises = [t for t in measure.crossings(data["time"], data["run"], level, "rise") if t > enable[0]]
    if not rises:
        raise MeasureError("run never rises after en")
    release = rises[0]
    reference = [t for t in measure.crossings(data["time"], data["ref"], level, "rise") if t > enable[0]]
    counted = [t for t in reference if t < release]
    if not counted:
        raise MeasureError("no reference edge before run rises")
    falls = [t for t in measure.crossings(data["time"], data["run"], level, "fall") if t > release]
    if not falls:
        raise MeasureError("run never falls after the reference stops")
    last = [t for t in reference if t < falls[0]]
    if last[-1] <= release or falls[0] - last[-1] < PERIOD:
        raise MeasureError("run falls while the reference still runs")
    _, previous = measure.row_at(data, release - before)
    _, later = measure.row_at(data, release + after)
    return {"set_edges": len(counted), "run_delay": release - counted[-1],
            "release_ctl": later["vctrl"] - previous["vctrl"], "release_c1": later["nzero"] - previous["nzero"],
            "clear_cycles": (falls[0] - last[-1]) / PERIOD}


def parameter_lines(law, pump, short, vco, filter_values, release):
    """The model's parameter file, one `name value` a line; every one is needed."""
    lines = []

    def put(name, value):
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9e}")

    for name in ("f_tuned", "v_tuned", "k1", "k2", "lag", "vpreset"):
        put(name, vco[name])
    if len(vco["start"]) > START_POINTS:
        raise MeasureError(f"{len(vco['start'])} start-up points, at most {START_POINTS}")
    for index, (moment, excess) in enumerate(vco["start"]):
        put(f"start_time_{index}", moment)
        put(f"start_excess_{index}", excess)
    put("start_points", len(vco["start"]))
    for name in ("d_rise", "stretch", "set_up", "set_dn"):
        put(name, law[name])
    put("reset_min", law["stretch"])
    skews, charges = short
    if len(skews) != len(SHORT_SKEWS) or len(skews) > SKEW_POINTS:
        raise MeasureError(f"{len(skews)} short-pulse points, {len(SHORT_SKEWS)} wanted")
    put("skew_points", len(skews))
    for index, skew in enumerate(skews):
        put(f"skew_{index}", skew)
        put(f"reset_up_{index}", interpolate(skew, law["skews"], law["reset_up"]))
        put(f"reset_dn_{index}", interpolate(skew, law["skews"], law["reset_dn"]))
        put(f"q_short_{index}", charges[index])
    for index, level in enumerate(pump["levels"]):
        put(f"level_{index}", level)
        put(f"i_up_{index}", pump["i_up"][index])
        put(f"i_dn_{index}", pump["i_dn"][index])
    put("r_filter", filter_values["r_ohm"])
    put("c1", filter_values["c1_pf"] * 1e-12)
    put("c2", filter_values["c2_pf"] * 1e-12)
    for name in ("set_edges", "run_delay", "clear_cycles", "release_ctl", "release_c1"):
        put(name, release[name])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------

def read_edges(text, events=None):
    """(reference rises, clk0 rises, [(t, vctrl)], en rises) from a model record.

    en rises are those after a toggle. Lines "on t" (the first en rise)
    and "run t" (run rises) go into the dict `events` under "on" and
    "run" when it is given.
    """
    reference, feedback, control, enable = [], [], [], []
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "ref" and len(words) == 2:
                reference.append(float(words[1]))
            elif words[0] == "clk0" and len(words) == 3:
                feedback.append(float(words[1]))
                control.append((float(words[1]), float(words[2])))
            elif words[0] == "en" and len(words) == 2:
                enable.append(float(words[1]))
            elif words[0] in ("run", "on") and len(words) == 2:
                moment = float(words[1])
                if events is not None:
                    events.setdefault(words[0], []).append(moment)
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"model record line {number} unparsed: {line.strip()!r}") from None
    if len(reference) < 3 or len(feedback) < 3:
        raise MeasureError("model record has too few edges")
    return reference, feedback, control, enable


def open_loop(errors, reference_phase, frequency, start, stop):
    """L(j 2 pi frequency) from a closed-loop record with a modulated reference.

    errors are (t, e) at each reference edge, e = t(clk0) - t(ref);
    reference_phase(t) is the reference's own phase modulation (s). The
    output phase is theta_out = theta_ref + e, the error seen by the loop is
    -e, so L = theta_out / (-e) at the modulation frequency, each found as
    the Fourier coefficient over [start, stop), a whole number of periods.
    """
    inside = [(t, e) for t, e in errors if start <= t < stop]
    if len(inside) < 20:
        raise MeasureError("too few edges in the analysis window")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("analysis window is not a whole number of modulation periods")
    mean_error = sum(e for _, e in inside) / len(inside)
    error_sum, output_sum = 0j, 0j
    for t, e in inside:
        turn = cmath.exp(-2j * math.pi * frequency * t)
        error_sum += (e - mean_error) * turn
        output_sum += (reference_phase(t) + e - mean_error) * turn
    if abs(error_sum) == 0:
        raise MeasureError("no error at the modulation frequency")
    return -output_sum / error_sum


def crossover(points):
    """(frequency, phase margin in degrees) where |L| falls through 1.

    points are (frequency, L) sorted by frequency; log-linear between the
    two points about the crossing. Raises if |L| never crosses 1.
    """
    ordered = sorted(points, key=lambda point: point[0])
    for (f1, l1), (f2, l2) in zip(ordered, ordered[1:]):
        if abs(l1) >= 1 > abs(l2):
            share = math.log(abs(l1)) / (math.log(abs(l1)) - math.log(abs(l2)))
            frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            phase1 = math.degrees(cmath.phase(l1))
            phase2 = math.degrees(cmath.phase(l2))
            if phase2 - phase1 > 180:
                phase2 -= 360
            elif phase1 - phase2 > 180:
                phase2 += 360
            phase = phase1 + share * (phase2 - phase1)
            return frequency, 180 + phase
    raise MeasureError("|L| does not fall through 1 over the frequencies run")


def equation_loop(kpd, kvco, r, c1, c2, lag, delay, frequency):
    """L(j w) = Kpd Kvco Z(j w) / (j w) exp(-j w delay) / (1 + j w lag).

    Kpd is charge per cycle per second of skew (C/s), Kvco in Hz/V, and
    Z the filter's impedance (R + 1/(s C1)) in parallel with 1/(s C2).
    """
    s = 2j * math.pi * frequency
    branch = r + 1 / (s * c1)
    impedance = branch / (1 + s * c2 * branch)
    return kpd * kvco * impedance / s * cmath.exp(-s * delay) / (1 + s * lag)


def equation_crossover(kpd, kvco, r, c1, c2, lag, delay, low=1e5, high=1e9, points=400):
    """Crossover and margin of equation_loop, on a log grid refined by crossover()."""
    ratio = (high / low) ** (1 / (points - 1))
    grid = [low * ratio ** k for k in range(points)]
    return crossover([(f, equation_loop(kpd, kvco, r, c1, c2, lag, delay, f)) for f in grid])


# ---------------------------------------------------------------------------
# acquisition's ending points
# ---------------------------------------------------------------------------

def search_ends(table, mid_volts, references, low_volts, high_volts):
    """Band, control and Kvco where the acquisition can end, for each reference.

    table maps each band to its (volts, Hz) law, in rising volts. The
    band is the one whose frequency at mid_volts is nearest the reference
    (the acquisition's choice); the control is where that band's law,
    linear between points, meets the reference inside [low_volts,
    high_volts], and Kvco is the slope of the segment there. Returns the
    ends and the references that the chosen band cannot reach inside the
    range (the search would end off them).
    """
    if not table:
        raise MeasureError("no VCO law for the acquisition's ends")
    ends, unreached = [], []
    for reference in references:
        band = min(table, key=lambda number: abs(interpolate(mid_volts, *zip(*table[number])) - reference))
        points = table[band]
        if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise MeasureError(f"band {band}: VCO law needs two or more points in rising volts")
        found = None
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if f1 <= f0:
                raise MeasureError(f"band {band}: frequency falls from {v0:g} to {v1:g} V")
            if f0 <= reference <= f1:
                volts = v0 + (reference - f0) * (v1 - v0) / (f1 - f0)
                found = (volts, (f1 - f0) / (v1 - v0))
                break
        if found is None or not low_volts <= found[0] <= high_volts:
            unreached.append(reference)
            continue
        ends.append({"reference": reference, "band": band, "volts": found[0], "kvco": found[1]})
    return ends, unreached
