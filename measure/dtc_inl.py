"""Full scale, LSB, INL and DNL of the DTC from its delay at each code."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 256
TABLE_NAME = "dtc_delay.txt"
HEADER = ["code", "delay_s"]


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    full_scale: float
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def worst_inl_code(self):
        return int(np.argmax(np.abs(self.inl)))

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_dnl_code(self):
        return int(np.argmax(np.abs(self.dnl))) + 1


def linearity(codes, delays):
    """End-point INL and DNL in LSB; dnl[k] is the step from code k to k + 1."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise LinearityError(f"{codes.size} codes for {delays.size} delays")
    if codes.size < 3:
        raise LinearityError("at least three codes are needed")
    if not np.all(np.isfinite(delays)):
        raise LinearityError("delays hold values that are not finite")
    order = np.argsort(codes, kind="stable")
    codes = codes[order]
    delays = delays[order]
    if not np.array_equal(codes, np.arange(codes.size)):
        raise LinearityError(f"codes must be 0 to {codes.size - 1}, each exactly once")

    full_scale = delays[-1] - delays[0]
    if full_scale <= 0:
        raise LinearityError(f"full scale {full_scale:.4g} s is not positive: delay must rise with code")
    lsb = full_scale / (codes.size - 1)
    inl = (delays - (delays[0] + codes * lsb)) / lsb
    dnl = np.diff(delays) / lsb - 1.0
    return Linearity(float(full_scale), float(lsb), inl, dnl)


def sampled_codes(codes=CODES):
    """Codes that pin every bit's weight and the bow: both ends, each power of two, the code below it
    and full scale less it, and codes 16k and 16k + 7."""
    bits = codes.bit_length() - 1
    found = {0, codes - 1}
    for bit in range(bits):
        found |= {1 << bit, (1 << bit) - 1, codes - 1 - (1 << bit)}
    found |= set(range(0, codes, 16)) | set(range(7, codes, 16))
    return sorted(found)


def fitted_delays(codes, delays, total=CODES, order=4):
    """Delay of every code from the delays at some, fitted by least squares as an offset, one weight a
    bit and a bow, a polynomial in the code of degree 2 to order.

    Returns the table and the fit's residuals at the given codes.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    bits = total.bit_length() - 1
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise LinearityError(f"{codes.size} codes for {delays.size} delays")
    if np.unique(codes).size != codes.size or codes.min() < 0 or codes.max() >= total:
        raise LinearityError(f"codes must be distinct and within 0 to {total - 1}")
    if not np.all(np.isfinite(delays)):
        raise LinearityError("delays hold values that are not finite")

    def design(values):
        centred = (values - (total - 1) / 2) / ((total - 1) / 2)
        columns = [np.ones(values.size)]
        columns += [((values >> bit) & 1).astype(float) for bit in range(bits)]
        columns += [centred ** power for power in range(2, order + 1)]
        return np.column_stack(columns)

    matrix = design(codes)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise LinearityError(f"{codes.size} codes do not pin {matrix.shape[1]} fit terms")
    terms, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    return design(np.arange(total)) @ terms, delays - matrix @ terms


def read_table(path, codes=CODES):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LinearityError(f"{path}: cannot be read ({error.strerror})") from error
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise LinearityError(f"{path}: first line must be '{' '.join(HEADER)}'")
    rows = lines[1:]
    if len(rows) != codes:
        raise LinearityError(f"{path}: {len(rows)} rows, expected {codes}")
    code_column = []
    delay_column = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            code_column.append(int(fields[0]))
            delay_column.append(float(fields[1]))
        except ValueError as error:
            raise LinearityError(f"{path}: line {number} is not 'code delay_s': {line!r}") from error
    return np.array(code_column), np.array(delay_column)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m measure.dtc_inl [dtc_delay.txt]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TABLE_NAME
    else:
        print("dtc_inl: no table path given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = linearity(*read_table(path))
    except LinearityError as error:
        print(f"dtc_inl: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {result.worst_inl:.6g}")
    print(f"dnl_lsb = {result.worst_dnl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
