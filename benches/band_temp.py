#!/usr/bin/env python3
"""Band drift from -40 to 125 C at 0.6 V, for the ss and ff processes in both modes.

signoff runs a deck at the locked corners only, so this bench writes its own decks from benches/band_temp.sp with the
process libraries, the supply and the temperature in front. Each deck runs one bank code and its two neighbours, and
the drift is given in spacings to the nearer neighbour.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

from loop import BenchError, figures, ngspice  # noqa: E402

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"

# process, libraries and supply of the locked corner that carries it
PROCESSES = {
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26},
}
TEMPERATURES = (-40, 125)
MODES = (0, 1)
SIDES = ("above", "centre", "below")


def deck(body, process, temperature, lowpower, band):
    """The bench's deck with one process, supply and temperature, its includes made absolute."""
    corner = PROCESSES[process]
    models = os.path.expandvars(MODELS)
    lines = body.splitlines()
    header = [
        f".lib {models}/cornerMOSlv.lib {corner['mos']}",
        f".lib {models}/cornerMOShv.lib {corner['mos']}",
        f".lib {models}/cornerRES.lib {corner['res']}",
        f".lib {models}/cornerCAP.lib {corner['cap']}",
        f".temp {temperature}",
        f".param vdd={corner['vdd']}",
    ]
    text = "\n".join([lines[0]] + header + lines[1:])
    text = text.replace(".include ../circuits/", f".include {ROOT}/circuits/")
    text = text.replace(".include coil.spice", f".include {ROOT}/benches/coil.spice")
    if text.count(f".include {ROOT}/") != 3:
        raise BenchError("band_temp.sp does not include the oscillator, the divider and the coil as expected")
    end = text.rindex(".end")
    return text[:end] + f".param lowpower={lowpower} band={band}\n.end\n"


def frequencies(found, name):
    """The three frequencies of one run in GHz; a dead or missing run fails."""
    values = {}
    for side in SIDES:
        if found.get(f"dead_{side}"):
            raise BenchError(f"{name}: the tank of the {side} code did not settle")
        if f"f_ghz_{side}" not in found:
            raise BenchError(f"{name}: no frequency for the {side} code")
        values[side] = found[f"f_ghz_{side}"]
    if not values["above"] > values["centre"] > values["below"]:
        raise BenchError(f"{name}: the three codes are not in order of frequency: {values}")
    return values


def drift(cold, hot):
    """Drift of the centre code from cold to hot, in MHz and in spacings to its nearer neighbour at either end."""
    spacing = min(min(run["above"] - run["centre"], run["centre"] - run["below"]) for run in (cold, hot))
    change = hot["centre"] - cold["centre"]
    return change * 1000, abs(change) / spacing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "band_temp")
    arguments = parser.parse_args()
    if not 1 <= arguments.band <= 14:
        raise BenchError("the band needs a neighbour on each side, so it lies in 1 to 14")
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {os.path.expandvars(OSDI)}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    body = (ROOT / "benches" / "band_temp.sp").read_text()

    runs = [(process, temperature, mode) for process in PROCESSES for temperature in TEMPERATURES for mode in MODES]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {run: pool.submit(ngspice, folder, "band_temp_{}_{}_{}".format(*run).replace("-", "m"),
                                    deck(body, run[0], run[1], run[2], arguments.band), 30) for run in runs}
        results = {run: frequencies(figures(future.result()[0]), "{} {} C mode {}".format(*run))
                   for run, future in futures.items()}

    worst = 0.0
    for process in PROCESSES:
        for mode in MODES:
            cold, hot = results[(process, TEMPERATURES[0], mode)], results[(process, TEMPERATURES[1], mode)]
            megahertz, spacings = drift(cold, hot)
            worst = max(worst, spacings)
            print(f"f_cold_ghz_{process}_mode{mode} = {cold['centre']:.5f}")
            print(f"f_hot_ghz_{process}_mode{mode} = {hot['centre']:.5f}")
            print(f"drift_mhz_{process}_mode{mode} = {megahertz:.2f}")
            print(f"drift_spacings_{process}_mode{mode} = {spacings:.3f}")
    print(f"band = {arguments.band}")
    print(f"drift_spacings = {worst:.3f}")
    print(f"reach_needed_spacings = {0.75 + worst:.3f}")


if __name__ == "__main__":
    main()
