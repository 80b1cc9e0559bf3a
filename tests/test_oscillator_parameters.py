import math

import numpy as np
import pytest

from benches import model_oscillator as oscillator

CONTROLS = np.array(oscillator.CONTROLS)


def lc_frequency(fixed, varactor):
    return 1 / (2 * math.pi * np.sqrt(1e-9 * (fixed + varactor)))


def varactor(volts):
    return 0.4e-12 - 0.3e-12 * np.tanh((volts - 0.5) / 0.3)


def test_superposed_curve_is_exact_for_an_added_capacitance():
    reference = lc_frequency(1.6e-12, varactor(CONTROLS))
    band = lc_frequency(1.75e-12, varactor(CONTROLS))
    found = oscillator.superposed(reference, band[oscillator.MID], oscillator.MID)
    assert found == pytest.approx(band, rel=1e-12)


def test_local_gain_of_a_parabola():
    # exact inside; at the ends the slope of the end segment, that is the gain at its middle
    hertz = 3.7e9 + 80e6 * CONTROLS - 30e6 * CONTROLS ** 2
    gains = oscillator.local_gain(CONTROLS, hertz)
    assert gains[1:-1] == pytest.approx(80e6 - 60e6 * CONTROLS[1:-1], rel=1e-9)
    assert gains[0] == pytest.approx(80e6 - 60e6 * (CONTROLS[0] + CONTROLS[1]) / 2, rel=1e-9)
    assert gains[-1] == pytest.approx(80e6 - 60e6 * (CONTROLS[-1] + CONTROLS[-2]) / 2, rel=1e-9)


def test_local_gain_keeps_the_sign_and_order():
    falling = 3.7e9 - 50e6 * CONTROLS
    assert oscillator.local_gain(CONTROLS, falling) == pytest.approx(np.full(CONTROLS.size, -50e6))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.local_gain(CONTROLS[::-1], falling[::-1])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.local_gain(CONTROLS[:2], falling[:2])


def test_prediction_takes_the_inverse_square_linearly_in_the_code():
    mids = {code: lc_frequency(1.6e-12 + code * 0.02e-12, varactor(0.6)) / 2 for code in (4, 6, 12)}
    for band in (5, 9, 14, 2):
        expected = lc_frequency(1.6e-12 + band * 0.02e-12, varactor(0.6)) / 2
        assert oscillator.predicted_mid(band, mids) == pytest.approx(expected, rel=1e-9)
    assert oscillator.predicted_mid(6, mids) == mids[6]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.predicted_mid(9, {4: mids[4]})


def test_touching_the_range_at_either_end():
    assert oscillator.touches([1.775e9, 1.805e9], 0.0)
    assert oscillator.touches([1.885e9, 1.92e9], 0.0)
    assert not oscillator.touches([1.75e9, 1.795e9], 0.0)
    assert not oscillator.touches([1.895e9, 1.92e9], 0.0)
    assert oscillator.touches([1.895e9, 1.92e9], 20e6)
    assert oscillator.touches([1.92e9, 1.895e9], 20e6)


def test_kick_schedule_pairs_opposite_kicks_at_every_phase():
    period = 270e-12
    times, signs = oscillator.kick_schedule(period)
    assert times.size == 2 * oscillator.KICK_PAIRS
    assert list(signs[0::2]) == [1] * oscillator.KICK_PAIRS
    assert list(signs[1::2]) == [-1] * oscillator.KICK_PAIRS
    slots = np.round((times - oscillator.KICK_START) / period * oscillator.KICK_PAIRS).astype(int) % oscillator.KICK_PAIRS
    assert list(slots[0::2]) == list(slots[1::2])
    assert sorted(slots[0::2]) == list(range(oscillator.KICK_PAIRS))
    assert np.min(np.diff(times)) > (oscillator.KICK_SPACING - 1) * period


def test_snapshot_devices_take_the_transistors_on_tank_p(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt vco tank_p tank_n vss",
        "xpair_a tank_p ngate_p vss vss sg13_hv_nmos l=0.45u w=50u ng=5",
        "xpair_b tank_n ngate_n vss vss sg13_hv_nmos l=0.45u w=50u ng=5",
        "xcap tank_p ngate_n cap_cmim w=5u l=5u",
        "xswitch band_p on tank_p vss sg13_hv_nmos l=0.45u w=5u ng=1 ; source on the tank",
        ".ends vco",
    ]))
    devices = oscillator.snapshot_devices(netlist)
    assert [name for name, _, _ in devices] == ["xpair_a", "xswitch"]
    assert devices[0][1] == ["tank_p", "ngate_p", "vss", "vss"]
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.snapshot_devices(netlist)


def test_coil_inductance_reads_the_coil_model():
    assert oscillator.coil_inductance() == pytest.approx(1.0e-9)


def write_tank_raw(path, amplitude, count=None):
    """An ascii raw file of a differential tank at 3.7 GHz, sampled every 5 ps for 3 ns."""
    time = np.arange(0, 3e-9, 5e-12)
    tank_p = 0.6 + amplitude / 2 * np.sin(2 * math.pi * 3.7e9 * time)
    tank_n = 1.2 - tank_p
    lines = ["Title: tank", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {count or time.size}", "Variables:", "\t0\ttime\ttime", "\t1\tv(tank_p)\tvoltage",
             "\t2\tv(tank_n)\tvoltage", "Values:"]
    for index, values in enumerate(zip(time, tank_p, tank_n)):
        lines.append(f" {index}\t{values[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_adc_frequency_is_half_the_tank(tmp_path):
    assert oscillator.adc_frequency(write_tank_raw(tmp_path / "live.raw", 1.0)) == pytest.approx(1.85e9, rel=1e-5)


def test_adc_frequency_refuses_a_dead_tank_and_a_short_file(tmp_path):
    with pytest.raises(oscillator.edges.EdgeError):
        oscillator.adc_frequency(write_tank_raw(tmp_path / "dead.raw", 0.01))
    with pytest.raises(oscillator.raw.RawFileError):
        oscillator.adc_frequency(write_tank_raw(tmp_path / "short.raw", 1.0, count=1000))
