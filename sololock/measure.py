# ===========================================================================
# sololock/measure.py : edges, phase error, lock, charge and frequency
# ===========================================================================
"""Measurements on ngspice waveforms.

Times are in seconds and currents in amperes unless a name says otherwise.
Every function raises MeasureError rather than return a figure it could not
take, so a bench never prints a stale or made-up value.
"""

import math


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# waveform files
# ---------------------------------------------------------------------------

def read_wrdata(path, names, skip=0):
    """Columns of an ngspice `wrdata` file written with `set wr_singlescale`.

    The file holds a time column followed by one column per vector, in the
    order given by `names`, after `skip` header lines. Returns a dict
    name -> list, with 'time' added.
    """
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None
    width = len(names) + 1
    columns = [[] for _ in range(width)]
    for number, line in enumerate(lines, 1):
        if number <= skip:
            continue
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: no waveform data")
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    data = {"time": time}
    data.update(zip(names, columns[1:]))
    return data


def read_named_wrdata(path):
    """An ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    The first line names the columns, time first. `wrdata all` writes the
    scale again among the vectors; that column must equal the first. Returns
    a dict name -> list, as read_wrdata does, with the first column under
    'time'.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: the first line does not name a time column and vectors")
    names = [name if name != "time" else "time (again)" for name in header[1:]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats")
    data = read_wrdata(path, names, skip=1)
    again = data.pop("time (again)", None)
    if again is not None and again != data["time"]:
        raise MeasureError(f"{path}: the scale written again differs from the first column")
    return data


def row_at(data, moment):
    """(time, {name: value}) of the last row at or before `moment`."""
    time = data["time"]
    index = max((index for index, value in enumerate(time) if value <= moment), default=None)
    if index is None:
        raise MeasureError(f"no row at or before {moment:.6e} s; the record starts at {time[0]:.6e} s")
    return time[index], {name: column[index] for name, column in data.items() if name != "time"}


# ---------------------------------------------------------------------------
# edges and frequency
# ---------------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times at which `value` crosses `level`, linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown edge direction {direction!r}")
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(edges, start, stop):
    """Mean frequency of the edges inside [start, stop]."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} edges between {start:.3e} and {stop:.3e} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def duty_cycle(rises, falls, start, stop):
    """High time over period, from rising and falling edges inside [start, stop]."""
    rises = [edge for edge in rises if start <= edge <= stop]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges for a duty cycle")
    highs = []
    for first, second in zip(rises, rises[1:]):
        between = [edge for edge in falls if first < edge < second]
        if len(between) != 1:
            raise MeasureError("edges do not alternate")
        highs.append((between[0] - first) / (second - first))
    return sum(highs) / len(highs)


# ---------------------------------------------------------------------------
# phase error and lock
# ---------------------------------------------------------------------------

def wrap(error, period):
    """Wrap a time error into (-period/2, period/2]."""
    wrapped = math.fmod(error, period)
    if wrapped > period / 2:
        wrapped -= period
    elif wrapped <= -period / 2:
        wrapped += period
    return wrapped


def phase_errors(reference_edges, feedback_edges, period):
    """e = t(feedback) - t(reference) for each reference edge, wrapped.

    Positive means the feedback clock is late. The feedback edge taken is the
    one nearest the reference edge; reference edges with no feedback edge
    within a period are skipped. Returns a list of (t_reference, e).
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    if not feedback_edges:
        raise MeasureError("no feedback edges")
    errors, index = [], 0
    for reference in reference_edges:
        while index + 1 < len(feedback_edges) and abs(feedback_edges[index + 1] - reference) <= abs(feedback_edges[index] - reference):
            index += 1
        distance = feedback_edges[index] - reference
        if abs(distance) <= period:
            errors.append((reference, wrap(distance, period)))
    if not errors:
        raise MeasureError("no reference edge has a feedback edge within a period")
    return errors


def wraps(errors, period):
    """Wraps of a phase record through +-period/2, a cycle slip each.

    errors are (time, e) pairs in time order, e wrapped as phase_errors
    gives it. The error moves far less than half a period from one edge to
    the next, so a jump beyond that is a wrap. Returns [(time, direction)]:
    +1 where e passed +period/2 upwards, -1 where it passed -period/2
    downwards.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    if len(errors) < 2:
        raise MeasureError("fewer than two phase errors to find a wrap in")
    found = []
    for (t1, e1), (t2, e2) in zip(errors, errors[1:]):
        if not t2 > t1:
            raise MeasureError("phase errors are not in time order")
        if not (abs(e1) <= period / 2 and abs(e2) <= period / 2):
            raise MeasureError(f"phase error beyond half a period at {t2:.6e} s")
        if e2 - e1 < -period / 2:
            found.append((t2, 1))
        elif e2 - e1 > period / 2:
            found.append((t2, -1))
    return found


