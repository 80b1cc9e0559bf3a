import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "logic"))

import band_choice  # noqa: E402

REFERENCE_HZ = 125e6


def ladder(gain_hz_per_v=60e6, spacing=0.009, top_hz=1.95e9):
    """ADC clock of a band: a higher code lower by spacing, rising with the control voltage."""
    return lambda band, volts: top_hz * (1 - spacing * band) + gain_hz_per_v * (volts - 0.6)


def test_centred_target_keeps_its_band():
    frequency = ladder()
    ratio = frequency(6, 0.6) / REFERENCE_HZ
    band, offsets, counted = band_choice.choose(frequency, ratio)
    assert band == 6 and not counted and abs(offsets[6]) < 0.1
    assert set(offsets) <= {5, 6, 7} and len(offsets) == 2


def test_outer_part_counts_the_neighbour_on_the_target_side():
    frequency = ladder()
    # between the middle halves: 0.45 of a spacing above band 6 at mid-rail is past a quarter of its reach
    above = (frequency(6, 0.6) + 0.45 * (frequency(5, 0.6) - frequency(6, 0.6))) / REFERENCE_HZ
    band, offsets, counted = band_choice.choose(frequency, above)
    assert counted and set(offsets) == {5, 6}
    assert band == min(offsets, key=lambda code: abs(offsets[code]))
    below = (frequency(6, 0.6) - 0.45 * (frequency(6, 0.6) - frequency(7, 0.6))) / REFERENCE_HZ
    band, offsets, counted = band_choice.choose(frequency, below)
    assert counted and set(offsets) == {6, 7}
    assert band == min(offsets, key=lambda code: abs(offsets[code]))


def test_nearer_middle_wins_in_both_orders():
    frequency = ladder()
    low, high = frequency(6, 0.6), frequency(5, 0.6)
    for share, expected in ((0.45, 6), (0.55, 5)):
        band, _, _ = band_choice.choose(frequency, (low + share * (high - low)) / REFERENCE_HZ)
        assert band == expected


def test_end_outside_every_reach_chooses_the_nearer():
    frequency = ladder(gain_hz_per_v=5e6)
    low, high = frequency(6, 0.6), frequency(5, 0.6)
    band, offsets, counted = band_choice.choose(frequency, (low + 0.3 * (high - low)) / REFERENCE_HZ)
    assert counted and band == 6
    band, _, _ = band_choice.choose(frequency, (low + 0.7 * (high - low)) / REFERENCE_HZ)
    assert band == 5


def test_ends_of_the_bank():
    frequency = ladder(spacing=0.004)
    band, offsets, _ = band_choice.choose(frequency, frequency(15, 0.3) / REFERENCE_HZ)
    assert band == 15 and set(offsets) == {15}
    band, offsets, _ = band_choice.choose(frequency, frequency(0, 0.9) / REFERENCE_HZ)
    assert band == 0 and set(offsets) == {0}


def test_a_falling_gain_is_not_taken_as_centred():
    rising = ladder()

    def falling(band, volts):
        return rising(band, 1.2 - volts)

    _, _, counted = band_choice.choose(falling, rising(6, 0.6) / REFERENCE_HZ)
    assert counted


def test_a_channel_outside_the_divider_fails():
    with pytest.raises(band_choice.ChoiceError):
        band_choice.choose(ladder(), 13.5)
