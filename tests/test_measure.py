# ===========================================================================
# tests/test_measure.py : known-answer tests of the measurement code
# ===========================================================================
import math
import os

import pytest

from sololock import measure
from sololock.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(period, delay, stop, step=1e-12, duty=0.5, high=1.8):
    """A sampled square wave with 20 ps linear edges."""
    time, value, edge = [], [], 20e-12
    count = int(stop / step)
    for index in range(count + 1):
        moment = index * step
        phase = (moment - delay) % period
        if phase < edge:
            level = phase / edge
        elif phase < duty * period:
            level = 1.0
        elif phase < duty * period + edge:
            level = 1.0 - (phase - duty * period) / edge
        else:
            level = 0.0
        value.append(level * high)
        time.append(moment)
    return time, value


# edges and frequency

def test_rising_edges_of_a_known_clock():
    time, value = square(1e-9, 0.2e-9, 5e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert len(edges) == 5
    assert edges[0] == pytest.approx(0.21e-9, abs=0.5e-12)


def test_falling_edges_are_not_rising_ones():
    time, value = square(1e-9, 0.2e-9, 5e-9, duty=0.3)
    falls = measure.crossings(time, value, 0.9, "fall")
    assert falls[0] == pytest.approx(0.2e-9 + 0.3e-9 + 10e-12, abs=0.5e-12)


def test_frequency_and_duty():
    time, value = square(0.8e-9, 0.1e-9, 10e-9, duty=0.4)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert measure.frequency(rises, 1e-9, 10e-9) == pytest.approx(1.25e9, rel=1e-4)
    assert measure.duty_cycle(rises, falls, 1e-9, 10e-9) == pytest.approx(0.4, abs=1e-3)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9], 0, 5e-9)


def test_unknown_direction_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# phase error

def test_late_feedback_gives_positive_error():
    reference = [n * 1e-9 for n in range(10)]
    feedback = [edge + 120e-12 for edge in reference]
    errors = measure.phase_errors(reference, feedback, 1e-9)
    assert all(error == pytest.approx(120e-12) for _, error in errors)


def test_early_feedback_gives_negative_error():
    reference = [n * 1e-9 for n in range(1, 10)]
    feedback = [edge - 300e-12 for edge in reference]
    errors = measure.phase_errors(reference, feedback, 1e-9)
    assert all(error == pytest.approx(-300e-12) for _, error in errors)


def test_wrap_keeps_half_a_cycle_positive():
    assert measure.wrap(500e-12, 1e-9) == pytest.approx(500e-12)
    assert measure.wrap(-500e-12, 1e-9) == pytest.approx(500e-12)
    assert measure.wrap(600e-12, 1e-9) == pytest.approx(-400e-12)
    assert measure.wrap(-1450e-12, 1e-9) == pytest.approx(-450e-12)


def test_lock_time_and_offset_of_a_decaying_error():
    period, origin = 1e-9, 5e-9
    reference = [origin + n * period for n in range(600)]
    # 450 ps decaying with 50 ns time constant onto a 7 ps offset
    feedback = [edge + 7e-12 + 443e-12 * math.exp(-(edge - origin) / 50e-9) for edge in reference]
    errors = measure.phase_errors(reference, feedback, period)
    figures = measure.lock_figures(errors, origin, reference[-1], period)
    expected = 50e-9 * math.log(443 / 25)
    assert figures["steady"]
    assert figures["spo"] == pytest.approx(7e-12, abs=0.05e-12)
    assert figures["lock_time"] == pytest.approx(expected, abs=1.5e-9)


def test_offset_is_a_magnitude_either_sign():
    reference = [n * 1e-9 for n in range(1, 300)]
    for offset in (-12e-12, 12e-12):
        errors = measure.phase_errors(reference, [edge + offset for edge in reference], 1e-9)
        assert measure.static_phase_offset(errors, 0, 300e-9) == pytest.approx(12e-12)


def test_error_still_moving_is_not_locked():
    reference = [n * 1e-9 for n in range(1, 600)]
    feedback = [edge + 300e-12 * (1 - n / 600) for n, edge in enumerate(reference)]
    errors = measure.phase_errors(reference, feedback, 1e-9)
    figures = measure.lock_figures(errors, 0, reference[-1], 1e-9)
    assert not figures["steady"]
    assert math.isinf(figures["lock_time"])


