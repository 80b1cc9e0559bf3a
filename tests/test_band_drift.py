import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import band_drift  # noqa: E402
import loop  # noqa: E402

CONTROLS = np.array(band_drift.CONTROLS)


def straight(middle_hz, gain_hz_per_v):
    return CONTROLS, middle_hz + gain_hz_per_v * (CONTROLS - 0.6)


# three bands 16 MHz apart, each tuning 40 MHz/V
BANDS = {code: straight(1.85e9 - 16e6 * (code - 8), 40e6) for code in (7, 8, 9)}


def test_a_target_in_the_middle_half_keeps_the_nearest_band():
    assert band_drift.choose(BANDS, 1.85e9 + 4e6) == 8
    assert band_drift.choose(BANDS, 1.85e9 - 4e6) == 8


def test_a_target_in_the_outer_part_takes_the_neighbour_whose_middle_is_nearer():
    assert band_drift.choose(BANDS, 1.85e9 + 7.9e6) == 8
    assert band_drift.choose(BANDS, 1.85e9 + 8.5e6) == 7
    assert band_drift.choose(BANDS, 1.85e9 - 8.5e6) == 9


def test_the_lock_voltage_follows_the_curve_and_its_drift():
    assert band_drift.lock_voltage(BANDS[8], 1.85e9 + 10e6) == pytest.approx(0.85)
    hot = {code: (controls, hertz + 6e6) for code, (controls, hertz) in BANDS.items()}
    target, band, volts = band_drift.drift(BANDS, hot, [1.85e9])
    assert (band, volts) == (8, pytest.approx(0.45))


def test_the_worst_target_is_taken_whatever_the_order():
    hot = {code: (controls, hertz + 6e6) for code, (controls, hertz) in BANDS.items()}
    targets = [1.85e9 - 7e6, 1.85e9, 1.85e9 + 3e6]
    for order in (targets, targets[::-1]):
        target, band, volts = band_drift.drift(BANDS, hot, order)
        assert target == pytest.approx(1.85e9 - 7e6)
        assert volts == pytest.approx(0.6 - 13e6 / 40e6)


def test_the_margin_is_the_nearer_end_of_the_pump_range():
    assert band_drift.margin(0.30) == pytest.approx(0.05)
    assert band_drift.margin(0.90) == pytest.approx(0.05)
    assert band_drift.margin(1.10) == pytest.approx(-0.15)


def test_a_flat_curve_has_no_lock_voltage_beyond_it():
    flat = (CONTROLS, np.array([1.84e9, 1.85e9, 1.85e9]))
    with pytest.raises(loop.BenchError):
        band_drift.lock_voltage(flat, 1.86e9)


def test_the_search_finds_the_first_band_at_or_below_a_target():
    calls = []

    def frequency_at(code, volts):
        calls.append(code)
        return 2.0e9 - 10e6 * code + 20e6 * (volts - 0.6)

    assert loop.first_band_below(frequency_at, 0.6, 1.905e9) == 10
    assert loop.first_band_below(frequency_at, 0.6, 1.90e9) == 10
    assert loop.first_band_below(frequency_at, 0.6, 2.1e9) == 0
    assert loop.first_band_below(frequency_at, 0.6, 1.0e9) == 15
    assert len(calls) <= 4 * 4


def test_the_bands_measured_are_all_that_band_search_can_keep():
    kept = set()
    for top_hz in (1.944e9, 1.95e9):
        def frequency_at(code, volts):
            return top_hz - 17e6 * code + 30e6 * (volts - 0.6)

        codes = band_drift.bands_in_range(SimpleNamespace(frequency_at=frequency_at))
        assert codes == [3, 4, 5, 6, 7, 8, 9]
        every = {code: (CONTROLS, np.array([frequency_at(code, volts) for volts in CONTROLS])) for code in range(16)}
        measured = {code: every[code] for code in codes}
        for target in np.arange(1.80e9, 1.8905e9, 1e6):
            band = band_drift.choose(every, target)
            assert band_drift.choose(measured, target) == band
            kept.add(band)
    assert kept == {3, 4, 5, 6, 7, 8, 9}
