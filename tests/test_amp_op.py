"""Operating point of the core amplifier"""

import math
import shutil
from pathlib import Path

import pytest

from hadris import bench, hand, limits, measure
from hadris.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

SOURCES = ("mp", "mr")

# Aim for the bias pseudo-resistor MRB, read as "roughly": 20% either side
MRB_RANGE = (100e3 / 1.2, 300e3 * 1.2)
MRF_LEAST = 500e3


@pytest.fixture(scope="module")
def op():
    print("netlisting xo_amp")
    path = bench.netlist("xo_amp")
    results = {}
    for corner in bench.CORNERS:
        print(f"running amp_op at {corner}")
        results[corner] = bench.run("amp_op", corner, path)
    return results


def test_headroom_at_ss_cold(op):
    figures = op["ss_cold"]
    for device in SOURCES:
        print(f"ss_cold {device}: Vsd {figures[device + '_vsd']:.3f} V, "
              f"Vdsat {figures[device + '_vdsat']:.3f} V, margin {limits.headroom(figures, device) * 1e3:.0f} mV")
    device, margin = limits.check_headroom(figures, SOURCES)
    print(f"least headroom at ss_cold: {device}, {margin * 1e3:.0f} mV")


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_headroom_at_other_corners(op, corner):
    figures = op[corner]
    for device in SOURCES:
        print(f"{corner} {device}: Vsd {figures[device + '_vsd']:.3f} V, "
              f"Vdsat {figures[device + '_vdsat']:.3f} V, margin {limits.headroom(figures, device) * 1e3:.0f} mV")
    limits.check_headroom(figures, SOURCES)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_vdsat_against_hand_estimate(op, corner):
    figures = op[corner]
    temperature = bench.CORNERS[corner].temp
    for device in SOURCES:
        model = measure.figure(figures, f"{device}_vdsat")
        estimate = hand.vdsat(measure.figure(figures, f"i_{device}_ua") * 1e-6,
                            measure.figure(figures, f"{device}_gm_ms") * 1e-3, temperature)
        print(f"{corner} {device}: Vdsat {model * 1e3:.1f} mV from the model, {estimate * 1e3:.1f} mV by hand")
        assert estimate == pytest.approx(model, rel=0.25)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_vsd_from_nodes_matches_model(op, corner):
    figures = op[corner]
    for device in SOURCES:
        assert measure.figure(figures, f"{device}_vsd") == pytest.approx(
            measure.figure(figures, f"{device}_vds_model"), abs=1e-4)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_pseudo_resistors(op, corner):
    figures = op[corner]
    bias = measure.figure(figures, "r_mrb_kohm") * 1e3
    feedback = measure.figure(figures, "r_mrf_kohm") * 1e3
    print(f"{corner}: MRB {bias / 1e3:.0f} kohm, MRF1 + MRF2 {feedback / 1e3:.0f} kohm")
    assert MRB_RANGE[0] <= bias <= MRB_RANGE[1]
    assert feedback >= MRF_LEAST


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_bias_loop_settles(corner):
    print(f"running amp_settle at {corner}")
    figures = bench.run("amp_settle", corner, bench.netlist("xo_amp"))
    print(f"{corner}: {figures['settle_error_pct']:.2f}% of the step left 1 us after it, "
          f"overshoot {figures['overshoot_pct']:.0f}%")
    limits.check_settling(figures)


# Measure helpers

def sources(mp_margin, mr_margin, vdsat=0.1):
    return {"mp_vsd": vdsat + mp_margin, "mp_vdsat": vdsat, "mr_vsd": vdsat + mr_margin, "mr_vdsat": vdsat}


def test_headroom_just_above_limit_passes():
    device, margin = limits.check_headroom(sources(0.0501, 0.2))
    assert device == "mp"
    assert margin == pytest.approx(0.0501)


def test_headroom_at_limit_passes():
    limits.check_headroom(sources(0.2, 0.050))


