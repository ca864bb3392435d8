"""Shifted resonance that sign-off prints after the amp bench"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hadris import crystal, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/shifted_resonance.py"


def run_folder(tmp_path, case):
    """Return a run folder whose run.log is a copy of a case, or holds no run.log for a missing case"""
    folder = tmp_path / "run"
    folder.mkdir()
    source = CASES / f"{case}.txt"
    if source.is_file():
        shutil.copy(source, folder / "run.log")
    return folder


def run_script(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, timeout=60)


def test_prints_shifted_resonance_by_hand(tmp_path):
    # C_0 + 8.2271 pF = 10.2271 pF, 6 fF over that is 586.7 ppm, and its square root adds 293.3 ppm
    print("running the script on a run log with c_xi_all_pf = 8.2271")
    result = run_script(run_folder(tmp_path, "amp_run"))
    assert result.returncode == 0, result.stderr
    figures = spice.figures(result.stdout)
    print(result.stdout.strip())
    expected = crystal.series_resonance() * math.sqrt(1 + 6e-15 / 10.2271e-12)
    assert figures["f01_mhz"] == pytest.approx(expected / 1e6, abs=1e-6)
    assert figures["f01_shift_ppm"] == pytest.approx(293.3, abs=0.05)


@pytest.mark.parametrize("case, text", [
    ("amp_run_no_capacitance", "no figure 'c_xi_all_pf'"),
    ("amp_run_garbled", "no figure 'c_xi_all_pf'"),
    ("no_such_run", "no "),
])
def test_fails_on_a_bad_run(tmp_path, case, text):
    result = run_script(run_folder(tmp_path, case))
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert text in result.stderr
    assert "f01_mhz" not in result.stdout


def test_fails_without_signoff_dir():
    result = run_script(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
