# ===========================================================================
# tests/test_model.py : loop model parameters, records and response
# ===========================================================================
import cmath
import math
import os

import pytest

from sololock import model
from sololock.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---------------------------------------------------------------------------
# block outputs
# ---------------------------------------------------------------------------

def test_first_values_takes_first_occurrence():
    values = model.first_values(case("pd_char_good.txt"), ["ta", "tur", "x_ps"])
    assert values == {"ta": 5.6e-9, "tur": 5.78e-9, "x_ps": 60.0}


def test_first_values_missing_name_fails():
    with pytest.raises(MeasureError):
        model.first_values(case("pd_char_good.txt"), ["ta", "nothing"])


def test_detector_law_known_answer():
    law = model.detector_law(case("pd_char_good.txt"))
    assert law["d_rise"] == pytest.approx(140e-12)
    assert law["stretch"] == pytest.approx(60e-12)
    assert law["set_up"] == pytest.approx(180e-12)
    assert law["set_dn"] == pytest.approx(190e-12)
    # up at +100 ps: 245 + 180 - 140 - 100 = 185 ps; dn at -100 ps: 240 + 190 - 140 - 100 = 190 ps
    assert law["reset_up"][3] == pytest.approx(185e-12)
    assert law["reset_dn"][1] == pytest.approx(190e-12)
    # the law's widths give back the measured ones
    assert law["skews"] == pytest.approx([-300e-12, -100e-12, 0.0, 100e-12, 300e-12])


def test_detector_law_missing_or_no_pulse_fails():
    with pytest.raises(MeasureError):
        model.detector_law(case("pd_char_missing.txt"))
    with pytest.raises(MeasureError):
        model.detector_law(case("pd_char_no_pulse.txt"))


def test_pump_currents_known_answer_and_missing_level():
    pump = model.pump_currents(case("cp_match_good.txt"))
    assert pump["i_up"][0] == pytest.approx(44.0e-6)
    assert pump["i_dn"][6] == pytest.approx(46.2e-6)
    with pytest.raises(MeasureError):
        model.pump_currents(case("cp_match_missing.txt"))


def test_law_charge_matches_measured_widths():
    law = model.detector_law(case("pd_char_good.txt"))
    pump = model.pump_currents(case("cp_match_good.txt"))
    # +100 ps: up 245 ps, dn 135 ps at 45.5 and 45.6 uA
    assert model.law_charge(law, pump, 100e-12) == pytest.approx(45.5e-6 * 245e-12 - 45.6e-6 * 135e-12)
    # a swapped sign of skew would give the -100 ps widths instead
    assert model.law_charge(law, pump, -100e-12) == pytest.approx(45.5e-6 * 120e-12 - 45.6e-6 * 240e-12)


def test_short_pulse_charge_is_the_excess_over_the_law():
    law = model.detector_law(case("pd_char_good.txt"))
    pump = model.pump_currents(case("cp_match_good.txt"))
    points = [(100e-12, model.law_charge(law, pump, 100e-12) + 2e-16),
              (-100e-12, model.law_charge(law, pump, -100e-12) - 1e-16),
              (0.0, model.law_charge(law, pump, 0.0))]
    skews, charges = model.short_pulse_charge(law, pump, points)
    assert skews == [-100e-12, 0.0, 100e-12]
    assert charges == pytest.approx([-1e-16, 0.0, 2e-16], abs=1e-22)


def test_short_pulse_charge_held_beyond_reach_on_each_side():
    law = model.detector_law(case("pd_char_good.txt"))
    pump = model.pump_currents(case("cp_match_good.txt"))
    skews = (-499e-12, -450e-12, 0.0, 450e-12, 499e-12)
    extra = {-499e-12: 20e-15, -450e-12: 1e-15, 0.0: 0.5e-15, 450e-12: 2e-15, 499e-12: -20e-15}
    points = [(skew, model.law_charge(law, pump, skew) + extra[skew]) for skew in reversed(skews)]
    found_skews, charges = model.short_pulse_charge(law, pump, points)
    assert found_skews == list(skews)
    assert charges == pytest.approx([1e-15, 1e-15, 0.5e-15, 2e-15, 2e-15], abs=1e-21)
    with pytest.raises(MeasureError):
        model.short_pulse_charge(law, pump, [(skew, 0.0) for skew in (0.0, 100e-12, 499e-12, -499e-12)])


