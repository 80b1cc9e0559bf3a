"""Band choice by reach, as band_search makes it, from tuning curves instead of edge counts."""

WINDOW = 512
HOLD_V = (0.61, 0.38, 0.82)
BANDS = 16


class ChoiceError(ValueError):
    pass


def window_count(frequency, band, level_v, nint, reference_hz):
    """Divider edges over one window with the modulator off, before the count's rounding."""
    return WINDOW * frequency(band, level_v) / (nint * reference_hz)


def choose(frequency, ratio, reference_hz=125e6):
    """Band, reach offsets, and whether the logic counts the neighbour.

    frequency(band, volts) gives the ADC clock in Hz, rising with the voltage. An offset is the sum
    of a band's errors at the low and high level, count less target in counts, which is zero when
    the target sits in the middle of its reach. The offsets hold the band chosen at mid-rail and its
    neighbour on the target's side, which the logic counts only when the target lies outside the
    middle half of the first band's reach.
    """
    nint = 14 if ratio < 15 else 15
    if not 14 <= ratio < 16:
        raise ChoiceError(f"ratio {ratio} is not a channel of the divider")
    target = WINDOW * ratio / nint

    def error(band, level_v):
        return window_count(frequency, band, level_v, nint, reference_hz) - target

    # binary search at mid-rail, a higher code switching in more capacitance
    trial, chosen = 8, 0
    last = None
    error_chosen = error_neighbour = None
    for bit in (3, 2, 1, 0):
        last = error(trial, HOLD_V[0])
        if last >= 0:
            chosen = trial
            if trial & 1:
                error_chosen = last
        elif trial & 1:
            error_neighbour = last
        if bit:
            kept = trial if last >= 0 else trial & ~(1 << bit)
            trial = kept | (1 << (bit - 1))

    # the two bands on either side of the target at mid-rail: keep the nearer
    if last >= 0 and trial == 15:
        band = 15
    else:
        band = trial + 1 if last >= 0 else trial - 1
        now = error(band, HOLD_V[0])
        if band == chosen:
            if abs(now) > abs(error_neighbour):
                band = chosen + 1
        elif not abs(now) < abs(error_chosen):
            band = chosen

    offsets = {}
    low, high = error(band, HOLD_V[1]), error(band, HOLD_V[2])
    offsets[band] = low + high
    width = high - low
    centred = width > 0 and 2 * abs(low + high) <= width
    other = band + 1 if low + high > 0 else band - 1
    if 0 <= other < BANDS:
        offsets[other] = error(other, HOLD_V[1]) + error(other, HOLD_V[2])
    if centred or other not in offsets:
        return band, offsets, False
    return (other if abs(offsets[other]) < abs(offsets[band]) else band), offsets, True


def model_choice(parameters, ratio):
    """Band and lock voltage that the reach rule gives on the model's own curves."""
    bands = parameters.bands

    def frequency(band, volts):
        if band not in bands:
            # a code beyond the measured ladder sits a band's spacing further out
            nearest = min(bands, key=lambda code: abs(code - band))
            step = (bands[min(bands)].frequency(0.6) - bands[max(bands)].frequency(0.6)) / (max(bands) - min(bands))
            return bands[nearest].frequency(volts) + step * (nearest - band)
        return bands[band].frequency(volts)

    band, _, _ = choose(frequency, ratio, parameters.reference_hz)
    if band not in bands:
        raise ChoiceError(f"the reach rule chose band {band}, which the parameters do not hold")
    control = bands[band].control(ratio * parameters.reference_hz)
    if control is None:
        raise ChoiceError(f"band {band} does not reach N = {ratio:.5f}")
    return band, control
