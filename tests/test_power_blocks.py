import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import power_blocks  # noqa: E402
from measure.power import PowerError  # noqa: E402
from power_blocks import BlockPowerError, block_powers, sensed_deck_body, sensed_top  # noqa: E402

TOP = """.subckt icefield in out
+ vdda vddd vddo vss
xone in mid vdda vss first ; the first block
xtwo mid out vddd vddo vss second
cw_mid mid vss 5f
.ends
"""

BENCH = """power bench
.param lowpower=0
.include ../circuits/icefield.spice
vsupply_a vdda 0 {vdd}
xtop in out
+ vdda vddd vddo 0 icefield
amodel [a] [b] logic
.model logic d_cosim sim_args=["$ROOT/build/cosim/loop_cosim.vvp"]
.control
save vdda vsupply_a#branch
tran 5p 36n
.endc
.end
"""

TIME = np.linspace(0, 40e-9, 4001)


def test_supply_pins_get_own_nets_and_sources():
    text, sensed = sensed_top(TOP)
    assert sensed == [("one", "vdda"), ("two", "vddd"), ("two", "vddo")]
    lines = text.splitlines()
    assert lines[0] == ".subckt icefield_sensed in out vdda vddd vddo vss"
    assert "xone in mid vdda_one vss first" in lines
    assert "xtwo mid out vddd_two vddo_two vss second" in lines
    assert "cw_mid mid vss 5f" in lines
    assert "vsense_one_vdda vdda vdda_one 0" in lines
    assert "vsense_two_vddo vddo vddo_two 0" in lines
    assert lines[-1] == ".ends icefield_sensed"


def test_top_of_the_project_senses_every_block():
    text, sensed = sensed_top((Path(__file__).resolve().parents[1] / "circuits" / "icefield.spice").read_text())
    blocks = {block for block, _ in sensed}
    assert blocks == {"ref", "pfd", "bbpd", "cp", "vco", "div2", "buf", "mmd", "dtc", "bias"}
    assert ("buf", "vddo") in sensed and ("mmd", "vddd") in sensed and ("vco", "vdda") in sensed


def test_broken_tops_fail():
    with pytest.raises(BlockPowerError):
        sensed_top(TOP.replace(".ends\n", ""))
    with pytest.raises(BlockPowerError):
        sensed_top(TOP.replace("vddo vss", "vss"))
    with pytest.raises(BlockPowerError):
        sensed_top(".subckt icefield a vdda vddd vddo vss\nr1 a vss 1k\n.ends\n")
    with pytest.raises(BlockPowerError):
        sensed_top("+ vdda\n" + TOP)


def test_bench_takes_the_sensed_top_and_writes_its_branches():
    body = sensed_deck_body(BENCH, "icefield_sensed", ["a#branch", "b#branch"], "run.raw", 1)
    lines = body.splitlines()
    assert ".param lowpower=1" in lines
    assert "+ vdda vddd vddo 0 icefield_sensed" in lines
    assert "save vdda vsupply_a#branch a#branch b#branch" in lines
    assert lines.index("write run.raw a#branch b#branch") == lines.index(".endc") - 1
    assert not any(line.startswith(".include") or line == ".end" for line in lines)
    assert "$ROOT" not in body and str(power_blocks.ROOT) in body
    assert "power bench" not in body


def test_bench_without_its_parts_fails():
    for removed in ("+ vdda vddd vddo 0 icefield\n", "save vdda vsupply_a#branch\n", ".endc\n"):
        with pytest.raises(BlockPowerError):
            sensed_deck_body(BENCH.replace(removed, ""), "icefield_sensed", ["a#branch"], "run.raw", 0)


def waves(one=2e-3, two_d=1e-3, two_o=4e-3):
    ripple = 0.5e-3 * np.sin(2 * np.pi * 125e6 * TIME)
    return {
        "time": TIME,
        "i(v.xtop.vsense_one_vdda)": one + ripple,
        "i(v.xtop.vsense_two_vddd)": np.full(TIME.shape, two_d),
        "i(v.xtop.vsense_two_vddo)": np.full(TIME.shape, two_o),
        "i(vsupply_a)": -(one + 0.5e-3) - ripple,
        "i(vsupply_d)": np.full(TIME.shape, -two_d),
        "i(vsupply_o)": np.full(TIME.shape, -two_o),
    }


def test_known_powers():
    sensed = [("one", "vdda"), ("two", "vddd"), ("two", "vddo")]
    blocks, total = block_powers(waves(), sensed, 1.2)
    assert blocks["one"] == pytest.approx(2.4e-3, rel=1e-3)
    assert blocks["two"] == pytest.approx(6.0e-3, rel=1e-3)
    assert total == pytest.approx(9.0e-3, rel=1e-3)
    swapped, _ = block_powers(waves(one=5e-3, two_d=0.5e-3, two_o=0.5e-3), sensed, 1.2)
    assert swapped["one"] == pytest.approx(6.0e-3, rel=1e-3) and swapped["two"] == pytest.approx(1.2e-3, rel=1e-3)


def test_reversed_sense_fails():
    data = waves()
    data["i(v.xtop.vsense_one_vdda)"] = -data["i(v.xtop.vsense_one_vdda)"]
    with pytest.raises(PowerError):
        block_powers(data, [("one", "vdda")], 1.2)


def test_missing_or_truncated_run_fails():
    data = waves()
    del data["i(vsupply_o)"]
    with pytest.raises(BlockPowerError):
        block_powers(data, [("one", "vdda")], 1.2)
    short = {name: values[:1000] for name, values in waves().items()}
    with pytest.raises(PowerError):
        block_powers(short, [("one", "vdda")], 1.2)
