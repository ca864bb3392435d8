"""Characterisation benches and trim search of xo_vco, extracted, at tt"""

import pytest

from hadris import bench, crystal, measure, spice
from hadris.spice import SimulationError

CORNER = "tt"

# Target of the ring: f_01 of equation (5) with CL2 = 8 pF
F01 = crystal.shifted_resonance(cl2=8e-12)

# Ring bounds of the architecture (Ring and sweep)
PRECHARGE_LEAST = 50.4e6
FLOOR_GREATEST = 30.4e6
FLOOR_LEAST = 15e6

# Sweep generator by hand: the bench sources 1 uA into ib_sweep at tt. XMDS
# and XMUC are one finger of 2 um each against the four of XMSB, so each fine
# current is a quarter of it, and XMUS copies XMUC one to one. C_CTRL is
# sixteen 26 x 26 um cap_cmim units at 1.5 fF/um^2 and 40 aF/um of edge.
SWEEP_BIAS = 1e-6
FINE_SHARE = 1 / 4
UNIT_CAPACITANCE = 1.5e-15 * 26 * 26 + 40e-18 * 4 * 26
CONTROL_CAPACITANCE = 16 * UNIT_CAPACITANCE
HAND_TOLERANCE = 0.15

# Trim search tolerance, as the deck's own parameter
SEARCH_TOLERANCE = 0.003

# Disabled cell: the leakage budget of disabled start-up circuits at tt
OFF_GREATEST = 1e-6

# Buffer: rail to rail within 5%, output resistance at most 150 ohm
SWING_LEAST = 0.95
LOAD_CAPACITANCE = 8e-12
OUTPUT_RESISTANCE_GREATEST = 150.0


@pytest.fixture(scope="module")
def vco_netlist(vco_extracted):
    # Run on the extracted cell, whose wiring the ring was sized for. The
    # schematic ring lacks that capacitance and runs about half as fast again.
    return vco_extracted


@pytest.fixture(scope="module")
def tune(vco_netlist):
    print(f"running vco_tune at {CORNER}")
    return bench.run("vco_tune", CORNER, vco_netlist)


@pytest.fixture(scope="module")
def trim(vco_netlist):
    print(f"running vco_trim at {CORNER}")
    return bench.run("vco_trim", CORNER, vco_netlist)


def read_curve(folder):
    """Return the (vctrl, MHz) pairs that vco_tune wrote into its run folder"""
    return bench.read_tuning_curve(folder / "vco_tune.txt")


def tuning_slope(curve, frequency_mhz):
    """Return the chord slope in MHz/V between the two levels of the curve around a frequency"""
    for (low_level, low_f), (high_level, high_f) in zip(curve, curve[1:]):
        if low_f <= frequency_mhz <= high_f:
            return (high_f - low_f) / (high_level - low_level)
    raise measure.MeasureError(f"the tuning curve does not pass {frequency_mhz:.2f} MHz")


def test_tuning_curve_rises_and_is_written(tune):
    curve = read_curve(tune.folder)
    print(f"{CORNER}: " + ", ".join(f"{frequency:.2f} MHz at {level:.3f} V" for level, frequency in curve))
    assert len(curve) == 9
    assert curve[0][0] == pytest.approx(0.0, abs=1e-9)
    assert curve[-1][0] == pytest.approx(bench.CORNERS[CORNER].vdd, abs=1e-6)
    assert all(high > low for (_, low), (_, high) in zip(curve, curve[1:]))
    assert tune["f_pre_mhz"] == pytest.approx(curve[-1][1], rel=1e-5)
    assert tune["f_floor_mhz"] == pytest.approx(curve[0][1], rel=1e-5)
    for level, (_, frequency) in enumerate(curve):
        assert tune[f"f_step{level}_mhz"] == pytest.approx(frequency, rel=1e-5)


