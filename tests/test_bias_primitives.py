"""npn array and resistor primitives of the PTAT bias"""

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hadris import bench, primitives, route, spice, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Space from a primitive's box to the inner edge of its guard ring in the test cells
MARGIN = 1.0

# Test cells of the sign-off run, each a primitive inside a ptap ring tied to vss
CELLS = {
    "bias_npn8": lambda layout: primitives.npn_array(layout, "npn8", 8),
    "bias_npn2": lambda layout: primitives.npn_array(layout, "npn2", 2, dummies=False),
    "bias_npn14": lambda layout: primitives.npn_array(layout, "npn14", 14, dummies=False),
    "bias_npn24": lambda layout: primitives.npn_array(layout, "npn24", 24),
    "bias_res8": lambda layout: primitives.resistor(layout, "res8", 8, 1.0, 10.0),
    "bias_res3": lambda layout: primitives.resistor(layout, "res3", 3, 0.5, 0.5, dummies=False),
    "bias_res1": lambda layout: primitives.resistor(layout, "res1", 1, 0.5, 2.0),
}


@pytest.fixture
def layout():
    return tech.new_layout()


def guarded(layout, name, draw):
    """Place a primitive inside a ptap ring and label its metal ports and vss in the top cell

    Returns the top cell, the primitive's cell and ports, and the ring's ports.
    """
    top = layout.create_cell(name)
    cell, ports = draw(layout)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    ring, ring_ports = primitives.guard_ring(layout, f"{name}_ring", cell.dbbox().enlarged(MARGIN, MARGIN), "ptap")
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))

    # Label each metal port on a copy of its shape in the top cell
    for net, port in ports.items():
        if port.layer in tech.METALS:
            box = port.box
            route.draw_rect(top, port.layer, box.left, box.bottom, box.right, box.top)
            route.draw_label(top, port.layer, net, box.center().x, box.center().y)
    outer, inner = ring_ports["ring"].box, ring_ports["inner"].box
    route.draw_rect(top, "Metal1", outer.left, outer.bottom, outer.right, inner.bottom)
    route.draw_label(top, "Metal1", "vss", outer.center().x, (outer.bottom + inner.bottom) / 2)
    return top, cell, ports, ring_ports


def units(npns):
    """Return the unit count of A, B and the dummies"""
    return {device: sum(1 for npn in npns if npn.device == device) for device in ("a", "b", "dummy")}


def pcell_table():
    """Return the PCell limits of the kit's technology file"""
    path = tech.kit_root() / tech.DECK_RULE_FILES[0]
    return json.loads(path.read_text())["pcells"]


def microns(text):
    return float(text.rstrip("u"))


def labels(top):
    """Return the metal of each label of a top cell that stands on a shape of its metal in that cell"""
    found = {}
    for metal in tech.METALS:
        shapes = db.Region(top.shapes(tech.layer(top.layout(), metal)))
        for text in top.shapes(tech.layer(top.layout(), metal, tech.TEXT_DATATYPE)).each():
            point = db.Box(text.text.trans.disp.to_p(), text.text.trans.disp.to_p()).enlarged(1)
            if shapes.interacting(db.Region(point)).count():
                found[text.text_string] = metal
    return found


def metal_markers(cell):
    """Return the width and space markers of each metal of a cell against the kit's rules"""
    rules = tech.rules()
    limits = {"Metal1": ("M1.a", "M1.b"), "Metal2": ("Mn.a", "Mn.b"), "Metal3": ("Mn.a", "Mn.b")}
    found = {}
    for metal, (width, space) in limits.items():
        region = db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), metal))).merged()
        found[metal] = (region.width_check(round(rules[width] / tech.DBU)).count(),
                        region.space_check(round(rules[space] / tech.DBU)).count())
    return found


@pytest.mark.parametrize("ratio, grid", [(2, (1, 3)), (4, (1, 5)), (6, (1, 7)), (8, (3, 3)), (10, (1, 11)),
                                         (14, (3, 5)), (20, (3, 7)), (24, (5, 5)), (48, (7, 7))])
def test_npn_grid_is_the_squarest_of_odd_rows_and_columns(ratio, grid):
    print(f"bias: 1:{ratio} stands on {primitives.npn_grid(ratio)} rows and columns")
    assert primitives.npn_grid(ratio) == grid


