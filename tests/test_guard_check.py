"""Tests of the guard-ring check"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadris.cells import generators
from hadris.checks import check_guard
from hadris.guards import TABLE, load_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE_CASES = CASES / "guard_cases.toml"
OPEN = "no closed ptap ring around the region"
SHORT = "the ptap ring's Metal1 is on net vss and also on"


def _maker():
    spec = importlib.util.spec_from_file_location("make_guard_cases", CASES / "make_guard_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_gds")
    for path in _maker().write_cases(folder):
        print(f"wrote {path.name}")
    return folder


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_cells")
    for name in ("xo_amp", "xo_vco"):
        path = generators()[name].write(folder)
        print(f"built {path.name}")
    return folder


def _fault(cells, folder, cell, straps=(), labels=()):
    """Copy a generated cell into folder with Metal1 straps and Metal1 labels added to its top cell"""
    maker = _maker()
    layout = db.Layout()
    layout.read(str(cells / f"{cell}.gds"))
    top = layout.cell(cell)
    metal = top.shapes(layout.layer(*maker.METAL1))
    texts = top.shapes(layout.layer(maker.METAL1[0], maker.TEXT))
    for strap in straps:
        metal.insert(db.DBox(*strap))
    for text, x, y in labels:
        texts.insert(db.DText(text, db.DTrans(x, y)))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    print(f"faulted {cell}: straps {list(straps)}, labels {list(labels)}")


def _cli(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environment.get("PYTHONPATH")]))
    result = subprocess.run(
        [sys.executable, "-m", "hadris.checks", "guard", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    print(result.stdout)
    return result


# Sound rings
@pytest.mark.parametrize("cell", [
    "guard_intact",
    "guard_ntap",
    "guard_label_metal2",
    "guard_label_topmetal",
    "guard_hierarchy",
    "guard_supply_twice",
    "guard_two_supplies",
    "guard_double",
    "guard_double_outer_floating",
    "guard_double_outer_uncontacted",
])
def test_sound_ring_passes(gds, cell):
    assert check_guard(TABLE_CASES, gds, cell) == []


def test_gds_file_path_passes(gds):
    assert check_guard(TABLE_CASES, gds / "guard_intact.gds", "guard_intact") == []


# Broken rings
@pytest.mark.parametrize("cell, problem", [
    ("guard_open", OPEN),
    ("guard_metal_gap", OPEN),
    ("guard_diffusion_gap", OPEN),
    ("guard_corner", OPEN),
    ("guard_partial", OPEN),
    ("guard_nwell_over_ring", OPEN),
    ("guard_no_implant", OPEN),
    ("guard_psd_over_ntap", "no closed ntap ring around the region"),
    ("guard_ntap_for_ptap", f"{OPEN} (an ntap ring encloses it)"),
    ("guard_ptap_for_ntap", "no closed ntap ring around the region (a ptap ring encloses it)"),
    ("guard_no_contacts", "the ptap ring has no contact from its diffusion to Metal1"),
    ("guard_other_net", "the ptap ring's Metal1 is on net vdd, not on vss"),
    ("guard_unlabelled", "the ptap ring's Metal1 is on no labelled net, not on vss"),
    ("guard_label_unconnected", "the ptap ring's Metal1 is on no labelled net, not on vss"),
])
def test_broken_ring_fails(gds, cell, problem):
    assert check_guard(TABLE_CASES, gds, cell) == [f"{cell}/core: {problem}"]


# Rings shorted to another net
@pytest.mark.parametrize("cell, problem", [
    ("guard_foreign_label", f"{SHORT} vdd"),
    ("guard_foreign_en_xi", f"{SHORT} en, xi"),
    ("guard_foreign_xi_en", f"{SHORT} en, xi"),
    ("guard_strapped_signal", f"{SHORT} en"),
])
def test_shorted_ring_fails(gds, cell, problem):
    assert check_guard(TABLE_CASES, gds, cell) == [f"{cell}/core: {problem}"]


# Two rings around one region
@pytest.mark.parametrize("cell, problem", [
    ("guard_double_inner_shorted", f"{SHORT} vdd"),
    ("guard_double_outer_shorted", f"{SHORT} vdd"),
    ("guard_double_outer_other", "the ptap ring's Metal1 is on net vdd, not on vss"),
    ("guard_double_both_floating", "the ptap ring's Metal1 is on no labelled net, not on vss"),
])
def test_double_ring_fails(gds, cell, problem):
    assert check_guard(TABLE_CASES, gds, cell) == [f"{cell}/core: {problem}"]


def test_strapped_supplies_fail_both_regions(gds):
    assert check_guard(TABLE_CASES, gds, "guard_strapped_supplies") == [
        f"guard_strapped_supplies/core: {SHORT} vdd",
        "guard_strapped_supplies/upper: the ntap ring's Metal1 is on net vdd and also on vss",
    ]


UNLABELLED = "miss: a ring strapped to a net without a label looks like more of its supply"
DIFFUSION = "miss: the check connects the metals and vias only, so it cannot see a short through the tap diffusion"


@pytest.mark.parametrize("cell", [
    pytest.param("guard_strapped_unlabelled", marks=pytest.mark.xfail(reason=UNLABELLED, strict=True)),
    pytest.param("guard_diffusion_short", marks=pytest.mark.xfail(reason=DIFFUSION, strict=True)),
])
def test_hidden_short_fails(gds, cell):
    failures = check_guard(TABLE_CASES, gds, cell)
    print(f"{cell}: {failures or 'pass'}")
    assert len(failures) == 1 and failures[0].startswith(f"{cell}/core: ")


# Faults drawn on the generated cells
AMP_SUPPLIES = [
    "xo_amp/nmos: the ptap ring's Metal1 is on net vss and also on vdd",
    "xo_amp/pmos: the ntap ring's Metal1 is on net vdd and also on vss",
]
VCO_SUPPLIES = [
    "xo_vco/nmos: the ptap ring's Metal1 is on net vss and also on vdd",
    "xo_vco/pmos: the ntap ring's Metal1 is on net vdd and also on vss",
]
VCO_VDD = "xo_vco/pmos: the ntap ring's Metal1 is on net vdd and also on"


# Place each strap, in um, so that it touches the Metal1 of its two nets and nothing else
@pytest.mark.parametrize("cell, straps, labels, failures", [
    pytest.param("xo_amp", [(1.0, 13.0, 1.3, 23.0)], [], AMP_SUPPLIES, id="amp_vss_strap_vdd"),
    pytest.param("xo_vco", [(100.0, 19.0, 100.3, 35.0)], [], VCO_SUPPLIES, id="vco_vss_strap_vdd"),
    pytest.param("xo_vco", [(48.2, 34.5, 48.5, 49.5)], [], [f"{VCO_VDD} vco_trim"], id="vco_vdd_strap_vco_trim"),
    pytest.param("xo_vco", [(176.4, 57.5, 176.7, 60.3)], [], [f"{VCO_VDD} en"], id="vco_vdd_strap_en"),
    pytest.param("xo_amp", [], [("xi", 24.0, -0.31)], [f"xo_amp/nmos: {SHORT} xi"], id="amp_vss_label_xi"),
    pytest.param("xo_amp", [], [("en", 21.0, 36.31)],
                 ["xo_amp/pmos: the ntap ring's Metal1 is on net vdd and also on en"], id="amp_vdd_label_en"),
    pytest.param("xo_vco", [], [("en", 143.5, 60.31)], [f"{VCO_VDD} en"], id="vco_vdd_label_en"),
    pytest.param("xo_vco", [], [("vco_trim", 143.5, -0.31)], [f"xo_vco/nmos: {SHORT} vco_trim"],
                 id="vco_vss_label_vco_trim"),
    pytest.param("xo_vco", [], [("up", 143.5, -0.31), ("down", 312.31, 9.5)], [f"xo_vco/nmos: {SHORT} down, up"],
                 id="vco_vss_label_up_down"),
    pytest.param("xo_vco", [], [("down", 143.5, -0.31), ("up", 312.31, 9.5)], [f"xo_vco/nmos: {SHORT} down, up"],
                 id="vco_vss_label_down_up"),
])
def test_generated_cell_with_short_fails(cells, tmp_path, cell, straps, labels, failures):
    _fault(cells, tmp_path, cell, straps, labels)
    assert check_guard(TABLE, tmp_path, cell) == failures


@pytest.mark.parametrize("cell, labels", [
    pytest.param("xo_amp", [("vss", 24.0, -0.31)], id="amp_vss"),
    pytest.param("xo_vco", [("vdd", 143.5, 60.31), ("vss", 312.31, 9.5)], id="vco_vdd_vss"),
])
def test_generated_cell_with_supply_label_twice_passes(cells, tmp_path, cell, labels):
    _fault(cells, tmp_path, cell, labels=labels)
    assert check_guard(TABLE, tmp_path, cell) == []


def test_generated_cells_pass(cells):
    for cell in ("xo_amp", "xo_vco"):
        assert check_guard(TABLE, cells, cell) == []


def test_command_fails_on_strapped_supplies(cells, tmp_path):
    _fault(cells, tmp_path, "xo_amp", straps=[(1.0, 13.0, 1.3, 23.0)])
    result = _cli("--gds", str(tmp_path), "--cells", "xo_amp")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [*AMP_SUPPLIES, "guard check FAIL"]


def test_one_grid_step_decides(gds):
    failures = check_guard(TABLE_CASES, gds, "guard_grid")
    sides = ["left", "bottom", "right", "top"]
    assert failures == [f"guard_grid/out_{side}: {OPEN}" for side in sides]


@pytest.mark.parametrize("table", ["guard_pair_first.toml", "guard_pair_last.toml"])
def test_failing_region_reported_in_either_order(gds, table):
    assert check_guard(CASES / table, gds, "guard_pair") == [f"guard_pair/right: {OPEN}"]


# Missing or unreadable layout
@pytest.mark.parametrize("cell, problem", [
    ("guard_absent", "no GDS file"),
    ("guard_renamed", "has no cell guard_renamed"),
    ("guard_corrupt", "cannot be read"),
])
def test_unusable_layout_fails(gds, cell, problem):
    failures = check_guard(TABLE_CASES, gds, cell)
    assert len(failures) == 1
    assert failures[0].startswith(f"{cell}: ") and problem in failures[0]


def test_missing_gds_folder_fails(tmp_path):
    failures = check_guard(TABLE_CASES, tmp_path / "nothing", "guard_intact")
    assert len(failures) == 1 and "no GDS file" in failures[0]


# Missing or garbled table
def test_missing_table_fails(gds):
    failures = check_guard(CASES / "guard_nothing.toml", gds, "guard_intact")
    assert failures == [f"guard_intact: guard table {CASES / 'guard_nothing.toml'} does not exist"]


def test_missing_table_entry_fails(gds):
    failures = check_guard(TABLE_CASES, gds, "guard_unlisted")
    assert failures == [f"guard_unlisted: guard table {TABLE_CASES} has no entry for cell guard_unlisted"]


@pytest.mark.parametrize("table, problem", [
    ("guard_bad_toml.toml", "is not valid TOML"),
    ("guard_bad_box_length.toml", "box must be four numbers"),
    ("guard_bad_box_text.toml", "box must be four numbers"),
    ("guard_bad_box_order.toml", "needs x2 > x1 and y2 > y1"),
    ("guard_bad_box_flipped.toml", "needs x2 > x1 and y2 > y1"),
    ("guard_bad_box_nan.toml", "not finite"),
    ("guard_bad_tap.toml", "tap must be ptap or ntap, not 'nwell'"),
    ("guard_no_supply.toml", "lacks supply"),
    ("guard_unknown_key.toml", "unknown key(s) suply"),
    ("guard_no_regions.toml", "lists no [[guard_intact.region]]"),
    ("guard_repeated_name.toml", "repeats region name(s) core"),
    ("guard_other_cell_garbled.toml", "guard_open.region[0] lacks supply"),
])
def test_garbled_table_fails(gds, table, problem):
    failures = check_guard(CASES / table, gds, "guard_intact")
    assert len(failures) == 1
    assert failures[0].startswith("guard_intact: guard table ") and problem in failures[0]


def test_box_off_database_grid_fails(gds):
    failures = check_guard(CASES / "guard_off_grid.toml", gds, "guard_intact")
    assert failures == ["guard_intact/core: box [1.0004, 1.0, 9.0, 9.0] is off the 0.001 um database grid"]


def test_packaged_table_is_well_formed():
    table = load_table(TABLE)
    assert table["xo_amp"], "guards.toml lists no region for xo_amp"
    print(f"guards.toml: {sum(len(regions) for regions in table.values())} regions in {', '.join(table)}")


# Command line
def test_command_passes(gds):
    result = _cli("--table", str(TABLE_CASES), "--gds", str(gds), "--cells", "guard_intact", "guard_ntap")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["guard check PASS: 2 regions"]


def test_command_reports_each_failure(gds):
    result = _cli("--table", str(TABLE_CASES), "--gds", str(gds), "--cells", "guard_intact,guard_open,guard_grid")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == f"guard_open/core: {OPEN}"
    assert len(lines) == 6 and all(line.startswith("guard_grid/out_") for line in lines[1:5])
    assert lines[-1] == "guard check FAIL"


@pytest.mark.parametrize("table, cells", [
    ("guard_nothing.toml", ["guard_intact"]),
    ("guard_cases.toml", ["guard_unlisted"]),
    ("guard_bad_toml.toml", ["guard_intact"]),
    ("guard_bad_toml.toml", []),
    ("guard_empty.toml", []),
])
def test_command_fails_on_bad_input(gds, table, cells):
    arguments = ["--table", str(CASES / table), "--gds", str(gds)]
    if cells:
        arguments += ["--cells", *cells]
    result = _cli(*arguments)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 2
    assert result.stdout.splitlines()[-1] == "guard check FAIL"


def test_command_without_gds_fails(tmp_path):
    result = _cli("--table", str(TABLE_CASES), "--gds", str(tmp_path), "--cells", "guard_intact")
    assert result.returncode == 1
    assert "no GDS file" in result.stdout and result.stdout.splitlines()[-1] == "guard check FAIL"
