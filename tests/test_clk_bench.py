"""The clk deck on a stand-in with known answers, and hand figures of the schematic squarer"""

import math

import pytest

from hadris import bench
from hadris.spice import SimulationError

CORNER = "tt"
VDD = bench.CORNERS[CORNER].vdd
STANDIN = bench.ROOT / "tests/cases/clk_standin.spice"

# Stand-in values, as written in tests/cases/clk_standin.spice
STANDIN_CAPACITANCE = 20e-15
STANDIN_LOAD = 100e3
STANDIN_SINK_RESISTOR = 10e3
STANDIN_PARAMS = ".param offset=0.05 top=1"

# Drive at tt and the deck's search
SWING = 0.350
FREQUENCY = 38.4e6
SEARCHES = 6
LOAD = 50e-15

# Coupling capacitor CC of 9 um by 4 um, at 1.5 fF/um^2 and 40 aF/um of edge
COUPLING = 1.5e-15 * 9 * 4 + 40e-18 * 2 * (9 + 4)


def standin(tmp_path, offset=0.05, top=1.0):
    text = STANDIN.read_text()
    assert text.count(STANDIN_PARAMS) == 1
    path = tmp_path / f"clk_standin_{offset:g}_{top:g}.spice"
    path.write_text(text.replace(STANDIN_PARAMS, f".param offset={offset:g} top={top:g}"))
    return path


def run(netlist, folder, **params):
    print(f"running clk on {netlist.name} at {CORNER}" + (f" with {params}" if params else ""))
    probes = {"v_sink": "v(ib_clk)"}
    figures = bench.run("clk", CORNER, netlist, folder=folder, params=params or None, probes=probes)
    print(", ".join(f"{key} {value:.6g}" for key, value in sorted(figures.items())))
    return figures


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clk")
    return run(standin(folder), folder / "run")


@pytest.fixture(scope="module")
def schematic():
    print("netlisting xo_clk")
    return bench.netlist("xo_clk")


@pytest.fixture(scope="module")
def schematic_run(schematic, tmp_path_factory):
    folder = tmp_path_factory.mktemp("clk")
    return run(schematic, folder / "run")


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_duty_cycle_of_a_known_threshold(tmp_path, plain, offset):
    figures = plain if offset == 0.05 else run(standin(tmp_path, offset), tmp_path / "run")
    expected = 50 - math.asin(offset / SWING) / math.pi * 100
    print(f"clk: duty {figures['duty_pct']:.3f}% against {expected:.3f}% for an offset of {offset} V")
    assert figures["duty_pct"] == pytest.approx(expected, abs=0.2)
    assert figures["period_ns"] == pytest.approx(1e9 / FREQUENCY, rel=1e-3)


def test_input_capacitance_of_a_known_capacitor(plain):
    figures = plain
    assert figures["c_ac_ff"] == pytest.approx(STANDIN_CAPACITANCE * 1e15, rel=0.01)
    assert figures["c_in_ff"] == pytest.approx(STANDIN_CAPACITANCE * 1e15, rel=0.01)
    assert abs(figures["g_in_us"]) < 0.01
    assert figures["atten"] == pytest.approx(0.5, rel=1e-3)


def test_supply_current_of_a_known_load(plain):
    figures = plain
    sink = (VDD - figures["v_sink"]) / STANDIN_SINK_RESISTOR
    expected = (VDD / STANDIN_LOAD + sink) * 1e6
    print(f"clk: supply {figures['idd_ua']:.3f} uA against {expected:.3f} uA, of which {sink * 1e6:.3f} uA sink")
    assert figures["idd_ua"] == pytest.approx(expected, rel=0.01)
    assert figures["idd_off_na"] == pytest.approx(expected * 1e3, rel=0.01)
    assert figures["clk_off"] == pytest.approx(0.0, abs=1e-6)


def test_least_swing_lies_one_step_above_the_threshold(tmp_path):
    figures = run(standin(tmp_path, 0.1), tmp_path / "run")
    step = SWING / 2 ** SEARCHES
    print(f"clk: least swing {figures['swing_min_mv']:.2f} mV for a threshold 100 mV above the mean")
    assert 100 <= figures["swing_min_mv"] <= 100 + step * 1e3 + 5
    assert figures["swing_margin"] == pytest.approx(SWING * 1e3 / figures["swing_min_mv"])


@pytest.mark.parametrize("top, squares", [(0.95, True), (0.85, False)])
def test_output_that_stops_short_of_90_percent_never_squares(tmp_path, top, squares):
    figures = run(standin(tmp_path, 0.05, top), tmp_path / "run")
    print(f"clk: output to {top} of vdd, least swing {figures['swing_min_mv']:.2f} mV")
    assert (figures["swing_margin"] > 1) == squares


def test_output_that_never_rises_fails_its_measure(tmp_path):
    with pytest.raises(SimulationError, match="t_a"):
        run(standin(tmp_path, 1.0), tmp_path / "run")


def test_input_capacitance_against_the_coupling_capacitor(schematic_run):
    # CC carries the current into xi, so the capacitance is CC times the share of xi that does not reach g1
    figures = schematic_run
    hand = COUPLING * (1 - figures["atten"]) * 1e15
    print(f"clk: {figures['c_ac_ff']:.2f} fF against {hand:.2f} fF from CC of {COUPLING * 1e15:.1f} fF")
    assert figures["c_ac_ff"] == pytest.approx(hand, rel=0.1)


def test_chain_current_against_c_v_f(schematic, schematic_run, tmp_path):
    light = schematic_run
    heavy = run(schematic, tmp_path / "heavy", c_load=2 * LOAD)
    added = (heavy["idd_ua"] - light["idd_ua"]) * 1e-6
    hand = LOAD * VDD * FREQUENCY
    print(f"clk: 50 fF more on clk_out draws {added * 1e6:.3f} uA against C V f of {hand * 1e6:.3f} uA")
    assert added == pytest.approx(hand, rel=0.15)
