"""The loop's random phase error at the PFD, which the bang-bang detector sees besides its own noise."""

import argparse
import json
import sys

from model import driver
from model.linear import LinearError, Loop
from model.parameters import ParameterError, load
from model.run import RunError, band_shares, end_channel

TRIM_CODES = 8


def worst_pfd_jitter(parameters):
    """Largest RMS phase error at the PFD in seconds over both ends of every band's share and every pump
    trim code, since the trim that the logic picks is not known beforehand."""
    largest = 0.0
    for code, low, high in band_shares(parameters):
        for end in ("low", "high"):
            nint, fraction = end_channel(low, high, end, parameters.reference_hz)
            ratio = nint + fraction / driver.FRACTION_ONE
            control = parameters.bands[code].control(ratio * parameters.reference_hz)
            if control is None:
                continue
            kvco = parameters.bands[code].gain(control)
            for trim in range(TRIM_CODES):
                largest = max(largest, Loop(parameters, ratio, kvco, trim, control).pfd_jitter())
    if not largest > 0:
        raise RunError("no share end gives the loop's phase error at the PFD")
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    arguments = parser.parse_args(argv)
    try:
        worst = worst_pfd_jitter(load(arguments.parameters))
    except (ParameterError, LinearError, RunError, driver.DriverError, json.JSONDecodeError) as error:
        print(f"detector noise: {error}", file=sys.stderr)
        return 1
    print(f"loop_jitter_at_pfd_s = {worst:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
