"""Primitive sizes and limits"""

import klayout.db as db
import pytest

from hadris import primitives, route, tech


@pytest.fixture
def layout():
    return tech.new_layout()


def test_transistor_ports(layout):
    cell, ports = primitives.transistor(layout, "mn", "nmos", 10.0, 0.5, 4)
    stripes = [name for name in ports if name.startswith("s")]
    print(f"primitives: transistor with {len(stripes)} stripes, gate strap {ports['g'].box}")
    assert len(stripes) == 5
    assert ports["g"].box.bottom > ports["active"].box.top


def test_transistor_gate_strap_below(layout):
    _, ports = primitives.transistor(layout, "mp", "pmos", 10.0, 0.5, 2, gate_side="bottom")
    assert ports["g"].box.top < ports["active"].box.bottom


@pytest.mark.parametrize("width, accepted", [(0.15, True), (0.145, False)])
def test_transistor_finger_width_limit(layout, width, accepted):
    if accepted:
        primitives.transistor(layout, "m", "nmos", width, 1.0, 1)
    else:
        with pytest.raises(ValueError, match="finger width = 0.145 um is under the kit's minimum of 0.15 um"):
            primitives.transistor(layout, "m", "nmos", width, 1.0, 1)


@pytest.mark.parametrize("length, accepted", [(0.13, True), (0.125, False)])
def test_transistor_length_limit(layout, length, accepted):
    if accepted:
        primitives.transistor(layout, "m", "nmos", 1.0, length, 1)
    else:
        with pytest.raises(ValueError, match="length = 0.125 um is under"):
            primitives.transistor(layout, "m", "nmos", 1.0, length, 1)


@pytest.mark.parametrize("fingers, message", [(0, "fingers = 0 is under its least value 1"),
                                              (2.5, "fingers must be a whole number"),
                                              (True, "fingers must be a whole number")])
def test_transistor_finger_count(layout, fingers, message):
    with pytest.raises(ValueError, match=message):
        primitives.transistor(layout, "m", "nmos", 2.0, 0.5, fingers)


@pytest.mark.parametrize("length", [float("nan"), float("inf"), None, True])
def test_transistor_length_that_is_no_finite_number(layout, length):
    print(f"primitives: transistor of length {length!r}")
    with pytest.raises(ValueError, match="length must be a finite number in um"):
        primitives.transistor(layout, "m", "nmos", 1.0, length, 1)


def test_transistor_off_grid(layout):
    with pytest.raises(ValueError, match="off the kit's 5 nm grid"):
        primitives.transistor(layout, "m", "nmos", 1.0, 0.502, 1)


def test_transistor_kind(layout):
    with pytest.raises(ValueError, match="kind must be nmos or pmos"):
        primitives.transistor(layout, "m", "nfet", 1.0, 0.5, 1)


def test_dummies_count(layout):
    with pytest.raises(ValueError, match="count = 0"):
        primitives.dummies(layout, "d", "nmos", 0, 1.0, 0.5)
    _, ports = primitives.dummies(layout, "d2", "nmos", 2, 1.0, 0.5)
    assert ports["active"].box.height() == pytest.approx(1.0)


def test_guard_ring_closed(layout):
    region = db.DBox(0, 0, 10, 5)
    cell, ports = primitives.guard_ring(layout, "ring", region, "ptap")
    metal = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Metal1"))).merged()
    print(f"primitives: ring Metal1 in {metal.count()} polygon with {metal[0].holes()} hole")
    assert metal.count() == 1 and metal[0].holes() == 1
    assert ports["inner"].box == region


@pytest.mark.parametrize("width, accepted", [(0.30, True), (0.295, False)])
def test_guard_ring_width_limit(layout, width, accepted):
    region = db.DBox(0, 0, 10, 5)
    if accepted:
        primitives.guard_ring(layout, "ring", region, "ntap", width)
    else:
        with pytest.raises(ValueError, match="ring width = 0.295 um is under"):
            primitives.guard_ring(layout, "ring", region, "ntap", width)


def test_guard_ring_tap_kind(layout):
    with pytest.raises(ValueError, match="tap must be ptap or ntap"):
        primitives.guard_ring(layout, "ring", db.DBox(0, 0, 1, 1), "ptab")


def test_mim_array_units_and_plates(layout):
    cell, ports = primitives.mim_array(layout, "cl", 6, 3, 10.0, 10.0)
    mim = db.Region(cell.begin_shapes_rec(tech.layer(layout, "MIM"))).merged()
    top = db.Region(cell.begin_shapes_rec(tech.layer(layout, "TopMetal1"))).merged()
    bottom = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Metal5"))).merged()
    print(f"primitives: mim array of {mim.count()} units, top plates in {top.count()}, bottom in {bottom.count()}")
    assert (mim.count(), top.count(), bottom.count()) == (6, 1, 1)


@pytest.mark.parametrize("count, columns, message", [(0, 1, "count = 0"), (1, 0, "columns = 0"),
                                                      (1.5, 1, "count must be a whole number")])
def test_mim_array_counts(layout, count, columns, message):
    with pytest.raises(ValueError, match=message):
        primitives.mim_array(layout, "cl", count, columns, 10.0, 10.0)


