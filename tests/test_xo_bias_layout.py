"""PTAT bias layout"""

import re

import klayout.db as db
import pytest

from hadris import bench, checks, guards, tech
from hadris.cells import xo_bias


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(xo_bias.NAME)
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == tech.TEXT_DATATYPE:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return texts


def micro(text):
    """Return a length such as 4u or 6.2e-6 in um"""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise ValueError(f"garbled length '{text}'")
    value = float(match.group(1))
    return round(value if match.group(2) else value * 1e6, 6)


@pytest.fixture(scope="module")
def schematic():
    """Return the instances of the xo_bias subcircuit by lower-case name, as nodes and parameters"""
    text = bench.netlist(xo_bias.NAME).read_text()
    body = text.split(".subckt xo_bias", 1)[1].split(".ends", 1)[0]
    instances = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        instances[fields[0][1:].lower()] = (nodes[:-1], nodes[-1], values)
    return instances


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_bias.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_bias.NAME)
    print(f"xo_bias: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_bias.write(tmp_path))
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
