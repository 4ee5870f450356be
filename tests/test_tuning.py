# ===========================================================================
# tests/test_tuning.py : known-answer tests of the 1.0 GHz search
# ===========================================================================
import pytest

from sololock import tuning


def ring(centres, kvco, stopped=()):
    """A model VCO: each band's frequency at 0.8 V, slope kvco, some bands stopped."""
    calls = []

    def frequency_at(band, volts):
        calls.append((band, volts))
        if band in stopped:
            return 0.0
        return centres[band] + kvco * (volts - 0.8)

    return frequency_at, calls


def test_finds_the_nearest_band_and_its_control():
    frequency_at, calls = ring([0.70e9, 0.82e9, 0.95e9, 1.10e9], 1.5e9)
    band, volts, found = tuning.search(frequency_at, 8)
    assert band == 2
    assert volts == pytest.approx(0.8 + 0.05 / 1.5, abs=1e-3)
    assert found == pytest.approx(1e9, rel=1e-3)
    assert len(calls) <= 8


def test_band_choice_holds_in_either_order_of_bands():
    frequency_at, _ = ring([1.10e9, 0.95e9, 0.82e9, 0.70e9], 1.5e9)
    assert tuning.search(frequency_at, 8)[0] == 1


def test_wrong_slope_guess_still_converges():
    frequency_at, calls = ring([0.7e9, 0.9e9, 1.3e9, 1.5e9], 0.6e9)
    band, volts, found = tuning.search(frequency_at, 8, kvco_guess=3e9)
    assert band == 1 and found == pytest.approx(1e9, rel=1e-3)
    assert volts == pytest.approx(0.8 + 0.1 / 0.6, abs=2e-3)


def test_stopped_bands_are_skipped():
    frequency_at, _ = ring([0.70e9, 1.0e9, 0.95e9, 1.10e9], 1.5e9, stopped=(1,))
    assert tuning.search(frequency_at, 8)[0] == 2


def test_a_ring_that_never_runs_gives_none():
    frequency_at, _ = ring([1e9] * 4, 1.5e9, stopped=(0, 1, 2, 3))
    assert tuning.search(frequency_at, 8) is None


def test_out_of_range_gives_none_within_the_run_count():
    frequency_at, calls = ring([0.5e9, 0.55e9, 0.6e9, 0.65e9], 0.2e9)
    assert tuning.search(frequency_at, 8) is None
    assert len(calls) == 8


# ---------------------------------------------------------------------------
# survey in one run and its fit
# ---------------------------------------------------------------------------

def curved(centre, k1=1.4e9, k2=1.0e9):
    return lambda volts: centre + k1 * (volts - 0.8) + k2 * (volts - 0.8) ** 2


def survey_of(laws, levels=tuning.SURVEY_LEVELS):
    return {(band, volts): (law(volts) if law else 0.0) for band, law in enumerate(laws) for volts in levels}


def test_survey_plan_holds_each_band_and_level_in_turn():
    plan = tuning.survey_plan(5e-9, 3e-9, 5e-9)
    assert len(plan) == 12
    assert plan[0] == (0, 0.7, pytest.approx(8e-9), pytest.approx(13e-9))
    assert plan[1][:2] == (0, 0.8) and plan[1][2] == pytest.approx(16e-9)
    assert plan[-1][:2] == (3, 0.9) and plan[-1][3] == pytest.approx(5e-9 + 12 * 8e-9)


def test_survey_plan_rejects_an_empty_window():
    with pytest.raises(ValueError):
        tuning.survey_plan(0, 1e-9, 0)


def test_fit_solves_a_curved_law_exactly():
    law = curved(0.96e9)
    volts = tuning.fit_control([(v, law(v)) for v in (0.7, 0.8, 0.9)], 1e9)
    assert law(volts) == pytest.approx(1e9, rel=1e-6)
    # a line through the end points alone is 0.1% off: the curvature counts
    line = tuning.fit_control([(v, law(v)) for v in (0.7, 0.9)], 1e9)
    assert abs(law(line) / 1e9 - 1) > 5e-4


def test_fit_takes_the_root_inside_the_points_for_a_falling_curve():
    law = curved(1.05e9, k1=-1.2e9, k2=2.0e9)
    volts = tuning.fit_control([(v, law(v)) for v in (0.9, 0.7, 0.8)], 1e9)
    assert 0.7 < volts < 0.9 and law(volts) == pytest.approx(1e9, rel=1e-6)


def test_fit_holds_the_control_in_range_and_fails_without_points():
    law = curved(0.3e9)
    assert tuning.fit_control([(v, law(v)) for v in (0.7, 0.8, 0.9)], 1e9) == 1.1
    assert tuning.fit_control([(0.8, 1e9), (0.9, 0.0)], 1e9) is None
    assert tuning.fit_control([], 1e9) is None


def test_choose_takes_the_band_nearest_at_the_centre_in_either_order():
    laws = [curved(0.70e9), curved(0.84e9), curved(0.97e9), curved(1.12e9)]
    band, volts = tuning.choose(survey_of(laws))
    assert band == 2 and laws[2](volts) == pytest.approx(1e9, rel=1e-6)
    band, volts = tuning.choose(survey_of(laws[::-1]))
    assert band == 1 and laws[2](volts) == pytest.approx(1e9, rel=1e-6)


def test_choose_skips_stopped_bands_and_a_dead_ring_gives_none():
    laws = [curved(0.70e9), None, curved(0.95e9), curved(1.10e9)]
    assert tuning.choose(survey_of(laws))[0] == 2
    assert tuning.choose(survey_of([None] * 4)) is None


def test_local_slope_is_the_nearest_pair_and_needs_two_points():
    law = curved(1.0e9)
    survey = survey_of([None, None, None, law])
    assert tuning.local_slope(survey, 3, 0.85) == pytest.approx((law(0.9) - law(0.8)) / 0.1)
    assert tuning.local_slope(survey, 3, 0.72) == pytest.approx((law(0.8) - law(0.7)) / 0.1)
    with pytest.raises(ValueError):
        tuning.local_slope(survey, 0, 0.8)
