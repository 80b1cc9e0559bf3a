import cmath
import math

# register addresses
CONTROL = 0x00
DIVIDER = 0x01
BAND = 0x02
PUMP = 0x04
TRIM = 0x05
GAIN = 0x06
GAIN_NOW = 0x07
LMS = 0x08
REPLICA = 0x09
MONITOR = 0x0A
PUMP_TABLE = 0x0C
STATUS = 0x10
MONITOR_PLUS = 0x11
MONITOR_MINUS = 0x12

# control bits
ENABLE = 1 << 0
LOWPOWER = 1 << 1
START = 1 << 2
MONITOR_REQUEST = 1 << 3

# status bits
LOCK = 1 << 0
LOSS = 1 << 1
READY = 1 << 2
CAL_FAILED = 1 << 3
MONITOR_BUSY = 1 << 4
MONITOR_FLAG = 1 << 5
NO_VERDICT = 1 << 6
MONITOR_DONE = 1 << 7
TRIM_END = 1 << 10
LOCK_FAILED = 1 << 11
GAIN_MISSED = 1 << 12

# PUMP fields
PUMP_OVERRIDE = 1 << 3

# sequencer states in STATUS[20:16]
STATE_BAND = 3
STATE_RETRY = 4
STATE_RELEASE = 5
STATE_LOCK = 6
STATE_TRIM = 7
STATE_COARSE = 8
STATE_MEASURE = 9
STATE_FINE = 10
STATE_READY = 13
STATE_FAILED = 17

FRACTION_ONE = 1 << 16
COEFFICIENT_ONE = 1 << 14
REFERENCE_HZ = 125e6


def divider_word(nint, fraction):
    return (fraction << 16) | nint


def replica_coefficients(open_loop, reference_hz=REFERENCE_HZ, frequency_hz=None):
    """Poles a1 and a2 of the loop's error transfer, 1/(1 + G), as 16-bit words with 14 fractional bits.

    Far inside the crossover a type II loop's G(s) s^2 is close to a s + b, so the error
    transfer is s^2 / (s^2 + a s + b). a and b are read from G at frequency_hz (a tenth of
    the crossover unless given), and the two poles are mapped by z = exp(s T). The replica's
    zeros are fixed at z = 1 in the logic.
    """
    if frequency_hz is None:
        frequency_hz = crossover(open_loop) / 10
    s = 2j * math.pi * frequency_hz
    folded = open_loop(frequency_hz) * s * s
    a = folded.imag / (2 * math.pi * frequency_hz)
    b = folded.real
    if not (a > 0 and b > 0):
        raise ValueError(f"open loop gives a = {a:.4g}, b = {b:.4g}, not a type II loop")
    root = cmath.sqrt(a * a - 4 * b)
    period = 1 / reference_hz
    poles = [cmath.exp((-a + root) / 2 * period), cmath.exp((-a - root) / 2 * period)]
    a1 = -(poles[0] + poles[1]).real
    a2 = (poles[0] * poles[1]).real
    return fixed(a1), fixed(a2)


def crossover(open_loop, low_hz=1e4, high_hz=1e8):
    """Frequency where |G| falls through one, by bisection on a log scale."""
    if not (abs(open_loop(low_hz)) > 1 > abs(open_loop(high_hz))):
        raise ValueError("the open loop does not cross unity between its search limits")
    for _ in range(80):
        middle = math.sqrt(low_hz * high_hz)
        if abs(open_loop(middle)) > 1:
            low_hz = middle
        else:
            high_hz = middle
    return math.sqrt(low_hz * high_hz)


def fixed(number):
    word = round(number * COEFFICIENT_ONE)
    if not -32768 <= word <= 32767:
        raise ValueError(f"coefficient {number} does not fit 16 bits with 14 fractional bits")
    return word & 0xFFFF


def replica_word(coefficients):
    a1, a2 = coefficients
    return a1 | (a2 << 16)


def signed(word, bits=32):
    word &= (1 << bits) - 1
    return word - (1 << bits) if word >> (bits - 1) else word


def state_of(status_word):
    return (status_word >> 16) & 0x1F


def pump_fields(word):
    """cp_trim in use and the measured total from a PUMP read."""
    return (word >> 8) & 0x7, (word >> 16) & 0x7FF


def near_integer(fraction):
    return fraction <= 1024 or fraction >= FRACTION_ONE - 1024
