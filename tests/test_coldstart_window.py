import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "logic"))

from model_runs import AVERAGE_PERIODS, RunError, windowed_errors  # noqa: E402

RATIO = 14.7779
ADC_HZ = RATIO * 125e6


def ramp(offset, edges=600):
    return RATIO * (1 + offset) * np.arange(edges)


@pytest.mark.parametrize("offset", [1e-6, -2e-6])
def test_constant_offset_reads_as_itself(offset):
    errors = windowed_errors(ramp(offset), RATIO)
    assert errors.size == 600 - AVERAGE_PERIODS
    assert np.allclose(errors, offset, rtol=1e-6, atol=1e-12)


def test_one_picosecond_step_reads_one_ppm_inside_the_window_alone():
    # the oscillator's phase moves 1 ps late at edge 300, which a 1 us window reads as 1 ppm slow
    phases = ramp(0.0)
    phases[300:] -= 1e-12 * ADC_HZ
    errors = windowed_errors(phases, RATIO)
    spanning = np.arange(errors.size)
    inside = (spanning < 300) & (spanning + AVERAGE_PERIODS >= 300)
    assert np.allclose(errors[inside], -1e-6, rtol=1e-3)
    assert np.allclose(errors[~inside], 0.0, atol=1e-12)


def test_too_few_edges_fail():
    with pytest.raises(RunError):
        windowed_errors(ramp(0.0, AVERAGE_PERIODS), RATIO)
