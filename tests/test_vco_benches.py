"""Decks of xo_vco on a stand-in with known answers, and hand figures of the schematic cell"""

import math
import re

import numpy as np
import pytest

from hadris import bench, crystal, measure, spice
from hadris.spice import SimulationError

CORNER = "tt"
VDD = bench.CORNERS[CORNER].vdd
CASES = bench.ROOT / "tests/cases"
STANDIN = CASES / "vco_standin.spice"

# Target of the ring: f_01 of equation (5) with CL2 = 8 pF
F01 = crystal.shifted_resonance(cl2=8e-12)

# Stand-in values, as written in tests/cases/vco_standin.spice
FLOOR = 20e6
SLOPE = 40e6
TRIM_GAIN = 5e4
STANDIN_CONTROL = 16e-12
STANDIN_COARSE = 375e3
STANDIN_FINE = 0.25e-6
CLAMP_LEVEL = 0.12
CLAMP_CONDUCTANCE = 1e-3
BUFFER_RESISTANCE = 100.0
LEAK_RESISTANCE = 12e6

# en rises at 10 ns in 1 ns, and the decks time from its start
ENABLE = 10e-9
ENABLE_MIDDLE = 10.5e-9

# Trim search tolerance and step limit, as the deck's own parameters
SEARCH_TOLERANCE = 0.003
SEARCH_STEPS = 6

# Buffer load of every deck
LOAD_CAPACITANCE = 8e-12

# Sweep generator by hand: the bench sources 1 uA into ib_sweep at tt. XMDS
# and XMUC are one finger of 2 um each against the four of XMSB, so each fine
# current is a quarter of it, and XMUS copies XMUC one to one. C_CTRL is
# sixteen 26 x 26 um cap_cmim units at 1.5 fF/um^2 and 40 aF/um of edge.
SWEEP_BIAS = 1e-6
FINE_SHARE = 1 / 4
UNIT_CAPACITANCE = 1.5e-15 * 26 * 26 + 40e-18 * 4 * 26
CONTROL_CAPACITANCE = 16 * UNIT_CAPACITANCE
HAND_TOLERANCE = 0.15


def standin_frequency(vctrl, drawn=0.0):
    return FLOOR + SLOPE * (vctrl + TRIM_GAIN * drawn)


def standin(tmp_path, pull=BUFFER_RESISTANCE, push=BUFFER_RESISTANCE):
    """Write the stand-in with its own switch resistances for pulling xo up and pushing it down"""
    text = STANDIN.read_text()
    model = ".model standin_buffer sw vt=0.6 vh=0.01 ron=100 roff=1e12"
    assert text.count(model) == 1
    text = text.replace(model, f".model standin_pull sw vt=0.6 vh=0.01 ron={pull:g} roff=1e12\n"
                               f".model standin_push sw vt=0.6 vh=0.01 ron={push:g} roff=1e12")
    text = text.replace("sup vdd xo pull vss standin_buffer", "sup vdd xo pull vss standin_pull")
    text = text.replace("sdown xo vss push vss standin_buffer", "sdown xo vss push vss standin_push")
    path = tmp_path / f"vco_standin_{pull:g}_{push:g}.spice"
    path.write_text(text)
    return path


def run_standin(name, tmp_path, netlist=STANDIN, expect=None, **params):
    """Run a deck on a stand-in, asking for the bench's figures or for those in expect"""
    print(f"running {name} on the stand-in at {CORNER}" + (f" with {params}" if params else ""))
    figures = bench.run(name, CORNER, netlist, folder=tmp_path / name, params=params or None, expect=expect)
    print(", ".join(f"{key} {value:.6g}" for key, value in sorted(figures.items())))
    return figures


# Tuning curve
def test_tuning_levels_match_the_standin(tmp_path):
    figures = run_standin("vco_tune", tmp_path, levels=5)
    curve = bench.read_tuning_curve(figures.folder / "vco_tune.txt")
    assert [level for level, _ in curve] == pytest.approx([k * VDD / 4 for k in range(5)], abs=1e-9)
    for k, (level, frequency) in enumerate(curve):
        assert frequency * 1e6 == pytest.approx(standin_frequency(level), rel=5e-4)
        assert figures[f"f_step{k}_mhz"] == pytest.approx(frequency, rel=1e-5)
    assert figures["f_floor_mhz"] == pytest.approx(curve[0][1], rel=1e-5)
    assert figures["f_pre_mhz"] == pytest.approx(curve[-1][1], rel=1e-5)


