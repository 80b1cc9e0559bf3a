import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import driver, run
from model.cycle import LoopModel
from model.linear import Loop
from model.parameters import ParameterError, check, load

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "parameters_tt.json"

# the case's bands: 69 MHz/V (1 - 0.3 x) about 0.6 V, 16.6 MHz apart, tabled every 0.1 V, so each reach
# between the hold levels 0.38 and 0.82 V runs from 15.698 MHz below to 14.663 MHz above the band's 0.6 V frequency
SPACING = 16.6e6
REACH_LOW = 15.6975e6
REACH_HIGH = 14.6625e6


def centre(code):
    return 1.7925e9 + SPACING * (10 - code)


class StandIn:
    """Stand-in for the logic's model/gain_step.py, used by these tests alone until that module lands:
    the eight crossing counts go as the loop gain to the power -0.77, and each threshold reached adds a code."""

    THRESHOLDS = (60, 70, 80, 90, 100, 110, 120)

    def __init__(self):
        self.calls = []

    def crossing_total(self, parameters, band, control_v, nint, fraction, trim, gain_codes=None):
        self.calls.append((band, control_v, nint, fraction, trim))
        ratio = nint + fraction / driver.FRACTION_ONE
        loop = Loop(parameters, ratio, parameters.bands[band].gain(control_v), trim, control_v)
        gain = loop.pump * loop.kvco / ratio
        return int(round(8 * 12 * (gain / 1.0e3) ** -0.77))

    def trim_from_total(self, total, thresholds=THRESHOLDS):
        return sum(total >= threshold for threshold in thresholds)


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


@pytest.fixture
def standin(monkeypatch):
    module = StandIn()
    monkeypatch.setitem(sys.modules, "model.gain_step", module)
    return module


# pump at the lock voltage

def test_pump_slope_interpolated_between_the_measured_voltages(parameters):
    assert parameters.pump_gain_at(0.6) == pytest.approx(200e-6, rel=1e-6)
    assert parameters.pump_gain_at(0.25) == pytest.approx(180e-6, rel=1e-6)
    assert parameters.pump_gain_at(0.95) == pytest.approx(150e-6, rel=1e-6)
    assert parameters.pump_gain_at(0.425) == pytest.approx(190e-6, rel=1e-6)
    assert parameters.pump_gain_at(0.775) == pytest.approx(175e-6, rel=1e-6)


def test_pump_currents_at_the_lock_voltage(parameters):
    up, down = parameters.pump_currents_at(0.95)
    assert up == pytest.approx(186e-6, rel=1e-9) and down == pytest.approx(202e-6, rel=1e-9)
    up, down = parameters.pump_currents_at(0.25)
    assert up == pytest.approx(204e-6, rel=1e-9) and down == pytest.approx(188e-6, rel=1e-9)


def test_pump_noise_at_the_lock_voltage(parameters):
    at = np.array([1e6])
    base = 3.3e-23 * 2
    assert parameters.pump_noise_at(at, 0.6)[0] == pytest.approx(base * 0.025, rel=1e-6)
    assert parameters.pump_noise_at(at, 0.95)[0] == pytest.approx(base * 1.5 * 0.02, rel=1e-6)
    assert parameters.pump_noise_at(at, 0.775)[0] == pytest.approx(base * (0.025 + 0.03) / 2, rel=1e-6)


def test_pump_outside_the_measured_voltages_fails(parameters):
    for volts in (0.2, 1.0):
        with pytest.raises(ParameterError):
            parameters.pump_gain_at(volts)
        with pytest.raises(ParameterError):
            parameters.pump_noise_at(np.array([1e6]), volts)


