"""The logic through the stock OpenROAD flow on ihp-sg13g2, and the figures of its reports."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_report  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")),
                        help="run folder, the flow's WORK_HOME")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("FLOW_HOME names no OpenROAD flow")
    signoff = shutil.which("signoff")
    if signoff is None:
        sys.exit("signoff is not on PATH, and the SDC takes its port budgets from signoff's sdc.tcl")
    sdc_tcl = Path(signoff).resolve().parents[1] / "sdc.tcl"
    if not sdc_tcl.is_file():
        sys.exit(f"{sdc_tcl} is missing")

    out = args.out.resolve()
    if out.is_relative_to(Path(flow_home).resolve()):
        sys.exit("the run folder must lie outside FLOW_HOME")

    if not args.reports_only:
        # a stale run would let make skip steps whose sources changed
        for stage in ("objects", "logs", "reports", "results"):
            shutil.rmtree(out / stage, ignore_errors=True)
        out.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, ICEFIELD_ROOT=str(ROOT), SIGNOFF_SDC_TCL=str(sdc_tcl), WORK_HOME=str(out),
                   NUM_CORES=str(args.cores), OR_SEED="1", TMPDIR="/tmp")
        command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                   "finish"]
        start = time.monotonic()
        with open(out / "flow.log", "w") as log:
            result = subprocess.run(command, cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
        wall = time.monotonic() - start
        if result.returncode != 0:
            tail = (out / "flow.log").read_text().splitlines()[-30:]
            print("\n".join(tail), file=sys.stderr)
            sys.exit(f"the flow stopped with exit code {result.returncode} (log: {out / 'flow.log'})")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"wall_minutes = {wall / 60:.1f}")
        print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")

    try:
        figures = flow_report.read_run(out)
    except flow_report.FlowReportError as error:
        sys.exit(f"flow reports: {error}")

    for corner, (setup, hold) in figures["slack"].items():
        print(f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, "
              f"power {figures['power_w'][corner] * 1e3:.3f} mW")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.0f}")
    print(f"power_mw = {figures['power_mw']:.3f}")


if __name__ == "__main__":
    main()