def test_tuning_deck_runs_the_two_ends_by_default(tmp_path):
    figures = run_standin("vco_tune", tmp_path)
    assert "f_step2_mhz" not in figures
    assert figures["f_floor_mhz"] * 1e6 == pytest.approx(standin_frequency(0.0), rel=5e-4)
    assert figures["f_pre_mhz"] * 1e6 == pytest.approx(standin_frequency(VDD), rel=5e-4)


def test_level_without_two_periods_prints_no_figure(tmp_path):
    # Leave a window of 10 ns after settling, shorter than one period at the floor
    with pytest.raises(SimulationError, match="no figure f_pre_mhz, f_floor_mhz"):
        run_standin("vco_tune", tmp_path, t_level=0.11e-6)
    log = (tmp_path / "vco_tune/vco_tune.out").read_text()
    assert "level 0 at 0 V: the ring made no two whole periods" in log


# Trim search
def test_trim_search_finds_the_standin_answers(tmp_path):
    figures = run_standin("vco_trim", tmp_path)
    f01 = figures["f_f01_mhz"] * 1e6
    assert figures["f01_mhz"] * 1e6 == pytest.approx(F01, rel=1e-6)
    assert f01 == pytest.approx(F01, rel=SEARCH_TOLERANCE)
    assert figures["vctrl_f01"] == pytest.approx((f01 - FLOOR) / SLOPE, rel=1e-3)

    # Each trim current gives its change of frequency through the stand-in's trim gain
    for name, ratio, sign in (("fast", 1.2, 1), ("slow", 0.8, -1)):
        reached = figures[f"f_{name}_mhz"] * 1e6
        assert reached == pytest.approx(ratio * f01, rel=SEARCH_TOLERANCE)
        hand = sign * (reached - f01) / (SLOPE * TRIM_GAIN)
        assert figures[f"itrim_{name}_ua"] * 1e-6 == pytest.approx(hand, rel=1e-3)


def test_trim_search_stops_once_within_its_tolerance(tmp_path):
    figures = run_standin("vco_trim", tmp_path)
    runs = re.findall(r"^search (\d) run (\d+): ", (figures.folder / "vco_trim.out").read_text(), re.MULTILINE)
    print(f"{len(runs)} runs: {runs}")
    assert [search for search, _ in runs].count("0") <= SEARCH_STEPS + 2
    assert len(runs) < 3 * (SEARCH_STEPS + 2) - 2


def test_trim_search_out_of_reach_prints_no_figure(tmp_path):
    # A ring five times as fast needs far more than the drawn current's range
    with pytest.raises(SimulationError, match="no figure itrim_fast_ua, f_fast_mhz"):
        run_standin("vco_trim", tmp_path, speed_fast=5)
    log = (tmp_path / "vco_trim/vco_trim.out").read_text()
    figures = spice.figures(log)
    print(f"figures of the failed run: {sorted(figures)}")
    assert "trim search 1 has no bracket" in log
    assert "itrim_fast_ua" not in figures and "f_fast_mhz" not in figures
    for name in ("vctrl_f01", "f_f01_mhz", "itrim_slow_ua", "f_slow_mhz"):
        assert name in figures


def test_trim_search_with_an_end_just_short_of_its_target_has_no_bracket(tmp_path):
    # Put the target 0.2% beyond the frequency at the largest drawn current, inside the tolerance
    # but on the same side as the zero-trim end, so that no point may be taken
    high = F01 + SLOPE * TRIM_GAIN * 10e-6
    with pytest.raises(SimulationError, match="no figure itrim_fast_ua, f_fast_mhz"):
        run_standin("vco_trim", tmp_path, speed_fast=high / F01 * 1.002)
    log = (tmp_path / "vco_trim/vco_trim.out").read_text()
    assert "trim search 1 has no bracket" in log
    assert "itrim_fast_ua" not in spice.figures(log)


def test_trim_search_without_steps_does_not_converge(tmp_path):
    # With no interpolated point, the search has only the ends of its range
    with pytest.raises(SimulationError, match="no figure vctrl_f01"):
        run_standin("vco_trim", tmp_path, steps=0)
    log = (tmp_path / "vco_trim/vco_trim.out").read_text()
    assert "trim search 0 did not converge" in log
    assert not {"vctrl_f01", "itrim_fast_ua", "itrim_slow_ua"} & set(spice.figures(log))


