"""Reader for the text tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_columns(path, vectors=1):
    """The scale column and one column for each vector; wrdata repeats the scale before every vector.

    Real vectors only. A missing file, a short or ragged table, a repeated scale that disagrees with the
    first, or a value that is not finite fails.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WrdataError(f"{path}: cannot be read ({error.strerror})") from error
    width = 2 * vectors
    if len(lines) < 2:
        raise WrdataError(f"{path}: {len(lines)} rows, at least two are needed")
    try:
        rows = np.array([[float(word) for word in line] for line in lines if len(line) == width])
    except ValueError as error:
        raise WrdataError(f"{path}: a row is not numeric ({error})") from error
    if rows.shape[0] != len(lines):
        raise WrdataError(f"{path}: every row must hold {width} columns")
    if not np.all(np.isfinite(rows)):
        raise WrdataError(f"{path}: holds values that are not finite")
    scale = rows[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(rows[:, 2 * index], scale):
            raise WrdataError(f"{path}: the scale of vector {index + 1} differs from the first")
    if np.any(np.diff(scale) <= 0):
        raise WrdataError(f"{path}: the scale does not rise")
    return [scale] + [rows[:, 2 * index + 1] for index in range(vectors)]