def test_short_pulse_charge_takes_the_law_at_its_level():
    law = model.detector_law(case("pd_char_good.txt"))
    pump = model.pump_currents(case("cp_match_good.txt"))
    points = [(skew, model.law_charge(law, pump, skew, 0.5)) for skew in (-100e-12, 0.0, 100e-12)]
    assert model.short_pulse_charge(law, pump, points, 0.5)[1] == pytest.approx([0.0] * 3, abs=1e-22)
    # the same points against the 0.8 V currents leave a remainder
    assert max(abs(q) for q in model.short_pulse_charge(law, pump, points, 0.8)[1]) > 1e-17


def start_record(frequency=1e9, extra=(0.10, 0.06, 0.03, 0.01), cycles=40):
    """en at 1 ns, first rise 0.6 period later, early periods short by `extra`."""
    rises, moment = [], 1e-9 + 0.6 / frequency
    for index in range(cycles):
        rises.append(moment)
        moment += (1 - (extra[index] if index < len(extra) else 0.0)) / frequency
    return {"enable": 1e-9, "rises": rises, "stop": moment}


def test_start_excess_known_answer():
    frequency, table = model.start_excess(start_record())
    assert frequency == pytest.approx(1e9)
    assert table[0] == (0.0, 0.0)
    assert table[1][1] == pytest.approx(0.0, abs=1e-9)
    # four short periods add 0.2 of a cycle, held once the ring settles
    assert table[-1][1] == pytest.approx(0.20, abs=1e-9)
    assert table[3][1] == pytest.approx(0.16, abs=1e-9)


def test_start_excess_too_short_fails():
    with pytest.raises(MeasureError):
        model.start_excess(start_record(cycles=12))


def law_points(f0=0.98e9, k1=1.5e9, k2=1e9, centre=0.8):
    return [(centre + dv, f0 + k1 * dv + k2 * dv * dv) for dv in (-0.05, -0.025, 0.0, 0.025, 0.05)]


def test_law_fit_known_quadratic_in_any_order():
    points = law_points()
    assert model.law_fit(points, 0.8) == pytest.approx((0.98e9, 1.5e9, 1e9), rel=1e-9)
    assert model.law_fit(list(reversed(points)), 0.8) == pytest.approx((0.98e9, 1.5e9, 1e9), rel=1e-9)
    # about another centre the same curve has other coefficients
    f0, k1, _ = model.law_fit(points, 0.85)
    assert f0 == pytest.approx(0.98e9 + 1.5e9 * 0.05 + 1e9 * 0.05 ** 2)
    assert k1 == pytest.approx(1.5e9 + 2 * 1e9 * 0.05)


def test_law_fit_too_few_points_fails():
    with pytest.raises(MeasureError):
        model.law_fit(law_points()[:2], 0.8)
    with pytest.raises(MeasureError):
        model.law_fit([(0.8, 1e9), (0.8, 1.01e9), (0.85, 1.05e9)], 0.8)


def test_vco_law_known_answer():
    figures = {"vctrl": 0.8, "f_ghz": 0.99, "lag_ns": 0.13}
    vco = model.vco_law(figures, start_record(frequency=0.98e9), law_points())
    assert vco["k1"] == pytest.approx(1.5e9)
    assert vco["k2"] == pytest.approx(1e9)
    assert vco["f_tuned"] == pytest.approx(0.98e9)
    assert vco["lag"] == pytest.approx(0.13e-9)
    # settled by 10 ns, so 1 GHz over 15-25 ns is 1 GHz settled
    dv = vco["vpreset"] - 0.8
    assert 0.98e9 + vco["k1"] * dv + vco["k2"] * dv * dv == pytest.approx(1e9, rel=1e-9)
    assert vco["vpreset"] > 0.8