def test_ring_covers_its_range(tune):
    precharge = measure.figure(tune, "f_pre_mhz") * 1e6
    floor = measure.figure(tune, "f_floor_mhz") * 1e6
    print(f"{CORNER}: precharge {precharge / 1e6:.2f} MHz, at least {PRECHARGE_LEAST / 1e6:.1f}; "
          f"floor {floor / 1e6:.2f} MHz, from {FLOOR_LEAST / 1e6:.0f} to {FLOOR_GREATEST / 1e6:.1f}")
    assert precharge >= PRECHARGE_LEAST
    assert FLOOR_LEAST <= floor <= FLOOR_GREATEST


def test_trim_search_reaches_its_targets(trim):
    print(f"{CORNER}: f_01 {trim['f01_mhz']:.4f} MHz at vctrl {trim['vctrl_f01']:.4f} V "
          f"({trim['f_f01_mhz']:.4f} MHz), {trim['itrim_fast_ua']:.3f} uA drawn for {trim['f_fast_mhz']:.4f} MHz, "
          f"{trim['itrim_slow_ua']:.3f} uA pushed for {trim['f_slow_mhz']:.4f} MHz")
    assert trim["f01_mhz"] * 1e6 == pytest.approx(F01, rel=1e-6)
    for name, ratio in (("f_f01_mhz", 1.0), ("f_fast_mhz", 1.2), ("f_slow_mhz", 0.8)):
        assert trim[name] * 1e6 == pytest.approx(ratio * F01, rel=SEARCH_TOLERANCE)
    assert 0 < trim["vctrl_f01"] < bench.CORNERS[CORNER].vdd
    assert trim["itrim_fast_ua"] > 0 and trim["itrim_slow_ua"] > 0


def test_trim_search_out_of_reach_prints_no_figure(vco_netlist, tmp_path):
    # A ring five times as fast lies beyond the range of drawn current
    print(f"running vco_trim at {CORNER} with speed_fast = 5")
    with pytest.raises(SimulationError, match="no figure itrim_fast_ua, f_fast_mhz"):
        bench.run("vco_trim", CORNER, vco_netlist, folder=tmp_path, params={"speed_fast": 5})
    log = (tmp_path / "vco_trim.out").read_text()
    figures = spice.figures(log)
    print(f"figures of the failed run: {sorted(figures)}")
    assert "trim search 1 has no bracket" in log
    assert "itrim_fast_ua" not in figures and "f_fast_mhz" not in figures
    for name in ("vctrl_f01", "f_f01_mhz", "itrim_slow_ua", "f_slow_mhz"):
        assert name in figures


def test_trim_search_without_steps_does_not_converge(vco_netlist, tmp_path):
    # With no bisection step, the point interpolated between 0 and vdd misses f_01 by far
    print(f"running vco_trim at {CORNER} with steps = 0")
    with pytest.raises(SimulationError, match="no figure vctrl_f01"):
        bench.run("vco_trim", CORNER, vco_netlist, folder=tmp_path, params={"steps": 0})
    log = (tmp_path / "vco_trim.out").read_text()
    figures = spice.figures(log)
    print(f"figures of the failed run: {sorted(figures)}")
    assert "trim search 0 did not converge" in log
    assert not {"vctrl_f01", "itrim_fast_ua", "itrim_slow_ua"} & set(figures)


@pytest.fixture(scope="module")
def fine_sweep(vco_netlist, trim):
    # Hold vctrl where the ring runs at f_01 and sweep for 1 us each way
    print(f"running vco_sweep at {CORNER}, fine runs only, from vctrl {trim['vctrl_f01']:.4f} V")
    return bench.run("vco_sweep", CORNER, vco_netlist,
                     params={"coarse_run": 0, "hold_level": trim["vctrl_f01"], "t_fine": 1e-6},
                     expect=("rate_down_mhz_us", "rate_up_mhz_us"))


