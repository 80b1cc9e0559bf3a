#!/usr/bin/env python3
"""Plots for the datasheet, drawn from the files that the benches leave in their run folders."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent


def newest(folder, name, corner="tt"):
    found = sorted((path for path in Path(folder).rglob(name) if corner in path.parts),
                   key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"plots: no {name} of corner {corner} below {folder}")
    return found[-1]


def lock(folder):
    path = newest(folder, "step_response.csv")
    with open(path) as stream:
        rows = [[float(value) for value in row] for row in list(csv.reader(stream))[1:]]
    if not rows:
        sys.exit(f"plots: {path} holds no cycles")
    time_us = [row[0] * 1e6 for row in rows]
    figure, (error_axis, control_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    error_axis.plot(time_us, [row[1] * 1e12 for row in rows], ".", markersize=2)
    error_axis.set_ylabel("phase error (ps)")
    error_axis.grid(True, alpha=0.3)
    control_axis.plot(time_us, [row[2] for row in rows])
    control_axis.set_ylabel("vctrl (V)")
    control_axis.set_xlabel("time (us)")
    control_axis.grid(True, alpha=0.3)
    figure.suptitle("settling run at tt (schematic), released with a 200 ps phase error")
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png")
    print(f"wrote {DOC / 'lock_transient.png'} from {path}")


def tuning(folder):
    """Range of every bank code over the control voltage and its frequency at 0.6 V, from the oscillator bench's logs."""
    ranges = {}
    for log in sorted(Path(folder).rglob("run.log")):
        mode = re.search(r"\btt_lowpower[_=]([01])", str(log))
        text = log.read_text()
        found = {(kind, int(band)): float(value) for kind, band, value in
                 re.findall(r"(?m)^band_(low|mid|high)_ghz_(\d+)\s*=\s*([-+0-9.eE]+)", text)}
        if mode and found:
            ranges[mode[1]] = found
    if not ranges:
        sys.exit(f"plots: no oscillator bench log with band ranges below {folder}")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for offset, (mode, found) in enumerate(sorted(ranges.items())):
        bands = sorted({band for _, band in found})
        for band in bands:
            missing = [kind for kind in ("low", "mid", "high") if (kind, band) not in found]
            if missing:
                sys.exit(f"plots: bank code {band} of mode {mode} has no {' or '.join(missing)} frequency")
            x = band + 0.15 * offset
            axis.plot([x] * 2, [found[("low", band)], found[("high", band)]], color=f"C{offset}", linewidth=3,
                      label=("full resolution" if mode == "0" else "low power") if band == bands[0] else None)
            axis.plot(x, found[("mid", band)], "_", color="black", markersize=6,
                      label="vctrl 0.6 V" if band == bands[0] and offset == 0 else None)
    axis.axhspan(3.60, 3.78, color="grey", alpha=0.2)
    axis.set_xlabel("bank code")
    axis.set_ylabel("oscillator frequency (GHz), vctrl 0.25 to 0.95 V")
    axis.set_title("oscillator bench at tt (schematic)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "tuning_curves.png")
    print(f"wrote {DOC / 'tuning_curves.png'} from the oscillator bench logs below {folder}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["lock", "tuning"])
    parser.add_argument("folder")
    arguments = parser.parse_args()
    {"lock": lock, "tuning": tuning}[arguments.plot](arguments.folder)


if __name__ == "__main__":
    main()
