"""Clock squarer layout"""

import pytest

from hadris import checks, guards
from hadris.cells import xo_clk
from layout_views import instances, labels, micro


@pytest.fixture(scope="module")
def schematic():
    return instances(xo_clk.NAME)


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_clk.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_clk.NAME)
    print(f"xo_clk: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_clk.write(tmp_path), xo_clk.NAME)
    print(f"xo_clk: labels {sorted(texts)}")
    assert texts == set(xo_clk.PORTS)


def test_devices_follow_the_schematic(schematic):
    drawn = {device.name: device for device in xo_clk.ORDER}
    transistors = {name for name, (_, model, _) in schematic.items() if model.startswith("sg13_lv_")}
    print(f"xo_clk: {len(drawn)} transistors drawn, {len(transistors)} in the schematic")
    assert set(drawn) == transistors
    for name, device in drawn.items():
        nodes, model, values = schematic[name]
        assert model == f"sg13_lv_{device.kind}", name
        assert nodes[:3] == [device.drain, device.gate, device.source], name
        assert (micro(values["w"]), micro(values["l"]), int(values["ng"])) == \
            (device.width, device.length, device.fingers), name

    # Coupling capacitor, its top plate first
    nodes, model, values = schematic["cc"]
    assert model == "cap_cmim"
    assert nodes == [xo_clk.CAPACITOR["top"], xo_clk.CAPACITOR["bottom"]]
    assert (micro(values["w"]), micro(values["l"])) == (xo_clk.CAPACITOR["width"], xo_clk.CAPACITOR["length"])
