"""Schematic netlists from scripts/netlist.sh"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def netlist_tree(tmp_path):
    """Copy the script and the schematics into a scratch tree"""
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path


def run_script(tree, *cells, home=None):
    environment = dict(os.environ)
    if home is not None:
        environment["HOME"] = home
    return subprocess.run([str(tree / "scripts/netlist.sh"), *cells], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=300)


def add_missing_symbol(tree):
    """Add a schematic that places a symbol the tree lacks; return its cell"""
    shutil.copy(CASES / "amp_missing_symbol.sch", tree / "xschem/amp_missing_symbol.sch")
    return "amp_missing_symbol"


def drop_subcircuit(tree):
    """Set xschem to netlist the top level without .subckt; return the cell"""
    rc = tree / "xschem/xschemrc"
    rc.write_text(rc.read_text().replace("set top_is_subckt 1", "set top_is_subckt 0"))
    return "xo_amp"


def test_netlist_script_writes_subcircuit(tmp_path):
    tree = netlist_tree(tmp_path)
    print("netlisting xo_amp in a scratch tree with HOME empty")
    result = run_script(tree, "xo_amp", home="")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tree / "build/netlist/xo_amp.spice").read_text()
    assert ".subckt xo_amp xi xo en ib vdd vss\n" in text
    for definition in ("mim_array", "dummies_nmos", "dummies_pmos", "guard_ring"):
        assert f".subckt {definition} " in text


def test_netlist_script_runs_together(tmp_path):
    tree = netlist_tree(tmp_path)
    print("netlisting xo_amp four times at once")
    runs = [subprocess.Popen([str(tree / "scripts/netlist.sh"), "xo_amp"], cwd=tree,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for _ in range(4)]
    outputs = [process.communicate(timeout=300)[0] for process in runs]
    assert [process.returncode for process in runs] == [0, 0, 0, 0], outputs
    assert ".subckt xo_amp " in (tree / "build/netlist/xo_amp.spice").read_text()


def test_netlist_script_unknown_cell_fails(tmp_path):
    tree = netlist_tree(tmp_path)
    result = run_script(tree, "nocell")
    assert result.returncode != 0
    assert not (tree / "build/netlist/nocell.spice").exists()


@pytest.mark.parametrize("spoil, message", [
    pytest.param(add_missing_symbol, "missing symbol", id="missing_symbol"),
    pytest.param(drop_subcircuit, "no .subckt xo_amp", id="without_subcircuit"),
])
def test_netlist_script_spoiled_tree_fails(tmp_path, spoil, message):
    tree = netlist_tree(tmp_path)
    cell = spoil(tree)
    print(f"netlisting {cell} in a tree spoiled by {spoil.__name__}")
    result = run_script(tree, cell)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tree / f"build/netlist/{cell}.spice").exists()


def test_netlist_script_without_cells_fails(tmp_path):
    tree = netlist_tree(tmp_path)
    assert run_script(tree).returncode != 0


@pytest.mark.parametrize("cell, pins, devices", [
    ("mirror_nmos", "d_a d_b g s b", ["XMA d_a g s b sg13_lv_nmos w=w l=l ng=2 m=na",
                                      "XMB d_b g s b sg13_lv_nmos w=w l=l ng=2 m=nb"]),
    ("mirror_pmos", "d_a d_b g s b", ["XMA d_a g s b sg13_lv_pmos w=w l=l ng=2 m=na",
                                      "XMB d_b g s b sg13_lv_pmos w=w l=l ng=2 m=nb"]),
    ("pair_nmos", "d_a d_b g_a g_b s b", ["XMA d_a g_a s b sg13_lv_nmos w=w l=l ng=2 m=units",
                                          "XMB d_b g_b s b sg13_lv_nmos w=w l=l ng=2 m=units"]),
    ("pair_pmos", "d_a d_b g_a g_b s b", ["XMA d_a g_a s b sg13_lv_pmos w=w l=l ng=2 m=units",
                                          "XMB d_b g_b s b sg13_lv_pmos w=w l=l ng=2 m=units"]),
])
def test_netlist_script_writes_matched_primitives(tmp_path, cell, pins, devices):
    tree = netlist_tree(tmp_path)
    print(f"netlisting {cell}")
    result = run_script(tree, cell)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (tree / f"build/netlist/{cell}.spice").read_text().splitlines()
    assert f".subckt {cell} {pins}" in lines
    assert sorted(line for line in lines if line.startswith("X")) == devices