def test_loop_and_cycle_model_take_the_lock_voltage(parameters):
    assert Loop(parameters, 14.8, 60e6, 3, 0.95).pump == pytest.approx(150e-6, rel=1e-6)
    assert Loop(parameters, 14.8, 60e6, 7, 0.25).pump == pytest.approx(1.75 * 180e-6, rel=1e-6)
    assert Loop(parameters, 14.8, 60e6, 3).pump == pytest.approx(200e-6, rel=1e-6)
    assert LoopModel(parameters, 7, control_v=0.95).pump_gain == pytest.approx(150e-6, rel=1e-6)
    assert LoopModel(parameters, 7, control_v=0.25).up_current == pytest.approx(204e-6, rel=1e-9)


def test_scaled_pump_gain_carries_to_every_voltage(parameters):
    import dataclasses
    scaled = dataclasses.replace(parameters, pump_gain_a=parameters.pump_gain_a * 1.2)
    assert scaled.pump_gain_at(0.95) == pytest.approx(1.2 * 150e-6, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "short", "voltage", "falling", "text", "ups", "noise_short",
                                    "noise_voltage", "duty_scalar", "duty_high"])
def test_garbled_pump_tables_fail(data, damage):
    pump = data["pump"]
    if damage == "missing":
        del pump["charge_curves"]
    elif damage == "short":
        pump["charge_curves"] = pump["charge_curves"][:2]
    elif damage == "voltage":
        pump["charge_curves"][2]["output_v"] = 0.9
    elif damage == "falling":
        pump["charge_curves"][0]["charge_c"] = [-value for value in pump["charge_curves"][0]["charge_c"]]
    elif damage == "text":
        pump["charge_curves"][1]["charge_c"][3] = "x"
    elif damage == "ups":
        pump["up_by_output_a"] = pump["up_by_output_a"][:2]
    elif damage == "noise_short":
        pump["noise"]["current_a2_hz"] = pump["noise"]["current_a2_hz"][:2]
    elif damage == "noise_voltage":
        pump["noise"]["output_v"] = [0.3, 0.6, 0.95]
    elif damage == "duty_scalar":
        pump["noise"]["duty"] = 0.025
    elif damage == "duty_high":
        pump["noise"]["duty"] = [0.03, 1.2, 0.02]
    with pytest.raises(ParameterError):
        check(data)


def test_step_parameters_stand_on_the_charge_curve(data):
    data["purpose"] = "step"
    del data["pump"]["charge_curves"]
    parameters = check(data)
    assert parameters.pump_gain_at(0.95) == pytest.approx(200e-6, rel=1e-6)


# band choice

def test_middle_of_a_band_keeps_it(parameters):
    for code in (5, 7, 9):
        assert driver.choose_band(parameters, centre(code)) == code


def test_outer_quarter_goes_to_the_neighbour_on_either_side(parameters):
    # above the middle half of band 7 the mid-level search still picks 7, but band 6 puts it nearer its middle
    above = centre(7) + 8.1e6
    assert abs(above - centre(7)) < abs(above - centre(6))
    assert driver.choose_band(parameters, above) == 6
    # below band 7's middle half the mid-level search picks 8, and 8 keeps it only once inside its own middle half
    assert driver.choose_band(parameters, centre(7) - 8.4e6) == 7
    assert driver.choose_band(parameters, centre(7) - 9.0e6) == 8


def test_target_outside_every_reach_takes_the_nearer(parameters):
    assert driver.choose_band(parameters, centre(4) + 30e6) == 4
    assert driver.choose_band(parameters, centre(10) - 30e6) == 10


def test_mid_level_tie_takes_the_higher_frequency_band(parameters):
    assert driver._mid_error(parameters, 3, 1.9e9) == math.inf
    assert driver._mid_error(parameters, 12, 1.9e9) == -math.inf


