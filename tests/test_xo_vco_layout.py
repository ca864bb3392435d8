"""Ring oscillator layout"""

import pytest

from hadris import bench, checks, guards, tech
from hadris.cells import xo_vco
from layout_views import labels, micro


def schematic_devices():
    """Return the transistors and resistors of the xo_vco netlist by lower-case name"""
    devices = {}
    for line in bench.netlist(xo_vco.NAME).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X") or "sg13_lv" not in line and "rppd" not in line \
                and "rhigh" not in line:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[fields[0][1:].lower()] = (fields[1:5], values)
    return devices


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_vco.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_vco.NAME)
    print(f"xo_vco: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    texts = labels(xo_vco.write(tmp_path), xo_vco.NAME)
    print(f"xo_vco: labels {sorted(texts)}")
    assert texts == set(xo_vco.PORTS)


def test_device_table_follows_the_schematic():
    drawn = {device.name: device for device in xo_vco.ORDER if not isinstance(device, str)}
    drawn.update({name: resistor for name, resistor in xo_vco.RESISTORS.items()})
    schematic = schematic_devices()
    print(f"xo_vco: {len(drawn)} devices in the layout table, {len(schematic)} in the schematic")
    assert sorted(drawn) == sorted(schematic)
    for name, (nodes, values) in schematic.items():
        device = drawn[name]
        if isinstance(device, xo_vco.Resistor):
            assert (micro(values["w"]), micro(values["l"]), int(values["b"])) == \
                (device.width, device.length, device.bends), name
            assert set(nodes[:2]) == set(device.ends), name
            continue
        assert nodes[:3] == [device.drain, device.gate, device.source], name
        assert (micro(values["w"]), micro(values["l"]), int(values["ng"])) == \
            (device.width, device.length, device.fingers), name


def rails(spans):
    """Pack rails over the given spans and return the track of each net"""
    risers = [xo_vco.Riser(net, x, 0.0) for net, xs in spans.items() for x in xs]
    _, tracks = xo_vco.assign_tracks(risers)
    return {net: index for index, track in enumerate(tracks) for net in track["nets"]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_overlapping_rails_take_two_tracks_in_either_order(order):
    spans = {"a": (0.0, 10.0), "b": (5.0, 20.0)}
    tracks = rails({net: spans[net] for net in order})
    print(f"xo_vco: rails {order} in tracks {tracks}")
    assert tracks["a"] != tracks["b"]
    assert tracks == {"a": 0, "b": 1}


@pytest.mark.parametrize("gap, shared", [(xo_vco.RAIL_SPACE + 2 * xo_vco.RAIL_OVERHANG + 0.05, True),
                                         (xo_vco.RAIL_SPACE + 2 * xo_vco.RAIL_OVERHANG - 0.05, False)])
def test_rails_share_a_track_only_with_room_between(gap, shared):
    tracks = rails({"a": (0.0, 10.0), "b": (10.0 + gap, 20.0)})
    print(f"xo_vco: gap {gap:.2f} um, tracks {tracks}")
    assert (tracks["a"] == tracks["b"]) == shared


def test_wide_rails_keep_tracks_of_their_own():
    tracks = rails({"vdd": (0.0, 5.0), "a": (20.0, 30.0)})
    print(f"xo_vco: tracks {tracks}")
    assert tracks["vdd"] != tracks["a"]


def test_resistor_with_an_even_bend_count_is_refused(monkeypatch):
    resistors = dict(xo_vco.RESISTORS)
    resistors["rco"] = xo_vco.Resistor("rhigh", 0.5, 14.0, 46, ("vctrl", "cs"))
    monkeypatch.setattr(xo_vco, "RESISTORS", resistors)
    with pytest.raises(ValueError, match="rco needs an odd number of bends"):
        xo_vco.build(tech.new_layout())


def write_table(path, nmos, pmos):
    path.write_text(f"""[xo_vco]
[[xo_vco.region]]
name = "nmos"
box = {nmos}
tap = "ptap"
supply = "vss"

[[xo_vco.region]]
name = "pmos"
box = {pmos}
tap = "ntap"
supply = "vdd"
""")


def test_channel_that_reaches_the_pmos_ring_is_refused(tmp_path, monkeypatch):
    # Keep the rows of the real table and bring the pmos row down onto the channel
    width = guards.regions("xo_vco")["nmos"].box[2]
    table = tmp_path / "guards.toml"
    write_table(table, [0.0, 0.0, width, 19.0], [0.0, 25.0, width, 50.0])
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(ValueError, match="the channel reaches"):
        xo_vco.build(tech.new_layout())


def test_row_longer_than_its_region_is_refused(tmp_path, monkeypatch):
    table = tmp_path / "guards.toml"
    write_table(table, [0.0, 0.0, 200.0, 18.0], [0.0, 34.0, 200.0, 55.0])
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(ValueError, match="leaves its guarded region"):
        xo_vco.build(tech.new_layout())
