"""Decks of xo_bias against hand figures and second runs of the schematic cell"""

import math
import re

import pytest

from hadris import bench
from hadris.spice import SimulationError

CORNER = "tt"

# Boltzmann's constant over the electron charge, in V/K
THERMAL = 8.617333e-5

# ib_amp takes ten units of the nmos line and each core branch two, so
# ib_amp is five times the core's branch current
BRANCHES = 5


@pytest.fixture(scope="module")
def schematic():
    print("netlisting xo_bias")
    return bench.netlist("xo_bias")


def run(name, netlist, folder, corner=CORNER, **params):
    print(f"running {name} on {netlist.name} at {corner}" + (f" with {params}" if params else ""))
    figures = bench.run(name, corner, netlist, folder=folder / f"{name}-{corner}", params=params or None)
    print(", ".join(f"{key} {value:.6g}" for key, value in sorted(figures.items())))
    return figures


@pytest.fixture(scope="module")
def temperature(schematic, tmp_path_factory):
    return run("bias_temp", schematic, tmp_path_factory.mktemp("bias"))


def test_hand_slope_is_ln8_k_over_q_over_the_resistor(temperature):
    hand = BRANCHES * math.log(8) * THERMAL / (temperature["r_room_kohm"] * 1e3) * 1e9
    print(f"bias_temp: hand slope {hand:.4f} nA/K by hand, {temperature['hand_slope_na_k']:.4f} nA/K in the deck")
    assert temperature["hand_slope_na_k"] == pytest.approx(hand, rel=1e-3)


def test_ptat_slope_follows_the_hand_figure(temperature):
    ratio = temperature["ptat_slope_na_k"] / temperature["hand_slope_na_k"]
    print(f"bias_temp: measured slope {temperature['ptat_slope_na_k']:.3f} nA/K, {ratio:.3f} of the hand figure")
    assert 0.9 <= ratio <= 1.1


def test_ptat_current_follows_vt_ln8_over_the_resistor(temperature):
    # The branches carry VT ln 8 over R, so ib_amp at 27 C is five times that
    # within the npn's own excess of delta Vbe and the mirrors' error
    ratio = temperature["ib_room_ua"] / temperature["hand_room_ua"]
    print(f"bias_temp: ib_amp {temperature['ib_room_ua']:.3f} uA at 27 C, {ratio:.3f} of the hand current")
    assert 0.9 <= ratio <= 1.15


def test_supply_change_agrees_with_runs_at_each_end(schematic, tmp_path):
    nominal = run("bias_op", schematic, tmp_path)
    low = run("bias_op", schematic, tmp_path / "low", vdd=1.08)
    high = run("bias_op", schematic, tmp_path / "high", vdd=1.32)
    change = (high["ib_amp_ua"] - low["ib_amp_ua"]) / nominal["ib_amp_ua"] * 100
    print(f"bias_op: ib_amp {low['ib_amp_ua']:.4f} uA at 1.08 V, {high['ib_amp_ua']:.4f} uA at 1.32 V, "
          f"change {change:.3f}% against {nominal['ib_supply_pct']:.3f}% in the deck")
    assert nominal["ib_amp_low"] == pytest.approx(low["ib_amp_ua"], rel=1e-4)
    assert nominal["ib_amp_high"] == pytest.approx(high["ib_amp_ua"], rel=1e-4)
    assert nominal["ib_supply_pct"] == pytest.approx(change, rel=1e-3)


def test_start_without_the_start_up_branch_fails_its_measure(schematic, tmp_path):
    # Tie the gate of MST low, so that nothing lifts the core off zero current
    text = schematic.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMST "))
    fields = line.split()
    assert fields[1:4] == ["vpg", "st", "sx"], line
    fields[2] = "vss"
    broken = tmp_path / "xo_bias_no_start.spice"
    broken.write_text(text.replace(line, " ".join(fields)))
    print(f"bias_start: {line} becomes {' '.join(fields)}")
    with pytest.raises(SimulationError, match="t_ib_f"):
        run("bias_start", broken, tmp_path, corner="ss_cold")

    # Check that the run went to its end and only the working point was missed
    log = (tmp_path / "bias_start-ss_cold/bias_start.out").read_text()
    assert "Timestep too small" not in log
    assert re.search(r"^t_supply_f\s*=\s*9", log, re.MULTILINE)
    assert "meas tran t_ib_f when ia_f=8.000000e-01 rise=1 failed" in log



STANDIN = bench.ROOT / "tests/cases/bias_standin.spice"
STANDIN_PARAMS = ".param gain=-1.5 weight=0"


@pytest.mark.parametrize("gain, weight, lowest", [(-1.5, 0, "slow"), (1, 2.2, "fast")],
                         ids=["slow copy lowest", "slow copy highest"])
def test_start_up_ratios_pick_the_least_and_greatest_copy(tmp_path, gain, weight, lowest):
    # The stand-in's ib_amp remembers how fast its supply rose, so the copies end unequal
    text = STANDIN.read_text()
    assert text.count(STANDIN_PARAMS) == 1
    standin = tmp_path / "bias_standin.spice"
    standin.write_text(text.replace(STANDIN_PARAMS, f".param gain={gain} weight={weight}"))
    figures = run("bias_start", standin, tmp_path)
    ends = {copy: figures[f"ratio_{copy}"] for copy in ("fast", "slow", "late")}
    assert min(ends, key=ends.get) == lowest
    assert figures["ratio_low"] == pytest.approx(min(ends.values()))
    assert figures["ratio_high"] == pytest.approx(max(ends.values()))
    assert figures["ratio_low"] < figures["ratio_high"]
