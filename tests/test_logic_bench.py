import shutil
import subprocess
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
