"""Map of extracted fingers to schematic devices"""

import math
from pathlib import Path

import pytest

from hadris import bench, fingers, limits
from hadris.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "fingers_schematic.spice"


def pair_map(extracted="fingers_extracted.spice", schematic=SCHEMATIC):
    print(f"mapping {extracted} onto {Path(schematic).name}")
    return fingers.map_fingers(schematic, CASES / extracted, cell="pair")


def finger(name, model="sg13_lv_pmos"):
    return fingers.Transistor(name, model, "out", "bias", "vdd", "vdd", 10e-6, 0.5e-6, "test")


def test_map_of_a_small_cell():
    finger_map = pair_map()
    names = {device: [item.name for item in found] for device, found in finger_map.fingers.items()}
    print(f"map: {names}")
    assert names == {"ma": ["X0", "X1"], "mb": ["X2"], "dp": ["X3"]}


def test_finger_with_drain_and_source_swapped_maps():
    finger_map = pair_map()
    swapped = [item.name for item in finger_map.swapped("ma")]
    print(f"ma fingers with drain and source swapped: {swapped}")
    assert swapped == ["X1"]
    assert finger_map.swapped("mb") == ()


def test_continuation_lines_are_joined():
    finger_map = pair_map()
    assert finger_map.devices["mb"].length == pytest.approx(0.13e-6)
    assert finger_map.fingers["mb"][0].width == pytest.approx(10e-6)


def test_dummies_map_to_their_subcircuit():
    finger_map = pair_map()
    dummy = finger_map.devices["dp"]
    print(f"dummy device: {dummy.describe()}")
    assert {dummy.drain, dummy.gate, dummy.source, dummy.bulk} == {"vdd"}
    assert dummy.width == pytest.approx(10e-6)
    assert dummy.length == pytest.approx(0.5e-6)


def test_finger_that_matches_nothing_fails():
    with pytest.raises(MeasureError, match="X5 sg13_lv_nmos .* matches no schematic device"):
        pair_map("fingers_extracted_stray.spice")


def test_finger_of_another_device_type_fails():
    with pytest.raises(MeasureError, match="X5 sg13_hv_nmos .* matches no schematic device"):
        pair_map("fingers_extracted_hv.spice")


def test_ambiguous_devices_fail():
    with pytest.raises(MeasureError, match="mb1 and mb2 have the same terminals"):
        pair_map(schematic=CASES / "fingers_schematic_ambiguous.spice")


def test_repeated_schematic_instance_fails():
    with pytest.raises(MeasureError, match="XMA and XMA both take the name ma"):
        pair_map(schematic=CASES / "fingers_schematic_repeated.spice")


def test_device_without_a_finger_fails():
    with pytest.raises(MeasureError, match=r"mb \(.*\) has no finger"):
        pair_map("fingers_extracted_no_finger.spice")


@pytest.mark.parametrize("case, total", [
    ("fingers_extracted_narrow.spice", "19.9950"),
    ("fingers_extracted_wide.spice", "20.0050"),
])
def test_width_one_grid_step_off_fails(case, total):
    with pytest.raises(MeasureError, match=f"ma: its 2 fingers add up to w={total}u, not the schematic's w=20.0000u"):
        pair_map(case)


@pytest.mark.parametrize("case, message", [
    ("fingers_garbled_terminals.spice", "X1 has 3 terminals"),
    ("fingers_garbled_number.spice", "'10q' is not a number"),
    ("fingers_garbled_parameter.spice", "garbled parameter 'w='"),
    ("fingers_garbled_continuation.spice", "continuation line with no line before it"),
    ("fingers_garbled_no_ends.spice", ".subckt pair has no .ends"),
])
def test_garbled_line_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        pair_map(case)


def test_missing_extracted_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read netlist"):
        pair_map(tmp_path / "absent.spice")


def test_missing_schematic_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read netlist"):
        pair_map(schematic=tmp_path / "absent.spice")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no .subckt nokit"):
        fingers.map_fingers(SCHEMATIC, CASES / "fingers_extracted.spice", cell="nokit")