@pytest.mark.parametrize("dummies", [True, False])
@pytest.mark.parametrize("ratio", [2, 8, 14, 24])
def test_npn_units_follow_the_ratio(layout, ratio, dummies):
    cell, ports = primitives.npn_array(layout, "q", ratio, dummies=dummies)
    npns = primitives.drawn_npns(cell, ports)
    counted = units(npns)
    rows, columns = primitives.npn_grid(ratio)
    ring = 2 * (rows + columns) + 4 if dummies else 0
    print(f"bias: 1:{ratio} npn array, dummies {dummies}, draws {counted}")
    assert counted == {"a": 1, "b": ratio, "dummy": ring}
    assert len(npns) == 1 + ratio + ring
    terminals = {(npn.device, npn.collector, npn.base) for npn in npns}
    expected = {("a", "c_a", "b_a"), ("b", "c_b", "b_b")} | ({("dummy", "dummy", "dummy")} if dummies else set())
    assert terminals == expected


@pytest.mark.parametrize("ratio", [2, 8, 14, 24])
def test_npn_a_stands_at_the_centre(layout, ratio):
    cell, ports = primitives.npn_array(layout, "q", ratio)
    npns = primitives.drawn_npns(cell, ports)
    centres = primitives.emitter_centroids(npns)
    windows = db.DBox()
    for npn in npns:
        if npn.device in ("a", "b"):
            windows += npn.window
    middle = windows.center()
    print(f"bias: 1:{ratio} A at {centres['a']}, B at {centres['b']}, windows centred at {middle}")
    assert centres["a"].distance(db.DPoint(0, 0)) <= 1e-6
    assert centres["a"].distance(middle) <= tech.GRID + 1e-9
    assert centres["a"].distance(centres["b"]) <= tech.GRID + 1e-9


def test_npn_dummies_ring_the_array(layout):
    cell, ports = primitives.npn_array(layout, "q", 8)
    npns = primitives.drawn_npns(cell, ports)
    xs = sorted({npn.window.center().x for npn in npns})
    ys = sorted({npn.window.center().y for npn in npns})
    edge = [npn for npn in npns if npn.window.center().x in (xs[0], xs[-1]) or npn.window.center().y in (ys[0], ys[-1])]
    print(f"bias: 1:8 on {len(ys)} rows of {len(xs)} units, {len(edge)} on the edge")
    assert (len(ys), len(xs)) == (5, 5)
    assert {npn.device for npn in edge} == {"dummy"} and len(edge) == 16


def test_npn_neighbours_share_their_substrate_ring(layout):
    cell, ports = primitives.npn_array(layout, "q", 8)
    npns = primitives.drawn_npns(cell, ports)
    xs = sorted({npn.window.center().x for npn in npns})
    ys = sorted({npn.window.center().y for npn in npns})
    pitch = (round(xs[1] - xs[0], 3), round(ys[1] - ys[0], 3))
    activ = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ"))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    print(f"bias: unit pitch {pitch} um, substrate rings in {len(rings)} polygon with "
          f"{rings[0].holes() if rings else 0} holes")
    assert pitch == (5.8, 6.21)
    assert len(rings) == 1 and rings[0].holes() == 25


@pytest.mark.parametrize("dummies", [True, False])
def test_npn_ports_stand_outside_the_array(layout, dummies):
    cell, ports = primitives.npn_array(layout, "q", 8, dummies=dummies)
    array = ports["array"].box
    layers = {name: port.layer for name, port in ports.items()}
    print(f"bias: npn ports {layers}, array {array}")
    nets = ["c_a", "b_a", "e_a", "c_b", "b_b", "e_b"] + (["dummy"] if dummies else [])
    assert layers == {**{net: "Metal3" for net in nets}, "array": "Activ"}
    for net in nets:
        box = ports[net].box
        assert box.right < array.left if net in ("c_a", "b_a", "e_a", "dummy") else box.left > array.right
        assert box.width() == pytest.approx(primitives.COLUMN)
        assert box.bottom < array.center().y < box.top
    assert array.center().x == pytest.approx(0)


@pytest.mark.parametrize("ratio", [2, 8, 24])
def test_npn_metal_keeps_the_kit_widths_and_spaces(layout, ratio):
    cell, _ = primitives.npn_array(layout, "q", ratio)
    found = metal_markers(cell)
    print(f"bias: 1:{ratio} npn width and space markers by metal {found}")
    assert all(markers == (0, 0) for markers in found.values())


@pytest.mark.parametrize("a, b", [
    ((0, 0), (0.005, 0)),
    ((0, 0), (0, -0.005)),
    ((1.0, 2.0), (1.003, 2.004)),
])
def test_centroids_one_grid_step_apart_are_accepted(a, b):
    for first, second in ((a, b), (b, a)):
        print(f"bias: centroids {first} and {second} accepted")
        primitives.check_centroid(db.DPoint(*first), db.DPoint(*second))


