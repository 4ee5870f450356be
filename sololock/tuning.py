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
