import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import netlist_check

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "logic"
BUILD = ROOT / "build" / "logic"

SOURCES = netlist_check.SOURCES

CASES = ([f"band_search_n{14.40 + step * 0.01:.2f}" for step in range(73)]
         + [f"band_search_{corner}_n{14.40 + step * 0.01:.2f}" for corner in ("slow", "fast") for step in range(73)]
         + ["oscillator_positive_gain",
            "lms_n15+2^-16", "lms_n15+2^-16_returns", "lms_n15+1/256", "lms_n14+2/5", "lms_n14+1/2", "lms_n15.12",
            "offset_+5ps", "offset_-17ps", "offset_+17ps",
            "gain_+25%_offset_10ps_n14+1/2", "gain_-25%_offset_10ps_n14+1/3",
            "pump_trim_from_gain", "pump_held_at_reset", "near_integer_n15+1/4096", "near_integer_n15+1/4096_returns",
            "near_integer_n15+1/4096_monitor",
            "monitor", "monitor_offset_moved_no_flag", "monitor_verdict_cycles", "monitor_restores_gain",
            "monitor_gain_drift_1.5%_no_flag", "monitor_gain_drift_8%_flag", "controls_change_on_clock_edges",
            "calibration_impossible", "trim_out_of_range", "lock_0.1%_error", "lock_no_error",
            "mode_change_restarts_band_search",
            "lock_retry_fast_goes_up", "lock_retry_slow_goes_down", "lock_failed_after_retry",
            "ready_needs_loss_clear", "gain_missed_fails_calibration"]
         + [f"{prefix}gain_step_band7_{end}_end" for end in ("low", "high") for prefix in ("lms_", "")])


class BenchError(RuntimeError):
    pass


def simulate(test_module, results, build=BUILD, extra_env=None, only=None):
    """Build the logic with the bench's top in Icarus, run one cocotb module and return its result lines."""
    from cocotb_tools.runner import get_results, get_runner

    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES] + [BENCH / "logic_bench_top.sv"],
                 hdl_toplevel="logic_bench_top", build_dir=build, timescale=("1ps", "1fs"),
                 includes=[ROOT / "rtl"], build_args=["-g2012"], always=True)
    path = os.pathsep.join(filter(None, [str(BENCH), str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {"LOGIC_RESULTS": str(results), "PYTHONPATH": path, **(extra_env or {})}
    summary = runner.test(hdl_toplevel="logic_bench_top", test_module=test_module, build_dir=build,
                          test_dir=build, extra_env=environment, seed=1, log_file=build / "cocotb.log",
                          test_filter=only)
    if not results.exists():
        raise BenchError("the cocotb bench wrote no results")
    _, failed = get_results(summary)
    if failed:
        raise BenchError(f"{failed} cocotb tests ended in an error, see {build / 'cocotb.log'}")
    return [json.loads(line) for line in results.read_text().splitlines()]


def run_cocotb(only=None):
    # a selection builds apart, so a test's run never shares a folder with a whole bench beside it
    build = BUILD / "only" if only else BUILD
    build.mkdir(parents=True, exist_ok=True)
    checks = {}
    for entry in simulate("logic_bench", build / "results.jsonl", build=build, only=only):
        checks[entry["name"]] = entry
    if only:
        return list(checks.values())
    missing = [name for name in CASES if name not in checks]
    unknown = [name for name in checks if name not in CASES]
    if missing or unknown:
        raise BenchError(f"cases without a result: {missing}; results of no listed case: {unknown}")
    return [checks[name] for name in CASES]


def run_reset():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "tb"), "reset", f"BUILD={BUILD / 'reset'}"],
                          capture_output=True, text=True, timeout=600)
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test did not run: {done.stdout[-1000:]}{done.stderr[-1000:]}")
    return int(found[0])


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    only = sys.argv[2] if len(sys.argv) == 3 and sys.argv[1] == "--only" else None
    try:
        checks = run_cocotb(only)
        if only:
            for check in checks:
                print(f"{'pass' if check['passed'] else 'miss'}  {check['name']}: {check['detail']}")
            print("a selection of the cases ran, so no totals are given")
            return 1
        unknown_outputs = run_reset()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError, ImportError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    try:
        checks += netlist_check.run(BUILD / "netlist")
    except (netlist_check.NetlistError, subprocess.SubprocessError, OSError, ValueError, KeyError) as error:
        print(f"logic bench could not run the netlist checks: {error}", file=sys.stderr)
        return 1

    misses = [check for check in checks if not check["passed"]]
    for check in checks:
        print(f"{'pass' if check['passed'] else 'miss'}  {check['name']}: {check['detail']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    print(f"misses = {' '.join(check['name'] for check in misses) or 'none'}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