@pytest.mark.parametrize("a, b", [
    ((0, 0), (0.006, 0)),
    ((0, 0), (0, -0.006)),
    ((1.0, 2.0), (1.004, 2.0045)),
])
def test_centroids_past_one_grid_step_are_refused(a, b):
    for first, second in ((a, b), (b, a)):
        print(f"bias: centroids {first} and {second} refused")
        with pytest.raises(ValueError, match="nm apart, over the 5 nm grid step"):
            primitives.check_centroid(db.DPoint(*first), db.DPoint(*second))


def test_npn_array_refuses_drawn_centroids_apart(layout, monkeypatch):
    monkeypatch.setattr(primitives, "emitter_centroids",
                        lambda npns: {"a": db.DPoint(0, 0), "b": db.DPoint(0.006, 0)})
    print("bias: 1:8 npn array with its drawn centroids read 6 nm apart")
    with pytest.raises(ValueError, match="6.0 nm apart"):
        primitives.npn_array(layout, "q", 8)


@pytest.mark.parametrize("ratio, message", [
    (0, "ratio = 0 is under its least value 1"),
    (-1, "ratio = -1 is under its least value 1"),
    (1, "ratio = 1 cannot be centred: its 2 units fill no grid of odd rows and odd columns"),
    (3, "ratio = 3 cannot be centred: its 4 units"),
    (7, "ratio = 7 cannot be centred: its 8 units"),
    (9, "ratio = 9 cannot be centred"),
    (8.0, "ratio must be a whole number, not 8.0"),
    ("8", "ratio must be a whole number, not '8'"),
    (True, "ratio must be a whole number, not True"),
    (None, "ratio must be a whole number, not None"),
])
def test_npn_array_refuses_a_bad_ratio(layout, ratio, message):
    print(f"bias: npn ratio {ratio!r}")
    with pytest.raises(ValueError, match=message):
        primitives.npn_array(layout, "q", ratio)


@pytest.mark.parametrize("ratio", [2, 4, 6])
def test_npn_array_draws_the_even_ratios_beside_the_refused(layout, ratio):
    cell, ports = primitives.npn_array(layout, "q", ratio, dummies=False)
    print(f"bias: 1:{ratio} draws {units(primitives.drawn_npns(cell, ports))}")
    assert units(primitives.drawn_npns(cell, ports))["b"] == ratio


@pytest.mark.parametrize("length, message", [
    (0.895, "emitter_length = 0.895 um is under the kit's minimum of 0.9 um"),
    (0.9, None),
    (0.905, "emitter_length = 0.905 um is over the kit's maximum of 0.9 um"),
    (0.9025, "emitter_length = 0.9025 um is off the kit's 5 nm grid"),
    ("0.9", "emitter_length must be a finite number in um"),
    (float("nan"), "emitter_length must be a finite number in um"),
])
def test_npn_array_emitter_length_limits(layout, length, message):
    print(f"bias: emitter length {length!r}, refusal {message}")
    if message is None:
        cell, ports = primitives.npn_array(layout, "q", 2, length, dummies=False)
        windows = {(round(npn.window.width(), 3), round(npn.window.height(), 3))
                   for npn in primitives.drawn_npns(cell, ports)}
        assert windows == {(0.07, 0.9)}
    else:
        with pytest.raises(ValueError, match=message):
            primitives.npn_array(layout, "q", 2, length)


def test_npn_emitter_limits_are_the_kit_pcell_table():
    table = pcell_table()
    limits = (microns(table["npn13G2_minWE"]), microns(table["npn13G2_maxWE"]))
    width = (microns(table["npn13G2_minLE"]), microns(table["npn13G2_maxLE"]))
    print(f"bias: kit npn13G2 emitter length {limits} um and width {width} um")
    assert limits == primitives.NPN_EMITTER_LENGTHS
    assert width == (primitives.NPN_EMITTER_WIDTH,) * 2


@pytest.mark.parametrize("call, error, message", [
    (lambda layout: primitives.npn_array(layout, "q", 8, dummies="yes"), ValueError,
     "dummies must be True or False, not 'yes'"),
    (lambda layout: primitives.npn_array(layout, "q"), TypeError, "ratio"),
    (lambda layout: primitives.resistor(layout, "r", 8, 1.0), TypeError, "length"),
    (lambda layout: primitives.resistor(layout, "r", 8, 1.0, 10.0, dummies=1), ValueError,
     "dummies must be True or False, not 1"),
])
def test_refuses_a_missing_or_garbled_argument(layout, call, error, message):
    print(f"bias: expecting {error.__name__} naming {message!r}")
    with pytest.raises(error, match=message):
        call(layout)