def test_shares_end_halfway_between_the_middles_of_the_reaches(parameters):
    # the middle halves of the case's reaches leave a gap between bands, where the nearer middle decides
    assert (REACH_LOW + REACH_HIGH) / 2 < SPACING
    middle = (REACH_HIGH - REACH_LOW) / 2
    shares = run.band_shares(parameters)
    codes = [code for code, _, _ in shares]
    assert codes == sorted(codes, reverse=True)
    for code, low, high in shares:
        if low > run.ADC_RANGE_HZ[0]:
            assert low == pytest.approx(centre(code) + middle - SPACING / 2, abs=200)
        if high < run.ADC_RANGE_HZ[1]:
            assert high == pytest.approx(centre(code) + middle + SPACING / 2, abs=200)
    assert shares[0][1] == run.ADC_RANGE_HZ[0] and shares[-1][2] == run.ADC_RANGE_HZ[1]


def test_channel_takes_the_kept_band_and_its_lock_voltage(parameters):
    code, control = driver.channel(parameters, (centre(7) + 8.1e6) / 125e6)
    assert code == 6
    assert parameters.bands[6].frequency(control) == pytest.approx(centre(7) + 8.1e6, rel=1e-9)


def test_end_channel_stays_inside_its_share():
    low, high = 1.80e9 + 1234.5, 1.81e9 - 987.6
    nint, word = run.end_channel(low, high, "low", 125e6)
    assert (nint + word / 65536) * 125e6 >= low
    assert (nint + (word - 1) / 65536) * 125e6 < low
    nint, word = run.end_channel(low, high, "high", 125e6)
    assert (nint + word / 65536) * 125e6 <= high
    assert (nint + (word + 1) / 65536) * 125e6 > high


# channels with the logic's trim

def test_every_end_runs_the_measurement_at_its_lock_voltage(parameters, standin):
    found, unreached = run.channels(parameters)
    assert not unreached
    assert len(found) == 2 * len(run.band_shares(parameters))
    assert len(standin.calls) == len(found)
    for channel, (band, control, nint, fraction, trim) in zip(found, standin.calls):
        assert (band, nint, fraction, trim) == (channel.band, channel.nint, channel.fraction, run.START_TRIM)
        assert parameters.bands[band].frequency(control) == pytest.approx(channel.adc_hz, rel=1e-9)
        assert channel.trim == standin.trim_from_total(channel.crossing_total)
        loop = Loop(parameters, channel.adc_hz / 125e6, channel.kvco, channel.trim, channel.control_v)
        assert channel.bandwidth == pytest.approx(loop.bandwidth(), rel=1e-12)
        assert channel.peaking == pytest.approx(loop.peaking(), rel=1e-12)
    assert len({channel.trim for channel in found}) > 1


def test_start_trim_is_the_logic_measurement_trim():
    text = (ROOT / "rtl" / "gain_table.svh").read_text()
    assert int(re.search(r"MEASURE_TRIM = 3'd(\d);", text).group(1)) == run.START_TRIM


