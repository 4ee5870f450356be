# ===========================================================================
# tests/test_vco_step.py : known-answer tests of the VCO step measurement
# ===========================================================================
import importlib.util
import math
import os

import pytest

from sololock.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SPEC = importlib.util.spec_from_file_location("vco_step", os.path.join(ROOT, "benches", "vco_step.py"))
vco_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_step)

F0 = 1.0e9
STEP = 15e-9
STOP = 35e-9
# six crossings a cycle at unequal phases, as a real ring gives
OFFSETS = [0.0, 0.17, 0.335, 0.5, 0.668, 0.83]
LABELS = ["0rise", "2fall", "1rise", "0fall", "2rise", "1fall"]


def phase(moment, df, tau, order=1):
    """Phase in cycles of a ring whose frequency steps by df at STEP through a lag."""
    if moment <= STEP:
        return F0 * moment
    s = moment - STEP
    if order == 1:
        settled = s - tau * (1 - math.exp(-s / tau))
    else:
        # two equal poles of tau / 2: same total lag tau
        half = tau / 2
        settled = s - tau + math.exp(-s / half) * (tau + s)
    return F0 * moment + df * settled


def crossings(df=0.0, tau=0.5e-9, order=1, count=None):
    found, k = [], 0
    while True:
        target = k // 6 + OFFSETS[k % 6] + 0.2
        low, high = 0.0, STOP + 2e-9
        for _ in range(80):
            middle = (low + high) / 2
            if phase(middle, df, tau, order) < target:
                low = middle
            else:
                high = middle
        if low > STOP:
            break
        found.append((low, LABELS[k % 6]))
        k += 1
        if count is not None and k >= count:
            break
    return found


@pytest.mark.parametrize("tau", [0.25e-9, 0.5e-9, 1.0e-9])
@pytest.mark.parametrize("df", [28e6, -28e6])
def test_first_order_lag_of_known_tau(tau, df):
    result = vco_step.step_lag(crossings(), crossings(df, tau), F0, STEP, STOP)
    assert result["lag"] == pytest.approx(tau, rel=0.03)
    # a first-order lag reaches 63% at 0.994 tau; sampled every 1/6 cycle
    assert result["lag63"] == pytest.approx(0.994 * tau, rel=0.08)
    assert result["df"] == pytest.approx(df, rel=0.01)


def test_a_lag_twice_as_long_is_caught():
    short = vco_step.step_lag(crossings(), crossings(28e6, 0.3e-9), F0, STEP, STOP)
    long = vco_step.step_lag(crossings(), crossings(28e6, 0.6e-9), F0, STEP, STOP)
    assert long["lag"] / short["lag"] == pytest.approx(2.0, rel=0.05)
    assert long["lag63"] / short["lag63"] == pytest.approx(2.0, rel=0.1)


def test_second_order_lag_keeps_its_total():
    result = vco_step.step_lag(crossings(), crossings(28e6, 0.5e-9, order=2), F0, STEP, STOP)
    assert result["lag"] == pytest.approx(0.5e-9, rel=0.03)
    assert result["lag63"] < 0.5e-9 * 1.2


def test_a_step_from_the_other_run_changes_the_sign_of_the_lag():
    # stepping earlier than stated reads as a smaller lag, never a larger one
    early = vco_step.step_lag(crossings(), crossings(28e6, 0.5e-9), F0, STEP + 0.2e-9, STOP)
    assert early["lag"] == pytest.approx(0.3e-9, rel=0.05)


def test_no_step_fails():
    with pytest.raises(MeasureError):
        vco_step.step_lag(crossings(), crossings(), F0, STEP, STOP)


def test_lag_too_long_for_the_record_fails():
    with pytest.raises(MeasureError):
        vco_step.step_lag(crossings(), crossings(28e6, 3e-9), F0, STEP, STOP)


def test_garbled_crossing_order_fails():
    stepped = crossings(28e6, 0.5e-9)
    stepped[40] = (stepped[40][0], "0fall")
    with pytest.raises(MeasureError):
        vco_step.step_lag(crossings(), stepped, F0, STEP, STOP)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        vco_step.step_lag(crossings(count=8), crossings(28e6, 0.5e-9, count=8), F0, STEP, STOP)


def test_fit_line_known_answer():
    slope, intercept = vco_step.fit_line([(0, 1), (1, 3), (2, 5), (3, 7)])
    assert slope == pytest.approx(2)
    assert intercept == pytest.approx(1)
    with pytest.raises(MeasureError):
        vco_step.fit_line([(1, 1), (1, 2), (1, 3)])


# ---------------------------------------------------------------------------
# frequency law after the record, for the loop model
# ---------------------------------------------------------------------------

LAW = (-0.05, -0.025, 0.0, 0.025, 0.05)


def law_crossings(frequencies, start=vco_step.STEP_STOP):
    """Six labelled crossings a cycle, each level's frequency held for LAW_HOLD."""
    found, moment, phase_now, k = [], 0.0, 0.0, 0
    stops = [start + (index + 1) * vco_step.LAW_HOLD for index in range(len(frequencies))]
    while True:
        target = k // 6 + OFFSETS[k % 6] + 0.2
        # advance piecewise: frequency F0 before the law, then each level's
        while True:
            index = next((i for i, stop in enumerate(stops) if moment < stop), None)
            if moment < start:
                rate, limit = F0, start
            elif index is None:
                return found
            else:
                rate, limit = frequencies[index], stops[index]
            if phase_now + rate * (limit - moment) >= target:
                moment += (target - phase_now) / rate
                phase_now = target
                break
            phase_now += rate * (limit - moment)
            moment = limit
        found.append((moment, LABELS[k % 6]))
        k += 1


def test_law_points_known_frequencies_either_order():
    rising = [0.93e9, 0.965e9, 1.0e9, 1.035e9, 1.07e9]
    points = vco_step.law_points(law_crossings(rising), 0.82, LAW)
    assert [volts for volts, _ in points] == pytest.approx([0.77, 0.795, 0.82, 0.845, 0.87])
    assert [value for _, value in points] == pytest.approx(rising, rel=1e-6)
    falling = list(reversed(rising))
    points = vco_step.law_points(law_crossings(falling), 0.82, LAW)
    assert [value for _, value in points] == pytest.approx(falling, rel=1e-6)


def test_law_points_missing_level_fails():
    with pytest.raises(MeasureError):
        vco_step.law_points(law_crossings([0.93e9, 0.965e9, 1.0e9]), 0.82, LAW)


def test_staircase_holds_each_level_from_the_record_end():
    words = [float(word) for word in vco_step.staircase(0.82, (-0.05, 0.05)).split()]
    points = list(zip(words[::2], words[1::2]))
    assert points[0] == pytest.approx((vco_step.STEP_STOP, 0.82))
    assert points[1] == pytest.approx((vco_step.STEP_STOP + vco_step.STEP_EDGE, 0.77))
    assert points[2] == pytest.approx((vco_step.STEP_STOP + vco_step.LAW_HOLD, 0.77))
    assert points[3] == pytest.approx((vco_step.STEP_STOP + vco_step.LAW_HOLD + vco_step.STEP_EDGE, 0.87))
    assert vco_step.staircase(0.82, ()) == ""