def test_refuses_a_name_in_use(layout):
    primitives.resistor(layout, "bias", 2, 1.0, 2.0)
    print("bias: npn array under the resistor's cell name")
    with pytest.raises(ValueError, match="cell name 'bias' is already in the layout"):
        primitives.npn_array(layout, "bias", 2)


def series(segments):
    """Return the nets from 'a' to 'b' through a row of drawn segments, or fail where the row is no series chain"""
    nets = ["a"]
    for segment in segments:
        ends = list(segment.ends)
        assert nets[-1] in ends, f"segment at {segment.bottom} does not start at {nets[-1]}"
        ends.remove(nets[-1])
        nets.append(ends[0])
    return nets


@pytest.mark.parametrize("dummies", [True, False])
@pytest.mark.parametrize("count", [1, 2, 3, 8])
def test_resistor_segments_run_in_series(layout, count, dummies):
    cell, ports = primitives.resistor(layout, "r", count, 1.0, 10.0, dummies)
    segments = primitives.drawn_segments(cell, ports)
    inner = segments[1:-1] if dummies else segments
    nets = series(inner)
    print(f"bias: {count} segments, dummies {dummies}, drawn {len(segments)}, series {' '.join(nets)}")
    assert len(segments) == count + (2 if dummies else 0)
    assert nets[-1] == "b"
    assert len(set(nets)) == count + 1
    assert not {"dummy", "a", "b"} & set(nets[1:-1])
    if dummies:
        assert segments[0].ends == segments[-1].ends == ("dummy", "dummy")


def test_resistor_links_alternate_top_and_bottom(layout):
    cell, ports = primitives.resistor(layout, "r", 8, 1.0, 10.0, dummies=False)
    segments = primitives.drawn_segments(cell, ports)
    sides = []
    for left, right in zip(segments, segments[1:]):
        shared = set(left.ends) & set(right.ends)
        sides.append("top" if shared == {left.ends[1]} else "bottom")
    print(f"bias: links {sides}")
    assert sides == ["top", "bottom"] * 3 + ["top"]


@pytest.mark.parametrize("width", [0.5, 1.0, 2.0])
def test_resistor_segments_stand_the_poly_space_apart(layout, width):
    cell, ports = primitives.resistor(layout, "r", 4, width, 2.0)
    segments = primitives.drawn_segments(cell, ports)
    gaps = {round(right.bottom.left - left.bottom.right, 3) for left, right in zip(segments, segments[1:])}
    print(f"bias: {width} um segments stand {gaps} um apart")
    assert gaps == {tech.rules()["Gat.b"]}


@pytest.mark.parametrize("count, b_side", [(1, "above"), (2, "below"), (3, "above"), (8, "below")])
def test_resistor_ports(layout, count, b_side):
    cell, ports = primitives.resistor(layout, "r", count, 1.0, 10.0)
    body = ports["body"].box
    layers = {name: port.layer for name, port in ports.items()}
    print(f"bias: {count} segments, ports {layers}, body {body}")
    assert layers == {"a": "Metal2", "b": "Metal2", "dummy": "Metal2", "body": "GatPoly"}
    assert ports["a"].box.top < body.bottom and ports["dummy"].box.top < ports["a"].box.bottom
    assert (ports["b"].box.bottom > body.top) == (b_side == "above")
    assert (ports["b"].box.top < body.bottom) == (b_side == "below")
    assert body.left == pytest.approx(-1.0 - tech.rules()["Gat.b"])
    assert body.width() == pytest.approx((count + 2) * 1.0 + (count + 1) * tech.rules()["Gat.b"])
    for net in ("a", "b", "dummy"):
        assert ports[net].box.left < body.left and ports[net].box.right > body.right


@pytest.mark.parametrize("count, width, length", [(8, 1.0, 10.0), (3, 0.5, 0.5), (1, 0.5, 2.0)])
def test_resistor_metal_keeps_the_kit_widths_and_spaces(layout, count, width, length):
    cell, _ = primitives.resistor(layout, "r", count, width, length)
    found = metal_markers(cell)
    print(f"bias: {count} x {width} / {length} resistor width and space markers {found}")
    assert all(markers == (0, 0) for markers in found.values())