def test_headroom_just_below_limit_fails():
    with pytest.raises(measure.MeasureError, match="mp"):
        limits.check_headroom(sources(0.0499, 0.2))


def test_headroom_picks_least_in_both_orders():
    assert limits.least_headroom(sources(0.06, 0.30)) == ("mp", pytest.approx(0.06))
    assert limits.least_headroom(sources(0.30, 0.06)) == ("mr", pytest.approx(0.06))
    with pytest.raises(measure.MeasureError, match="mr"):
        limits.check_headroom(sources(0.30, 0.0499))


def test_headroom_missing_figure_fails():
    figures = sources(0.2, 0.2)
    del figures["mr_vdsat"]
    with pytest.raises(measure.MeasureError, match="mr_vdsat"):
        limits.check_headroom(figures)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.2", None, True])
def test_headroom_garbled_figure_fails(garbled):
    figures = sources(0.2, 0.2)
    figures["mp_vsd"] = garbled
    with pytest.raises(measure.MeasureError, match="mp_vsd"):
        limits.check_headroom(figures)


def test_headroom_without_devices_fails():
    with pytest.raises(measure.MeasureError):
        limits.check_headroom(sources(0.2, 0.2), devices=())


def test_settling_at_limit_passes():
    assert limits.check_settling({"settle_error_pct": 10.0}) == 10.0


def test_settling_just_past_limit_fails():
    with pytest.raises(measure.MeasureError, match="10.01"):
        limits.check_settling({"settle_error_pct": 10.01})


@pytest.mark.parametrize("figures", [{}, {"settle_error_pct": math.nan}, {"settle_error_pct": -1.0},
                                     {"settle_error_pct": "2"}])
def test_settling_missing_or_garbled_fails(figures):
    with pytest.raises(measure.MeasureError):
        limits.check_settling(figures)


def test_vdsat_estimate_by_hand():
    # gm/Id = 20 /V at 27 C (Ut = 25.865 mV) with n = 1.3: n Ut gm/Id = 0.67249,
    # sqrt(1 + 4 IC) = 1.97403, IC = 0.72420, Vdsat = 2 Ut sqrt(0.97420) + 3 Ut
    # = 0.05106 + 0.07759 = 0.12865 V
    assert hand.vdsat(100e-6, 2e-3, 27.0) == pytest.approx(0.12865, rel=1e-3)


@pytest.mark.parametrize("ids, gm", [(0.0, 1e-3), (-1e-6, 1e-3), (1e-6, math.nan), (1e-4, 1.0)])
def test_vdsat_estimate_rejects_bad_input(ids, gm):
    with pytest.raises(measure.MeasureError):
        hand.vdsat(ids, gm, 27.0)


@pytest.mark.parametrize("case, message", [
    ("amp_op_missing.sp", "no figure"),
    ("amp_op_garbled.sp", "no figure v_xi, v_xo, v_pg"),
    ("amp_op_no_device.sp", "ngspice failed"),
])
def test_bench_without_a_figure_fails(tmp_path, monkeypatch, case, message):
    print(f"running the amp_op bench with the body {case}")
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / case, benches / "amp_op.sp")
    monkeypatch.setattr(bench, "BENCHES", benches)
    with pytest.raises(SimulationError, match=message):
        bench.run("amp_op", "tt", bench.netlist("xo_amp"), folder=tmp_path / "run")


def test_bench_with_two_decimal_points_fails(tmp_path, monkeypatch):
    print("running the amp_op bench with a figure of two decimal points")
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(CASES / "amp_op_double_point.sp", benches / "amp_op.sp")
    monkeypatch.setattr(bench, "BENCHES", benches)
    with pytest.raises(SimulationError, match="no figure .*mp_vdsat"):
        bench.run("amp_op", "tt", bench.netlist("xo_amp"), folder=tmp_path / "run")
