#!/usr/bin/env python3
"""Phase noise at the ADC clock by source, from a corner's parameters.json, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run  # noqa: E402
from model.linear import Loop  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402


def draw(parameters, channel, target, title):
    loop = Loop(parameters, channel.adc_hz / parameters.reference_hz, channel.kvco, channel.trim, channel.control_v)
    jitter = loop.jitter()
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, level in jitter.dbc_hz.items():
        axis.semilogx(jitter.offset_hz, level, label=f"{name} ({jitter.rms_s[name] * 1e15:.0f} fs)")
    total = 10 * np.log10(np.sum([10 ** (level / 10) for level in jitter.dbc_hz.values()], axis=0))
    axis.semilogx(jitter.offset_hz, total, "k", linewidth=2, label=f"total ({jitter.total_s * 1e15:.0f} fs)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at the ADC clock (dBc/Hz)")
    axis.set_ylim(max(float(total.min()) - 40, -200), float(total.max()) + 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of one corner")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    parser.add_argument("--run", required=True, help="the run that made the parameters, printed in the title")
    arguments = parser.parse_args()
    parameters = load(arguments.parameters)
    worst = run.noisiest(run.channels(parameters)[0])
    title = (f"model estimate from simulated device noise, {arguments.run}\n"
             f"corner {parameters.corner}, {worst.adc_hz / 1e9:.4f} GHz (band {worst.band}, cp_trim {worst.trim}), "
             "the noisiest channel")
    draw(parameters, worst, arguments.out, title)


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, ValueError) as error:
        sys.exit(f"plots: {error}")
