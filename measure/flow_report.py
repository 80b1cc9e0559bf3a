"""Slack, routing violations, cells, area and power from a finished run of the stock OpenROAD flow."""

import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def worst(values):
    """Smallest value of a corner mapping, with its corner."""
    if not values:
        raise FlowReportError("no corner to take the worst of")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


def parse_final(text):
    """The flow's own per-corner report (flow/final_report.tcl): slack, cells, area and power."""
    slack = {}
    power = {}
    figures = {}
    table = None
    rows = {}
    header = [r"Group\s+Internal\s+Switching\s+Leakage\s+Total",
              r"Power\s+Power\s+Power\s+Power \(Watts\)", r"-+"]
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if table is not None:
            step = len(rows[table])
            if step < len(header) and re.fullmatch(header[step], stripped):
                rows[table].append(stripped)
                continue
            group = re.fullmatch(rf"(Sequential|Combinational|Clock|Macro|Pad)\s+({NUMBER}\s+){{4}}{NUMBER}%",
                                 stripped)
            if step >= len(header) and group:
                rows[table].append(stripped)
                continue
            if step >= len(header) and re.fullmatch(r"-+", stripped):
                rows[table].append(stripped)
                continue
            total = re.fullmatch(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%", stripped)
            if total and step >= len(header) + 1:
                power[table] = float(total.group(1))
                rows[table].append(stripped)
                continue
            if table in power and re.fullmatch(rf"{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%", stripped):
                table = None
                continue
            raise FlowReportError(f"line {number} of the final report is not understood: {stripped!r}")
        match = re.fullmatch(rf"slack (\w+) setup ({NUMBER}) hold ({NUMBER})", stripped)
        if match:
            corner = match.group(1)
            if corner in slack:
                raise FlowReportError(f"corner {corner} has two slack lines")
            slack[corner] = (float(match.group(2)), float(match.group(3)))
            continue
        match = re.fullmatch(rf"(cells|cell_area_um2|core_area_um2|die_area_um2) ({NUMBER})", stripped)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        match = re.fullmatch(r"power (\w+)", stripped)
        if match and match.group(1) not in rows:
            table = match.group(1)
            rows[table] = []
            continue
        raise FlowReportError(f"line {number} of the final report is not understood: {stripped!r}")
    if table is not None:
        raise FlowReportError(f"the power table of corner {table} is cut short")
    for corner in CORNERS:
        if corner not in slack:
            raise FlowReportError(f"no slack for corner {corner}")
        if corner not in power:
            raise FlowReportError(f"no power for corner {corner}")
    for name in ("cells", "cell_area_um2", "core_area_um2", "die_area_um2"):
        if name not in figures:
            raise FlowReportError(f"no {name} in the final report")
    return {"slack": slack, "power": power, **figures}


def parse_finish(text):
    """Worst setup and hold slack of the flow's 6_finish.rpt over every corner: report_worst_slack for
    setup, and the least slack of the report_checks -path_delay min section for hold."""
    setup = re.findall(rf"^worst slack max ({NUMBER})\s*$", text, re.MULTILINE)
    if len(setup) != 1:
        raise FlowReportError(f"{len(setup)} 'worst slack max' lines in the finish report, one expected")
    section = re.search(r"^\S.* report_checks -path_delay min\n-+\n(.*?)^=+$", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise FlowReportError("the finish report has no complete report_checks -path_delay min section")
    hold = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", section.group(1), re.MULTILINE)
    if not hold:
        raise FlowReportError("the finish report's hold section holds no slack")
    return float(setup[0]), min(float(value) for value in hold)


def parse_route_log(text):
    """Violations left by the detailed router, from its last iteration's count."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowReportError("the routing log gives no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.MULTILINE):
        raise FlowReportError("the routing log does not end its detailed routing")
    return int(counts[-1])


def parse_drc(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if re.fullmatch(r"violation type: .+", stripped):
            count += 1
        elif not re.fullmatch(r"(srcs|comment|bbox|layer|cell|net|inst|pin): .*|bbox = .*|srcs: ?.*", stripped):
            raise FlowReportError(f"line {number} of the DRC report is not understood: {stripped!r}")
    return count


def parse_antennas(text):
    """Net and pin violations of check_antennas after routing."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.MULTILINE)
    if not nets or not pins:
        raise FlowReportError("the routing log gives no count of antenna violations")
    return int(nets[-1]) + int(pins[-1])


def read_run(folder, design="icefield_logic", platform="ihp-sg13g2"):
    """Every figure of a finished run in folder (the flow's WORK_HOME)."""
    folder = Path(folder)
    reports = folder / "reports" / platform / design / "base"
    logs = folder / "logs" / platform / design / "base"
    final = parse_final(_read(reports / "icefield_final.rpt"))
    flow_setup, flow_hold = parse_finish(_read(reports / "6_finish.rpt"))
    setup, setup_corner = worst({corner: final["slack"][corner][0] for corner in CORNERS})
    hold, hold_corner = worst({corner: final["slack"][corner][1] for corner in CORNERS})
    if abs(setup - flow_setup) > 0.006 or abs(hold - flow_hold) > 0.006:
        raise FlowReportError(f"per-corner worst {setup:.3f} / {hold:.3f} ns disagrees with the flow's "
                              f"{flow_setup:.3f} / {flow_hold:.3f} ns")
    drc_log = parse_route_log(_read(logs / "5_2_route.log"))
    drc = parse_drc(_read(reports / "5_route_drc.rpt"))
    if drc != drc_log:
        raise FlowReportError(f"the DRC report lists {drc} violations and the routing log {drc_log}")
    antennas = parse_antennas(_read(logs / "5_2_route.log"))
    power, power_corner = max((final["power"][corner], corner) for corner in CORNERS)
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "route_violations": drc + antennas,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "cells": int(final["cells"]),
        "area_um2": final["core_area_um2"],
        "cell_area_um2": final["cell_area_um2"],
        "die_area_um2": final["die_area_um2"],
        "power_mw": power * 1e3,
        "power_corner": power_corner,
        "slack": final["slack"],
        "power_w": final["power"],
    }
