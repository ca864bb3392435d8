"""Helpers shared by the cell generators"""

import klayout.db as db

from .. import primitives, route, tech

# Port labels stand this far in from the left end of their rails
LABEL_INSET = 0.3


def place(top, cell, x, y):
    """Insert a cell at (x, y) um and return the offset"""
    offset = db.DVector(route.snap(x), route.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return offset


def region_box(guard):
    """Return a guarded region's box in um"""
    return route.dbox(*guard.box)


def fits(cell, region, ports, name):
    """Raise unless every port of a drawn piece lies inside a box of its guarded region"""
    for port in ports.values():
        if not region.contains(port.box.p1) or not region.contains(port.box.p2):
            raise ValueError(f"{cell}: {name} leaves its guarded region {region}")


def label_ports(top, nets, rails):
    """Label each port net at the left end of its Metal2 rail"""
    for net in nets:
        rail = rails[net].box
        route.draw_label(top, "Metal2", net, rail.left + LABEL_INSET, rail.center().y)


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