def ramp(start, slope, count, period=1e-9):
    """Wrapped phase errors moving by `slope` each edge from `start`."""
    return [(n * period, measure.wrap(start + slope * n, period)) for n in range(count)]


def test_wrap_upwards_through_half_a_cycle():
    # 470 ps rising 10 ps an edge passes +500 ps between edges 3 and 4
    found = measure.wraps(ramp(470e-12, 10e-12, 10), 1e-9)
    assert found == [(pytest.approx(4e-9), 1)]


def test_wrap_downwards_has_the_other_sign():
    found = measure.wraps(ramp(-465e-12, -10e-12, 10), 1e-9)
    assert found == [(pytest.approx(4e-9), -1)]


def test_relock_from_near_half_a_cycle_does_not_wrap():
    # 490 ps decaying to 2 ps, and a fast swing through zero, are no slips
    errors = [(n * 1e-9, 2e-12 + 488e-12 * math.exp(-n / 20)) for n in range(200)]
    assert measure.wraps(errors, 1e-9) == []
    assert measure.wraps([(0.0, 300e-12), (1e-9, -180e-12)], 1e-9) == []


def test_dwell_across_half_a_cycle_counts_each_wrap():
    errors = [(0.0, 495e-12), (1e-9, -497e-12), (2e-9, 498e-12), (3e-9, 499e-12)]
    assert [direction for _, direction in measure.wraps(errors, 1e-9)] == [1, -1]


def test_wraps_refuse_garbled_records():
    with pytest.raises(MeasureError):
        measure.wraps([(0.0, 10e-12)], 1e-9)
    with pytest.raises(MeasureError):
        measure.wraps([(1e-9, 10e-12), (0.0, 20e-12)], 1e-9)
    with pytest.raises(MeasureError):
        measure.wraps([(0.0, 10e-12), (1e-9, 700e-12)], 1e-9)
    with pytest.raises(MeasureError):
        measure.wraps([(0.0, 10e-12), (1e-9, float("nan"))], 1e-9)
    with pytest.raises(MeasureError):
        measure.wraps(ramp(0.0, 1e-12, 5), 0.0)


# charge and zero crossing

def test_charge_per_cycle_of_a_pulse_train():
    # 50 uA for 100 ps every ns: 5 fC per cycle
    step, time, current = 1e-12, [], []
    for index in range(10001):
        moment = index * step
        time.append(moment)
        current.append(50e-6 if (moment % 1e-9) < 100e-12 else 0.0)
    assert measure.charge_per_cycle(time, current, 2e-9, 1e-9, 5) == pytest.approx(5e-15, rel=0.02)


def test_charge_window_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.charge_per_cycle([0, 1e-9], [0, 0], 0, 1e-9, 2)


def test_zero_crossing_interpolates_both_slopes():
    assert measure.zero_crossing([-20, -10, 0, 10], [-30, -10, 10, 30]) == pytest.approx(-5)
    assert measure.zero_crossing([20, 10, 0, -10], [-30, -10, 10, 30]) == pytest.approx(5)


def test_zero_crossing_missing_fails():
    with pytest.raises(MeasureError):
        measure.zero_crossing([0, 10, 20], [1, 2, 3])


def test_sign_range_stops_at_the_first_wrong_sign_each_side():
    points = [(100, 5.0), (300, 12.0), (470, 3.0), (490, -0.5), (499, 2.0),
              (-100, -5.0), (-300, -12.0), (-450, -4.0), (-470, 1.0)]
    reach = measure.sign_range(points, 2.0)
    assert reach == {"late": 470, "early": 450}
    assert measure.sign_range(list(reversed(points)), 2.0) == reach


def test_sign_range_swapped_sign_gives_no_reach():
    points = [(100, -5.0), (300, -12.0), (-100, 5.0), (-300, 12.0)]
    assert measure.sign_range(points, 0.0) == {"late": 0.0, "early": 0.0}