def test_vco_law_start_excess_is_taken_against_the_law():
    # the law says 0.98 GHz at the tuned control, the record runs at 0.99:
    # the excess grows by 0.01 of a cycle each ns of the record
    vco = model.vco_law({"vctrl": 0.8, "lag_ns": 0.13}, start_record(frequency=0.99e9), law_points())
    (t1, x1), (t2, x2) = vco["start"][-2], vco["start"][-1]
    assert (x2 - x1) / (t2 - t1) == pytest.approx(0.01e9, rel=1e-6)


def test_vco_law_falling_narrow_or_missing_fails():
    start = start_record()
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8, "lag_ns": 0.1}, start, law_points(k1=-1.5e9, k2=0.0))
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8, "lag_ns": 0.1}, start, law_points()[1:4])
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8}, start, law_points())
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8, "lag_ns": 0.0}, start, law_points())


def test_start_excess_against_a_given_frequency():
    frequency, table = model.start_excess(start_record(), 0.99e9)
    assert frequency == 0.99e9
    # 0.01 of a cycle more for every ns against the slower reference
    (t1, x1), (t2, x2) = table[-2], table[-1]
    assert (x2 - x1) / (t2 - t1) == pytest.approx(0.01e9, rel=1e-6)


# ---------------------------------------------------------------------------
# qualifier release
# ---------------------------------------------------------------------------

def release_record(edges=5, delay=170e-12, step_ctl=-0.04e-3, step_c1=-0.007e-3, clear=3.9, vdd=1.8):
    """en at 2.05 ns, reference rises at 2.3 + k ns until 9.3 ns, run after the `edges`-th."""
    reference = [0.3e-9 + k * 1e-9 for k in range(10)]
    after = [t for t in reference if t > 2.05e-9]
    rise = after[edges - 1] + delay
    fall = reference[-1] + clear * 1e-9
    time = [k * 5e-12 for k in range(int(16e-9 / 5e-12))]

    def square(t, edges_at, width):
        return vdd if any(e <= t < e + width for e in edges_at) else 0.0

    data = {"time": time, "ref": [], "clk0": [], "en": [], "run": [], "vctrl": [], "nzero": []}
    for t in time:
        data["ref"].append(square(t, reference, 0.5e-9))
        data["clk0"].append(square(t, [e + 0.4e-9 for e in reference], 0.5e-9))
        data["en"].append(vdd if t >= 2.05e-9 else 0.0)
        data["run"].append(vdd if rise <= t < fall else 0.0)
        data["vctrl"].append(0.8348 + (step_ctl if t >= rise else 0.0))
        data["nzero"].append(0.8348 + (step_c1 if t >= rise else 0.0))
    return data


def test_release_figures_known_answer():
    found = model.release_figures(release_record(), 1.8)
    assert found["set_edges"] == 5
    # edges on a 5 ps grid, crossings a grid step early or late at most
    assert found["run_delay"] == pytest.approx(170e-12, abs=6e-12)
    assert found["release_ctl"] == pytest.approx(-0.04e-3)
    assert found["release_c1"] == pytest.approx(-0.007e-3)
    assert found["clear_cycles"] == pytest.approx(3.9, abs=0.01)
    other = model.release_figures(release_record(edges=4, delay=60e-12, step_ctl=0.2e-3, clear=2.5), 1.8)
    assert other["set_edges"] == 4
    assert other["run_delay"] == pytest.approx(60e-12, abs=6e-12)
    assert other["release_ctl"] == pytest.approx(0.2e-3)
    assert other["clear_cycles"] == pytest.approx(2.5, abs=0.01)


def test_release_figures_missing_run_or_fall_fails():
    data = release_record()
    data["run"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError):
        model.release_figures(data, 1.8)
    # run falls while the reference still runs
    with pytest.raises(MeasureError):
        model.release_figures(release_record(clear=-3.0), 1.8)


def test_pump_currents_unsettled_fails():
    text = case("cp_match_good.txt")
    assert model.pump_currents(text + "unsettled = 0\n")["i_up"][0] == pytest.approx(44.0e-6)
    with pytest.raises(MeasureError):
        model.pump_currents(text + "unsettled = 1\n")