def static_phase_offset(errors, start, stop):
    """Absolute mean phase error over reference edges inside [start, stop]."""
    inside = [error for time, error in errors if start <= time <= stop]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} phase errors in the window")
    return abs(sum(inside) / len(inside))


def settle_time(errors, final, tolerance, origin):
    """Time from `origin` until the error stays within `tolerance` of `final`.

    The settling instant is the first reference edge after the last edge
    whose error lies outside the band. Raises if the last edge is outside.
    """
    if not errors:
        raise MeasureError("no phase errors")
    last_out = None
    for index, (_, error) in enumerate(errors):
        if abs(error - final) > tolerance:
            last_out = index
    if last_out is None:
        return errors[0][0] - origin
    if last_out == len(errors) - 1:
        raise MeasureError("the error is outside the band at the last edge")
    return errors[last_out + 1][0] - origin


def lock_figures(errors, origin, stop, period, window=200e-9, tolerance=25e-12):
    """Lock time, static phase offset and the in-band flag of a phase record.

    final: mean error over the last `window` before `stop`. locked: every
    error in that window lies within `tolerance` of final.
    """
    start = stop - window
    inside = [error for time, error in errors if start <= time <= stop]
    if len(inside) < 3:
        raise MeasureError("too few phase errors in the final window")
    final = sum(inside) / len(inside)
    steady = all(abs(error - final) <= tolerance for error in inside)
    return {
        "final": final,
        "steady": steady,
        "lock_time": settle_time(errors, final, tolerance, origin) if steady else math.inf,
        "spo": static_phase_offset(errors, start, stop),
    }


def ringing(errors, final, threshold=3e-12):
    """Half-cycles of a settling phase record.

    errors are (time, e) pairs from the start of the transient. A half-cycle
    is a run of errors on one side of `final`, counted only once the error
    is more than `threshold` beyond it, so ripple near final does not split
    one. Returns the extremes [(time, e - final), ...] and, where there are
    enough of them, undershoot (the second extreme), period (twice the mean
    spacing of the extremes) and ratio (mean of each extreme's magnitude
    over the one before, while both exceed 2 threshold).
    """
    if not errors:
        raise MeasureError("no phase errors for a ringing record")
    extremes, side = [], 0
    for moment, error in errors:
        offset = error - final
        now = 1 if offset > threshold else -1 if offset < -threshold else 0
        if now and now != side:
            extremes.append((moment, offset))
            side = now
        elif now and abs(offset) > abs(extremes[-1][1]):
            extremes[-1] = (moment, offset)
    figures = {"extremes": extremes, "undershoot": None, "period": None, "ratio": None}
    if len(extremes) >= 2:
        figures["undershoot"] = extremes[1][1]
    if len(extremes) >= 3:
        spacing = [b[0] - a[0] for a, b in zip(extremes, extremes[1:])]
        figures["period"] = 2 * sum(spacing) / len(spacing)
        ratios = [abs(b[1] / a[1]) for a, b in zip(extremes, extremes[1:])
                  if abs(a[1]) > 2 * threshold and abs(b[1]) > 2 * threshold]
        if ratios:
            figures["ratio"] = sum(ratios) / len(ratios)
    return figures


# ---------------------------------------------------------------------------
# charge and zero crossing
# ---------------------------------------------------------------------------