def test_sign_range_counts_from_the_crossing():
    points = [(-10, 1.0), (20, 2.0), (-30, -1.0), (-60, -2.0)]
    assert measure.sign_range(points, -20.0) == {"late": 20, "early": 60}


def test_sign_range_needs_both_sides():
    with pytest.raises(MeasureError):
        measure.sign_range([(100, 1.0), (200, 2.0)], 0.0)
    with pytest.raises(MeasureError):
        measure.sign_range([], 0.0)


COARSE_SKEWS = (100, 200, 300, 400, 450, 470, 480, 490, 499)


def turning_charge(skew):
    """Right sign from the crossing at 2 to +444.3 and to -471.7, wrong beyond."""
    if skew > 444.3 or skew < -471.7:
        return -(skew - 2.0)
    return skew - 2.0


class Probe:
    def __init__(self, charge=turning_charge):
        self.asked, self.charge = [], charge

    def __call__(self, skews):
        self.asked.append(list(skews))
        return [(skew, self.charge(skew)) for skew in skews]


def coarse(charge=turning_charge):
    return [(side * skew, charge(side * skew)) for skew in COARSE_SKEWS for side in (1, -1)]


def test_sign_turns_each_side():
    turns = measure.sign_turns(coarse(), 2.0)
    assert turns == {"late": (400, 450), "early": (-470, -480)}


def test_refine_sign_range_bisects_to_the_step_on_both_sides():
    probe = Probe()
    reach, added = measure.refine_sign_range(coarse(), 2.0, probe, 2.0, 6)
    assert reach["late"] == pytest.approx(443.75)
    assert reach["early"] == pytest.approx(471.25)
    assert probe.asked == [[425, -475], [437.5, -472.5], [443.75, -471.25], [446.875], [445.3125]]
    assert len(added) == 8 and added[6] == (446.875, turning_charge(446.875))


def test_refine_sign_range_in_either_order():
    forward = measure.refine_sign_range(coarse(), 2.0, Probe(), 2.0, 6)[0]
    backward = measure.refine_sign_range(list(reversed(coarse())), 2.0, Probe(), 2.0, 6)[0]
    assert forward == backward


def test_refine_sign_range_keeps_a_side_that_never_turns():
    def late_only(skew):
        return -(skew - 2.0) if skew < -471.7 else skew - 2.0
    probe = Probe(late_only)
    reach, _ = measure.refine_sign_range(coarse(late_only), 2.0, probe, 2.0, 6)
    assert reach["late"] == 499
    assert all(skew < 0 for asked in probe.asked for skew in asked)


def test_refine_sign_range_stops_after_its_rounds():
    probe = Probe()
    reach, _ = measure.refine_sign_range(coarse(), 2.0, probe, 2.0, 2)
    assert len(probe.asked) == 2
    assert reach == {"late": 437.5, "early": 470}


def test_refine_sign_range_swapped_sign_runs_nothing():
    probe = Probe(lambda skew: -(skew - 2.0))
    reach, added = measure.refine_sign_range(coarse(lambda skew: -(skew - 2.0)), 2.0, probe, 2.0, 6)
    assert reach == {"late": 0.0, "early": 0.0} and added == [] and probe.asked == []


def test_refine_sign_range_missing_input_fails():
    with pytest.raises(MeasureError):
        measure.refine_sign_range([], 2.0, Probe(), 2.0, 6)
    with pytest.raises(MeasureError):
        measure.refine_sign_range([(450, 1.0), (499, -1.0)], 2.0, Probe(), 2.0, 6)
    with pytest.raises(MeasureError):
        measure.refine_sign_range(coarse(), 2.0, lambda skews: [], 2.0, 6)


def test_worst_takes_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.5, 5.0]) == -7.5
    assert measure.worst([-7.5, 5.0, 3.0]) == -7.5
    assert measure.worst([5.0, 3.0, -2.0]) == 5.0
    assert measure.worst([-2.0, 3.0, 5.0]) == 5.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


def damped(amplitude, period, ratio, stop, final=0.0, step=1e-9):
    """Phase record of a ringing settle: each half-cycle `ratio` of the last."""
    decay = -2 * math.log(ratio) / period
    return [(k * step, final + amplitude * math.exp(-decay * k * step) * math.cos(2 * math.pi * k * step / period))
            for k in range(int(stop / step))]


