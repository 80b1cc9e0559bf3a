import numpy as np
import pytest

from model import driver

GAIN_CODES = 170.0
IDEAL = 37.3


def codes_for(residue, gain_codes, edges):
    dtc_code = driver.DtcCode()
    return np.array([dtc_code(residue, gain_codes) for _ in range(edges)])


@pytest.mark.parametrize("edges", [10, 100, 1000, 4000])
def test_running_mean_converges_to_the_ideal_code(edges):
    codes = codes_for(IDEAL / GAIN_CODES, GAIN_CODES, edges)
    running = np.cumsum(codes) / np.arange(1, edges + 1)

    # the product keeps 1/256 code, so the mean may sit up to that far below the ideal code
    assert np.all(np.abs(running - IDEAL) <= 1 / np.arange(1, edges + 1) + 1 / 256)
    assert abs(running[-1] - IDEAL) < 1 / edges + 1 / 256
    assert set(codes) == {37, 38}


def test_per_edge_error_stays_inside_one_code():
    codes = codes_for(IDEAL / GAIN_CODES, GAIN_CODES, 1000)
    errors = codes - IDEAL
    assert errors.min() > -1 and errors.max() < 1
    # plain rounding would leave every edge 0.3 below
    assert errors.max() > 0.5


def test_error_sum_stays_inside_one_code():
    dtc_code = driver.DtcCode()
    total = 0.0
    for accumulator in range(0, 65536, 97):
        residue = accumulator / driver.FRACTION_ONE
        product = np.floor(residue * GAIN_CODES * 256) / 256
        total += dtc_code(residue, GAIN_CODES) - product
        assert -1 < total < 1


def test_matches_the_converter_in_integers():
    rng = np.random.default_rng(1729)
    dtc_code = driver.DtcCode()
    leftover = 0
    for accumulator, gain in zip(rng.integers(0, 65536, 2000), rng.integers(1, 65536, 2000)):
        total = (int(accumulator) * int(gain) >> 16) + leftover
        expected = 255 if total >= 65536 else total >> 8
        leftover = 0 if total >= 65536 else total & 255
        assert dtc_code(accumulator / 65536, gain / 256) == expected


def test_clip_clears_the_leftover():
    dtc_code = driver.DtcCode()
    assert dtc_code(0.5, 511.75) == 255
    assert dtc_code.leftover == 224
    assert dtc_code(0.5, 511.75) == 255
    assert dtc_code.leftover == 0
    assert dtc_code(0.5, 1.0) == 0
    assert dtc_code.leftover == 128


def test_runs_keep_their_own_leftover():
    first = driver.DtcCode()
    second = driver.DtcCode()
    assert [first(0.5, 1.0) for _ in range(2)] == [0, 1]
    assert second(0.5, 1.0) == 0


def test_negative_residue_is_refused():
    with pytest.raises(driver.DriverError):
        driver.DtcCode()(-0.1, GAIN_CODES)
