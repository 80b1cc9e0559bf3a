#!/usr/bin/env python3
"""Writes doc/area_table.rst, the area of each block, from the netlists in circuits/ and the drawn cells in build/gds."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
TABLE = ROOT / "doc" / "area_table.rst"

BLOCKS = ("ref_buffer", "pfd", "bbpd", "charge_pump", "loop_filter", "vco", "cml_div2", "cml2cmos", "mmd",
          "dtc", "bias")
DRAWN = ("pfd", "charge_pump")

# kit model to the kit's pcell, and the parameters that the pcell takes
PCELLS = {
    "sg13_lv_nmos": ("nmos", ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos", ("w", "l", "ng")),
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "rppd": ("rppd", ("w", "l", "b")),
    "cap_cmim": ("cmim", ("w", "l")),
    "npn13g2": ("npn13G2", ("Nx",)),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# die of the routed logic, from python3 flow/run.py --cores 2 at 51049c9 (make flow); the flow is
# not run here, since it takes about 69 CPU minutes
ROUTED_LOGIC_UM2 = 548_718


class AreaError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def evaluate(text, parameters):
    """A parameter value: a number, or an expression in braces over numbers and earlier parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def scaled(match):
        return repr(number(match[0]))

    expression = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[tgkmunpf])?(?![\w.])", scaled,
                        text[1:-1].lower())
    names = {"sqrt": math.sqrt, **{name.lower(): value for name, value in parameters.items()}}
    if re.search(r"__|[^\w\s.+\-*/()]", expression):
        raise AreaError(f"'{text}' is not an arithmetic expression")
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as error:
        raise AreaError(f"'{text}' cannot be evaluated: {error}") from error


def devices(text):
    """(instance, model, parameters) of every kit device of one subcircuit file, parameters in SI units.

    Wire-load capacitors (c elements) are estimates of routing, not devices, and are left out. Any other
    line that is neither a kit device nor a directive fails.
    """
    parameters, found = {}, []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*") or line.startswith("+"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
                parameters[name] = evaluate(value, parameters)
            continue
        if head.startswith(".") or head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise AreaError(f"line '{line}' is neither a kit device nor a wire load")
        settings = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
        nodes = [word for word in re.sub(r"\w+\s*=\s*(\{[^}]*\}|\S+)", "", line).split()[1:]]
        if not nodes or nodes[-1].lower() not in PCELLS:
            raise AreaError(f"instance {words[0]} is of '{nodes[-1] if nodes else ''}', which is no kit device")
        values = {name: evaluate(value, parameters) for name, value in settings.items()}
        found.append((words[0], nodes[-1].lower(), values))
    if not found:
        raise AreaError("no kit device found")
    return found


def pcell_parameters(model, values):
    """The pcell and its parameters for one device, with the count of instances it stands for."""
    cell, names = PCELLS[model]
    parameters = {}
    for name in names:
        if name in ("ng", "b", "Nx"):
            parameters[name] = int(round(values.get(name, 1 if name != "b" else 0)))
        elif name not in values:
            raise AreaError(f"a {model} has no {name}")
        else:
            parameters[name] = f"{values[name] * 1e6:.4g}u"
    return cell, parameters, int(round(values.get("m", 1)))


def block_area(text, footprint):
    """Summed pcell footprints of a block (um2): MIM capacitors, resistors and bipolars, and transistors."""
    parts = {"devices": 0, "mim_um2": 0.0, "passive_um2": 0.0, "transistor_um2": 0.0}
    for _, model, values in devices(text):
        cell, parameters, copies = pcell_parameters(model, values)
        area = footprint(cell, parameters) * copies
        if not area > 0:
            raise AreaError(f"a {cell} pcell with {parameters} has no area")
        kind = "mim_um2" if cell == "cmim" else "passive_um2" if cell in ("rppd", "npn13G2") else "transistor_um2"
        parts[kind] += area
        parts["devices"] += copies
    return parts