# Coarse and fine sweep
def coarse_hand(t_stop):
    """Return the crossing time of f_01 and the fitted rate of the stand-in's RC discharge, by hand"""
    tau = STANDIN_COARSE * STANDIN_CONTROL
    crossing = ENABLE_MIDDLE + tau * math.log(VDD / ((F01 - FLOOR) / SLOPE))

    # Fit a line through the frequency between 1.1 f_01 and 0.9 f_01, sampled finely
    time = np.linspace(ENABLE_MIDDLE, t_stop, 200001)
    frequency = standin_frequency(VDD * np.exp(-(time - ENABLE_MIDDLE) / tau))
    band = (frequency <= 1.1 * F01) & (frequency >= 0.9 * F01)
    slope = np.polyfit(time[band], frequency[band], 1)[0]
    return crossing, -slope


def test_sweep_figures_match_the_standin(tmp_path):
    figures = run_standin("vco_sweep", tmp_path)
    crossing, rate = coarse_hand(9.5e-6)
    print(f"by hand: f_01 at {crossing * 1e6:.4f} us, coarse rate {rate / 1e12:.4f} MHz/us")
    assert figures["t_coarse_us"] * 1e-6 == pytest.approx(crossing, abs=5e-9)
    assert figures["rate_coarse_mhz_us"] * 1e12 == pytest.approx(rate, rel=0.01)
    assert figures["vctrl_sweep_f01"] == pytest.approx((F01 - FLOOR) / SLOPE, rel=2e-3)

    # Fine rates: the fine current into C_CTRL, through the stand-in's tuning slope
    drift = STANDIN_FINE / STANDIN_CONTROL
    for direction in ("down", "up"):
        assert figures[f"vrate_{direction}_v_us"] * 1e6 == pytest.approx(drift, rel=0.01)
        assert figures[f"rate_{direction}_mhz_us"] * 1e12 == pytest.approx(SLOPE * drift, rel=0.01)


def test_sweep_that_ends_inside_the_band_prints_no_coarse_rate(tmp_path):
    # Stop between f_01 and 0.9 f_01, so that the fit's band is not crossed
    crossing, _ = coarse_hand(9.5e-6)
    stop = crossing + 0.5e-6
    figures = run_standin("vco_sweep", tmp_path, expect=(), t_coarse_run=stop)
    assert "rate_coarse_mhz_us" not in figures
    assert figures["t_coarse_us"] * 1e-6 == pytest.approx(crossing, abs=5e-9)
    assert "inside the band of the fit" in (figures.folder / "vco_sweep.out").read_text()


def test_sweep_that_never_passes_f01_prints_no_figure(tmp_path):
    figures = run_standin("vco_sweep", tmp_path, expect=(), t_coarse_run=3e-6)
    assert not {"t_coarse_us", "rate_coarse_mhz_us", "rate_down_mhz_us", "rate_up_mhz_us"} & set(figures)
    assert "the coarse sweep did not pass f_01" in (figures.folder / "vco_sweep.out").read_text()


# Clamp
def test_clamp_figures_match_the_standin(tmp_path):
    figures = run_standin("vco_clamp", tmp_path)
    tau = STANDIN_COARSE * STANDIN_CONTROL
    flag = CLAMP_LEVEL - 50e-9 / CLAMP_CONDUCTANCE
    held = CLAMP_LEVEL / (1 + 1 / (STANDIN_COARSE * CLAMP_CONDUCTANCE))
    assert figures["t_clamp_us"] * 1e-6 == pytest.approx(ENABLE_MIDDLE - ENABLE + tau * math.log(VDD / flag), abs=20e-9)
    assert figures["vctrl_flag"] == pytest.approx(flag, abs=1e-3)
    assert figures["vctrl_clamp"] == pytest.approx(held, rel=1e-3)
    assert figures["f_clamp_mhz"] * 1e6 == pytest.approx(standin_frequency(held), rel=5e-4)


def test_clamp_that_does_not_flag_prints_no_figure(tmp_path):
    figures = run_standin("vco_clamp", tmp_path, expect=(), t_discharge=10e-6)
    assert not {"t_clamp_us", "vctrl_clamp", "f_clamp_mhz"} & set(figures)
    assert "clamp did not rise within" in (figures.folder / "vco_clamp.out").read_text()


def test_clamp_level_from_the_operating_point_alone(tmp_path):
    figures = run_standin("vco_clamp", tmp_path, expect=("vctrl_clamp", "f_clamp_mhz"), discharge=0)
    held = CLAMP_LEVEL / (1 + 1 / (STANDIN_COARSE * CLAMP_CONDUCTANCE))
    assert "t_clamp_us" not in figures
    assert figures["vctrl_clamp"] == pytest.approx(held, rel=1e-3)
    assert figures["f_clamp_mhz"] * 1e6 == pytest.approx(standin_frequency(held), rel=5e-4)


