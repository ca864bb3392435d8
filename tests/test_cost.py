"""Cost per time step of an ngspice transient"""

import re
import shutil

import pytest

from hadris import bench, cost
from hadris.measure import MeasureError

LOG = """No. of Data Rows : 3159
points = 3.159000e+03
Transient analysis time = 4.70196

Accepted timepoints = 3159
Note: Simulation executed from .control section
"""

NETLIST = """* made-up cell
.subckt pair a b vss w=1u
XM1 a b vss vss sg13_lv_nmos w=w l=0.13u ng=2 m=1
XM2 b a vss vss sg13_lv_nmos
+ w=w l=0.13u
.ends

.subckt array top bottom count=1
XC1 top bottom cap_cmim w=20u l=20u m=count
.ends

.subckt xo_amp xi xo en ib vdd vss
XP xi xo vss pair w=2u
XQ xo xi vss pair
XA xi vss array count=12
XMP xo pg vdd vdd sg13_lv_pmos w=5u l=0.5u
Cw0 xi xo 1e-15
Cw1 xi vss 2e-15
.ends xo_amp
"""


def runs(short_points=1000, long_points=3000, short_wall=2.0, long_wall=4.2):
    return cost.Run(1e-6, short_points, short_wall, 1.6), cost.Run(3e-6, long_points, long_wall, 4.0)


def test_cost_is_wall_difference_over_point_difference_in_either_order():
    short, long = runs()
    forward = cost.cost_per_step(short, long)
    backward = cost.cost_per_step(long, short)
    print(f"cost: {forward * 1e3:.3f} ms a step, {backward * 1e3:.3f} ms with the runs swapped")
    assert forward == pytest.approx(2.2 / 2000)
    assert backward == forward


def test_cost_takes_one_more_point_in_the_longer_run():
    short, long = runs(short_points=3000, long_points=3001)
    assert cost.cost_per_step(short, long) == pytest.approx(2.2)


@pytest.mark.parametrize("short_points, long_points", [(3000, 3000), (3001, 3000), (3000, 1000)])
def test_cost_refuses_points_that_do_not_increase(short_points, long_points):
    short, long = runs(short_points=short_points, long_points=long_points)
    for first, second in ((short, long), (long, short)):
        with pytest.raises(MeasureError, match="not more than"):
            cost.cost_per_step(first, second)


def test_cost_refuses_equal_stop_times():
    short, _ = runs()
    with pytest.raises(MeasureError, match="both runs stop"):
        cost.cost_per_step(short, cost.Run(short.stop, 3000, 4.2, 4.0))


@pytest.mark.parametrize("long_wall", [2.0, 1.5])
def test_cost_refuses_a_longer_run_that_took_no_longer(long_wall):
    short, long = runs(long_wall=long_wall)
    with pytest.raises(MeasureError, match="not longer"):
        cost.cost_per_step(long, short)


def test_rusage_reads_transient_time_and_accepted_points():
    seconds, accepted = cost.rusage(LOG)
    print(f"rusage: {seconds} s over {accepted} points")
    assert (seconds, accepted) == (4.70196, 3159)


@pytest.mark.parametrize("dropped", ["Transient analysis time", "Accepted timepoints"])
def test_rusage_refuses_a_missing_line(dropped):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(dropped))
    with pytest.raises(MeasureError, match=f"one '{dropped}'"):
        cost.rusage(text)


@pytest.mark.parametrize("old, new", [
    ("= 4.70196", "= 4.7.0196"),
    ("= 4.70196", "= nan"),
    ("= 3159", "= 3159x"),
    ("= 4.70196", "= 0"),
    ("= 3159", "= 31.5"),
    ("= 4.70196", "= 1e999"),
])
def test_rusage_refuses_a_garbled_figure(old, new):
    with pytest.raises(MeasureError):
        cost.rusage(LOG.replace(old, new))


def test_rusage_refuses_a_repeated_line():
    with pytest.raises(MeasureError, match="found 2"):
        cost.rusage(LOG + "Accepted timepoints = 3159\n")