def test_probes_name_each_finger_inside_the_instance():
    expressions = fingers.probes(pair_map(), devices=("ma",))
    print(f"probes: {expressions}")
    assert expressions == {
        "x0_vds": "@n.xamp.x0.nsg13_lv_pmos[vds]",
        "x0_vdsat": "@n.xamp.x0.nsg13_lv_pmos[vdss]",
        "x1_vds": "@n.xamp.x1.nsg13_lv_pmos[vds]",
        "x1_vdsat": "@n.xamp.x1.nsg13_lv_pmos[vdss]",
    }


def test_probes_of_an_unknown_device_fail():
    with pytest.raises(MeasureError, match="no device mp"):
        fingers.probes(pair_map(), devices=("mp",))


@pytest.mark.parametrize("order", [("X0", "X1"), ("X1", "X0")])
def test_least_finger_in_both_orders(order):
    # Give X0 the lower Vds but X1 the lower headroom
    figures = {"x0_vds": 0.50, "x0_vdsat": 0.10, "x1_vds": 0.60, "x1_vdsat": 0.30}
    found, vds, vdsat = fingers.least_finger(figures, [finger(name) for name in order])
    print(f"order {order}: least finger {found.name}, {(vds - vdsat) * 1e3:.0f} mV")
    assert found.name == "X1"
    assert (vds, vdsat) == (0.60, 0.30)


def test_least_finger_decides_the_headroom_check():
    finger_map = fingers.FingerMap(
        {"mp": finger("XMP"), "mr": finger("XMR")},
        {"mp": (finger("X0"), finger("X1")), "mr": (finger("X2"),)})
    figures = {"x0_vds": 0.9, "x0_vdsat": 0.1, "x2_vds": 0.4, "x2_vdsat": 0.1}

    # Hold X1 just above and just below 50 mV of headroom
    figures.update({"x1_vds": 0.1501, "x1_vdsat": 0.1})
    values, least = fingers.source_figures(figures, finger_map)
    assert least["mp"].name == "X1"
    assert limits.check_headroom(values) == ("mp", pytest.approx(0.0501))
    figures.update({"x1_vds": 0.1499})
    values, least = fingers.source_figures(figures, finger_map)
    with pytest.raises(MeasureError, match="mp: Vsd - Vdsat = 49.9 mV"):
        limits.check_headroom(values)


def test_least_finger_without_fingers_fails():
    with pytest.raises(MeasureError, match="no finger"):
        fingers.least_finger({}, [])


@pytest.mark.parametrize("figures", [
    {"x0_vds": 0.5, "x0_vdsat": 0.1},
    {"x0_vds": 0.5, "x0_vdsat": 0.1, "x1_vds": math.nan, "x1_vdsat": 0.1},
])
def test_least_finger_with_a_missing_or_garbled_figure_fails(figures):
    with pytest.raises(MeasureError, match="x1_vds"):
        fingers.least_finger(figures, [finger("X0"), finger("X1")])


def test_probes_go_before_endc():
    text = bench.add_probes("* deck\n.control\nop\n.endc\n.end\n", {"x0_vds": "@n.xamp.x0.nsg13_lv_pmos[vds]"})
    assert text.splitlines() == ["* deck", ".control", "op", "let x0_vds = @n.xamp.x0.nsg13_lv_pmos[vds]",
                                 "print x0_vds", ".endc", ".end"]


@pytest.mark.parametrize("text", ["* deck\nop\n.end\n", "* deck\n.control\n.endc\n.control\n.endc\n.end\n"])
def test_probes_need_one_endc(text):
    with pytest.raises(MeasureError, match="one .endc"):
        bench.add_probes(text, {"x0_vds": "@n.xamp.x0.nsg13_lv_pmos[vds]"})


@pytest.mark.parametrize("name, expression", [("x0 vds", "v(xo)"), ("X0_vds", "v(xo)"), ("x0_vds", " ")])
def test_garbled_probe_fails(name, expression):
    with pytest.raises(MeasureError, match="garbled probe"):
        bench.add_probes("* deck\n.control\n.endc\n", {name: expression})
