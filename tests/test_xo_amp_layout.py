"""Core amplifier layout"""

import klayout.db as db
import pytest

from hadris import checks, guards, tech
from hadris.cells import xo_amp


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_amp.write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, xo_amp.NAME)
    print(f"xo_amp: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


def test_ports_are_labelled_in_the_top_cell(tmp_path):
    layout = db.Layout()
    layout.read(str(xo_amp.write(tmp_path)))
    top = layout.cell(xo_amp.NAME)
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == tech.TEXT_DATATYPE:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    print(f"xo_amp: labels {sorted(texts)}")
    assert texts == set(xo_amp.PORTS)


def test_load_arrays_hold_their_units(tmp_path):
    layout = db.Layout()
    layout.read(str(xo_amp.write(tmp_path)))
    mim = db.Region(layout.cell(xo_amp.NAME).begin_shapes_rec(layout.layer(36, 0))).merged()
    units = sum(cap.units for cap in xo_amp.CAPACITORS.values())
    print(f"xo_amp: {mim.count()} MIM devices, {units} in the table")
    assert mim.count() == units


def test_rows_follow_the_device_table():
    rows = {kind: [name for name, _ in xo_amp.row(kind)] for kind in ("nmos", "pmos")}
    print(f"xo_amp: rows {rows}")
    assert rows == {
        "nmos": ["nmos_dummy_left", "mn", "nmos_dummy_right", "men", "mrf1", "mrf2"],
        "pmos": ["pmos_dummy_left", "mp", "pmos_dummy_right", "mr", "moff", "mrb"],
    }


@pytest.mark.parametrize("index, accepted", [(12, True), (13, False)])
def test_device_table_stripes_within_the_fingers(monkeypatch, index, accepted):
    devices = dict(xo_amp.DEVICES)
    devices["mn"] = xo_amp.Device("nmos", 120.0, 0.5, 12, dummies=True, gate=("xi", (2, index)))
    monkeypatch.setattr(xo_amp, "DEVICES", devices)
    if accepted:
        xo_amp.check_table()
    else:
        with pytest.raises(ValueError, match="mn has no stripe s13"):
            xo_amp.check_table()


def test_generator_needs_its_table_entry(tmp_path, monkeypatch):
    table = tmp_path / "guards.toml"
    table.write_text('[other]\n[[other.region]]\nname = "n"\nbox = [0.0, 0.0, 1.0, 1.0]\ntap = "ptap"\nsupply = "vss"\n')
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(guards.GuardError, match="no entry for cell xo_amp"):
        xo_amp.build(tech.new_layout())


def test_generator_refuses_a_garbled_table(tmp_path, monkeypatch):
    table = tmp_path / "guards.toml"
    table.write_text(guards.TABLE.read_text().replace('tap = "ntap"', 'tap = "nwell"'))
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(guards.GuardError, match="tap must be ptap or ntap, not 'nwell'"):
        xo_amp.build(tech.new_layout())


def test_generator_refuses_a_region_too_small(tmp_path, monkeypatch):
    text = guards.TABLE.read_text().replace("box = [0.0, 0.0, 48.0, 13.0]", "box = [0.0, 0.0, 40.0, 13.0]")
    assert "40.0, 13.0" in text
    table = tmp_path / "guards.toml"
    table.write_text(text)
    monkeypatch.setattr(guards, "TABLE", table)
    with pytest.raises(ValueError, match="leaves its guarded region"):
        xo_amp.build(tech.new_layout())
