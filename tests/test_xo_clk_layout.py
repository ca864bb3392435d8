"""Clock squarer layout"""

import re

import klayout.db as db
import pytest

from hadris import bench, checks, guards, tech
from hadris.cells import xo_clk


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(xo_clk.NAME)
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
    """Return the instances of the xo_clk subcircuit by lower-case name, as nodes and parameters"""
    text = bench.netlist(xo_clk.NAME).read_text()
    body = text.split(".subckt xo_clk", 1)[1].split(".ends", 1)[0]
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
    path = xo_clk.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_clk.NAME)
    print(f"xo_clk: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_clk.write(tmp_path))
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
