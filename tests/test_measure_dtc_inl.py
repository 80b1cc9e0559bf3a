import numpy as np
import pytest

from measure import dtc_inl
from measure.dtc_inl import LinearityError, linearity

CODES = np.arange(256)
STEP = 3e-12
OFFSET = 150e-12


def bowed(amplitude):
    return OFFSET + CODES * STEP + amplitude * STEP * np.sin(np.pi * CODES / 255)


def write_table(path, codes, delays):
    lines = ["code delay_s"] + [f"{c} {d:.9e}" for c, d in zip(codes, delays)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_line():
    result = linearity(CODES, OFFSET + CODES * STEP)
    assert result.full_scale == pytest.approx(255 * STEP)
    assert result.lsb == pytest.approx(STEP)
    assert result.worst_inl == pytest.approx(0, abs=1e-9)
    assert result.worst_dnl == pytest.approx(0, abs=1e-9)


def test_bow_gives_known_inl_either_sign():
    for amplitude in (0.8, -0.8):
        result = linearity(CODES, bowed(amplitude))
        assert result.lsb == pytest.approx(STEP)
        assert result.worst_inl == pytest.approx(0.8, rel=1e-4)
        assert result.worst_inl_code in (127, 128)
        assert result.inl[128] == pytest.approx(amplitude, rel=1e-4)
        assert result.worst_dnl == pytest.approx(0.8 * np.pi / 255, rel=1e-2)


def test_step_gives_known_dnl():
    delays = OFFSET + CODES * STEP + np.where(CODES >= 100, 0.5 * STEP, 0.0)
    result = linearity(CODES, delays)
    lsb = 255.5 * STEP / 255
    assert result.lsb == pytest.approx(lsb)
    assert result.worst_dnl == pytest.approx(1.5 * STEP / lsb - 1)
    assert result.worst_dnl_code == 100
    assert result.worst_inl == pytest.approx(100.5 * STEP / lsb - 100, rel=1e-6)
    assert result.worst_inl_code == 100


def test_worst_picked_in_both_orders():
    for small, large in ((10, 200), (200, 10)):
        delays = OFFSET + CODES * STEP
        delays[small] += 0.4 * STEP
        delays[large] -= 1.3 * STEP
        result = linearity(CODES, delays)
        assert result.worst_inl == pytest.approx(1.3)
        assert result.worst_inl_code == large
        assert result.worst_dnl == pytest.approx(1.3)


def test_row_order_does_not_matter():
    order = np.random.default_rng(3).permutation(256)
    assert linearity(CODES[order], bowed(0.5)[order]).worst_inl == pytest.approx(0.5, rel=1e-4)


def test_bad_tables_fail():
    with pytest.raises(LinearityError):
        linearity(CODES, OFFSET - CODES * STEP)
    with pytest.raises(LinearityError):
        linearity(CODES[:-1], bowed(0)[:-1].tolist() + [1.0])
    codes = CODES.copy()
    codes[5] = 6
    with pytest.raises(LinearityError):
        linearity(codes, bowed(0))
    delays = bowed(0)
    delays[9] = np.nan
    with pytest.raises(LinearityError):
        linearity(CODES, delays)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write_table(tmp_path / "dtc_delay.txt", CODES, bowed(-0.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dtc_inl.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("inl_lsb = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(0.6, rel=1e-4)
    assert lines[1].startswith("dnl_lsb = ")
    assert float(lines[1].split("=")[1]) == pytest.approx(0.6 * np.pi / 255, rel=1e-2)


def test_main_path_argument(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = write_table(tmp_path / "table.txt", CODES, bowed(0.25))
    assert dtc_inl.main([str(path)]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("inl_lsb = ")
    assert float(line.split("=")[1]) == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize("damage", ["truncated", "cut_value", "garbled", "header", "absent", "no_folder"])
def test_main_fails_on_damaged_table(tmp_path, capsys, monkeypatch, damage):
    path = write_table(tmp_path / "dtc_delay.txt", CODES, bowed(0.25))
    text = path.read_text()
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "cut_value":
        path.write_text("\n".join(text.splitlines()[:-1]) + "\n255\n")
    elif damage == "garbled":
        path.write_text(text.replace("\n17 ", "\n17 x", 1))
    elif damage == "header":
        path.write_text("\n".join(text.splitlines()[1:]))
    elif damage == "absent":
        path.unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if damage == "no_folder":
        monkeypatch.delenv("SIGNOFF_DIR")
    assert dtc_inl.main([]) != 0
    assert "inl_lsb" not in capsys.readouterr().out


def test_sampled_codes_pin_every_carry():
    codes = dtc_inl.sampled_codes()
    assert len(codes) == len(set(codes)) == 48
    assert codes[0] == 0 and codes[-1] == 255
    for bit in range(8):
        assert {1 << bit, (1 << bit) - 1, 255 - (1 << bit)} <= set(codes)


def test_fitted_delays_rebuild_weights_and_bow():
    codes = np.arange(256)
    weights = 3.2e-12 * 2.0 ** np.arange(8) * (1 + np.array([0.02, -0.01, 0.03, 0.0, -0.02, 0.01, -0.005, 0.002]))
    bits = (codes[:, None] >> np.arange(8)) & 1
    centred = (codes - 127.5) / 127.5
    delays = 50e-12 + bits @ weights + 4e-12 * centred ** 2 - 1e-12 * centred ** 3
    sampled = dtc_inl.sampled_codes()
    table, residuals = dtc_inl.fitted_delays(sampled, delays[sampled])
    assert table == pytest.approx(delays, abs=1e-18)
    assert np.max(np.abs(residuals)) < 1e-18

    # too few codes for the terms, or a code twice, is refused
    with pytest.raises(dtc_inl.LinearityError):
        dtc_inl.fitted_delays(sampled[:8], delays[sampled[:8]])
    with pytest.raises(dtc_inl.LinearityError):
        dtc_inl.fitted_delays([0, 0] + sampled[2:], delays[sampled])