def test_ringing_of_a_known_damped_record():
    errors = damped(400e-12, 46e-9, 0.68, 400e-9)
    ring = measure.ringing(errors, 0.0)
    assert ring["period"] == pytest.approx(46e-9, rel=0.05)
    assert ring["ratio"] == pytest.approx(0.68, abs=0.03)
    assert ring["undershoot"] == pytest.approx(-400e-12 * 0.68, rel=0.05)


def test_ringing_tells_period_and_decay_apart():
    fast = measure.ringing(damped(400e-12, 23e-9, 0.68, 400e-9), 0.0)
    damped_more = measure.ringing(damped(400e-12, 46e-9, 0.34, 400e-9), 0.0)
    assert fast["period"] == pytest.approx(23e-9, rel=0.08)
    assert damped_more["ratio"] == pytest.approx(0.34, abs=0.04)


def test_ringing_about_a_final_offset_and_negative_start():
    errors = damped(-300e-12, 46e-9, 0.5, 400e-9, final=7e-12)
    ring = measure.ringing(errors, 7e-12)
    assert ring["undershoot"] > 0
    assert ring["extremes"][0][1] == pytest.approx(-300e-12, rel=0.01)


def test_ringing_of_a_plain_decay_has_no_undershoot():
    errors = [(k * 1e-9, 400e-12 * math.exp(-k / 20)) for k in range(300)]
    ring = measure.ringing(errors, 0.0)
    assert ring["undershoot"] is None and ring["period"] is None


def test_ringing_needs_a_record():
    with pytest.raises(MeasureError):
        measure.ringing([], 0.0)


# waveform files

def test_reads_a_written_file():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["a", "b"])
    assert data["time"] == [0.0, 1e-12, 2e-12]
    assert data["b"][2] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_empty.txt", "wrdata_nan.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), ["a", "b"])


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["a"])


def test_reads_a_file_that_names_its_columns():
    data = measure.read_named_wrdata(os.path.join(CASES, "wrdata_named_good.txt"))
    assert list(data) == ["time", "xpll.vctrl", "xdref.a_27_47#", "vb0#branch"]
    assert data["time"] == [0.0, 5e-12, 1e-11]
    # each name keeps its own column: a swap of two would show here
    assert data["xpll.vctrl"] == pytest.approx([0.84, 0.841, 0.842])
    assert data["xdref.a_27_47#"] == pytest.approx([1.8, 0.9, 0.0])
    assert data["vb0#branch"] == pytest.approx([1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("name", ["wrdata_named_no_header.txt", "wrdata_named_short_row.txt",
                                  "wrdata_named_repeat.txt", "wrdata_named_empty.txt",
                                  "wrdata_named_scale_differs.txt", "no_such_file.txt"])
def test_garbled_named_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(os.path.join(CASES, name))


def test_the_scale_written_again_is_dropped():
    data = measure.read_named_wrdata(os.path.join(CASES, "wrdata_named_scale_again.txt"))
    assert list(data) == ["time", "a", "b"]
    assert data["b"] == pytest.approx([0.2, 0.4])


def test_row_at_takes_the_last_row_not_after_the_moment():
    data = measure.read_named_wrdata(os.path.join(CASES, "wrdata_named_good.txt"))
    moment, values = measure.row_at(data, 7e-12)
    assert moment == 5e-12
    assert values == {"xpll.vctrl": pytest.approx(0.841), "xdref.a_27_47#": pytest.approx(0.9),
                      "vb0#branch": pytest.approx(2e-6)}
    # a row exactly at the moment is taken, not the one before it
    assert measure.row_at(data, 1e-11)[0] == 1e-11
    assert measure.row_at(data, 1.0)[1]["xpll.vctrl"] == pytest.approx(0.842)


def test_row_before_the_record_fails():
    data = measure.read_named_wrdata(os.path.join(CASES, "wrdata_named_good.txt"))
    with pytest.raises(MeasureError):
        measure.row_at(data, -1e-12)
