import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "logic"))

import firmware as fw  # noqa: E402


def type_two(a, b):
    return lambda frequency: (a * 2j * math.pi * frequency + b) / (2j * math.pi * frequency) ** 2


def as_number(word):
    return fw.signed(word, 16) / fw.COEFFICIENT_ONE


def test_replica_of_a_known_loop():
    # s^2 + a s + b with poles at -1e6 and -6e6 rad/s
    a, b = 7e6, 6e12
    a1, a2 = fw.replica_coefficients(type_two(a, b), frequency_hz=1e5)
    poles = [math.exp(-1e6 * 8e-9), math.exp(-6e6 * 8e-9)]
    assert as_number(a1) == pytest.approx(-(poles[0] + poles[1]), abs=1e-4)
    assert as_number(a2) == pytest.approx(poles[0] * poles[1], abs=1e-4)


def test_replica_tells_a_loop_twice_as_fast():
    slow = fw.replica_coefficients(type_two(7e6, 6e12), frequency_hz=1e5)
    fast = fw.replica_coefficients(type_two(14e6, 24e12), frequency_hz=1e5)
    assert as_number(fast[1]) < as_number(slow[1]) - 0.04


def test_replica_refuses_a_loop_of_the_wrong_sign():
    with pytest.raises(ValueError):
        fw.replica_coefficients(type_two(-7e6, 6e12), frequency_hz=1e5)


def test_crossover_of_an_integrator():
    crossover = fw.crossover(lambda frequency: 2e6 / (1j * frequency))
    assert crossover == pytest.approx(2e6, rel=1e-6)


def test_crossover_refuses_a_loop_that_never_crosses():
    with pytest.raises(ValueError):
        fw.crossover(lambda frequency: 0.5 + 0j)


def test_replica_word_order():
    assert fw.replica_word((0x8464, 0x3BA7)) == 0x3BA78464


def test_coefficient_range():
    assert fw.fixed(-2.0) == 0x8000
    with pytest.raises(ValueError):
        fw.fixed(2.0)


def test_signed_words():
    assert fw.signed(0x3FFFFFF, 26) == -1
    assert fw.signed(0x1FFFFFF, 26) == (1 << 25) - 1
    assert fw.signed(0xFFFFFFFF) == -1


def test_near_integer_on_both_sides():
    assert fw.near_integer(16) and fw.near_integer(fw.FRACTION_ONE - 16)
    assert not fw.near_integer(7864) and not fw.near_integer(fw.FRACTION_ONE - 7864)
