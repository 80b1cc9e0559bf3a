import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import edges
from measure.raw import RawFileError, read_raw, read_raw_plots

DECK = Path(__file__).parent / "cases" / "rc_pulse.sp"


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_pulse")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_binary_transient_known_answers(raw_folder):
    waves = read_raw(raw_folder / "rc_pulse.raw", names=["time", "v(in)", "v(out)", "i(vin)"])
    assert waves.plotname == "Transient Analysis"
    time = waves["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)
    assert edges.frequency(time, waves["v(in)"], 0.5, swing=0.5) == pytest.approx(500e6, rel=1e-6)

    # end of the first high phase is 9.5 time constants after the edge
    assert np.interp(1.2e-9, time, waves["v(out)"]) == pytest.approx(1.0, abs=1e-3)

    # source branch current is negative while it charges the load: c * slope * (1 - exp(-t_rise / rc))
    peak = 100e-15 * (1 / 50e-12) * (1 - math.exp(-0.5))
    assert waves["i(vin)"].min() == pytest.approx(-peak, rel=0.02)


def test_ascii_matches_binary(raw_folder):
    binary = read_raw(raw_folder / "rc_pulse.raw")
    ascii_plot = read_raw(raw_folder / "rc_pulse_ascii.raw")
    assert list(ascii_plot) == list(binary)
    for name in binary:
        assert np.allclose(ascii_plot[name], binary[name], rtol=1e-12, atol=1e-18)
    assert ascii_plot["out"] is ascii_plot["v(out)"]


def test_complex_ac_corner(raw_folder):
    (plot,) = read_raw_plots(raw_folder / "rc_ac.raw")
    corner = 1 / (2 * math.pi * 1e3 * 100e-15)
    frequency = plot["frequency"].real
    response = plot["v(out)"]
    assert np.interp(corner, frequency, np.abs(response)) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert np.interp(corner, frequency, np.angle(response, deg=True)) == pytest.approx(-45, abs=0.5)
    ascii_plot = read_raw(raw_folder / "rc_ac_ascii.raw")
    assert np.allclose(ascii_plot["v(out)"], response, rtol=1e-12)


def test_missing_vector_fails(raw_folder):
    with pytest.raises(RawFileError):
        read_raw(raw_folder / "rc_pulse.raw", names=["v(in)", "v(clk)"])
    waves = read_raw(raw_folder / "rc_pulse.raw")
    with pytest.raises(RawFileError):
        waves["i(vdd)"]


@pytest.mark.parametrize("name", ["rc_pulse.raw", "rc_pulse_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("cut", [2, 7, 300])
def test_truncated_file_fails(raw_folder, tmp_path, name, cut):
    data = (raw_folder / name).read_bytes()
    broken = tmp_path / name
    broken.write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_truncated_header_fails(raw_folder, tmp_path):
    data = (raw_folder / "rc_pulse.raw").read_bytes()
    broken = tmp_path / "header.raw"
    broken.write_bytes(data[:data.index(b"Variables:") + 30])
    with pytest.raises(RawFileError):
        read_raw(broken)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Points: x"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"\t2\tv(out)", b"\t7\tv(out)"),
    (b"Flags: real", b"Flags: packed"),
    (b"Binary:", b"Binary"),
    (b"Plotname:", b"Plotname"),
])
def test_garbled_header_fails(raw_folder, tmp_path, old, new):
    data = (raw_folder / "rc_pulse.raw").read_bytes()
    assert old in data
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_garbled_ascii_value_fails(raw_folder, tmp_path):
    text = (raw_folder / "rc_pulse_ascii.raw").read_bytes()
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(text.replace(b"e-12\n", b"e-1z\n", 1))
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_extra_bytes_after_data_fail(raw_folder, tmp_path):
    broken = tmp_path / "extra.raw"
    broken.write_bytes((raw_folder / "rc_pulse.raw").read_bytes() + b"\x00" * 16)
    with pytest.raises(RawFileError):
        read_raw(broken)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")
