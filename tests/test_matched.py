"""Mirror and pair primitives, measured on the drawn cells"""

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hadris import bench, primitives, spice, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RATIOS = [(1, 1), (1, 2), (2, 1), (1, 3), (3, 1), (2, 3), (3, 2), (3, 3), (2, 2), (1, 4)]
UNEQUAL = [(1, 2), (1, 3), (2, 3), (1, 4), (3, 5)]


@pytest.fixture
def layout():
    return tech.new_layout()


def measure(cell, ports):
    """Return the drawn fingers, the unit count of each device and the centroids"""
    fingers = primitives.drawn_fingers(cell, ports)
    units = {device: sum(1 for finger in fingers if finger.device == device) / 2 for device in ("a", "b", "dummy")}
    return fingers, units, primitives.centroids(fingers)


def offsets(centres):
    return {device: centres[device].distance(centres["centre"]) for device in ("a", "b")}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", RATIOS, ids=lambda ratio: f"{ratio[0]}to{ratio[1]}")
def test_common_centroid_mirror_centres_both_devices(layout, ratio, kind):
    cell, ports = primitives.mirror(layout, "cm", kind, ratio, 2.0, 0.5, "common_centroid")
    _, units, centres = measure(cell, ports)
    away = offsets(centres)
    print(f"matched: {kind} mirror {ratio[0]}:{ratio[1]} {primitives.mirror_order(*ratio, 'common_centroid')}, "
          f"A {away['a'] * 1000:.1f} nm and B {away['b'] * 1000:.1f} nm from the centre")
    assert away["a"] <= tech.GRID + 1e-9
    assert away["b"] <= tech.GRID + 1e-9


@pytest.mark.parametrize("style", primitives.MIRROR_STYLES)
@pytest.mark.parametrize("ratio", RATIOS, ids=lambda ratio: f"{ratio[0]}to{ratio[1]}")
def test_mirror_units_follow_the_ratio(layout, ratio, style):
    cell, ports = primitives.mirror(layout, "cm", "nmos", ratio, 2.0, 0.5, style)
    fingers, units, _ = measure(cell, ports)
    print(f"matched: {style} mirror {ratio[0]}:{ratio[1]} draws {units}")
    assert (units["a"], units["b"], units["dummy"]) == (ratio[0], ratio[1], 2)
    assert {(finger.device, finger.gate, finger.source) for finger in fingers} == {
        ("a", "g", "s"), ("b", "g", "s"), ("dummy", "dummy", "dummy")}


