"""Negative resistance, load and supply current of the core amplifier"""

import pytest

from hadris import bench, hand, limits, measure

# Load target per node at tt, less the share left for wiring
LOAD_TARGET = 8.0e-12
WIRING_ALLOWANCE = 0.2e-12

# One 20 x 20 um cap_cmim unit at cap_typ: 1.5 fF/um^2 area and 40 aF/um edge
UNIT_CAPACITANCE = 1.5e-15 * 20 * 20 + 40e-18 * 2 * (20 + 20)

SUPPLY_NEAR = 90e-6
SUPPLY_TOLERANCE = 0.10
HAND_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def negres(run_corners):
    return run_corners("amp_negres")


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_safety_factor(negres, corner):
    figures = negres[corner]
    print(f"{corner}: -Re(Z) = {figures['rn_ohm']:.1f} ohm, safety {figures['safety']:.2f}, "
          f"C_xi {figures['c_xi_pf']:.2f} pF, C_xo {figures['c_xo_pf']:.2f} pF, gm {figures['gm_ms']:.2f} mS")
    limits.check_safety(figures)


def test_negres_against_hand_calculation(negres):
    figures = negres["tt"]
    simulated = measure.figure(figures, "rn_ohm")
    estimate = hand.negative_resistance(figures)
    print(f"tt: -Re(Z) = {simulated:.1f} ohm simulated, {estimate:.1f} ohm by hand from gm and node capacitance")
    assert estimate == pytest.approx(simulated, rel=HAND_TOLERANCE)


@pytest.mark.parametrize("node", ["xi", "xo"])
def test_load_count_is_nearest_to_target(negres, node):
    measured = measure.figure(negres["tt"], f"c_{node}_pf") * 1e-12
    total = measured + WIRING_ALLOWANCE
    print(f"tt: C_{node} = {measured * 1e12:.2f} pF, with wiring {total * 1e12:.2f} pF "
          f"against {LOAD_TARGET * 1e12:.1f} pF, unit {UNIT_CAPACITANCE * 1e15:.1f} fF")
    assert abs(total - LOAD_TARGET) <= UNIT_CAPACITANCE / 2


@pytest.mark.parametrize("node, units", [("xi", 12), ("xo", 13)])
def test_node_capacitance_against_mim_units(negres, node, units):
    measured = measure.figure(negres["tt"], f"c_{node}_pf") * 1e-12
    mim = units * UNIT_CAPACITANCE
    print(f"tt: C_{node} = {measured * 1e12:.2f} pF simulated, {mim * 1e12:.2f} pF from {units} MIM units by hand")
    assert mim <= measured <= 1.15 * mim


def test_transconductance_against_device_gm(negres, amp_op):
    op = amp_op["tt"]
    gm_input = measure.figure(op, "mn_gm_ms")
    gm_source = measure.figure(op, "mp_gm_ms")
    transfer = measure.figure(negres["tt"], "gm_ms")
    print(f"tt: Re(Y21) {transfer:.2f} mS against gm of MN {gm_input:.2f} mS and of MP {gm_source:.2f} mS")
    assert gm_input < transfer < gm_input + gm_source


def test_supply_current_at_tt(amp_op):
    supply = measure.figure(amp_op["tt"], "idd_ua") * 1e-6
    print(f"tt: supply current {supply * 1e6:.1f} uA against {SUPPLY_NEAR * 1e6:.0f} uA")
    assert supply == pytest.approx(SUPPLY_NEAR, rel=SUPPLY_TOLERANCE)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_disabled_amplifier_draws_under_a_microamp(corner, netlist_path):
    print(f"running amp_off at {corner}")
    figures = bench.run("amp_off", corner, netlist_path)
    print(f"amp_off at {corner}: {figures['idd_off_na']:.3g} nA, pg at {figures['v_pg_off']:.3f} V")
    limits.check_off(figures)
    assert figures["v_pg_off"] == pytest.approx(bench.CORNERS[corner].vdd, abs=0.01)
