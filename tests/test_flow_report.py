import shutil
from pathlib import Path

import pytest

from measure.flow_report import (FlowReportError, parse_antennas, parse_drc, parse_final, parse_finish,
                                 parse_route_log, read_run, worst)

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = Path("reports/ihp-sg13g2/icefield_logic/base")
LOGS = Path("logs/ihp-sg13g2/icefield_logic/base")


def run_folder(tmp_path, final=None, skip=()):
    for folder, name in ((REPORTS, "icefield_final.rpt"), (REPORTS, "6_finish.rpt"),
                         (REPORTS, "5_route_drc.rpt"), (LOGS, "5_2_route.log")):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
        if name in skip:
            continue
        shutil.copy(CASES / name, tmp_path / folder / name)
    if final is not None:
        (tmp_path / REPORTS / "icefield_final.rpt").write_text(final)
    return tmp_path


def final_text():
    return (CASES / "icefield_final.rpt").read_text()


def test_known_run_gives_known_figures(tmp_path):
    figures = read_run(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.512)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == pytest.approx(0.031)
    assert figures["hold_corner"] == "fast"
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 4
    assert figures["route_violations"] == 6
    assert figures["cells"] == 18000
    assert figures["area_um2"] == pytest.approx(498436.0)
    assert figures["power_mw"] == pytest.approx(14.4)
    assert figures["power_corner"] == "fast"


def test_final_report_slack_and_power_by_corner():
    final = parse_final(final_text())
    assert final["slack"] == {"slow": (pytest.approx(-0.512), pytest.approx(0.123)),
                              "fast": (pytest.approx(0.25), pytest.approx(0.031))}
    assert final["power"] == {"slow": pytest.approx(7.36e-3), "fast": pytest.approx(1.44e-2)}


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_both_orders(first, second):
    lines = final_text().splitlines()
    lines[0] = f"slack {first} setup -0.3000 hold 0.0800"
    lines[1] = f"slack {second} setup 0.1000 hold 0.0200"
    final = parse_final("\n".join(lines))
    setup = worst({corner: values[0] for corner, values in final["slack"].items()})
    hold = worst({corner: values[1] for corner, values in final["slack"].items()})
    assert setup == (pytest.approx(-0.3), first)
    assert hold == (pytest.approx(0.02), second)


def test_slack_lines_in_either_order_read_alike():
    lines = final_text().splitlines()
    swapped = [lines[1], lines[0]] + lines[2:]
    assert parse_final("\n".join(swapped))["slack"] == parse_final(final_text())["slack"]


def test_finish_report_worst_setup_and_hold():
    setup, hold = parse_finish((CASES / "6_finish.rpt").read_text())
    assert setup == pytest.approx(-0.51)
    assert hold == pytest.approx(0.03)


def test_routing_counts():
    assert parse_route_log((CASES / "5_2_route.log").read_text()) == 2
    assert parse_drc((CASES / "5_route_drc.rpt").read_text()) == 2
    assert parse_antennas((CASES / "5_2_route.log").read_text()) == 4
    assert parse_drc("") == 0


@pytest.mark.parametrize("cut", [40, 300, 900, -60])
def test_truncated_final_report_fails(tmp_path, cut):
    text = final_text()
    with pytest.raises(FlowReportError):
        read_run(run_folder(tmp_path, final=text[:cut]))


def test_garbled_line_fails():
    lines = final_text().splitlines()
    lines.insert(3, "slack typical setup")
    with pytest.raises(FlowReportError):
        parse_final("\n".join(lines))


@pytest.mark.parametrize("name", ["icefield_final.rpt", "6_finish.rpt", "5_route_drc.rpt", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowReportError, match="missing"):
        read_run(run_folder(tmp_path, skip=(name,)))


def test_unfinished_routing_fails():
    text = (CASES / "5_2_route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError):
        parse_route_log(text)


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    report = folder / REPORTS / "5_route_drc.rpt"
    report.write_text("\n".join(report.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(FlowReportError, match="DRC report"):
        read_run(folder)


def test_cut_finish_report_fails():
    text = (CASES / "6_finish.rpt").read_text()
    with pytest.raises(FlowReportError):
        parse_finish(text[:text.rindex("\n=", 0, text.index("finish report_checks -path_delay max"))])


def test_per_corner_slack_disagreeing_with_finish_report_fails(tmp_path):
    final = final_text().replace("slack slow setup -0.5120", "slack slow setup -0.6120")
    with pytest.raises(FlowReportError, match="disagrees"):
        read_run(run_folder(tmp_path, final=final))
