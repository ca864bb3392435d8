"""Operating point and bias loop of the core amplifier"""

import pytest

from hadris import bench, fingers, hand, limits, measure

SOURCES = ("mp", "mr")

# Aim for the bias pseudo-resistor MRB, read as "roughly": 20% either side
MRB_RANGE = (100e3 / 1.2, 300e3 * 1.2)
MRF_LEAST = 500e3


def test_headroom_at_ss_cold(amp_op):
    figures = amp_op["ss_cold"]
    for device in SOURCES:
        print(f"ss_cold {device}: Vsd {figures[device + '_vsd']:.3f} V, "
              f"Vdsat {figures[device + '_vdsat']:.3f} V, margin {limits.headroom(figures, device) * 1e3:.0f} mV")
    device, margin = limits.check_headroom(figures, SOURCES)
    print(f"least headroom at ss_cold: {device}, {margin * 1e3:.0f} mV")


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_headroom_at_other_corners(amp_op, corner):
    figures = amp_op[corner]
    for device in SOURCES:
        print(f"{corner} {device}: Vsd {figures[device + '_vsd']:.3f} V, "
              f"Vdsat {figures[device + '_vdsat']:.3f} V, margin {limits.headroom(figures, device) * 1e3:.0f} mV")
    limits.check_headroom(figures, SOURCES)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_vdsat_against_hand_estimate(amp_op, corner):
    figures = amp_op[corner]
    temperature = bench.CORNERS[corner].temp
    for device in SOURCES:
        model = measure.figure(figures, f"{device}_vdsat")
        estimate = hand.vdsat(measure.figure(figures, f"i_{device}_ua") * 1e-6,
                              measure.figure(figures, f"{device}_gm_ms") * 1e-3, temperature)
        print(f"{corner} {device}: Vdsat {model * 1e3:.1f} mV from the model, {estimate * 1e3:.1f} mV by hand")
        assert estimate == pytest.approx(model, rel=0.25)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_vsd_from_nodes_matches_model(amp_op, corner):
    figures = amp_op[corner]
    for device in SOURCES:
        assert measure.figure(figures, f"{device}_vsd") == pytest.approx(
            measure.figure(figures, f"{device}_vds_model"), abs=1e-4)


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_pseudo_resistors(amp_op, corner):
    figures = amp_op[corner]
    bias = measure.figure(figures, "r_mrb_kohm") * 1e3
    feedback = measure.figure(figures, "r_mrf_kohm") * 1e3
    print(f"{corner}: MRB {bias / 1e3:.0f} kohm, MRF1 + MRF2 {feedback / 1e3:.0f} kohm")
    assert MRB_RANGE[0] <= bias <= MRB_RANGE[1]
    assert feedback >= MRF_LEAST


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_bias_loop_settles(corner, netlist_path):
    print(f"running amp_settle at {corner}")
    figures = bench.run("amp_settle", corner, netlist_path)
    print(f"{corner}: {figures['settle_error_pct']:.2f}% of the step left 1 us after it, "
          f"overshoot {figures['overshoot_pct']:.0f}%")
    limits.check_settling(figures)


def test_extracted_fingers_map_to_the_schematic(netlist_path, extracted_path):
    finger_map = fingers.map_fingers(netlist_path, extracted_path)
    counts = {device: len(found) for device, found in finger_map.fingers.items()}
    print(f"fingers of each schematic device: {counts}")
    assert counts == {"mr": 3, "mp": 23, "moff": 1, "mrb": 1, "dp": 2,
                      "mn": 12, "men": 2, "mrf1": 1, "mrf2": 1, "dn": 2}


@pytest.mark.parametrize("corner", list(bench.CORNERS))
def test_headroom_after_extraction(amp_op_extracted, corner):
    figures, least = amp_op_extracted[corner]
    for device in SOURCES:
        print(f"{corner} extracted {device}: least finger {least[device].name}, "
              f"Vsd {figures[device + '_vsd']:.3f} V, Vdsat {figures[device + '_vdsat']:.3f} V, "
              f"margin {limits.headroom(figures, device) * 1e3:.0f} mV")
    device, margin = limits.check_headroom(figures, SOURCES)
    print(f"least headroom after extraction at {corner}: {device}, {margin * 1e3:.0f} mV")
