"""Core amplifier layout"""

import klayout.db as db

from hadris import checks, tech
from hadris.cells import GUARDS, xo_amp


def test_guard_rings_enclose_the_table_regions(tmp_path):
    path = xo_amp.write(tmp_path)
    failures = checks.check_guard(GUARDS, path, xo_amp.NAME)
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
    units = sum(count for count, _ in xo_amp.LOAD_ARRAYS.values())
    print(f"xo_amp: {mim.count()} MIM devices, {units} in the load arrays")
    assert mim.count() == units + 2