def test_parameter_lines_need_the_release():
    law = model.detector_law(case("pd_char_good.txt"))
    pump = model.pump_currents(case("cp_match_good.txt"))
    skews = [skew * 1e-12 for skew in model.SHORT_SKEWS]
    short = (skews, [0.0] * len(skews))
    vco = model.vco_law({"vctrl": 0.8, "lag_ns": 0.13}, start_record(frequency=0.98e9), law_points())
    filter_values = {"r_ohm": 1000.0, "c1_pf": 30.0, "c2_pf": 3.0}
    release = {"set_edges": 5, "run_delay": 170e-12, "clear_cycles": 3.9, "release_ctl": -4e-5, "release_c1": -7e-6}
    text = model.parameter_lines(law, pump, short, vco, filter_values, release)
    names = dict(line.split() for line in text.strip().split("\n"))
    assert float(names["run_delay"]) == pytest.approx(170e-12)
    assert float(names["set_edges"]) == 5
    assert int(float(names["skew_points"])) == len(model.SHORT_SKEWS)
    assert "step" not in names
    with pytest.raises(KeyError):
        model.parameter_lines(law, pump, short, vco, filter_values, {"set_edges": 5})


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def test_read_edges_good():
    reference, feedback, control, enable = model.read_edges(case("model_edges_good.txt"))
    assert reference == [1e-9, 2e-9, 3e-9]
    assert feedback[1] == pytest.approx(2.008e-9)
    assert control[1] == (2.008e-9, 0.821)
    assert enable == [3.5e-9]


def test_read_edges_keeps_run_and_on_apart():
    text = case("model_edges_good.txt") + "on 1.500000e-09\nrun 2.600000e-09\n"
    events = {}
    reference, feedback, control, enable = model.read_edges(text, events)
    assert enable == [3.5e-9]
    assert events == {"on": [1.5e-9], "run": [2.6e-9]}
    assert model.read_edges(text)[3] == [3.5e-9]
    with pytest.raises(MeasureError):
        model.read_edges(text + "run\n", {})


def test_read_edges_garbled_fails():
    for name in ("model_edges_short_line.txt", "model_edges_garbled.txt"):
        with pytest.raises(MeasureError):
            model.read_edges(case(name))
    with pytest.raises(MeasureError):
        model.read_edges("ref 1e-9\n")


# ---------------------------------------------------------------------------
# open-loop response
# ---------------------------------------------------------------------------

def synthetic_errors(gain, frequency, amplitude=5e-12, offset=3e-12, cycles=4000):
    """Errors of a linear loop with open-loop gain `gain` at `frequency`."""
    error_phasor = -1 / (1 + gain)     # e = theta_out - theta_ref = -theta_ref / (1 + L)
    errors = []
    for k in range(cycles):
        t = k * 1e-9
        errors.append((t, offset + amplitude * abs(error_phasor)
                       * math.sin(2 * math.pi * frequency * t + cmath.phase(error_phasor))))
    return errors, (lambda t: amplitude * math.sin(2 * math.pi * frequency * t))


@pytest.mark.parametrize("gain", [2 * cmath.exp(-2.2j), 0.5 * cmath.exp(-2.6j)])
def test_open_loop_recovers_gain(gain):
    frequency = 5e6
    errors, phase = synthetic_errors(gain, frequency)
    found = model.open_loop(errors, phase, frequency, 200e-9, 200e-9 + 15 / frequency)
    assert abs(found - gain) < 1e-3 * abs(gain)


def test_open_loop_needs_whole_periods():
    errors, phase = synthetic_errors(1.0, 5e6)
    with pytest.raises(MeasureError):
        model.open_loop(errors, phase, 5e6, 200e-9, 200e-9 + 2.5 / 5e6)


def test_crossover_known_answer_either_order():
    points = [(1e6, 4 * cmath.exp(-2.0j)), (2e6, 1 * cmath.exp(-2.2j)), (4e6, 0.25 * cmath.exp(-2.4j))]
    forward = model.crossover(points)
    backward = model.crossover(list(reversed(points)))
    assert forward[0] == pytest.approx(2e6, rel=1e-6)
    assert forward[1] == pytest.approx(180 - math.degrees(2.2), rel=1e-6)
    assert backward == pytest.approx(forward)
    with pytest.raises(MeasureError):
        model.crossover([(1e6, 0.5), (2e6, 0.25)])


