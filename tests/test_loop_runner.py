import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

DIVIDER = """resistive divider
v1 top 0 1.2
r1 top middle 1k
r2 middle 0 3k
.control
op
echo middle_v = $&v(middle)
.endc
.end
"""


def test_a_run_returns_its_log_and_cpu(tmp_path):
    log, seconds = loop.ngspice(tmp_path, "divider", DIVIDER)
    assert loop.figures(log)["middle_v"] == pytest.approx(0.9, rel=1e-6)
    assert 0 <= seconds < 60
    assert (tmp_path / "divider.log").read_text() == log


def test_a_deck_with_an_error_fails(tmp_path):
    broken = DIVIDER.replace("r2 middle 0 3k", "q2 middle")
    with pytest.raises(loop.BenchError):
        loop.ngspice(tmp_path, "broken", broken)


def test_a_run_past_its_time_is_killed(tmp_path):
    endless = DIVIDER.replace("op\n", "tran 1p 1\n")
    with pytest.raises(loop.BenchError, match="ran past"):
        loop.ngspice(tmp_path, "endless", endless, minutes=0.02)


def chain_run(adc_hz, modulus, stretch, periods=6, vdd=1.2):
    # divider edges every modulus ADC cycles, each period stretched by a fraction, as linear ramps
    period = modulus / adc_hz * (1 + stretch)
    time = np.linspace(0, periods * period, 20001)
    phase = (time / period) % 1.0
    edge = np.clip((0.05 - np.abs(phase - 0.5)) * 20, 0, 1) * vdd
    return {"time": time, "v(vtune)": np.full(time.size, 0.5), "v(mmd_out)": edge}


def test_chain_deficit_of_an_exact_chain_is_zero():
    curve = (np.array([0.4, 0.6]), np.array([1.84e9, 1.86e9]))
    assert loop.chain_deficit(chain_run(1.85e9, 15, 0.0), curve, 1.2) == pytest.approx(0.0, abs=2e-6)


def test_chain_deficit_reads_a_slow_chain():
    curve = (np.array([0.4, 0.6]), np.array([1.84e9, 1.86e9]))
    assert loop.chain_deficit(chain_run(1.85e9, 15, 330e-6), curve, 1.2) == pytest.approx(330e-6, rel=0.02)
    assert loop.chain_deficit(chain_run(1.85e9, 15, -330e-6), curve, 1.2) == pytest.approx(-330e-6, rel=0.02)


def test_chain_deficit_needs_three_edges():
    curve = (np.array([0.4, 0.6]), np.array([1.84e9, 1.86e9]))
    with pytest.raises(loop.BenchError):
        loop.chain_deficit(chain_run(1.85e9, 15, 0.0, periods=1), curve, 1.2)
