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