def test_equation_margin_without_lag_is_atan_of_w_r_c1():
    r, c1 = 1000.0, 30e-12
    frequency, margin = model.equation_crossover(5e-5, 1.5e9, r, c1, 1e-18, 0.0, 0.0)
    assert abs(model.equation_loop(5e-5, 1.5e9, r, c1, 1e-18, 0.0, 0.0, frequency)) == pytest.approx(1, rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * frequency * r * c1)), abs=0.05)
    # a lag and a delay only take margin away
    lagged = model.equation_crossover(5e-5, 1.5e9, r, c1, 1e-18, 0.3e-9, 0.5e-9)
    assert lagged[1] < margin


# ---------------------------------------------------------------------------
# trajectory against the transistors
# ---------------------------------------------------------------------------

def synthetic_lock(first_edge=0.3e-9, enable=5e-9, run=9.5e-9, start=400e-12, settle=30e-9, cycles=620):
    """Reference edges and clk0 edges whose error falls linearly from `start` to 0 over `settle` from en."""
    reference = [first_edge + k * 1e-9 for k in range(cycles)]
    feedback = []
    for edge in reference:
        share = min(1.0, max(0.0, (edge - enable) / settle))
        feedback.append(edge + start * (1 - share))
    return reference, feedback, enable, run


def test_trajectory_finds_the_compared_edge_and_lock_time():
    from sololock import plot_trajectory
    errors, first, found = plot_trajectory.trajectory(*synthetic_lock())
    # edges after en: 5.3, 6.3, ...; run at 9.5 ns, so 10.3 ns is compared
    assert first == 5
    assert errors[first][0] == pytest.approx(5.3e-9)
    # within 25 ps of zero once 400 ps (1 - t / 30 ns) < 25 ps: t > 28.125 ns
    assert found["lock_time"] == pytest.approx(28.3e-9, abs=1e-12)


def test_compare_aligns_at_the_compared_edge():
    from sololock import plot_trajectory
    pll = plot_trajectory.trajectory(*synthetic_lock()) + (4.5e-9,)
    # the model's reference sits 0.6 ns later against en: one edge fewer before run
    model_found = plot_trajectory.trajectory(*synthetic_lock(first_edge=0.9e-9, settle=15e-9)) + (4.5e-9,)
    summary, pairs = plot_trajectory.compare(model_found, pll)
    assert model_found[1] == 4 and pll[1] == 5
    assert pairs[0][0] == -4
    zero = [pair for pair in pairs if pair[0] == 0][0]
    assert zero[1] == pytest.approx(4.9e-9) and zero[3] == pytest.approx(5.3e-9)
    # model: 15 ns x (1 - 25/400) = 14.06 ns, the next edge 14.9 ns after en
    assert summary["model_lock_ns"] == pytest.approx(14.9, abs=1e-6)
    assert summary["pll_lock_ns"] == pytest.approx(28.3, abs=1e-6)
    assert summary["lock_error_pct"] == pytest.approx((28.3 - 14.9) / 28.3 * 100, rel=1e-6)
    reverse, _ = plot_trajectory.compare(pll, model_found)
    assert reverse["lock_error_pct"] == pytest.approx((28.3 - 14.9) / 14.9 * 100, rel=1e-6)


def test_trajectory_short_or_unlocked_record_fails():
    from sololock import plot_trajectory
    reference, feedback, enable, run = synthetic_lock(cycles=300)
    with pytest.raises(MeasureError):
        plot_trajectory.trajectory(reference, feedback, enable, run)
    reference, feedback, enable, run = synthetic_lock()
    with pytest.raises(MeasureError):
        plot_trajectory.trajectory(reference, feedback, enable, reference[-1] + 1e-9)


