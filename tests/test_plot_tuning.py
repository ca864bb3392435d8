"""Plot of the tuning curves from three vco_tune runs"""

import shutil
import subprocess
import sys
from pathlib import Path
from xml.dom import minidom

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/plot_tuning.py"
CORNERS = ("tt", "ss_cold", "ff_hot")


def sim_folder(tmp_path, curves=None, cells="vco_cells_schematic", skip=()):
    """Lay out a signoff sim folder of vco_tune from the cases, with a curve replaced or a corner left out

    A curve named by no case leaves its run without a curve file.
    """
    folder = tmp_path / "xo.sim.vco_tune"
    for corner in CORNERS:
        if corner in skip:
            continue
        run = folder / "spec/vco_tune" / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / f"vco_run_{corner}.sp", run / "run.sp")
        shutil.copy(CASES / f"{cells}.spice", run / "cells.spice")
        curve = CASES / f"{(curves or {}).get(corner, f'vco_tune_{corner}')}.txt"
        if curve.is_file():
            shutil.copy(curve, run / "vco_tune.txt")
    return folder


def plot(folder, out):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    print(f"exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


def test_plots_three_corners_of_the_schematic(tmp_path):
    out = tmp_path / "tuning.svg"
    result = plot(sim_folder(tmp_path), out)
    assert result.returncode == 0
    assert "schematic netlist" in result.stdout
    text = out.read_text()
    document = minidom.parseString(text)
    title = document.getElementsByTagName("title")[0].firstChild.data
    assert title == "xo_vco tuning, schematic netlist, corners tt, ss_cold, ff_hot"
    lines = document.getElementsByTagName("polyline")
    assert len(lines) == 3
    assert all(len(line.getAttribute("points").split()) == 9 for line in lines)
    assert "f_01 38.40 MHz" in text


def test_names_an_extracted_run(tmp_path):
    out = tmp_path / "tuning.svg"
    result = plot(sim_folder(tmp_path, cells="vco_cells_extracted"), out)
    assert result.returncode == 0
    assert "xo_vco tuning, extracted netlist" in out.read_text()


def refused(folder, out, text):
    """Plot a folder that must be refused with text in the error and no SVG written"""
    result = plot(folder, out)
    assert result.returncode != 0
    assert text in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("curves, skip, cells, text", [
    ({"ss_cold": "vco_tune_garbled"}, (), "vco_cells_schematic", "expected vctrl and frequency"),
    ({"ff_hot": "vco_tune_one_point"}, (), "vco_cells_schematic", "holds 1 points"),
    ({"tt": "vco_tune_falling_levels"}, (), "vco_cells_schematic", "levels do not rise"),
    ({"tt": "vco_tune_zero"}, (), "vco_cells_schematic", "0.0 MHz is no ring frequency"),
    ({"tt": "no_such_curve"}, (), "vco_cells_schematic", "no curve file"),
    (None, ("ff_hot",), "vco_cells_schematic", "no run deck"),
    (None, (), "vco_cells_other", "has no .subckt xo_vco"),
])
def test_refuses_a_bad_run(tmp_path, curves, skip, cells, text):
    refused(sim_folder(tmp_path, curves, cells, skip), tmp_path / "tuning.svg", text)


def test_refuses_mixed_netlists(tmp_path):
    folder = sim_folder(tmp_path)
    shutil.copy(CASES / "vco_cells_extracted.spice", folder / "spec/vco_tune/ff_hot/cells.spice")
    refused(folder, tmp_path / "tuning.svg", "different netlists")


def test_refuses_a_run_of_another_corner(tmp_path):
    folder = sim_folder(tmp_path)
    shutil.copy(CASES / "vco_run_ff_hot.sp", folder / "spec/vco_tune/ss_cold/run.sp")
    refused(folder, tmp_path / "tuning.svg", "names process ff, not ss of corner ss_cold")


def renamed(folder, suffix):
    """Rename each corner's run as signoff sim names a run with conditions"""
    for corner in CORNERS:
        run = folder / "spec/vco_tune" / corner
        run.rename(run.with_name(corner + suffix))
    return folder


def test_takes_the_runs_with_a_level_count(tmp_path):
    folder = renamed(sim_folder(tmp_path), "_levels_9.0")

    # Put a run at another supply beside each, which the plot must leave out
    for corner in CORNERS:
        run = folder / f"spec/vco_tune/{corner}_levels_9.0"
        other = run.with_name(run.name + "_vdd_1.08")
        shutil.copytree(run, other)
        (other / "vco_tune.txt").write_text("garbled\n")
    out = tmp_path / "tuning.svg"
    result = plot(folder, out)
    assert result.returncode == 0
    assert len(minidom.parse(str(out)).getElementsByTagName("polyline")) == 3


def test_refuses_two_runs_of_one_corner(tmp_path):
    folder = sim_folder(tmp_path)
    shutil.copytree(folder / "spec/vco_tune/tt", folder / "spec/vco_tune/tt_levels_9.0")
    refused(folder, tmp_path / "tuning.svg", "holds 2 runs of tt: tt, tt_levels_9.0")