@pytest.mark.parametrize("style", primitives.MIRROR_STYLES)
@pytest.mark.parametrize("ratio", UNEQUAL, ids=lambda ratio: f"{ratio[0]}to{ratio[1]}")
def test_mirror_in_both_orders_swaps_the_roles(layout, ratio, style):
    forward, forward_ports = primitives.mirror(layout, "forward", "nmos", ratio, 2.0, 0.5, style)
    backward, backward_ports = primitives.mirror(layout, "backward", "nmos", ratio[::-1], 2.0, 0.5, style)
    drawn = {}
    for name, cell, ports in [("forward", forward, forward_ports), ("backward", backward, backward_ports)]:
        fingers = primitives.drawn_fingers(cell, ports)
        drawn[name] = {device: sorted(str(finger.channel) for finger in fingers if finger.device == device)
                       for device in ("a", "b", "dummy")}
    print(f"matched: {style} {ratio[0]}:{ratio[1]} A at {drawn['forward']['a']}, "
          f"{ratio[1]}:{ratio[0]} B at {drawn['backward']['b']}")
    assert drawn["forward"]["a"] == drawn["backward"]["b"]
    assert drawn["forward"]["b"] == drawn["backward"]["a"]
    assert drawn["forward"]["dummy"] == drawn["backward"]["dummy"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("units", [1, 2, 3])
@pytest.mark.parametrize("style", primitives.PAIR_STYLES)
def test_pair_centres_both_devices(layout, style, units, kind):
    cell, ports = primitives.pair(layout, "dp", kind, 4.0, 0.5, units, style)
    fingers, counted, centres = measure(cell, ports)
    away = offsets(centres)
    print(f"matched: {kind} pair {style} of {units} units draws {counted}, "
          f"A {away['a'] * 1000:.1f} nm and B {away['b'] * 1000:.1f} nm from the centre")
    assert (counted["a"], counted["b"]) == (units, units)
    assert counted["dummy"] == 2 * len(primitives.pair_order(units, style))
    assert away["a"] <= tech.GRID + 1e-9
    assert away["b"] <= tech.GRID + 1e-9
    assert {(finger.device, finger.gate, finger.source) for finger in fingers} == {
        ("a", "g_a", "s"), ("b", "g_b", "s"), ("dummy", "dummy", "dummy")}


def test_cross_pair_puts_each_device_in_both_rows(layout):
    cell, ports = primitives.pair(layout, "dp", "nmos", 2.0, 0.5, 2, "cross")
    fingers = primitives.drawn_fingers(cell, ports)
    rows = {device: sorted({finger.channel.bottom for finger in fingers if finger.device == device})
            for device in ("a", "b")}
    print(f"matched: cross pair rows at {rows}")
    assert len(rows["a"]) == 2 and rows["a"] == rows["b"]


def test_small_cross_pair_widens_its_straps_for_the_columns(layout):
    cell, ports = primitives.pair(layout, "dp", "nmos", 0.3, 0.13, 1, "cross", dummies=False)
    span = ports["s"].box.width()
    print(f"matched: diffusion {ports['active'].box.width():.3f} um wide, straps {span:.3f} um")
    assert span > ports["active"].box.width()
    _, counted, centres = measure(cell, ports)
    assert (counted["a"], counted["b"]) == (1, 1)
    assert max(offsets(centres).values()) <= tech.GRID + 1e-9


@pytest.mark.parametrize("draw", [
    pytest.param(lambda layout: primitives.mirror(layout, "m", "nmos", (1, 3), 2.0, 0.5, dummies=False), id="mirror"),
    pytest.param(lambda layout: primitives.pair(layout, "p", "pmos", 2.0, 0.5, 2, "cross", dummies=False),
                 id="cross"),
])
def test_without_dummies(layout, draw):
    cell, ports = draw(layout)
    fingers, counted, _ = measure(cell, ports)
    print(f"matched: without dummies {counted}, ports {list(ports)}")
    assert "dummy" not in ports
    assert counted["dummy"] == 0


@pytest.mark.parametrize("draw, gates", [
    (lambda layout: primitives.mirror(layout, "m", "nmos", (2, 3), 2.0, 0.5, "common_centroid"), {"g": "Metal1"}),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, 1, "cross"), {"g_a": "Metal2", "g_b": "Metal2"}),
])
def test_ports_lie_on_their_metals(layout, draw, gates):
    cell, ports = draw(layout)
    layers = {name: port.layer for name, port in ports.items()}
    print(f"matched: ports {layers}")
    expected = {**gates, "s": "Metal2", "d_a": "Metal2", "d_b": "Metal2", "dummy": "Metal2", "active": "Activ"}
    assert layers == expected
    channels = db.DBox()
    for finger in primitives.drawn_fingers(cell, ports):
        channels += finger.channel
    assert ports["active"].box.contains(channels.p1) and ports["active"].box.contains(channels.p2)


@pytest.mark.parametrize("draw", [
    pytest.param(lambda layout: primitives.mirror(layout, "m", "nmos", (1, 3), 2.0, 0.5, "common_centroid"),
                 id="mirror"),
    pytest.param(lambda layout: primitives.mirror(layout, "m", "pmos", (3, 2), 0.3, 0.13, "common_centroid"),
                 id="mirror_smallest"),
    pytest.param(lambda layout: primitives.pair(layout, "p", "nmos", 0.3, 0.13, 2, "abba"), id="abba_smallest"),
    pytest.param(lambda layout: primitives.pair(layout, "p", "pmos", 4.0, 0.5, 1, "cross"), id="cross"),
    pytest.param(lambda layout: primitives.pair(layout, "p", "nmos", 0.5, 0.13, 1, "cross"), id="cross_narrow"),
])
def test_metal_widths_and_spaces_keep_the_kit_rules(layout, draw):
    cell, _ = draw(layout)
    rules = tech.rules()
    limits = {"Metal1": ("M1.a", "M1.b"), "Metal2": ("Mn.a", "Mn.b"), "Metal3": ("Mn.a", "Mn.b")}
    found = {}
    for metal, (width, space) in limits.items():
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, metal))).merged()
        found[metal] = (region.width_check(round(rules[width] / tech.DBU)).count(),
                        region.space_check(round(rules[space] / tech.DBU)).count())
    print(f"matched: width and space markers by metal {found}")
    assert all(markers == (0, 0) for markers in found.values())


