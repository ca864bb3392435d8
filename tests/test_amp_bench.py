"""Negative resistance, load and supply current of the core amplifier"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hadris import bench, hand, limits, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Load target per node at tt, less the share left for wiring
LOAD_TARGET = 8.0e-12
WIRING_ALLOWANCE = 0.2e-12

# One 20 x 20 um cap_cmim unit at cap_typ: 1.5 fF/um^2 area and 40 aF/um edge
UNIT_CAPACITANCE = 1.5e-15 * 20 * 20 + 40e-18 * 2 * (20 + 20)

SUPPLY_NEAR = 90e-6
SUPPLY_TOLERANCE = 0.10
HAND_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def netlist_path():
    print("netlisting xo_amp")
    return bench.netlist("xo_amp")


@pytest.fixture(scope="module")
def negres(netlist_path):
    results = {}
    for corner in bench.CORNERS:
        print(f"running amp_negres at {corner}")
        results[corner] = bench.run("amp_negres", corner, netlist_path)
    return results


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


def test_transconductance_against_device_gm(negres, netlist_path):
    op = bench.run("amp_op", "tt", netlist_path)
    gm_input = measure.figure(op, "mn_gm_ms")
    gm_source = measure.figure(op, "mp_gm_ms")
    transfer = measure.figure(negres["tt"], "gm_ms")
    print(f"tt: Re(Y21) {transfer:.2f} mS against gm of MN {gm_input:.2f} mS and of MP {gm_source:.2f} mS")
    assert gm_input < transfer < gm_input + gm_source


def test_supply_current_at_tt(netlist_path):
    print("running amp_op at tt")
    supply = measure.figure(bench.run("amp_op", "tt", netlist_path), "idd_ua") * 1e-6
    print(f"tt: supply current {supply * 1e6:.1f} uA against {SUPPLY_NEAR * 1e6:.0f} uA")
    assert supply == pytest.approx(SUPPLY_NEAR, rel=SUPPLY_TOLERANCE)


# Measure helpers

def test_safety_at_limit_passes():
    assert limits.check_safety({"safety": 4.0}) == 4.0


def test_safety_just_below_limit_fails():
    with pytest.raises(measure.MeasureError, match="3.999"):
        limits.check_safety({"safety": 3.999})


@pytest.mark.parametrize("figures", [{}, {"safety": math.nan}, {"safety": "4.5"}, {"rn_ohm": 300.0}])
def test_safety_missing_or_garbled_fails(figures):
    with pytest.raises(measure.MeasureError):
        limits.check_safety(figures)


def test_pierce_resistance_without_shunt():
    gm, c1, c2, frequency = 3e-3, 8e-12, 8e-12, 38.39e6
    omega = 2 * math.pi * frequency
    expected = gm / (omega ** 2 * c1 * c2)
    assert hand.pierce_resistance(gm, c1, c2, 0.0, frequency) == pytest.approx(expected, rel=1e-12)


def test_pierce_resistance_with_shunt_by_hand():
    # gm = 3 mS, C1 = C2 = 8 pF, C0 = 2 pF at 38.39 MHz: omega^2 C1 C2 = 3.7237e-6 S/ohm,
    # gm / (omega^2 C1 C2) = 805.6 ohm, and the small-gm form divides it by
    # (1 + C0 (C1 + C2) / (C1 C2))^2 = 2.25 to give 358.1 ohm. The exact form
    # lies a little under it, since gm C0 is not small against omega (C1 + C2).
    result = hand.pierce_resistance(3e-3, 8e-12, 8e-12, 2e-12, 38.39e6)
    assert 0.9 * 358.1 < result < 358.1


def test_pierce_resistance_is_symmetric_in_load():
    one = hand.pierce_resistance(3e-3, 7e-12, 9e-12, 2e-12, 38.39e6)
    other = hand.pierce_resistance(3e-3, 9e-12, 7e-12, 2e-12, 38.39e6)
    assert one == pytest.approx(other, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 8e-12, 8e-12, 2e-12, 38.39e6),
    (3e-3, -8e-12, 8e-12, 2e-12, 38.39e6),
    (3e-3, 8e-12, math.nan, 2e-12, 38.39e6),
    (3e-3, 8e-12, 8e-12, -1e-12, 38.39e6),
    (3e-3, 8e-12, 8e-12, 2e-12, "38.39e6"),
])
def test_pierce_resistance_rejects_bad_input(arguments):
    with pytest.raises(measure.MeasureError):
        hand.pierce_resistance(*arguments)


def test_hand_negres_missing_figure_fails():
    figures = {"gm_ms": 3.0, "c_xi_pf": 8.0, "c_xo_pf": 8.0, "c_zero_pf": 2.0, "f_zero_mhz": 38.39}
    with pytest.raises(measure.MeasureError, match="c_mutual_pf"):
        hand.negative_resistance(figures)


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
    with pytest.raises(measure.MeasureError, match="found 0"):
        bench.variant_netlist(source, "diode", tmp_path / "out")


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


# Netlist script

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


def test_netlist_script_missing_symbol_fails(tmp_path):
    tree = netlist_tree(tmp_path)
    shutil.copy(CASES / "amp_missing_symbol.sch", tree / "xschem/amp_missing_symbol.sch")
    result = run_script(tree, "amp_missing_symbol")
    print(result.stderr)
    assert result.returncode != 0
    assert "missing symbol" in result.stderr
    assert not (tree / "build/netlist/amp_missing_symbol.spice").exists()


def test_netlist_script_without_subcircuit_fails(tmp_path):
    tree = netlist_tree(tmp_path)
    rc = tree / "xschem/xschemrc"
    rc.write_text(rc.read_text().replace("set top_is_subckt 1", "set top_is_subckt 0"))
    result = run_script(tree, "xo_amp")
    print(result.stderr)
    assert result.returncode != 0
    assert "no .subckt xo_amp" in result.stderr
    assert not (tree / "build/netlist/xo_amp.spice").exists()


def test_netlist_script_without_cells_fails(tmp_path):
    tree = netlist_tree(tmp_path)
    assert run_script(tree).returncode != 0


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_disabled_amplifier_draws_under_a_microamp(corner, netlist_path):
    figures = bench.run("amp_off", corner, netlist_path)
    print(f"amp_off at {corner}: {figures['idd_off_na']:.3g} nA, pg at {figures['v_pg_off']:.3f} V")
    limits.check_off(figures)
    assert figures["v_pg_off"] == pytest.approx(bench.CORNERS[corner].vdd, abs=0.01)


@pytest.mark.parametrize("current, accepted", [(999.0, True), (1001.0, False), (-1001.0, False)])
def test_disabled_current_limit(current, accepted):
    if accepted:
        assert limits.check_off({"idd_off_na": current}) == current
    else:
        with pytest.raises(measure.MeasureError, match="disabled supply current"):
            limits.check_off({"idd_off_na": current})


def test_disabled_current_missing():
    with pytest.raises(measure.MeasureError, match="no figure 'idd_off_na'"):
        limits.check_off({})
