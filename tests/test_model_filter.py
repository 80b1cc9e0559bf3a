import numpy as np
import pytest

from model.filter import FilterError, LoopFilter, fit

DRAWN = LoopFilter(r1=11.63e3, c1=85.8e-12, c2=0.5e-12, r3=4.75e3, c3=0.4e-12)
FREQUENCY = np.logspace(3, 9, 61)


def test_polynomials_match_the_impedance():
    numerator, denominator = DRAWN.polynomials()
    s = 2j * np.pi * FREQUENCY
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(DRAWN.impedance(FREQUENCY),
                                                                                    rel=1e-12)


def test_known_corners():
    # capacitance at low frequency is the sum, and the zero sits at 1 / (2 pi R1 C1)
    z = DRAWN.impedance(np.array([10.0]))[0]
    assert -1 / (2 * np.pi * 10 * z.imag) == pytest.approx(86.7e-12, rel=1e-3)
    zero = 1 / (2 * np.pi * DRAWN.r1 * DRAWN.c1)
    assert zero == pytest.approx(159.5e3, rel=1e-3)


def test_fit_recovers_other_values():
    true = LoopFilter(r1=8.1e3, c1=120e-12, c2=0.75e-12, r3=3.9e3, c3=0.55e-12)
    fitted, error = fit(FREQUENCY, true.impedance(FREQUENCY), DRAWN)
    assert error < 1e-6
    # the transimpedance fixes four combinations of the five values, its polynomial coefficients
    for found, expected in zip(fitted.polynomials(), true.polynomials()):
        assert found == pytest.approx(expected, rel=1e-5)
    assert fitted.impedance(FREQUENCY) == pytest.approx(true.impedance(FREQUENCY), rel=1e-6)


def test_fit_refuses_bad_input():
    z = DRAWN.impedance(FREQUENCY)
    with pytest.raises(FilterError):
        fit(FREQUENCY[:5], z[:5], DRAWN)
    with pytest.raises(FilterError):
        fit(FREQUENCY[::-1], z, DRAWN)
    broken = z.copy()
    broken[7] = np.nan
    with pytest.raises(FilterError):
        fit(FREQUENCY, broken, DRAWN)
    with pytest.raises(FilterError):
        LoopFilter(r1=-1.0, c1=1e-12, c2=1e-12, r3=1.0, c3=1e-12)


def test_state_space_settles_to_the_charge():
    # a charge into the input spreads over C1 + C2 + C3
    a, b = DRAWN.state_space()
    rates, vectors = np.linalg.eig(a)
    total = DRAWN.c1 + DRAWN.c2 + DRAWN.c3
    state = np.real(vectors @ np.diag(np.exp(rates * 1e-3)) @ np.linalg.inv(vectors) @ (b * 1e-15))
    assert state == pytest.approx(np.full(3, 1e-15 / total), rel=1e-6)
