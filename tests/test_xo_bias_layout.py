"""PTAT bias layout"""

import pytest

from hadris import checks, guards
from hadris.cells import xo_bias
from layout_views import instances, labels, micro


@pytest.fixture(scope="module")
def schematic():
    return instances(xo_bias.NAME)


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_bias.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_bias.NAME)
    print(f"xo_bias: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_bias.write(tmp_path), xo_bias.NAME)
    print(f"xo_bias: labels {sorted(texts)}")
    assert texts == set(xo_bias.PORTS)


def test_transistors_follow_the_schematic(schematic):
    drawn = {device.name: device for device in xo_bias.ORDER if not isinstance(device, str)}
    for name, device in drawn.items():
        nodes, model, values = schematic[name]
        print(f"xo_bias: {name} {nodes} {model} {values}")
        assert model == f"sg13_lv_{device.kind}"
        assert nodes[:3] == [device.drain, device.gate, device.source]
        assert (micro(values["w"]), micro(values["l"]), int(values["ng"])) == \
            (device.width, device.length, device.fingers)


def test_matched_cells_follow_the_schematic(schematic):
    pins = {"mirror": ("d_a", "d_b", "g", "s"), "pair": ("d_a", "d_b", "g_a", "g_b", "s")}
    for name, matched in xo_bias.MATCHED.items():
        nodes, model, values = schematic[f"x{name}"]
        kind = "mirror" if matched.style in ("interdigitated", "common_centroid") else "pair"
        print(f"xo_bias: {name} {nodes} {model} {values}")
        assert model == f"{kind}_{matched.kind}"
        assert dict(zip(pins[kind], nodes)) == {pin: matched.nets[pin] for pin in pins[kind]}
        assert (micro(values["w"]), micro(values["l"])) == (matched.unit_width, matched.length)
        counts = (int(values["na"]), int(values["nb"])) if kind == "mirror" else (int(values["units"]),) * 2
        assert counts == tuple(matched.ratio)


def test_npn_array_and_resistor_follow_the_schematic(schematic):
    nodes, model, values = schematic["xq"]
    assert model == "npn_array"
    assert dict(zip(("c_a", "b_a", "e_a", "c_b", "b_b", "e_b", "dummy"), nodes)) == xo_bias.NPN["nets"]
    assert int(values["ratio"]) == xo_bias.NPN["ratio"]
    nodes, model, values = schematic["xr"]
    print(f"xo_bias: resistor {nodes} {values}")
    assert model == "resistor"
    assert dict(zip(("a", "b", "dummy"), nodes)) == xo_bias.RESISTOR["nets"]
    assert int(values["segments"]) == xo_bias.RESISTOR["segments"]
    assert (micro(values["w"]), micro(values["l"])) == (xo_bias.RESISTOR["width"], xo_bias.RESISTOR["length"])


def test_risers_that_do_not_fit_a_cell_are_refused():
    places = xo_bias.riser_places(0.0, 2 * xo_bias.RISER_INSET + 2 * xo_bias.RISER_PITCH, 3)
    print(f"xo_bias: three risers at {places}")
    assert places[1] - places[0] == pytest.approx(xo_bias.RISER_PITCH)
    with pytest.raises(ValueError, match="3 risers do not fit"):
        xo_bias.riser_places(0.0, 2 * xo_bias.RISER_INSET + 2 * xo_bias.RISER_PITCH - 0.01, 3)
