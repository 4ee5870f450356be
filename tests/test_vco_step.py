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
