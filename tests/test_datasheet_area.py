import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "doc"))

from area import AreaError, block_area, devices, estimates, evaluate, filter_capacitance, number  # noqa: E402

BLOCK = """.subckt block a b vdda vss
.param side=10u
* pair
xn a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p ; half of the pair
xp a b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the nmos
xvar vdda b vdda vdda sg13_hv_pmos l=0.4u w=10u ng=2 m=8 ; eight copies
xr a b vss rppd w=1u l=19.6u b=5
xc b vss cap_cmim w={side} l={side*2}
xq a a vss vss npn13G2 Nx=1
cw_a a vss 3f
.ends block
"""


def unit_footprint(cell, parameters):
    """Footprints with known answers: a transistor 1 um2, a resistor 5, a bipolar 7, a capacitor its plate."""
    if cell == "cmim":
        return number(parameters["w"]) * number(parameters["l"]) * 1e12
    return {"nmos": 1.0, "pmos": 1.0, "pmosHV": 1.0, "rppd": 5.0, "npn13G2": 7.0}[cell]


def test_numbers_and_expressions():
    assert number("2u") == pytest.approx(2e-6)
    assert number("137.3p") == pytest.approx(137.3e-12)
    assert number("7.27k") == pytest.approx(7270)
    assert number("1meg") == pytest.approx(1e6)
    assert number("1.5e-3") == pytest.approx(1.5e-3)
    assert evaluate("{sqrt(c1/8/density)}", {"c1": 137.3e-12, "density": 1.5e-3}) == pytest.approx(
        (137.3e-12 / 8 / 1.5e-3) ** 0.5)
    assert evaluate("{r1/sheet*2u}", {"r1": 7.27e3, "sheet": 260}) == pytest.approx(55.92e-6, rel=1e-3)


def test_garbled_values_fail():
    for text in ("abc", "2uu1", ""):
        with pytest.raises(AreaError):
            number(text)
    with pytest.raises(AreaError):
        evaluate("{__import__('os')}", {})
    with pytest.raises(AreaError):
        evaluate("{missing*2}", {})


def test_devices_of_a_block():
    found = devices(BLOCK)
    assert [name for name, _, _ in found] == ["xn", "xp", "xvar", "xr", "xc", "xq"]
    models = {name: model for name, model, _ in found}
    assert models["xq"] == "npn13g2" and models["xvar"] == "sg13_hv_pmos"
    values = {name: value for name, _, value in found}
    assert values["xc"]["l"] == pytest.approx(20e-6)
    assert values["xvar"]["m"] == 8


def test_lines_that_are_no_device_fail():
    with pytest.raises(AreaError):
        devices(BLOCK.replace("cw_a a vss 3f", "r1 a vss 1k"))
    with pytest.raises(AreaError):
        devices(BLOCK.replace("sg13_lv_nmos", "mystery_device"))
    with pytest.raises(AreaError):
        devices(".subckt empty a\n.ends\n")
    with pytest.raises(AreaError):
        block_area(BLOCK.replace("w=2u ", ""), unit_footprint)


def test_footprints_by_kind():
    parts = block_area(BLOCK, unit_footprint)
    assert parts["devices"] == 13
    assert parts["transistor_um2"] == pytest.approx(10.0)
    assert parts["passive_um2"] == pytest.approx(12.0)
    assert parts["mim_um2"] == pytest.approx(200.0)


def test_factor_from_the_drawn_cells():
    footprints = {
        "pfd": {"mim_um2": 0.0, "passive_um2": 0.0, "transistor_um2": 100.0},
        "charge_pump": {"mim_um2": 300.0, "passive_um2": 50.0, "transistor_um2": 200.0},
        "vco": {"mim_um2": 1000.0, "passive_um2": 10.0, "transistor_um2": 40.0},
    }
    drawn = {"pfd": 1000.0, "charge_pump": 2350.0}
    area, factor = estimates(footprints, drawn)
    assert factor == pytest.approx(10.0)
    assert area["vco"] == pytest.approx(1000.0 + 10.0 + 400.0)
    assert area["pfd"] == 1000.0 and area["charge_pump"] == 2350.0
    swapped, factor = estimates({**footprints, "pfd": footprints["charge_pump"], "charge_pump": footprints["pfd"]},
                                {"pfd": 2350.0, "charge_pump": 1000.0})
    assert factor == pytest.approx(10.0) and swapped["vco"] == pytest.approx(1410.0)


def test_missing_or_implausible_drawn_cells_fail():
    footprints = {"pfd": {"mim_um2": 0.0, "passive_um2": 0.0, "transistor_um2": 100.0},
                  "charge_pump": {"mim_um2": 0.0, "passive_um2": 0.0, "transistor_um2": 100.0}}
    with pytest.raises(AreaError):
        estimates(footprints, {"pfd": 1000.0})
    with pytest.raises(AreaError):
        estimates(footprints, {"pfd": 50.0, "charge_pump": 50.0})


def test_filter_capacitance():
    plates = "xc1 a vss cap_cmim w=10u l=10u\nxc2 a vss cap_cmim w=20u l=10u\nxr a b vss rppd w=1u l=2u\n"
    assert filter_capacitance(plates) == pytest.approx(0.45)
    assert filter_capacitance((ROOT / "circuits" / "loop_filter.spice").read_text()) == pytest.approx(138.5, rel=1e-3)
