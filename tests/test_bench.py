"""Bench runner and its decks"""

import shutil
import threading
from pathlib import Path

import pytest

from hadris import bench, spice
from hadris.measure import MeasureError
from hadris.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def test_bench_includes_the_given_netlist(netlist_path, tmp_path, monkeypatch, capsys):
    given = tmp_path / "given.spice"
    shutil.copy(netlist_path, given)

    # Refuse to netlist afresh, and keep the run in tmp_path
    def refuse(cell="xo_amp"):
        raise AssertionError("netlisted the schematic although --netlist was given")
    monkeypatch.setattr(bench, "netlist", refuse)
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")

    print(f"running amp_negres at tt on {given}")
    assert bench.main(["amp_negres", "tt", "--netlist", str(given)]) == 0
    folders = list((tmp_path / "runs").glob("amp_negres-tt-*"))
    assert len(folders) == 1
    deck = (folders[0] / "amp_negres.sp").read_text()
    assert f".include {given.resolve()}\n" in deck
    output = capsys.readouterr().out
    assert "safety = " in output
    assert f"run folder {folders[0]}\n" in output


def test_two_runs_of_one_bench_at_one_corner_at_once(netlist_path, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    results = {}

    # Hold each run at ngspice until both have got there
    barrier = threading.Barrier(2)
    run_alone = spice.run

    def run_together(*args, **keywords):
        barrier.wait()
        return run_alone(*args, **keywords)
    monkeypatch.setattr(spice, "run", run_together)

    # Run in two threads, and release the other thread when one fails
    def start(index):
        try:
            results[index] = bench.run("amp_op", "tt", netlist_path)
        except Exception as error:
            barrier.abort()
            results[index] = error
    threads = [threading.Thread(target=start, args=(index,)) for index in range(2)]
    print("running amp_op at tt twice at once")
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # Compare the two runs
    first, second = results[0], results[1]
    print(f"runs in {getattr(first, 'folder', first)} and {getattr(second, 'folder', second)}")
    assert isinstance(first, dict) and isinstance(second, dict)
    assert first.folder != second.folder
    assert first.folder.parent == second.folder.parent == tmp_path / "runs"
    assert first.folder.name.startswith("amp_op-tt-") and second.folder.name.startswith("amp_op-tt-")
    for figures in (first, second):
        assert (figures.folder / "amp_op.out").is_file()
    assert first == second


def test_an_explicit_folder_is_kept(netlist_path, tmp_path):
    figures = bench.run("amp_op", "tt", netlist_path, folder=tmp_path / "run")
    print(f"amp_op at tt in {figures.folder}")
    assert figures.folder == tmp_path / "run"
    assert (tmp_path / "run/amp_op.sp").is_file()


def test_bench_refuses_a_missing_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        bench.main(["amp_negres", "tt", "--netlist", str(tmp_path / "absent.spice")])
    assert exit_info.value.code == 2
    assert "no netlist" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="nokit"):
        bench.header("nokit", [])


def test_unknown_parameter_fails(netlist_path):
    with pytest.raises(KeyError, match="vkik"):
        bench.deck("amp_swing", "tt", [netlist_path], {"vkik": 5.0})


def test_deck_sets_corner_after_title(netlist_path):
    text = bench.deck("amp_negres", "ss_cold", [netlist_path], {"c_wire": 0.2e-12})
    lines = text.splitlines()
    assert lines[0] == "* xo_amp negative resistance at f_0"
    for expected in (".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs",
                     ".temp -40", ".param vsupply=1.08", ".param iref=7e-06", ".param c_wire=2e-13",
                     ".param c_zero=2e-12", ".param r_m=60"):
        assert expected in lines
    assert ".param c_wire=0" not in lines


def test_diode_variant_edits_one_line(tmp_path, netlist_path):
    edited = bench.variant_netlist(netlist_path, "diode", tmp_path)
    lines = [line for line in edited.read_text().splitlines() if line.startswith("XMR ")]
    print(f"diode variant: {lines}")
    assert lines == [line.replace(" pg ", " ib ", 1) for line in netlist_path.read_text().splitlines()
                     if line.startswith("XMR ")]
    assert lines[0].startswith("XMR ib ib vdd vdd ")


def test_diode_variant_without_its_line_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\nXMR a b a a sg13_lv_pmos w=1u l=1u ng=1 m=1\n.ends\n")
    with pytest.raises(MeasureError, match="found 0"):
        bench.variant_netlist(source, "diode", tmp_path / "out")


@pytest.mark.parametrize("case, message", [
    ("amp_op_missing.sp", "no figure"),
    ("amp_op_garbled.sp", "no figure v_xi, v_xo, v_pg"),
    ("amp_op_no_device.sp", "ngspice failed"),
    ("amp_op_double_point.sp", "no figure .*mp_vdsat"),
])
def test_bench_without_a_figure_fails(tmp_path, monkeypatch, netlist_path, case, message):
    print(f"running the amp_op bench with the body {case}")
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / case, benches / "amp_op.sp")
    monkeypatch.setattr(bench, "BENCHES", benches)
    with pytest.raises(SimulationError, match=message):
        bench.run("amp_op", "tt", netlist_path, folder=tmp_path / "run")


def test_a_failed_run_names_its_fresh_folder(tmp_path, monkeypatch, netlist_path):
    print("running the amp_op bench with a body that names no device, in a fresh folder")
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / "amp_op_no_device.sp", benches / "amp_op.sp")
    monkeypatch.setattr(bench, "BENCHES", benches)
    monkeypatch.setattr(bench, "RUNS", tmp_path / "runs")
    with pytest.raises(SimulationError) as error_info:
        bench.run("amp_op", "tt", netlist_path)
    folders = list((tmp_path / "runs").glob("amp_op-tt-*"))
    print(f"error: {error_info.value}")
    assert len(folders) == 1
    assert str(error_info.value).startswith(f"{folders[0] / 'amp_op.sp'}: ngspice failed")


def test_deck_parameter_replaces_its_own_line():
    text = "* title\n.param speed_fast=1.2\n.param speed_slow=0.8\n.csparam speed_fast={speed_fast}\n"
    edited = bench.deck_parameter(text, "speed_fast", 5)
    print(edited)
    assert edited == "* title\n.param speed_fast=5\n.param speed_slow=0.8\n.csparam speed_fast={speed_fast}\n"


@pytest.mark.parametrize("text", [
    "* title\n.param speed_slow=0.8\n",
    "* title\n.param speed_fast=1.2\n.param speed_fast=1.3\n",
])
def test_deck_parameter_needs_exactly_one_line(text):
    with pytest.raises(MeasureError, match="expected one '.param speed_fast=' line"):
        bench.deck_parameter(text, "speed_fast", 5)


def test_deck_sets_the_bodys_own_parameter_in_place(tmp_path):
    netlist = tmp_path / "xo_vco.spice"
    netlist.write_text(".subckt xo_vco a\n.ends\n")
    text = bench.deck("vco_trim", "tt", [netlist], {"speed_fast": 5, "steps": 2})
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(".param")))
    assert ".param speed_fast=5" in lines and ".param steps=2" in lines
    assert ".param speed_fast=1.2" not in lines
    assert ".param vdd=1.2" in lines
    assert lines.index(".param vdd=1.2") < lines.index(".param speed_fast=5")


def test_deck_refuses_a_parameter_of_no_line(tmp_path):
    netlist = tmp_path / "xo_vco.spice"
    netlist.write_text(".subckt xo_vco a\n.ends\n")
    with pytest.raises(KeyError, match="speed_fats"):
        bench.deck("vco_trim", "tt", [netlist], {"speed_fats": 5})
