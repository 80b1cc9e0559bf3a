import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tb" / "faults").glob("*.patch"))


def run_bench(root, build):
    return subprocess.run(["make", "-s", "-C", str(root / "tb"), "test", f"BUILD={build}"],
                          capture_output=True, text=True, timeout=300)


def test_clean_logic_passes(tmp_path):
    done = run_bench(ROOT, tmp_path / "build")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert " 0 failed" in done.stdout


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_planted_fault_is_caught(tmp_path, patch):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = run_bench(copy, tmp_path / "build")
    assert done.returncode != 0


BENCH_FAULTS = sorted((ROOT / "tb" / "faults" / "logic").glob("*.patch"))


def run_bench_case(root, test):
    # the model package sits at the project's root, which a copy of rtl and tb lacks
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, str(root / "tb" / "logic" / "run.py"), "--only", test],
                          capture_output=True, text=True, timeout=600, env=dict(os.environ, PYTHONPATH=path))


def test_clean_logic_calibrates_in_the_model_loop():
    done = run_bench_case(ROOT, "lms_fraction_2_5")
    assert "pass  lms_n14+2/5:" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.mark.parametrize("patch", BENCH_FAULTS, ids=[path.stem for path in BENCH_FAULTS])
def test_logic_bench_catches_planted_fault(tmp_path, patch):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = run_bench_case(copy, "lms_fraction_2_5")
    assert "miss  lms_n14+2/5:" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