def test_pmos_cell_has_one_well(layout):
    cell, _ = primitives.pair(layout, "p", "pmos", 4.0, 0.5, 1, "cross")
    well = db.Region(cell.begin_shapes_rec(tech.layer(layout, "NWell"))).merged()
    print(f"matched: NWell in {well.count()} polygon")
    assert well.count() == 1


@pytest.mark.parametrize("ratio, message", [
    ((0, 1), "ratio count n = 0 is under its least value 1"),
    ((1, 0), "ratio count m = 0 is under its least value 1"),
    ((-1, 2), "ratio count n = -1 is under its least value 1"),
    ((2, -3), "ratio count m = -3 is under its least value 1"),
    ((1.5, 2), "ratio count n must be a whole number, not 1.5"),
    ((1, 2.0), "ratio count m must be a whole number, not 2.0"),
    ((True, 2), "ratio count n must be a whole number, not True"),
    ((1, 2, 3), r"ratio must be two unit counts \(n, m\), not \(1, 2, 3\)"),
    ("12", "ratio must be two unit counts"),
    (3, "ratio must be two unit counts"),
])
def test_mirror_refuses_a_bad_ratio(layout, ratio, message):
    with pytest.raises(ValueError, match=message):
        primitives.mirror(layout, "m", "nmos", ratio, 2.0, 0.5)


@pytest.mark.parametrize("width, length, message", [
    (-2.0, 0.5, "unit width = -2.0 um is under the kit's minimum of 0.3 um"),
    (2.0, -0.5, "length = -0.5 um is under the kit's minimum of 0.13 um"),
    (0.0, 0.5, "unit width = 0.0 um is under"),
    (0.295, 0.5, "unit width = 0.295 um is under the kit's minimum of 0.3 um"),
    (2.003, 0.5, "unit width = 2.003 um is off the kit's 5 nm grid"),
    (2.0, 0.502, "length = 0.502 um is off the kit's 5 nm grid"),
    (2.005, 0.5, "unit width = 2.005 um gives two fingers of 1.0025 um, off the kit's 5 nm grid"),
    (0.55, 0.5, "unit width = 0.55 um gives fingers of 0.275 um, which under 0.3 um must be a multiple of 10 nm"),
    (float("nan"), 0.5, "unit width must be a finite number in um"),
    (2.0, None, "length must be a finite number in um"),
])
@pytest.mark.parametrize("primitive", ["mirror", "pair"])
def test_refuses_a_bad_size(layout, primitive, width, length, message):
    with pytest.raises(ValueError, match=message):
        if primitive == "mirror":
            primitives.mirror(layout, "m", "nmos", (1, 2), width, length)
        else:
            primitives.pair(layout, "p", "nmos", width, length)


@pytest.mark.parametrize("width, length", [(0.3, 0.13), (0.6, 0.13)])
def test_smallest_sizes_are_drawn(layout, width, length):
    cell, ports = primitives.pair(layout, "p", "nmos", width, length, 1, "abba")
    _, counted, _ = measure(cell, ports)
    print(f"matched: pair of {width} um units at {length} um draws {counted}")
    assert (counted["a"], counted["b"]) == (1, 1)


@pytest.mark.parametrize("call, message", [
    (lambda layout: primitives.mirror(layout, "m", "nmos", (1, 2), 2.0, 0.5, "centroid"),
     "style must be interdigitated or common_centroid, not 'centroid'"),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, 1, "interdigitated"),
     "style must be abba or cross, not 'interdigitated'"),
    (lambda layout: primitives.mirror(layout, "m", "nfet", (1, 2), 2.0, 0.5), "kind must be nmos or pmos, not 'nfet'"),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, 0), "units = 0 is under its least value 1"),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, -2), "units = -2 is under its least value 1"),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, 1.5), "units must be a whole number, not 1.5"),
    (lambda layout: primitives.pair(layout, "p", "nmos", 2.0, 0.5, 1, "abba", dummies="yes"),
     "dummies must be True or False, not 'yes'"),
])
def test_refuses_a_bad_choice(layout, call, message):
    with pytest.raises(ValueError, match=message):
        call(layout)


def test_refuses_a_name_in_use(layout):
    primitives.mirror(layout, "m", "nmos", (1, 2), 2.0, 0.5)
    with pytest.raises(ValueError, match="cell name 'm' is already in the layout"):
        primitives.pair(layout, "m", "nmos", 2.0, 0.5)