@pytest.mark.parametrize("count, width, length, message", [
    (0, 1.0, 10.0, "segments = 0 is under its least value 1"),
    (-2, 1.0, 10.0, "segments = -2 is under its least value 1"),
    (1, 1.0, 10.0, None),
    (2.0, 1.0, 10.0, "segments must be a whole number, not 2.0"),
    ("8", 1.0, 10.0, "segments must be a whole number, not '8'"),
    (8, 0.495, 10.0, "width = 0.495 um is under the kit's minimum of 0.5 um"),
    (8, 0.5, 10.0, None),
    (8, 1.0, 0.495, "length = 0.495 um is under the kit's minimum of 0.5 um"),
    (8, 1.0, 0.5, None),
    (8, 1.002, 10.0, "width = 1.002 um is off the kit's 5 nm grid"),
    (8, 1.0, 10.001, "length = 10.001 um is off the kit's 5 nm grid"),
    (8, "1u", 10.0, "width must be a finite number in um"),
    (8, 1.0, None, "length must be a finite number in um"),
])
def test_resistor_limits(layout, count, width, length, message):
    print(f"bias: resistor of {count!r} segments of {width!r} x {length!r}, refusal {message}")
    if message is None:
        cell, ports = primitives.resistor(layout, "r", count, width, length)
        assert len(primitives.drawn_segments(cell, ports)) == count + 2
    else:
        with pytest.raises(ValueError, match=message):
            primitives.resistor(layout, "r", count, width, length)


def test_resistor_limits_are_the_kit_pcell_table():
    table = pcell_table()
    rules = tech.rules()
    print(f"bias: Rppd.a {rules['Rppd.a']} and Rppd.e {rules['Rppd.e']} um, PCell minimum "
          f"{table['rppd_minW']} by {table['rppd_minL']}")
    assert (rules["Rppd.a"], rules["Rppd.e"]) == (microns(table["rppd_minW"]), microns(table["rppd_minL"]))


@pytest.mark.parametrize("name", list(CELLS))
def test_sign_off_cells_keep_the_primitive_inside_its_ring(layout, name):
    top, cell, ports, ring = guarded(layout, name, CELLS[name])
    metal = db.Region(top.begin_shapes_rec(tech.layer(layout, "Metal1"))).merged()
    inner = ring["inner"].box
    drawn = cell.dbbox()
    found = labels(top)
    print(f"bias: {name} inside {inner}, drawn {drawn}, labels {found}")
    assert inner.contains(drawn.p1) and inner.contains(drawn.p2)
    closed = [polygon for polygon in metal.each() if polygon.holes() == 1]
    assert [polygon.bbox().to_dtype(tech.DBU) for polygon in closed] == [ring["ring"].box]
    assert found == {**{net: port.layer for net, port in ports.items() if port.layer in tech.METALS}, "vss": "Metal1"}


def test_schematics_carry_the_ratio_and_the_segments(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("scripts", "xschem"):
        shutil.copytree(ROOT / folder, tree / folder)
    shutil.copy(CASES / "bias_check.sch", tree / "xschem/bias_check.sch")
    print("bias: netlisting tests/cases/bias_check.sch, a 1:8 npn array and a 10-segment resistor")
    result = subprocess.run([str(tree / "scripts/netlist.sh"), "bias_check"], cwd=tree,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare the primitives with one and eight kit npn13G2 and ten kit rppd in series
    lines = ["bias check", bench.header("tt", [tree / "build/netlist/bias_check.spice"], hbt=True),
             "ia 0 a dc 10u", "ib 0 b dc 10u", "ir 0 r dc 10u", "x1 a b r 0 bias_check",
             "iaref 0 aref dc 10u", "ibref 0 bref dc 10u", "irref 0 n0 dc 10u",
             "xqaref aref aref 0 0 npn13G2 Nx=1"]
    lines += [f"xqbref{index} bref bref 0 0 npn13G2 Nx=1" for index in range(8)]
    lines += [f"xrref{index} n{index} {f'n{index + 1}' if index < 9 else '0'} 0 rppd w=1u l=10u m=1 b=0"
              for index in range(10)]
    lines += [".control", "op", "let delta_vbe = v(a) - v(b)", "let delta_reference = v(aref) - v(bref)",
              "let resistance = v(r) / 10u", "let resistance_reference = v(n0) / 10u",
              "print delta_vbe delta_reference resistance resistance_reference", ".endc", ".end", ""]
    figures = spice.run("\n".join(lines), tmp_path / "run",
                        expect=("delta_vbe", "delta_reference", "resistance", "resistance_reference"))
    print(f"bias: delta VBE {figures['delta_vbe'] * 1000:.2f} mV against {figures['delta_reference'] * 1000:.2f} mV, "
          f"resistance {figures['resistance']:.0f} ohm against {figures['resistance_reference']:.0f} ohm")
    assert figures["delta_vbe"] == pytest.approx(figures["delta_reference"], rel=1e-3)
    assert figures["delta_vbe"] > 0.05
    assert figures["resistance"] == pytest.approx(figures["resistance_reference"], rel=1e-3)