@pytest.mark.parametrize("value, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_agreement_within_thirty_percent_either_way(value, passes):
    print(f"agreement: {value} against 1.0")
    if passes:
        assert cost.check_agreement(value, 1.0) == pytest.approx(value)
    else:
        with pytest.raises(MeasureError, match="differ by"):
            cost.check_agreement(value, 1.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_agreement_refuses_a_figure_that_is_no_positive_number(value):
    with pytest.raises(MeasureError):
        cost.check_agreement(value, 1.0)
    with pytest.raises(MeasureError):
        cost.check_agreement(1.0, value)


@pytest.mark.parametrize("cpu, passes", [(1.09, True), (1.11, False)])
def test_one_thread_limit(cpu, passes):
    run = cost.Run(1e-6, 1000, 1.0, 0.9, cpu)
    if passes:
        assert cost.check_one_thread(run) == pytest.approx(cpu)
    else:
        with pytest.raises(MeasureError, match="more than one thread"):
            cost.check_one_thread(run)


@pytest.mark.parametrize("wall, cpu", [(float("nan"), 0.5), (float("inf"), 0.5), (1.0, float("nan")), (0.0, 0.0)])
def test_one_thread_refuses_a_time_that_is_no_number(wall, cpu):
    with pytest.raises(MeasureError, match="wall time"):
        cost.check_one_thread(cost.Run(1e-6, 1000, wall, 0.9, cpu))


@pytest.mark.parametrize("transient", [0.0, float("nan"), float("inf")])
def test_rusage_per_step_refuses_a_transient_time_that_is_no_positive_number(transient):
    with pytest.raises(MeasureError):
        cost.rusage_per_step(cost.Run(3e-6, 3000, 4.2, transient))


def test_count_devices_follows_subcircuits(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    counts = cost.count_devices(path)
    print(f"devices: {counts}")
    assert counts == {"mosfets": 5, "bipolars": 0, "mims": 1, "capacitors": 2, "resistors": 0, "devices": 8}


@pytest.mark.parametrize("old, new, message", [
    ("XQ xo xi vss pair", "XQ xo xi vss pear", "neither a kit device"),
    ("Cw1 xi vss 2e-15", "D1 xi vss dmodel", "no category"),
    (".subckt xo_amp", ".subckt xo_amp2", "no subcircuit xo_amp"),
    (".ends xo_amp", "", "has no .ends"),
    ("XA xi vss array count=12", "XA count=12", "no subcircuit named"),
])
def test_count_devices_refuses_a_garbled_netlist(tmp_path, old, new, message):
    path = tmp_path / "cell.spice"
    assert old in NETLIST
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        cost.count_devices(path)


def test_count_devices_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        cost.count_devices(tmp_path / "absent.spice")


def test_count_devices_of_the_schematic(netlist_path):
    counts = cost.count_devices(netlist_path)
    print(f"devices in the schematic netlist: {counts}")
    assert counts == {"mosfets": 10, "bipolars": 0, "mims": 4, "capacitors": 0, "resistors": 0, "devices": 14}


def test_deck_keeps_the_circuit_of_amp_swing(netlist_path):
    text = cost.deck(netlist_path, 2e-6)
    swing = bench.deck("amp_swing", "tt", [netlist_path])
    print(f"cost deck:\n{text}")
    circuit = swing[:swing.index(".control\n")]
    assert text.startswith(circuit)
    assert "xamp xi xo en ib vdd 0 xo_amp\n" in circuit
    assert text.endswith(".control\noption method=trap\ntran 0.5n 2e-06 0 1n\nlet points = length(time)\n"
                         "print points\nrusage trantime accept\n.endc\n.end\n")
    assert "40u" not in text


def test_deck_keeps_the_circuit_of_vco_tune_for_the_ring(tmp_path):
    netlist = tmp_path / "xo_vco.spice"
    netlist.write_text(".subckt xo_vco a\n.ends\n")
    text = cost.deck(netlist, 1e-6, cell="xo_vco")
    tune = bench.deck("vco_tune", "tt", [netlist])
    circuit = tune[:tune.index(".control\n")]
    print(f"cost deck of xo_vco starts:\n{circuit[:200]}")
    assert text.startswith(circuit)
    assert "vforce force 0 {vdd}\n" in circuit
    assert "tran 0.5n 1e-06 0 1n\n" in text


def test_deck_refuses_a_cell_without_a_cost_bench(netlist_path):
    with pytest.raises(MeasureError, match="no cost bench for the cell 'xo_zpd'"):
        cost.deck(netlist_path, 1e-6, cell="xo_zpd")


@pytest.mark.parametrize("stop", [0.0, -1e-6, float("nan"), float("inf"), None, True])
def test_deck_refuses_a_stop_time_that_is_no_positive_number(netlist_path, stop):
    with pytest.raises(MeasureError, match="stop time must be a positive number"):
        cost.deck(netlist_path, stop)


@pytest.mark.parametrize("old, new, message", [
    (".control\n", "", "one .control line in the deck, found 0"),
    (".endc\n", "", "one .endc line in the deck, found 0"),
    (".control\n", ".control\n.control\n", "one .control line in the deck, found 2"),
    (".endc\n", ".endc\n.endc\n", "one .endc line in the deck, found 2"),
])
def test_deck_refuses_a_body_without_one_control_section(tmp_path, monkeypatch, netlist_path, old, new, message):
    body = (bench.BENCHES / "amp_swing.sp").read_text()
    assert old in body
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "amp_swing.sp").write_text(body.replace(old, new, 1))
    shutil.copy(bench.BENCHES / "crystal.sp", benches / "crystal.sp")
    monkeypatch.setattr(bench, "BENCHES", benches)
    print(f"cost deck from a body with '{old.strip()}' replaced by '{new.strip()}'")
    with pytest.raises(MeasureError, match=message):
        cost.deck(netlist_path, 1e-6)


def test_deck_refuses_endc_before_control():
    with pytest.raises(MeasureError, match=".endc comes before .control"):
        cost.replace_control("* title\n.endc\nr1 a 0 1k\n.control\n.end\n", ".control\n.endc\n")


def test_short_runs_of_the_schematic(netlist_path, tmp_path):
    # Keep the runs about 0.5 s apart, since runs 0.2 us apart differ by less
    # than the start-up noise of ngspice and the measure rightly refuses them.
    figures = cost.measure(netlist_path, stops=(0.1e-6, 3e-6), repeats=2, folder=tmp_path)
    print(f"cost: {figures}")
    assert figures["points_long"] > figures["points_short"] > 0
    assert figures["cost_ms_per_step"] > 0
    assert figures["rusage_ms_per_step"] > 0


def test_each_measure_gets_a_fresh_folder(netlist_path, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cost, "RUNS", tmp_path / "cost")
    for _ in range(2):
        cost.measure(netlist_path, stops=(0.1e-6, 3e-6), repeats=1)
    output = capsys.readouterr().out
    print(output)
    folders = sorted((tmp_path / "cost").iterdir())
    assert [folder.name.startswith("netlist-xo_amp-") for folder in folders] == [True, True]
    for folder in folders:
        assert f"cost: runs in {folder}\n" in output
        assert sorted(run.name for run in folder.iterdir()) == ["0.1us-1", "3us-1"]
        assert (folder / "3us-1/cost.out").is_file()


def test_a_run_without_rusage_fails(netlist_path, tmp_path, monkeypatch):
    full = cost.deck
    monkeypatch.setattr(cost, "deck", lambda *args: full(*args).replace("rusage trantime accept\n", ""))
    with pytest.raises(MeasureError, match=re.escape(f"{tmp_path}: expected one 'Transient analysis time'")):
        cost.run_once(netlist_path, 0.1e-6, tmp_path)


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert cost.main([str(tmp_path / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("rusage_ms, code", [(1.0, 0), (2.0, 1)])
def test_command_line_holds_the_two_figures_to_each_other(monkeypatch, capsys, tmp_path, rusage_ms, code):
    made_up = {"cost_ms_per_step": 1.2, "rusage_ms_per_step": rusage_ms, "points": 2000, "devices": 141}
    monkeypatch.setattr(cost, "measure", lambda *args, **keywords: dict(made_up))
    assert cost.main([str(tmp_path / "any.spice")]) == code
    output = capsys.readouterr()
    print(output.out + output.err)
    assert "cost_ms_per_step = 1.2\n" in output.out
    assert ("differ by" in output.err) == bool(code)


@pytest.mark.parametrize("repeats", [0, 1.5, True, "2"])
def test_measure_refuses_repeats_that_are_not_whole(tmp_path, repeats):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError, match="repeats"):
        cost.measure(netlist, stops=(0.1e-6, 3e-6), repeats=repeats, folder=tmp_path / "runs")
