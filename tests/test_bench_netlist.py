"""Bench runs on a given netlist"""

import shutil

import pytest

from hadris import bench


@pytest.fixture(scope="module")
def netlist_path():
    print("netlisting xo_amp")
    return bench.netlist("xo_amp")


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
    deck = (tmp_path / "runs/amp_negres-tt/amp_negres.sp").read_text()
    assert f".include {given.resolve()}\n" in deck
    assert "safety = " in capsys.readouterr().out


def test_bench_refuses_a_missing_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        bench.main(["amp_negres", "tt", "--netlist", str(tmp_path / "absent.spice")])
    assert exit_info.value.code == 2
    assert "no netlist" in capsys.readouterr().err
