import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "logic"))

import model_runs as runs  # noqa: E402
from model.parameters import load  # noqa: E402

CASE = ROOT / "tests" / "cases" / "parameters_tt.json"
ENTRY = ROOT / "tb" / "logic" / "model_runs.py"
LINE = re.compile(r"^([a-z0-9_]+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$")


@pytest.fixture(scope="module")
def parameters():
    return load(CASE)


def test_ladder_extends_on_each_side(parameters):
    ladder = runs.search_ladder(parameters).bands
    assert sorted(ladder) == list(range(16))
    # the case's bands 4 to 10 fall by 16.6 MHz a code
    assert ladder[3].frequency(0.6) == pytest.approx(ladder[4].frequency(0.6) + 16.6e6, rel=1e-9)
    assert ladder[0].frequency(0.6) == pytest.approx(ladder[4].frequency(0.6) + 4 * 16.6e6, rel=1e-9)
    assert ladder[12].frequency(0.6) == pytest.approx(ladder[10].frequency(0.6) - 2 * 16.6e6, rel=1e-9)
    assert ladder[7] is parameters.bands[7]


def test_ladder_refuses_a_gap_or_a_single_band(parameters):
    import dataclasses

    gap = dict(parameters.bands)
    del gap[7]
    with pytest.raises(runs.RunError):
        runs.search_ladder(dataclasses.replace(parameters, bands=gap))
    with pytest.raises(runs.RunError):
        runs.search_ladder(dataclasses.replace(parameters, bands={7: parameters.bands[7]}))


def test_dtc_factor_sign():
    # a slower DTC step needs fewer codes, so the frozen gain ends up above the true gain
    assert runs.dtc_factor(170.0, 170.0, 0.055) == pytest.approx(1.055)
    assert runs.dtc_factor(170.0, 170.0, -0.055) == pytest.approx(0.945)
    factor = runs.dtc_factor(168.0, 170.0, 0.015)
    assert 168.0 / (170.0 / factor) - 1 == pytest.approx(0.015)
    with pytest.raises(runs.RunError):
        runs.dtc_factor(0.0, 170.0, 0.01)


def test_settling_time_takes_the_last_miss():
    times = [float(k) for k in range(1000)]
    errors = [2e-6 if k in (10, 300) else 0.5e-6 for k in range(1000)]
    gains = [100.0] * 1000
    assert runs.settling_time(times, errors, gains, 100.0) == 301.0

    # a gain 3 % off its settled value until edge 500 holds it back
    gains = [103.0 if k < 500 else 100.0 for k in range(1000)]
    assert runs.settling_time(times, errors, gains, 100.0) == 500.0
    gains = [101.5 if k < 500 else 100.0 for k in range(1000)]
    assert runs.settling_time(times, errors, gains, 100.0) == 301.0

    # negative errors count as misses too
    errors[600] = -1.5e-6
    assert runs.settling_time(times, errors, gains, 100.0) == 601.0


def test_settling_time_unseen_or_short():
    times = [float(k) for k in range(1000)]
    errors = [0.0] * 1000
    errors[900] = 3e-6
    assert runs.settling_time(times, errors, [1.0] * 1000, 1.0) is None
    with pytest.raises(runs.RunError):
        runs.settling_time(times[:100], errors[:100], [1.0] * 100, 1.0)
    with pytest.raises(runs.RunError):
        runs.settling_time(times, errors[:999], [1.0] * 1000, 1.0)


def test_largest_magnitude_both_orders():
    assert runs.largest_magnitude([-0.012, 0.008]) == -0.012
    assert runs.largest_magnitude([0.008, -0.012]) == -0.012
    assert runs.largest_magnitude([0.015, -0.004]) == 0.015
    with pytest.raises(runs.RunError):
        runs.largest_magnitude([])


def case(error, flag, cycles=8189, no_verdict=False):
    return {"error": error, "flag": flag, "no_verdict": no_verdict, "cycles": cycles}


def test_monitor_counts():
    cases = [case(0.055, True), case(-0.055, False), case(0.015, True, 8190), case(-0.015, False, 8100)]
    assert runs.monitor_counts(cases) == (1, 1, 8190)
    assert runs.monitor_counts(cases[::-1]) == (1, 1, 8190)

    # a flag without a verdict, or no verdict at all, is a miss, and a run without one counts in full
    assert runs.monitor_counts([case(0.06, True, no_verdict=True)]) == (1, 0, 8189)
    assert runs.monitor_counts([case(-0.06, False, None), case(0.01, False, 100)]) == (1, 0, runs.MONITOR_EDGES)
    assert runs.monitor_counts([case(0.01, False, 100), case(-0.06, False, None)]) == (1, 0, runs.MONITOR_EDGES)
    # 3 % lies between the thresholds, so it counts either way
    assert runs.monitor_counts([case(0.03, True), case(-0.03, False)]) == (0, 0, 8189)


def test_monitor_margin_is_the_smaller_sum_signed_by_the_verdict():
    spread = runs.MONITOR_SAMPLES ** 1.5
    flagged = dict(case(0.055, True), plus=-500000, minus=-300000)
    assert runs.monitor_margin(flagged) == pytest.approx(300000 / spread)
    missed = dict(case(-0.055, False), plus=-500000, minus=200000)
    assert runs.monitor_margin(missed) == pytest.approx(-200000 / spread)
    quiet = dict(case(0.015, False), plus=100000, minus=-400000)
    assert runs.monitor_margin(quiet) == pytest.approx(100000 / spread)
    false = dict(case(-0.015, True), plus=100000, minus=400000)
    assert runs.monitor_margin(false) == pytest.approx(-100000 / spread)
    # a flag without a verdict is no flag
    assert runs.monitor_margin(dict(case(0.06, True, no_verdict=True), plus=1, minus=5)) < 0
    assert runs.monitor_margin(dict(case(0.03, True), plus=1, minus=5)) is None


