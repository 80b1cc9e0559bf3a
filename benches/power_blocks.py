#!/usr/bin/env python3
"""The power bench with each block of the top fed through its own zero-volt sense source."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop  # noqa: E402
from measure import power, raw  # noqa: E402

SUPPLIES = ("vdda", "vddd", "vddo")
WINDOW = (20e-9, 36e-9)


class BlockPowerError(RuntimeError):
    pass


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise BlockPowerError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def sensed_top(text, name="icefield_sensed"):
    """The top subcircuit with every supply pin of every block on a net of its own.

    Returns the subcircuit and the (block, supply) pairs that it senses, each through a source
    named vsense_BLOCK_SUPPLY whose current is positive while the block draws from the supply.
    """
    lines = statements(text)
    headers = [line for line in lines if line.lower().startswith(".subckt icefield ")]
    if len(headers) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise BlockPowerError("no complete icefield subcircuit in the top")
    start = lines.index(headers[0])
    ports = headers[0].split()[2:]
    if not all(supply in ports for supply in SUPPLIES):
        raise BlockPowerError("the top has not every supply pin")

    body, sensed = [], []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words[0].lower().startswith("x"):
            body.append(line)
            continue
        block = words[0][1:]
        for index, word in enumerate(words[1:-1], start=1):
            if word in SUPPLIES:
                words[index] = f"{word}_{block}"
                if (block, word) not in sensed:
                    sensed.append((block, word))
        body.append(" ".join(words))
    if not sensed:
        raise BlockPowerError("no block of the top has a supply pin")

    sources = [f"vsense_{block}_{supply} {supply} {supply}_{block} 0" for block, supply in sensed]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, *sources, f".ends {name}"]), sensed


def sensed_deck_body(bench_text, top_name, branches, raw_name, lowpower):
    """The power bench's lines with the top swapped for the sensed one and its branches written out."""
    lines = bench_text.splitlines()[1:]
    kept, instance_seen, saved, written = [], False, False, False
    for line in lines:
        stripped = line.strip().lower()
        if stripped.startswith(".include") or stripped == ".end":
            continue
        if stripped.startswith(".param lowpower"):
            line = f".param lowpower={lowpower}"
        if line.startswith("+") and re.search(r"\sicefield\s*$", line) and not instance_seen:
            line = re.sub(r"icefield\s*$", top_name, line)
            instance_seen = True
        if stripped.startswith("save "):
            line = line + " " + " ".join(branches)
            saved = True
        if stripped == ".endc":
            kept.append(f"write {raw_name} " + " ".join(branches))
            written = True
        kept.append(line.replace("$ROOT", str(ROOT)))
    if not (instance_seen and saved and written):
        raise BlockPowerError("the power bench has no icefield instance, save line or control block to extend")
    return "\n".join(kept)


def block_powers(waves, sensed, vdd, window=WINDOW):
    """Mean power of each sensed block over the window, in watts, and the supplies' total.

    waves holds time, i(v.xtop.vsense_BLOCK_SUPPLY) for each sensed pin and i(vsupply_a), i(vsupply_d)
    and i(vsupply_o) of the bench's own sources, as ngspice writes them.
    """
    def wave(name):
        try:
            return waves[name]
        except KeyError:
            raise BlockPowerError(f"the run wrote no {name}") from None

    time = wave("time")
    blocks = {}
    for block, supply in sensed:
        current = wave(f"i(v.xtop.vsense_{block}_{supply})")
        blocks[block] = blocks.get(block, 0.0) + power.average_power(time, [(vdd, current)], *window)
    total = power.average_power(time, [(vdd, -wave(f"i(vsupply_{supply[-1]})")) for supply in SUPPLIES], *window)
    return blocks, total


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    lowpower = int(float(os.environ.get("SIGNOFF_LOWPOWER", "0")))
    bench = loop.Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    top, sensed = sensed_top((ROOT / "circuits" / "icefield.spice").read_text())
    branches = [f"vsupply_{supply[-1]}#branch" for supply in SUPPLIES]
    branches += [f"v.xtop.vsense_{block}_{supply}#branch" for block, supply in sensed]
    body = sensed_deck_body((ROOT / "benches" / "power.sp").read_text(), "icefield_sensed", branches,
                            "power_blocks.raw", lowpower)
    log = bench.run("power_blocks", bench.deck("icefield-sampler power by block", top + "\n" + body))

    waves = raw.read_raw(folder / "power_blocks.raw")
    blocks, total = block_powers(waves, sensed, vdd)
    for block, watts in blocks.items():
        print(f"{block}_mw = {watts * 1e3:.4f}")
    print(f"blocks_mw = {sum(blocks.values()) * 1e3:.4f}")
    print(f"bench_cells_mw = {(total - sum(blocks.values())) * 1e3:.4f}")
    print(f"total_mw = {total * 1e3:.4f}")

    # the power bench's own figures from the same run
    for name, value in loop.figures(log).items():
        if name in ("analog_mw", "digital_mw", "output_mw", "adc_ghz"):
            print(f"{name} = {value:.4f}")
    print(f"cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
