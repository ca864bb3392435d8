"""Helpers shared by the cell generators"""

import klayout.db as db

from .. import primitives, route, tech


def place(top, cell, x, y):
    """Insert a cell at (x, y) um and return the offset"""
    offset = db.DVector(route.snap(x), route.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return offset


def region_box(guard):
    """Return a guarded region's box in um"""
    return route.dbox(*guard.box)


def draw_rings(layout, top, name, regions):
    """Draw a tap ring round each region of a cell's fixed guard table"""
    for region, guard in regions.items():
        ring, _ = primitives.guard_ring(layout, f"{name}_ring_{region}", region_box(guard), guard.tap)
        place(top, ring, 0, 0)


def write(folder, name, build):
    """Build a cell into a fresh layout, write it to folder/<name>.gds and return the path"""
    layout = tech.new_layout()
    build(layout)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path