def test_model_trajectory_needs_en_and_run(tmp_path):
    from sololock import plot_trajectory
    reference, feedback, _, _ = synthetic_lock()
    lines = [f"ref {edge:.9e}" for edge in reference] + [f"clk0 {edge:.9e} 8.3e-01" for edge in feedback]
    path = tmp_path / "lock.txt"
    path.write_text("\n".join(lines + ["on 5.0e-09"]) + "\n")
    with pytest.raises(MeasureError):
        plot_trajectory.model_trajectory(str(path))
    path.write_text("\n".join(lines + ["on 5.0e-09", "run 9.5e-09"]) + "\n")
    errors, first, found, run = plot_trajectory.model_trajectory(str(path))
    assert first == 5 and run == pytest.approx(4.5e-9)


def test_undershoot_either_side():
    from sololock import plot_trajectory
    falling = [(k, e) for k, e in enumerate([-450, 450, 300, 100, -20, -40, -30, -10, 0, 0])]
    assert plot_trajectory.undershoot(falling, 0, 0) == -40
    rising = [(k, -e) for k, e in falling]
    assert plot_trajectory.undershoot(rising, 0, 0) == 40
    # measured from the final error, not from zero
    assert plot_trajectory.undershoot(falling, 0, -5) == -35
    with pytest.raises(MeasureError):
        plot_trajectory.undershoot([(k, e) for k, e in enumerate([450, 300, 200, 100])], 0, 0)


# ---------------------------------------------------------------------------
# acquisition's ending points
# ---------------------------------------------------------------------------

SEARCH_TABLE = {
    0: [(0.5, 0.5e9), (0.8, 0.8e9), (1.1, 1.1e9)],          # 1 GHz/V
    1: [(0.5, 0.7e9), (0.8, 1.0e9), (1.1, 1.3e9)],          # 1 GHz/V
    2: [(0.5, 0.9e9), (0.7, 1.3e9), (1.1, 1.5e9)],          # 2, then 0.5 GHz/V
}


def test_search_ends_band_nearest_at_mid_and_its_slope():
    ends, unreached = model.search_ends(SEARCH_TABLE, 0.8, [1.0e9, 1.1e9, 1.2e9], 0.55, 1.05)
    assert unreached == []
    # 1.2 GHz: band 2 (1.35 GHz at 0.8 V) is nearer than band 1 (1.0 GHz)
    assert [end["band"] for end in ends] == [1, 1, 2]
    assert [end["volts"] for end in ends] == pytest.approx([0.8, 0.9, 0.65])
    assert [end["kvco"] for end in ends] == pytest.approx([1e9, 1e9, 2e9])


def test_search_ends_slope_of_the_segment_met():
    # band 2 is nearest 1.4 GHz at 0.8 V (1.35 GHz); 1.4 GHz is met on its 0.5 GHz/V segment
    ends, _ = model.search_ends(SEARCH_TABLE, 0.8, [1.4e9], 0.55, 1.05)
    assert ends[0]["band"] == 2
    assert ends[0]["volts"] == pytest.approx(0.9)
    assert ends[0]["kvco"] == pytest.approx(0.5e9)
    lowest = min(model.search_ends(SEARCH_TABLE, 0.8, [1.4e9, 1.0e9], 0.55, 1.05)[0], key=lambda end: end["kvco"])
    assert lowest["kvco"] == pytest.approx(0.5e9)
    lowest = min(model.search_ends(SEARCH_TABLE, 0.8, [1.0e9, 1.4e9], 0.55, 1.05)[0], key=lambda end: end["kvco"])
    assert lowest["kvco"] == pytest.approx(0.5e9)


def test_search_ends_unreachable_listed():
    # band 0 meets 0.52 GHz at 0.52 V, below the range; 1.0 GHz is reached
    ends, unreached = model.search_ends(SEARCH_TABLE, 0.8, [0.52e9, 1.0e9], 0.55, 1.05)
    assert unreached == [0.52e9]
    assert [end["reference"] for end in ends] == [1.0e9]


def test_search_ends_garbled_fails():
    with pytest.raises(MeasureError):
        model.search_ends({0: [(0.8, 1e9), (0.5, 0.5e9)]}, 0.8, [0.7e9], 0.55, 1.05)
    with pytest.raises(MeasureError):
        model.search_ends({}, 0.8, [1e9], 0.55, 1.05)