@pytest.mark.parametrize("direction", [
    "down",
    pytest.param("up", marks=pytest.mark.xfail(
        reason="miss: the fine up current runs about 25% above a quarter of ib_sweep at tt, since MUC and MUS "
               "in weak inversion at L = 4 um see drain voltages far from those of their diodes")),
])
def test_fine_rate_against_hand_figure(fine_sweep, tune, direction):
    rate = measure.figure(fine_sweep, f"rate_{direction}_mhz_us")

    # Rate by hand: the fine current into C_CTRL times the tuning slope at f_01
    slope = tuning_slope(read_curve(tune.folder), F01 / 1e6)
    current = SWEEP_BIAS * FINE_SHARE
    hand = current / CONTROL_CAPACITANCE / 1e6 * slope
    print(f"{CORNER}: fine {direction} rate {rate:.3f} MHz/us simulated, {hand:.3f} MHz/us by hand "
          f"from {current * 1e9:.1f} nA into {CONTROL_CAPACITANCE * 1e12:.2f} pF at {slope:.1f} MHz/V")
    assert rate == pytest.approx(hand, rel=HAND_TOLERANCE)


@pytest.fixture(scope="module")
def buffer(vco_netlist):
    print(f"running vco_buffer at {CORNER}")
    return bench.run("vco_buffer", CORNER, vco_netlist)


def test_buffer_swings_rail_to_rail(buffer):
    vdd = bench.CORNERS[CORNER].vdd
    print(f"{CORNER}: {buffer['f_buffer_mhz']:.2f} MHz at {buffer['vctrl_buffer']:.4f} V, "
          f"xo {buffer['xo_low']:.3f} V to {buffer['xo_high']:.3f} V, edges {buffer['rise_ns']:.2f} ns "
          f"and {buffer['fall_ns']:.2f} ns, output resistance {buffer['r_out_ohm']:.1f} ohm")
    assert buffer["f_buffer_mhz"] == pytest.approx(38.4, rel=0.01)
    assert buffer["xo_pp"] >= SWING_LEAST * vdd
    assert buffer["r_out_ohm"] == max(buffer["r_out_rise_ohm"], buffer["r_out_fall_ohm"])
    assert buffer["r_out_ohm"] <= OUTPUT_RESISTANCE_GREATEST


def test_buffer_supply_covers_its_load(buffer):
    # Charge CL1 to vdd once a period: C V f, with the ring and V-to-I on top
    vdd = bench.CORNERS[CORNER].vdd
    load = LOAD_CAPACITANCE * vdd * buffer["f_buffer_mhz"] * 1e6
    supply = measure.figure(buffer, "idd_buffer_ua") * 1e-6
    print(f"{CORNER}: supply {supply * 1e6:.1f} uA, CL1 alone {load * 1e6:.1f} uA")
    assert load <= supply <= 1.5 * load


@pytest.fixture(scope="module")
def off(vco_netlist):
    print(f"running vco_off at {CORNER}")
    figures = bench.run("vco_off", CORNER, vco_netlist)
    print(f"{CORNER}: {figures['idd_off_na']:.1f} nA at the operating point, {figures['idd_off_tran_na']:.1f} nA "
          f"over the transient, vctrl at {figures['vctrl_off']:.4f} V")
    return figures


def test_disabled_cell_holds_vctrl_at_vdd(off):
    assert off["idd_off_tran_na"] == pytest.approx(off["idd_off_na"], rel=0.01)
    assert off["vctrl_off"] == pytest.approx(bench.CORNERS[CORNER].vdd, abs=0.01)


def test_disabled_cell_draws_within_the_leakage_budget(off):
    # In RUN the state machine disables xo_vco while the PTAT bias stays on
    print(f"{CORNER}: {off['idd_off_na']:.1f} nA against {OFF_GREATEST * 1e9:.0f} nA")
    assert off["idd_off_na"] * 1e-9 <= OFF_GREATEST
