import sys
from pathlib import Path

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
