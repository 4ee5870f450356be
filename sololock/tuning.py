# ===========================================================================
# sololock/tuning.py : band and control search for the 1.0 GHz point
# ===========================================================================
"""The search that pll_lock and vco_step share.

frequency_at(band, volts) runs one short simulation and returns the
frequency in Hz, 0 where the ring does not run.
"""

import math

BANDS = range(4)


def search(frequency_at, runs, target=1e9, tolerance=1e-3, kvco_guess=1.5e9,
           centre=0.8, low=0.5, high=1.1):
    """(band, volts, frequency) within `tolerance` of `target`, or None.

    The band is the one whose frequency at `centre` lies nearest the target;
    a secant on the control inside [low, high] then closes in. `runs` bounds
    the simulations, the band survey included.
    """
    count = 0

    def measured(band, volts):
        nonlocal count
        count += 1
        return frequency_at(band, volts)

    survey = {band: measured(band, centre) for band in BANDS}
    running = {band: value for band, value in survey.items() if value > 0}
    if not running:
        return None
    band = min(running, key=lambda key: abs(math.log(running[key] / target)))
    points = [(centre, running[band])]
    if abs(running[band] / target - 1) <= tolerance:
        return band, centre, running[band]

    volts = min(high, max(low, centre + (target - running[band]) / kvco_guess))
    while count < runs:
        value = measured(band, volts)
        points.append((volts, value))
        if value > 0 and abs(value / target - 1) <= tolerance:
            return band, volts, value
        (v1, f1), (v2, f2) = points[-2], points[-1]
        slope = (f2 - f1) / (v2 - v1) if v2 != v1 and f2 > 0 and f1 > 0 else kvco_guess
        if slope <= 0:
            slope = kvco_guess
        volts = min(high, max(low, v2 + (target - f2) / slope))
    return None


# ---------------------------------------------------------------------------
# survey in one run: every band at three controls, then a fit
# ---------------------------------------------------------------------------

SURVEY_LEVELS = (0.7, 0.8, 0.9)


def survey_plan(start, settle, span, bands=BANDS, levels=SURVEY_LEVELS):
    """Segments of one run with the control forced: [(band, volts, from, to)].

    Each segment holds its band and control from its start; the frequency
    is read over [from, to], `settle` after the segment begins.
    """
    if settle < 0 or span <= 0:
        raise ValueError("settle must be >= 0 and span > 0")
    plan, moment = [], start
    for band in bands:
        for volts in levels:
            plan.append((band, volts, moment + settle, moment + settle + span))
            moment += settle + span
    return plan


def fit_control(points, target, low=0.5, high=1.1):
    """Control for `target` from one band's (volts, frequency) points, or None.

    A quadratic through the three points nearest the target in frequency (a
    line through two) is solved for the root nearest their middle, then held
    inside [low, high]. Points where the ring did not run (frequency 0) are
    left out.
    """
    points = [(volts, value) for volts, value in points if value > 0]
    points = sorted(sorted(points, key=lambda point: abs(point[1] - target))[:3])
    if len(points) < 2:
        return None
    if len(points) == 3:
        (x0, y0), (x1, y1), (x2, y2) = points
        slope01 = (y1 - y0) / (x1 - x0)
        slope12 = (y2 - y1) / (x2 - x1)
        a = (slope12 - slope01) / (x2 - x0)
        b = slope01 - a * (x0 + x1)
        c = y0 - a * x0 * x0 - b * x0
        middle = x1
        if abs(a) > 1e-6 * abs(b):
            disc = b * b - 4 * a * (c - target)
            if disc < 0:
                return None
            roots = [(-b + sign * math.sqrt(disc)) / (2 * a) for sign in (1, -1)]
            root = min(roots, key=lambda x: abs(x - middle))
        else:
            root = (target - c) / b
    else:
        (x0, y0), (x1, y1) = points
        if y1 == y0:
            return None
        root = x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    return min(high, max(low, root))


def choose(survey, target=1e9, centre=0.8, low=0.5, high=1.1):
    """(band, volts) from a survey {(band, volts): frequency}, or None.

    The band is the one whose frequency at `centre` lies nearest the target,
    as search() takes it; its control comes from fit_control.
    """
    running = {band: value for (band, volts), value in survey.items() if volts == centre and value > 0}
    if not running:
        return None
    band = min(running, key=lambda key: abs(math.log(running[key] / target)))
    volts = fit_control([(v, f) for (b, v), f in survey.items() if b == band], target, low, high)
    if volts is None:
        return None
    return band, volts


def local_slope(survey, band, volts):
    """Slope df/dv of a band's survey at `volts`, from the fit's nearest pair of points."""
    points = sorted((v, f) for (b, v), f in survey.items() if b == band and f > 0)
    if len(points) < 2:
        raise ValueError(f"band {band} has fewer than two running points")
    pairs = list(zip(points, points[1:]))
    (x0, y0), (x1, y1) = min(pairs, key=lambda pair: abs((pair[0][0] + pair[1][0]) / 2 - volts))
    return (y1 - y0) / (x1 - x0)