def estimates(footprints, drawn):
    """Area of every block (um2), drawn where it is drawn, and the transistor factor used.

    MIM plates, resistors and bipolars are taken at their pcell footprints. The transistors' footprints
    are multiplied by the factor of the drawn PFD and pump, their area less the footprints of their
    capacitors and resistors over the footprints of their transistors, which carries their wells, taps,
    spacing and wiring over to the blocks that are not drawn yet.
    """
    missing = [cell for cell in DRAWN if cell not in drawn or cell not in footprints]
    if missing:
        raise AreaError(f"no drawn area or footprint for {', '.join(missing)}")
    routed = sum(drawn[cell] - footprints[cell]["mim_um2"] - footprints[cell]["passive_um2"] for cell in DRAWN)
    transistors = sum(footprints[cell]["transistor_um2"] for cell in DRAWN)
    if not transistors > 0:
        raise AreaError("the drawn cells hold no transistor")
    factor = routed / transistors
    if not 1 < factor < 30:
        raise AreaError(f"the drawn cells' transistor factor is {factor:.2f}, which no layout gives")
    area = {}
    for block, parts in footprints.items():
        if block in drawn:
            area[block] = drawn[block]
        else:
            area[block] = parts["mim_um2"] + parts["passive_um2"] + factor * parts["transistor_um2"]
    return area, factor


def table(footprints, drawn, area, factor, filter_pf):
    header = ("Block", "Devices", "MIM (um2)", "Resistors and bipolars (um2)", "Transistors (um2)", "Area (um2)",
              "Source")
    rows = [header]
    for block in BLOCKS:
        parts = footprints[block]
        source = "drawn" if block in drawn else "estimate"
        rows.append((block, str(parts["devices"]), f"{parts['mim_um2']:,.0f}", f"{parts['passive_um2']:,.0f}",
                     f"{parts['transistor_um2']:,.0f}", f"{area[block]:,.0f}", source))
    rows.append(("icefield_logic", "", "", "", "", f"{ROUTED_LOGIC_UM2:,.0f}", "routed"))
    rows.append(("total", "", "", "", "", f"{sum(area.values()) + ROUTED_LOGIC_UM2:,.0f}", ""))
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([
        ".. generated by make area (doc/area.py) from circuits/ and the drawn cells in build/gds, do not edit",
        "",
        rule, line(header), rule, *[line(row) for row in rows[1:]], rule,
        "",
        f"Transistor factor {factor:.2f}, loop filter cap_cmim {filter_pf:.1f} pF.",
        "",
    ])


def filter_capacitance(text):
    """Capacitance of the filter's cap_cmim plates (pF), at the kit's 1.5 fF/um2."""
    plates = [values for _, model, values in devices(text) if model == "cap_cmim"]
    return sum(values["w"] * values["l"] * 1e12 * 1.5e-3 for values in plates)


def main():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.insert(0, kit)
    sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    layout.dbu = 0.001
    cache = {}

    def footprint(cell, parameters):
        key = (cell, tuple(sorted(parameters.items())))
        if key not in cache:
            box = layout.create_cell(cell, "SG13_dev", parameters).dbbox()
            cache[key] = box.width() * box.height()
        return cache[key]

    footprints = {block: block_area((CIRCUITS / f"{block}.spice").read_text(), footprint) for block in BLOCKS}

    drawn = {}
    for cell in DRAWN:
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        if not path.exists():
            raise AreaError(f"{path} is missing; make layout builds it")
        source = pya.Layout()
        source.read(str(path))
        top = source.cell(cell)
        if top is None:
            raise AreaError(f"{path} holds no cell named {cell}")
        box = top.dbbox()
        drawn[cell] = box.width() * box.height()

    area, factor = estimates(footprints, drawn)
    TABLE.write_text(table(footprints, drawn, area, factor,
                           filter_capacitance((CIRCUITS / "loop_filter.spice").read_text())))
    for block in BLOCKS:
        print(f"{block}: {area[block]:.0f} um2")
    print(f"factor: {factor:.3f}")


if __name__ == "__main__":
    main()