def test_mim_array_partial_row(layout):
    cell, ports = primitives.mim_array(layout, "cl", 13, 5, 10.0, 10.0)
    mim = db.Region(cell.begin_shapes_rec(tech.layer(layout, "MIM"))).merged()
    top = db.Region(cell.begin_shapes_rec(tech.layer(layout, "TopMetal1"))).merged()
    print(f"primitives: 13 units in rows of 5 give {mim.count()} MIMs and {top.count()} top plate")
    assert (mim.count(), top.count()) == (13, 1)
    assert ports["top"].box.height() > 2 * 10.0


@pytest.mark.parametrize("side, refusal", [
    (1.14, None),
    (1.135, "unit width = 1.135 um is under"),
    (75.0, None),
    (75.005, "MIM.g"),
])
def test_mim_array_unit_limits(layout, side, refusal):
    print(f"primitives: mim unit of {side} um, refusal {refusal}")
    if refusal is None:
        primitives.mim_array(layout, "cl", 1, 1, side, side)
    else:
        with pytest.raises(ValueError, match=refusal):
            primitives.mim_array(layout, "cl", 1, 1, side, side)


def test_strap_under_minimum_width(layout):
    cell = layout.create_cell("top")
    route.draw_strap(cell, "Metal2", 0, 0, 5, 0.2)
    with pytest.raises(ValueError, match="width 0.195 um of a Metal2 strap is under the minimum 0.2 um"):
        route.draw_strap(cell, "Metal2", 0, 0, 5, 0.195)


def test_via_stack_too_small(layout):
    cell = layout.create_cell("top")
    ports = route.draw_via_stack(cell, "Metal1", "Metal3", 0, 0, 0.3, 0.3)
    assert set(ports) == {"Metal1", "Metal2", "Metal3"}
    with pytest.raises(ValueError, match="under the 0.29 um that Via1 needs"):
        route.draw_via_stack(cell, "Metal1", "Metal2", 0, 0, 0.28, 0.3)


def test_via_stack_needs_two_levels(layout):
    with pytest.raises(ValueError, match="two levels"):
        route.draw_via_stack(layout.create_cell("top"), "Metal2", "Metal2", 0, 0, 1, 1)


def test_ring_enclosures_come_from_the_deck():
    print(f"primitives: pSD {primitives.implant_enclosure()} um, NWell {primitives.well_enclosure()} um")
    assert primitives.implant_enclosure() == pytest.approx(tech.rules()["pSD.c"])
    assert primitives.well_enclosure() == pytest.approx(max(tech.rules()["NW.c"], tech.rules()["NW.e"]))


def test_ntap_ring_well_encloses_the_ring(layout):
    cell, ports = primitives.guard_ring(layout, "ring", db.DBox(0, 0, 10, 5), "ntap")
    well = db.Region(cell.begin_shapes_rec(tech.layer(layout, "NWell"))).bbox().to_dtype(tech.DBU)
    assert well == ports["ring"].box.enlarged(0.31, 0.31)


def test_transistor_ports_carry_name_and_layer(layout):
    _, ports = primitives.transistor(layout, "mn", "nmos", 4.0, 0.5, 2)
    assert [(port.name, port.layer) for port in ports.values()] == [
        ("s0", "Metal1"), ("s1", "Metal1"), ("s2", "Metal1"), ("active", "Activ"), ("g", "Metal1")]
    assert all(port.net is None for port in ports.values())


@pytest.mark.parametrize("parity, names", [(0, ["s0", "s2", "s4"]), (1, ["s1", "s3"])])
def test_stripes_by_parity(layout, parity, names):
    _, ports = primitives.transistor(layout, "mn", "nmos", 8.0, 0.5, 4)
    assert [port.name for port in primitives.stripes(ports, parity)] == names


def test_ports_move_together(layout):
    _, ports = primitives.transistor(layout, "mn", "nmos", 4.0, 0.5, 2)
    moved = ports.moved(db.DVector(1.5, -2.0))
    for name, port in ports.items():
        assert moved[name].box == port.box.moved(db.DVector(1.5, -2.0))
        assert (moved[name].name, moved[name].layer) == (port.name, port.layer)


def test_strap_port_names_its_net(layout):
    cell = layout.create_cell("top")
    port = route.draw_strap(cell, "Metal2", 0, 0, 5, 0.6, "vss", "vss")
    assert (port.name, port.layer, port.net) == ("vss", "Metal2", "vss")
    assert port.box == db.DBox(0, 0, 5, 0.6)
    assert route.draw_strap(cell, "Metal3", 0, 0, 5, 0.6).name == "Metal3"


def test_label_port_is_its_point_and_net(layout):
    cell = layout.create_cell("top")
    port = route.draw_label(cell, "Metal2", "xi", 1.2345, 2.0)
    texts = [shape.text_string for shape in cell.shapes(tech.layer(layout, "Metal2", tech.TEXT_DATATYPE)).each()]
    assert texts == ["xi"]
    assert (port.name, port.net, port.box) == ("xi", "xi", db.DBox(1.235, 2.0, 1.235, 2.0))


def test_via_stack_ports_name_each_level(layout):
    ports = route.draw_via_stack(layout.create_cell("top"), "Metal3", "TopMetal1", 0, 0, 1.7, 1.7, net="xi")
    assert list(ports) == ["Metal3", "Metal4", "Metal5", "TopMetal1"]
    assert {port.net for port in ports.values()} == {"xi"}
