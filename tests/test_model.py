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


def test_vco_law_known_answer():
    figures = {"vctrl": 0.8, "f_ghz": 0.99, "df_up_mhz": 31.0, "df_down_mhz": -29.0, "lag_ns": 0.13}
    vco = model.vco_law(figures, start_record(frequency=0.98e9))
    assert vco["k1"] == pytest.approx(1.5e9)
    assert vco["k2"] == pytest.approx(2e6 / (2 * 0.02 ** 2))
    assert vco["f_tuned"] == pytest.approx(0.98e9)
    # settled by 10 ns, so 1 GHz over 10-30 ns is 1 GHz settled
    dv = vco["vpreset"] - 0.8
    assert 0.98e9 + vco["k1"] * dv + vco["k2"] * dv * dv == pytest.approx(1e9, rel=1e-9)
    assert vco["vpreset"] > 0.8


def test_vco_law_wrong_sign_or_missing_fails():
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8, "df_up_mhz": -30.0, "df_down_mhz": 30.0, "lag_ns": 0.1}, start_record())
    with pytest.raises(MeasureError):
        model.vco_law({"vctrl": 0.8, "df_up_mhz": 30.0}, start_record())


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------

def test_read_edges_good():
    reference, feedback, control, enable = model.read_edges(case("model_edges_good.txt"))
    assert reference == [1e-9, 2e-9, 3e-9]
    assert feedback[1] == pytest.approx(2.008e-9)
    assert control[1] == (2.008e-9, 0.821)
    assert enable == [3.5e-9]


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