@pytest.mark.parametrize("n, m, order", [
    (1, 3, "bbab"), (3, 1, "aaba"), (2, 2, "abab"), (1, 1, "ab"), (2, 3, "babab"), (3, 2, "ababa"), (0, 2, "bb"),
])
def test_spread_places_each_unit_in_its_share(n, m, order):
    first = "a" if n >= m else "b"
    print(f"matched: {n}:{m} spreads as {primitives.spread(n, m, first)}")
    assert primitives.spread(n, m, first) == order


@pytest.mark.parametrize("owners, nets", [
    ("aabb", ["s", "d_a", "s", "d_b", "s"]),
    ("abba", ["d_a", "s", "d_b", "s", "d_a"]),
    ("baab", ["d_b", "s", "d_a", "s", "d_b"]),
    ("aaabbb", ["d_a", "s", "d_a", "s", "d_b", "s", "d_b"]),
])
def test_stripe_nets(owners, nets):
    assert primitives.stripe_nets(owners) == nets


def test_stripe_nets_refuse_an_odd_run_between_sources():
    with pytest.raises(ValueError, match="fingers 2 to 2 of row 'aabaa' lie between two sources"):
        primitives.stripe_nets("aabaa")


def test_measure_refuses_ports_on_one_net(layout):
    cell, ports = primitives.mirror(layout, "m", "nmos", (1, 2), 2.0, 0.5)
    source, drain = ports["s"].box, ports["d_a"].box
    x = source.left + 0.05
    tech_layer = tech.layer(layout, "Metal2")
    cell.shapes(tech_layer).insert(db.DBox(x, min(source.bottom, drain.bottom), x + 0.3, max(source.top, drain.top)))
    with pytest.raises(ValueError, match="ports s and d_a are one net"):
        primitives.drawn_fingers(cell, ports)


def test_measure_refuses_a_port_off_its_metal(layout):
    cell, ports = primitives.mirror(layout, "m", "nmos", (1, 2), 2.0, 0.5)
    ports["d_b"] = ports["d_b"].moved(db.DVector(0, 50.0))
    with pytest.raises(ValueError, match="port d_b has no Metal2"):
        primitives.drawn_fingers(cell, ports)


def test_measure_follows_the_drawing_not_the_names(layout):
    cell, ports = primitives.mirror(layout, "m", "nmos", (1, 3), 2.0, 0.5)
    ports["d_a"], ports["d_b"] = ports["d_b"], ports["d_a"]
    _, counted, _ = measure(cell, ports)
    print(f"matched: with the drain ports swapped the drawing counts {counted}")
    assert (counted["a"], counted["b"]) == (3, 1)


def test_centroids_need_both_devices():
    with pytest.raises(ValueError, match="no finger of device B"):
        primitives.centroids([primitives.Finger(db.DBox(0, 0, 1, 1), "g", "d_a", "s")])


def test_mirror_netlist_carries_the_ratio(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("scripts", "xschem"):
        shutil.copytree(ROOT / folder, tree / folder)
    shutil.copy(CASES / "mirror_ratio.sch", tree / "xschem/mirror_ratio.sch")
    print("matched: netlisting tests/cases/mirror_ratio.sch, mirrors of 1:3 and 3:1")
    result = subprocess.run([str(tree / "scripts/netlist.sh"), "mirror_ratio"], cwd=tree,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # Hold each output at its diode's voltage, so that only the widths set the ratio
    deck = "\n".join([
        "mirror ratio", bench.header("tt", [tree / "build/netlist/mirror_ratio.spice"]),
        "iref1 0 a1 dc 10u", "eout1 b1 0 a1 0 1", "iref2 0 a2 dc 10u", "eout2 b2 0 a2 0 1",
        "x1 a1 b1 a2 b2 0 mirror_ratio",
        ".control", "op", "let one_to_three = -i(eout1) / 10u", "let three_to_one = -i(eout2) / 10u",
        "print one_to_three three_to_one", ".endc", ".end", ""])
    ratios = spice.run(deck, tmp_path / "run", expect=("one_to_three", "three_to_one"))
    print(f"matched: 1:3 gives {ratios['one_to_three']:.4f}, 3:1 gives {ratios['three_to_one']:.4f}")
    assert ratios["one_to_three"] == pytest.approx(3.0, rel=0.01)
    assert ratios["three_to_one"] == pytest.approx(1 / 3, rel=0.01)
