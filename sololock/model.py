# ===========================================================================
# sololock/model.py : loop model parameters, records and response
# ===========================================================================
"""Parameters of the loop model from block runs, and figures of its runs.

Block outputs are read as ngspice prints them; the model's edge records as
tb/sololock_loop_tb.sv writes them ("ref t", "clk0 t vctrl", "en t").
"""

import cmath
import math
import re

from .measure import MeasureError

PERIOD = 1e-9
LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
DETECTOR_SKEWS = (-300, -100, 0, 100, 300)
SHORT_SKEWS = (-300, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 300)
SKEW_POINTS = 16
STEP_VOLTS = 0.02
START_POINTS = 64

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


def short_pulse_charge(law, pump, points):
    """Measured charge per cycle less the law's, at each measured skew.

    points are (skew, charge) of the detector plus pump at 0.8 V. Returns
    (skews, charges), sorted by skew.
    """
    if len(points) < 3:
        raise MeasureError("too few detector-plus-pump points")
    ordered = sorted(points)
    return ([skew for skew, _ in ordered],
            [charge - law_charge(law, pump, skew) for skew, charge in ordered])


def start_excess(start, settled_cycles=5):
    """Excess phase of the ring after en, from an unstepped run (cycles).

    start holds en's time, clk0's rising edges and the run's stop. The ring
    restarts from a third of its high half-cycle (phase 0.4 of a cycle in
    the model, whose clk0 rises at whole cycles), so edge k after en is at
    phase 1 + k; the excess is that less 0.4 + f t, with f the frequency
    of the last settled_cycles periods. Returns (f, [(t from en, excess)]).
    """
    rises = [edge for edge in start["rises"] if edge > start["enable"]]
    if len(rises) < settled_cycles + 10:
        raise MeasureError("too few clk0 edges after en for the start-up record")
    tail = rises[-(settled_cycles + 1):]
    frequency = settled_cycles / (tail[-1] - tail[0])
    table = [(0.0, 0.0)]
    for index, edge in enumerate(rises):
        moment = edge - start["enable"]
        table.append((moment, 1 + index - 0.4 - frequency * moment))
    return frequency, table


def vco_law(figures, start, window=(10e-9, 30e-9)):
    """f(v) = f_settled + k1 dv + k2 dv^2 from the two steps, and the start-up.

    vpreset is the control that gives 1.000 GHz averaged over `window`
    after en, start-up included, as pll_lock's tuning asks of its runs.
    """
    for name in ("vctrl", "df_up_mhz", "df_down_mhz", "lag_ns"):
        if name not in figures:
            raise MeasureError(f"VCO figures have no {name}")
    up, down = figures["df_up_mhz"] * 1e6, figures["df_down_mhz"] * 1e6
    if up <= 0 or down >= 0 or figures["lag_ns"] <= 0:
        raise MeasureError("VCO step of the wrong sign, or no lag")
    k1 = (up - down) / (2 * STEP_VOLTS)
    k2 = (up + down) / (2 * STEP_VOLTS ** 2)
    settled, table = start_excess(start)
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
    return {"f_tuned": settled, "v_tuned": figures["vctrl"], "k1": k1, "k2": k2,
            "lag": figures["lag_ns"] * 1e-9, "vpreset": figures["vctrl"] + dv, "start": table}


def parameter_lines(law, pump, short, vco, filter_values, qualifier=None):
    """The model's parameter file, one `name value` a line."""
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
    if qualifier:
        for name in ("set_edges", "clear_cycles"):
            put(name, qualifier[name])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------

def read_edges(text):
    """(reference rises, clk0 rises, [(t, vctrl)], en rises) from a model record."""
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