def integrate(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with interpolated ends."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.3e}-{stop:.3e} s outside the record {time[0]:.3e}-{time[-1]:.3e} s")

    def at(moment):
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= moment:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        share = 0.0 if span == 0 else (moment - time[low]) / span
        return value[low] + share * (value[high] - value[low]), low, high

    first, _, first_high = at(start)
    last, last_low, _ = at(stop)
    points = [(start, first)] + [(time[index], value[index]) for index in range(first_high, last_low + 1) if start < time[index] < stop] + [(stop, last)]
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge per cycle over `cycles` whole periods from `start`."""
    if cycles < 1:
        raise MeasureError("need at least one cycle")
    return integrate(time, current, start, start + cycles * period) / cycles


def zero_crossing(x, y):
    """x where y changes sign, interpolated; the crossing nearest x = 0."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("need at least two points of equal length")
    pairs = sorted(zip(x, y))
    found = []
    for (x1, y1), (x2, y2) in zip(pairs, pairs[1:]):
        if y1 == 0:
            found.append(x1)
        elif y1 * y2 < 0:
            found.append(x1 - y1 * (x2 - x1) / (y2 - y1))
    if pairs[-1][1] == 0:
        found.append(pairs[-1][0])
    if not found:
        raise MeasureError("no sign change: the charge never crosses zero in the sweep")
    return min(found, key=abs)


def sign_range(points, centre):
    """Reach of correct sign on each side of the zero-charge crossing.

    points are (skew, charge) pairs. On the late side (skew above centre)
    the charge must be positive, on the early side negative. Returns
    {"late": s1, "early": s2}: the largest |skew| on that side up to which
    every point, taken outwards from the crossing, has the right sign.
    """
    points = list(points)
    if not points:
        raise MeasureError("no points for a sign range")
    reach = {}
    for side, name in ((1, "late"), (-1, "early")):
        found = 0.0
        ordered = sorted((point for point in points if (point[0] - centre) * side > 0),
                         key=lambda point: abs(point[0] - centre))
        if not ordered:
            raise MeasureError(f"no points on the {name} side of the crossing")
        for skew, charge in ordered:
            if not (charge * side > 0):
                break
            found = abs(skew)
        reach[name] = found
    return reach


def sign_turns(points, centre):
    """Where the sign turns on each side of the zero-charge crossing.

    Returns {"late": (right, wrong), "early": (right, wrong)}: taken
    outwards from the crossing, the last skew of right sign before the
    first of wrong sign, and that first; either is None where there is none.
    """
    turns = {}
    for side, name in ((1, "late"), (-1, "early")):
        right, wrong = None, None
        for skew, charge in sorted((point for point in points if (point[0] - centre) * side > 0),
                                   key=lambda point: abs(point[0] - centre)):
            if not (charge * side > 0):
                wrong = skew
                break
            right = skew
        turns[name] = (right, wrong)
    return turns


def refine_sign_range(points, centre, probe, step, rounds):
    """Sign range on each side, read to `step` by bisection where the sign turns.

    points are (skew, charge) pairs already run. Each round asks, on each
    side whose last right-sign and first wrong-sign skews lie more than
    `step` apart, for the skew midway, all sides at once through
    probe(skews), which returns one (skew, charge) pair per skew asked.
    At most `rounds` rounds; a side whose sign never turns, or that has no
    right-sign point, is not refined. Returns (the reach as sign_range
    gives it over every point, the pairs that probe returned).
    """
    points = list(points)
    sign_range(points, centre)
    added = []
    for _ in range(rounds):
        asked = [(right + wrong) / 2
                 for right, wrong in sign_turns(points + added, centre).values()
                 if right is not None and wrong is not None and abs(wrong - right) > step]
        if not asked:
            break
        found = list(probe(asked))
        if len(found) != len(asked):
            raise MeasureError(f"asked for {len(asked)} skews, the probe gave {len(found)}")
        added += found
    return sign_range(points + added, centre), added


def worst(values, key=abs):
    """The value whose key is largest; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values, key=key)


def dwell(errors, limit):
    """Reference edges whose |phase error| is at least `limit`: cycles spent near T/2."""
    errors = list(errors)
    if not errors:
        raise MeasureError("no phase errors to count a dwell in")
    if limit <= 0:
        raise MeasureError("the dwell limit must be positive")
    return sum(1 for _, error in errors if abs(error) >= limit)
