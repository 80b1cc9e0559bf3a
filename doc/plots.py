#!/usr/bin/env python3
"""Plots for the datasheet, drawn from the files that the benches leave in their run folders."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent


def newest(folder, name):
    found = sorted(Path(folder).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"plots: no {name} below {folder}")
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
    figure.suptitle("settling run at tt, 50 ps reference step")
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png")
    print(f"wrote {DOC / 'lock_transient.png'} from {path}")


def tuning(folder):
    path = newest(folder, "tuning.csv")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for mode in sorted({row["lowpower"] for row in rows}):
        for band in sorted({int(row["band"]) for row in rows}):
            chosen = sorted(((float(row["vctrl_v"]), float(row["frequency_ghz"])) for row in rows
                             if row["lowpower"] == mode and int(row["band"]) == band))
            axis.plot(*zip(*chosen), "-" if mode == "0" else "--", color=f"C{band % 10}", linewidth=1)
    axis.axhspan(3.60, 3.78, color="grey", alpha=0.2)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title("bank codes 0 to 15 at tt, full resolution (solid) and low power (dashed)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "tuning_curves.png")
    print(f"wrote {DOC / 'tuning_curves.png'} from {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["lock", "tuning"])
    parser.add_argument("folder")
    arguments = parser.parse_args()
    {"lock": lock, "tuning": tuning}[arguments.plot](arguments.folder)


if __name__ == "__main__":
    main()
