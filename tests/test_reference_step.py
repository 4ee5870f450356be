# ===========================================================================
# tests/test_reference_step.py : the bench's reference phase step
# ===========================================================================
import importlib.util
import os
import re

import pytest

from sololock import measure

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SPEC = importlib.util.spec_from_file_location("pll_lock", os.path.join(ROOT, "benches", "pll_lock.py"))
pll_lock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pll_lock)

SPEC = importlib.util.spec_from_file_location("pll_record", os.path.join(ROOT, "benches", "pll_record.py"))
pll_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pll_record)

PERIOD = pll_lock.PERIOD
VDD = 1.8
AT = 500e-9
DELAY = 0.37e-9
EDGE_MIDDLE = pll_lock.EDGE / 2


def source_points(stimulus):
    """Times and values of the reference source's PWL points."""
    words = re.fullmatch(r"PWL\((.*)\)", stimulus.reference(VDD)).group(1).split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def source_edges(stimulus):
    """Rises and falls of the reference source at half supply."""
    time, value = source_points(stimulus)
    return (measure.crossings(time, value, VDD / 2, "rise"),
            measure.crossings(time, value, VDD / 2, "fall"))


@pytest.mark.parametrize("shift", [-490e-12, -470e-12, 470e-12, 490e-12, 120e-12])
def test_every_edge_from_the_step_moves_by_it(shift):
    plain = source_edges(pll_lock.Stimulus(DELAY, 520e-9))
    stepped = source_edges(pll_lock.Stimulus(DELAY, 520e-9, step=(AT, shift)))
    moved = pll_lock.Stimulus(DELAY, 520e-9, step=(AT, shift)).step_edge()
    assert AT <= moved < AT + PERIOD
    for before, after in zip(plain, stepped):
        assert len(before) == len(after)
        for old, new in zip(before, after):
            if old + shift >= moved + PERIOD / 2:
                assert new == pytest.approx(old + shift, abs=0.01e-12)
            elif old < moved - shift - PERIOD:
                assert new == pytest.approx(old, abs=0.01e-12)


@pytest.mark.parametrize("shift", [-490e-12, 490e-12])
def test_the_cycle_of_the_step_keeps_its_duty(shift):
    rises, falls = source_edges(pll_lock.Stimulus(DELAY, 520e-9, step=(AT, shift)))
    moved = pll_lock.Stimulus(DELAY, 520e-9, step=(AT, shift)).step_edge()
    first = min(range(len(rises)), key=lambda index: abs(rises[index] - EDGE_MIDDLE - moved))
    cycle = rises[first] - rises[first - 1]
    high = falls[first - 1] - rises[first - 1]
    steady = falls[first - 2] - rises[first - 2]
    assert cycle == pytest.approx(PERIOD + shift, abs=0.01e-12)
    assert high - steady == pytest.approx(shift / 2, abs=0.01e-12)
    assert all(later > earlier for earlier, later in zip(sorted(rises + falls), sorted(rises + falls)[1:]))


@pytest.mark.parametrize("wanted", [470e-12, -490e-12])
def test_the_first_error_after_the_step_is_the_relock_asked(wanted):
    # e = t(clk0) - t(ref): a reference 470 ps early leaves clk0 470 ps late
    stimulus = pll_record.step_stimulus(DELAY, wanted)
    assert stimulus.stop == pytest.approx(stimulus.step_edge() + pll_record.AFTER + PERIOD / 4)
    reference, _ = source_edges(stimulus)
    feedback = [DELAY + EDGE_MIDDLE + n * PERIOD for n in range(1200)]
    errors = measure.phase_errors(reference, feedback, PERIOD)
    after = [error for moment, error in errors if moment >= stimulus.step_edge()]
    before = [error for moment, error in errors if moment < stimulus.step_edge()]
    assert after[0] == pytest.approx(wanted, abs=0.01e-12)
    assert before[-1] == pytest.approx(0.0, abs=0.01e-12)


@pytest.mark.parametrize("wanted", [-450e-12, 450e-12, -497e-12, 497e-12])
def test_the_step_record_stops_clear_of_every_source_point(wanted):
    # a stop on a source breakpoint, written with other digits, stopped ngspice
    stimulus = pll_record.step_stimulus(DELAY, wanted)
    points, _ = source_points(stimulus)
    assert min(abs(point - stimulus.stop) for point in points) > 100e-12


def test_a_step_beyond_half_a_cycle_is_refused():
    with pytest.raises(ValueError):
        pll_lock.Stimulus(DELAY, 520e-9, step=(AT, 510e-12))


def test_no_step_leaves_the_reference_as_it_was():
    stimulus = pll_lock.Stimulus(DELAY, 20e-9)
    rises, _ = source_edges(stimulus)
    assert rises[0] == pytest.approx(DELAY + EDGE_MIDDLE, abs=0.01e-12)
    assert all(later - earlier == pytest.approx(PERIOD, abs=0.01e-12) for earlier, later in zip(rises, rises[1:]))
