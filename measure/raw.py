"""Reader for ngspice raw files, binary and ascii."""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Waveforms(dict):
    """Vectors of one plot by lower-case name; a missing name raises RawFileError."""

    def __init__(self, vectors, plotname="", flags=""):
        super().__init__(vectors)
        self.plotname = plotname
        self.flags = flags

    def __missing__(self, name):
        key = name.lower()
        if key != name and key in self:
            return self[key]
        if f"v({key})" in self:
            return self[f"v({key})"]
        raise RawFileError(f"vector {name!r} is not in the raw file (has {', '.join(self)})")

    @property
    def scale(self):
        return next(iter(self.values()))


def _header(data, offset, path):
    fields = {}
    variables = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data section")
        try:
            line = data[offset:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError as error:
            raise RawFileError(f"{path}: header is not text at byte {offset}") from error
        offset = end + 1
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unparsable header line {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key, offset
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                    raise RawFileError(f"{path}: unparsable variable line {parts!r}")
                variables.append(parts[1].lower())
            continue
        fields[key] = value.strip()


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a valid {key!r} line") from error
    if count < 1:
        raise RawFileError(f"{path}: header gives {count} for {key!r}")
    return count


def _binary(data, offset, points, width, path):
    size = points * width * 8
    if len(data) - offset < size:
        raise RawFileError(f"{path}: binary data holds {len(data) - offset} bytes, "
                           f"header promises {points} points of {width} doubles ({size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset)
    return values.reshape(points, width), offset + size


TOKEN = re.compile(rb"\S+")


def _ascii(data, offset, points, count, is_complex, path):
    # ascii values are whitespace separated with the point index first, so a plot ends where its count is reached
    width = count + 1
    needed = points * width
    tokens = []
    end = offset
    for match in TOKEN.finditer(data, offset):
        tokens.append(match.group())
        end = match.end()
        if len(tokens) == needed:
            break
    if len(tokens) < needed:
        raise RawFileError(f"{path}: ascii data holds {len(tokens)} values, header promises {needed}")

    # ngspice ends every value with a newline, so a missing one means the last value was cut
    if data[end:end + 1] not in (b"\n", b"\r"):
        raise RawFileError(f"{path}: ascii data ends inside a value")

    table = np.empty((points, count * (2 if is_complex else 1)))
    for p in range(points):
        row = tokens[p * width:(p + 1) * width]
        if row[0] != str(p).encode():
            raise RawFileError(f"{path}: ascii point {p} is misnumbered ({row[0]!r})")
        try:
            if is_complex:
                table[p] = [float(x) for token in row[1:] for x in token.split(b",")]
            else:
                table[p] = [float(x) for x in row[1:]]
        except ValueError as error:
            raise RawFileError(f"{path}: ascii point {p} is not numeric") from error
    return table, end


def read_raw_plots(path):
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    offset = 0
    while offset < len(data) and data[offset:].strip():
        fields, variables, kind, offset = _header(data, offset, path)
        count = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(variables) != count:
            raise RawFileError(f"{path}: header lists {len(variables)} variables, expects {count}")
        flags = fields.get("flags", "real").lower().split()
        is_complex = "complex" in flags
        if not flags or flags[0] not in ("real", "complex"):
            raise RawFileError(f"{path}: unknown flags {fields.get('flags')!r}")
        if kind == "binary":
            table, offset = _binary(data, offset, points, count * (2 if is_complex else 1), path)
        else:
            table, offset = _ascii(data, offset, points, count, is_complex, path)
        if not np.all(np.isfinite(table)):
            raise RawFileError(f"{path}: data holds values that are not finite")
        if is_complex:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        vectors = {name: np.array(table[:, k]) for k, name in enumerate(variables)}
        plots.append(Waveforms(vectors, fields.get("plotname", ""), fields.get("flags", "")))
    return plots


def read_raw(path, names=(), plot=0):
    """One plot of an ngspice raw file; every name in names must be present."""
    plots = read_raw_plots(path)
    if plot >= len(plots):
        raise RawFileError(f"{path}: has {len(plots)} plots, plot {plot} was asked for")
    waves = plots[plot]
    for name in names:
        waves[name]
    return waves