def test_a_missing_measurement_fails(parameters, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.gain_step", None)
    with pytest.raises(run.RunError):
        run.channels(parameters)


def test_a_trim_outside_the_codes_fails(parameters, standin, monkeypatch):
    monkeypatch.setattr(standin, "trim_from_total", lambda total: 8)
    with pytest.raises(run.RunError):
        run.channels(parameters)


def narrowed(data, code):
    """The case with one band's curve cut to 0.55 to 0.65 V, so neither end of its share is reached."""
    band = data["oscillator"]["bands"][str(code)]
    keep = [index for index, volts in enumerate(band["control_v"]) if 0.55 <= volts <= 0.65]
    band["control_v"] = [band["control_v"][index] for index in keep] + [0.65]
    band["adc_hz"] = [band["adc_hz"][index] for index in keep] + [band["adc_hz"][keep[-1]] + 3e6]
    gains = data["oscillator"]["kvco_adc_hz_per_v"][str(code)]
    data["oscillator"]["kvco_adc_hz_per_v"][str(code)] = [gains[index] for index in keep] + [30e6]
    return check(data)


def test_an_unreached_end_fails_every_row(data, standin, capsys):
    parameters = narrowed(data, 7)
    found, unreached = run.channels(parameters)
    assert {(end.band, end.end) for end in unreached} == {(7, "low"), (7, "high")}
    rows = run.row_figures(found, unreached)
    assert rows["bandwidth"] == (0.0, "band7_low")
    assert rows["peaking"][0] == math.inf and rows["jitter"][0] == math.inf
    run.loop_figures(parameters, standin)
    printed = capsys.readouterr().out
    assert re.search(r"^unreached_channel_ends = 2$", printed, re.MULTILINE)
    assert re.search(r"^bandwidth_mhz = 0\.0000$", printed, re.MULTILINE)
    assert re.search(r"^peaking_db = inf$", printed, re.MULTILINE)
    assert re.search(r"^jitter_ps = inf$", printed, re.MULTILINE)
    assert "row bandwidth set at band7_low (unreached, no lock)" in printed


class NoCrossing(RuntimeError):
    pass


def test_an_end_whose_gain_measurement_misses_fails_every_row(parameters, standin, capsys):
    measure = standin.crossing_total

    def crossing_total(parameters, band, *rest, **options):
        if band == 7:
            raise NoCrossing("no sign change within 255 cycles")
        return measure(parameters, band, *rest, **options)

    standin.GainStepError = NoCrossing
    standin.crossing_total = crossing_total
    found, unlocked = run.channels(parameters, standin)
    assert {(end.band, end.end, end.reason) for end in unlocked} == {(7, "low", "unmeasured"), (7, "high", "unmeasured")}
    assert all(channel.band != 7 for channel in found)
    assert run.row_figures(found, unlocked)["bandwidth"] == (0.0, "band7_low")
    run.loop_figures(parameters, standin)
    printed = capsys.readouterr().out
    assert re.search(r"^unreached_channel_ends = 0$", printed, re.MULTILINE)
    assert re.search(r"^unmeasured_channel_ends = 2$", printed, re.MULTILINE)
    assert re.search(r"^peaking_db = inf$", printed, re.MULTILINE)


class End:
    def __init__(self, band, end, bandwidth, peaking, jitter):
        self.band, self.end, self.bandwidth, self.peaking = band, end, bandwidth, peaking
        self.jitter = type("Jitter", (), {"total_s": jitter})()


def test_rows_take_the_worst_end_in_either_order():
    ends = [End(4, "low", 1.9e6, 0.8, 0.5e-12), End(5, "high", 1.3e6, 1.2, 0.9e-12), End(6, "low", 1.5e6, 0.4, 0.7e-12)]
    for order in (ends, ends[::-1]):
        rows = run.row_figures(order, [])
        assert rows["bandwidth"] == (1.9e6, "band4_low")
        assert rows["peaking"] == (1.2, "band5_high")
        assert rows["jitter"] == (0.9e-12, "band5_high")
    low = [End(4, "low", 1.05e6, 0.8, 0.5e-12), End(5, "high", 1.9e6, 1.2, 0.9e-12)]
    for order in (low, low[::-1]):
        assert run.row_figures(order, [])["bandwidth"] == (1.05e6, "band4_low")


def test_no_end_at_all_fails():
    with pytest.raises(run.RunError):
        run.row_figures([], [])


def test_run_prints_each_end_with_its_trim(standin, capsys):
    run.main([str(CASE), "--dtc-gain-error", "0", "--jitter-only"])
    printed = capsys.readouterr().out
    assert re.search(r"^unreached_channel_ends = 0$", printed, re.MULTILINE)
    for name in ("cp_trim", "crossing_total", "bandwidth_mhz", "peaking_db", "pump_gain_ua", "control_v"):
        assert re.search(rf"^band7_low_{name} = ", printed, re.MULTILINE)
        assert re.search(rf"^band7_high_{name} = ", printed, re.MULTILINE)
    assert re.search(r"^bandwidth_mhz = \d+\.\d{4}$", printed, re.MULTILINE)


def test_measurement_at_another_start_trim_fails(parameters, standin):
    standin.MEASURE_TRIM = run.START_TRIM + 1
    with pytest.raises(run.RunError):
        run.channels(parameters)