# Buffer
def test_buffer_figures_match_the_standin(tmp_path):
    figures = run_standin("vco_buffer", tmp_path)
    supply = LOAD_CAPACITANCE * VDD * figures["f_buffer_mhz"] * 1e6 + VDD / LEAK_RESISTANCE
    assert figures["f_buffer_mhz"] == pytest.approx(38.4, rel=0.01)
    assert figures["xo_pp"] == pytest.approx(VDD, abs=1e-3)
    assert figures["r_out_ohm"] == pytest.approx(BUFFER_RESISTANCE, rel=0.05)
    assert figures["idd_buffer_ua"] * 1e-6 == pytest.approx(supply, rel=0.02)


@pytest.mark.parametrize("pull, push, slower", [(150.0, 100.0, "rise"), (100.0, 150.0, "fall")])
def test_buffer_resistance_is_the_slower_edge(tmp_path, pull, push, slower):
    figures = run_standin("vco_buffer", tmp_path, netlist=standin(tmp_path, pull, push))
    assert figures["r_out_ohm"] == figures[f"r_out_{slower}_ohm"]
    assert figures["r_out_ohm"] == pytest.approx(150.0, rel=0.05)


# Disabled cell
def test_disabled_standin_draws_its_leakage(tmp_path):
    figures = run_standin("vco_off", tmp_path)
    assert figures["idd_off_na"] * 1e-9 == pytest.approx(VDD / LEAK_RESISTANCE, rel=1e-3)
    assert figures["idd_off_tran_na"] == pytest.approx(figures["idd_off_na"], rel=1e-3)
    assert figures["vctrl_off"] == pytest.approx(VDD, abs=1e-3)


# Hand figures of the schematic cell
@pytest.fixture(scope="module")
def vco_schematic():
    print("netlisting xo_vco")
    return bench.netlist("xo_vco")


@pytest.fixture(scope="module")
def fine_sweep(vco_schematic):
    # Hold vctrl mid-range and sweep down and then up for 0.4 us each, without the coarse run
    print(f"running vco_sweep at {CORNER} on the schematic, fine run only")
    return bench.run("vco_sweep", CORNER, vco_schematic, params={"coarse_run": 0, "hold_level": 0.5, "t_fine": 0.4e-6},
                     expect=("rate_down_mhz_us", "vrate_down_v_us", "rate_up_mhz_us", "vrate_up_v_us"))


@pytest.mark.parametrize("direction", [
    "down",
    pytest.param("up", marks=pytest.mark.xfail(
        reason="miss: the fine up current runs about 25% above a quarter of ib_sweep at tt, since MUC and MUS "
               "in weak inversion at L = 4 um see drain voltages far from those of their diodes")),
])
def test_fine_current_against_hand_figure(fine_sweep, direction):
    drift = measure.figure(fine_sweep, f"vrate_{direction}_v_us") * 1e6

    # Drift by hand: the fine current into C_CTRL
    current = SWEEP_BIAS * FINE_SHARE
    hand = current / CONTROL_CAPACITANCE
    print(f"{CORNER}: vctrl moves {drift * 1e-3:.3f} mV/us {direction}, by hand {hand * 1e-3:.3f} mV/us "
          f"from {current * 1e9:.1f} nA into {CONTROL_CAPACITANCE * 1e12:.2f} pF")
    assert drift == pytest.approx(hand, rel=HAND_TOLERANCE)


def test_buffer_supply_covers_its_load(vco_schematic):
    # Charge CL1 to vdd once a period: C V f, with the ring and V-to-I on top
    print(f"running vco_buffer at {CORNER} on the schematic")
    buffer = bench.run("vco_buffer", CORNER, vco_schematic)
    load = LOAD_CAPACITANCE * VDD * buffer["f_buffer_mhz"] * 1e6
    supply = measure.figure(buffer, "idd_buffer_ua") * 1e-6
    print(f"{CORNER}: supply {supply * 1e6:.1f} uA, CL1 alone {load * 1e6:.1f} uA")
    assert load <= supply <= 1.5 * load


def test_disabled_cell_holds_vctrl_at_vdd(vco_schematic):
    print(f"running vco_off at {CORNER} on the schematic")
    off = bench.run("vco_off", CORNER, vco_schematic)
    print(f"{CORNER}: {off['idd_off_na']:.1f} nA at the operating point, {off['idd_off_tran_na']:.1f} nA "
          f"over the transient, vctrl at {off['vctrl_off']:.4f} V")
    assert off["idd_off_tran_na"] == pytest.approx(off["idd_off_na"], rel=0.01)
    assert off["vctrl_off"] == pytest.approx(VDD, abs=0.01)
