"""Zero-phase detector layout"""

import klayout.db as db
import pytest

from hadris import checks, guards, logic, primitives, tech
from hadris.cells import rows, xo_zpd
from layout_views import instances, labels, micro


@pytest.fixture(scope="module")
def schematic():
    return instances(xo_zpd.NAME)


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_zpd.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_zpd.NAME)
    print(f"xo_zpd: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_zpd.write(tmp_path), xo_zpd.NAME)
    print(f"xo_zpd: labels {sorted(texts)}")
    assert texts == set(xo_zpd.PORTS)


def test_devices_follow_the_schematic(schematic):
    drawn = {device.name.lower(): device for device in xo_zpd.transistors()}
    transistors = {name for name, (_, model, _) in schematic.items() if model.startswith("sg13_lv_")}
    print(f"xo_zpd: {len(drawn)} transistors drawn, {len(transistors)} in the schematic")
    assert set(drawn) == transistors
    for name, device in drawn.items():
        nodes, model, values = schematic[name]
        assert model == f"sg13_lv_{device.kind}", name
        assert nodes[:3] == [device.drain, device.gate, device.source], name
        assert (micro(values["w"]), micro(values["l"]), int(values["ng"])) == \
            (device.width, device.length, device.fingers), name


def test_resistors_follow_the_schematic(schematic):
    for name, resistor in xo_zpd.RESISTORS.items():
        nodes, model, values = schematic[name.lower()]
        print(f"xo_zpd: {name} {nodes} {model} {values}")
        assert model == resistor.model
        assert nodes == [*resistor.ends, "vss"]
        assert (micro(values["w"]), micro(values["l"]), int(values["b"])) == \
            (resistor.width, resistor.length, resistor.bends)


def test_capacitors_follow_the_schematic(schematic):
    # Top plate first
    for cap in xo_zpd.CAPACITORS:
        nodes, model, values = schematic[cap["name"].lower()]
        print(f"xo_zpd: {cap['name']} {nodes} {model} {values}")
        assert model == "cap_cmim"
        assert nodes == [cap["top"], cap["bottom"]]
        assert (micro(values["w"]), micro(values["l"])) == (cap["width"], cap["length"])


def test_flip_flop_comes_from_the_logic_table():
    drawn = [device for device in xo_zpd.transistors() if device.name.startswith("MFF")]
    print(f"xo_zpd: {len(drawn)} flip-flop devices, {len(xo_zpd.transistors())} MOSFETs in all")
    assert drawn == logic.flip_flop("MFF", "d", "clk", "en", "q")


def test_no_finger_is_wider_than_the_limit():
    widest = max(device.width / device.fingers for device in xo_zpd.transistors())
    split = {device.name: device.fingers for device in xo_zpd.transistors() if device.width > xo_zpd.FINGER_WIDTH}
    print(f"xo_zpd: widest finger {widest:g} um, split devices {split}")
    assert widest <= xo_zpd.FINGER_WIDTH
    assert split == {"MS11": 4, "MS12": 4, "MS21": 4, "MS22": 4}


def test_capacitors_stand_side_by_side_in_table_order(tmp_path):
    layout = db.Layout()
    layout.read(str(xo_zpd.write(tmp_path)))
    top = layout.cell(xo_zpd.NAME)
    places = {}
    for instance in top.each_inst():
        for cap in xo_zpd.CAPACITORS:
            if instance.cell.name == f"{xo_zpd.NAME}_{cap['name']}":
                places[cap["name"]] = instance.dbbox()
    boxes = [places[cap["name"]] for cap in xo_zpd.CAPACITORS]
    print(f"xo_zpd: capacitors at {[str(box) for box in boxes]}")
    assert len(boxes) == len(xo_zpd.CAPACITORS)
    assert all(left.right + rows.CAP_GAP <= right.left + 1e-6 for left, right in zip(boxes, boxes[1:]))
    assert len({round(box.bottom, 3) for box in boxes}) == 1


@pytest.mark.parametrize("side, inset", [(6.0, None), (9.0, rows.TAB_INSET), (26.0, rows.TAB_INSET)])
def test_plate_tabs_keep_apart_on_a_narrow_plate(side, inset):
    _, ports = primitives.mim_array(tech.new_layout(), "cap", 1, 1, side, side)
    plate = ports["bottom"].box
    upper, lower = rows.plan_tabs(0.0, plate.width(), "t", "b")
    gap = lower.x - upper.x - rows.STACK
    print(f"xo_zpd: plate {plate.width():g} um, tabs at {upper.x:g} and {lower.x:g} um, {gap:.2f} um apart")
    assert gap >= rows.TAB_SPACE - 1e-6
    if inset is not None:
        assert upper.x - rows.STACK / 2 == pytest.approx(inset)


def test_generator_refuses_a_garbled_table(tmp_path, monkeypatch):
    text = guards.TABLE.read_text()
    start = text.index("[xo_zpd]")
    garbled = text[:start] + text[start:].replace('tap = "ntap"', 'tap = "nwell"', 1)
    table = tmp_path / "guards.toml"
    table.write_text(garbled)
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(guards.GuardError, match="xo_zpd/pmos: tap must be ptap or ntap, not 'nwell'"):
        xo_zpd.build(tech.new_layout())


def test_generator_refuses_a_region_too_small(tmp_path, monkeypatch):
    box = guards.regions(xo_zpd.NAME)["nmos"].box
    old = f"box = [{box[0]}, {box[1]}, {box[2]}, {box[3]}]"
    new = f"box = [{box[0]}, {box[1]}, {box[2] - 20.0}, {box[3]}]"
    text = guards.TABLE.read_text()
    assert text.count(old) == 1
    table = tmp_path / "guards.toml"
    table.write_text(text.replace(old, new))
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(ValueError, match="leaves its guarded region"):
        xo_zpd.build(tech.new_layout())


def test_resistor_with_an_even_bend_count_is_refused(monkeypatch):
    resistors = dict(xo_zpd.RESISTORS)
    resistors["R2"] = rows.Resistor("rppd", 0.5, 15.0, 8, ("n1", "n2"))
    monkeypatch.setattr(xo_zpd, "RESISTORS", resistors)
    with pytest.raises(ValueError, match="R2 needs an odd number of bends"):
        xo_zpd.build(tech.new_layout())