def entries(ready=(100e-6, 110e-6), settled=(105e-6, 90e-6), errors=(-0.004, 0.009)):
    channels = ((14, 52429), (15, 7209))
    found = []
    for (nint, fraction), ready_s, settled_s, error in zip(channels, ready, settled, errors):
        name = runs.channel_name(nint, fraction)
        found.append({"kind": "coldstart", "channel": name, "band": 7, "state": 11, "ready_s": ready_s,
                      "settled_s": settled_s, "gain_error": error})
        for gain_error in runs.MONITOR_ERRORS:
            flagged = abs(gain_error) > 0.05
            found.append({"kind": "monitor", "channel": name, "error": gain_error, "flag": flagged,
                          "no_verdict": False, "cycles": 8189, "restored": True,
                          "plus": 900000, "minus": 700000 if flagged else -400000})
        found += [{"kind": "cpu", "channel": name, "part": part, "seconds": 2.0} for part in ("coldstart", "monitor")]
    return channels, found


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def test_report_takes_the_later_of_ready_and_settled_and_the_worst_channel():
    channels, found = entries()
    lines, unsettled = runs.report(*runs.collect(found, channels), channels)
    values = figures(lines)
    assert not unsettled
    assert float(values["coldstart_n14p8000_us"]) == pytest.approx(105.0)
    assert float(values["coldstart_n15p1100_us"]) == pytest.approx(110.0)
    assert float(values["coldstart_us"]) == pytest.approx(110.0)
    assert float(values["coldstart_worst_ratio"]) == pytest.approx(15.11, abs=1e-4)
    assert float(values["lms_gain_error_pct"]) == pytest.approx(0.9)
    assert float(values["dtc_gain_error"]) == pytest.approx(0.009)
    assert values["monitor_missed"] == "0" and values["monitor_false"] == "0"
    assert float(values["monitor_margin_min"]) == pytest.approx(400000 / runs.MONITOR_SAMPLES ** 1.5, abs=1e-3)
    assert float(values["monitor_n14p8000_plus5p5_margin"]) == pytest.approx(700000 / runs.MONITOR_SAMPLES ** 1.5, abs=1e-3)

    channels, found = entries(ready=(110e-6, 100e-6), settled=(90e-6, 105e-6), errors=(0.009, -0.004))
    values = figures(runs.report(*runs.collect(found, channels), channels)[0])
    assert float(values["coldstart_us"]) == pytest.approx(110.0)
    assert float(values["coldstart_worst_ratio"]) == pytest.approx(14.8, abs=1e-4)
    assert float(values["dtc_gain_error"]) == pytest.approx(0.009)


def test_report_withholds_the_figure_of_an_unsettled_start():
    channels, found = entries(settled=(None, 90e-6))
    lines, unsettled = runs.report(*runs.collect(found, channels), channels)
    assert unsettled and "coldstart_us" not in figures(lines)


def test_collect_refuses_a_missing_case_or_an_unknown_entry():
    channels, found = entries()
    with pytest.raises(runs.RunError, match="monitor"):
        runs.collect([entry for entry in found if entry.get("error") != 0.015], channels)
    with pytest.raises(runs.RunError, match="cold start"):
        runs.collect([entry for entry in found if entry["kind"] != "coldstart"], channels)
    with pytest.raises(runs.RunError):
        runs.collect(found + [{"kind": "other"}], channels)

    # a start that never reached READY leaves its channel without a result
    failed = [dict(entry, ready_s=None, state=15, status=0x0008) if entry["kind"] == "coldstart" else entry
              for entry in found]
    with pytest.raises(runs.RunError, match="state 15"):
        runs.collect(failed, channels)


def run_entry(path, *options):
    return subprocess.run([sys.executable, str(ENTRY), str(path), *options], capture_output=True, text=True,
                          timeout=600, cwd=ROOT)


def test_reduced_run_prints_parsable_figures(tmp_path):
    done = run_entry(CASE, "--reduced", "--build", str(tmp_path / "build"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            found = LINE.match(line)
            assert found, line
            values[found.group(1)] = float(found.group(2))
    for name in ("coldstart_us", "lms_gain_error_pct", "dtc_gain_error", "monitor_missed", "monitor_false",
                 "monitor_cycles", "monitor_cases", "coldstart_cpu_s", "monitor_cpu_s", "model_runs_cpu_s"):
        assert name in values, name
    assert values["monitor_cases"] == len(runs.MONITOR_ERRORS)
    assert values["dtc_gain_error"] == pytest.approx(values["lms_gain_error_pct"] / 100, abs=1e-5)
    assert 50 < values["coldstart_us"] < 1000


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "no_dtc"])
def test_bad_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "parameters.json"
    text = CASE.read_text()
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        path.write_text(text.replace('"step_s"', '"step"', 1))
    elif damage == "no_dtc":
        data = json.loads(text)
        del data["dtc"]["delay_s"]
        path.write_text(json.dumps(data))
    done = run_entry(path, "--reduced", "--build", str(tmp_path / "build"))
    assert done.returncode != 0
    assert "model runs:" in done.stderr
    assert "coldstart_us" not in done.stdout
