"""Ports, vias, straps and labels"""

import math
from dataclasses import dataclass, replace

import klayout.db as db

from . import tech

# Cut size, space and enclosures below and above, by rule name. Array spaces
# are used throughout, and every metal encloses a via on all sides by the
# larger end-of-line value.
CUT_RULES = {
    "Cont": ("Cnt.a", "Cnt.b1", "Cnt.c", "M1.c1"),
    "Via1": ("V1.a", "V1.b1", "V1.c1", "Vn.c1"),
    "Via2": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "Via3": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "Via4": ("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1"),
    "TopVia1": ("TV1.a", "TV1.b", "TV1.c", "TV1.d"),
}

MIN_WIDTH = {
    "Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a", "Metal4": "Mn.a", "Metal5": "Mn.a",
    "TopMetal1": "TM1.a",
}


@dataclass(frozen=True)
class Port:
    """A place to connect to: a box in um on a named layer, and its net where it has one"""

    name: str
    layer: str
    box: db.DBox
    net: str | None = None

    def moved(self, offset):
        """Return the port moved by a vector in um"""
        return replace(self, box=self.box.moved(offset))


class Ports(dict):
    """Ports of one drawn piece, by name"""

    def add(self, name, layer, box, net=None):
        """Add a port and return it"""
        self[name] = Port(name, layer, box, net)
        return self[name]

    def moved(self, offset):
        """Return every port moved by a vector in um"""
        return Ports({name: port.moved(offset) for name, port in self.items()})


def cut_rules(cut):
    """Return the size, space and enclosures of a cut layer in um"""
    values = [tech.rules()[name] for name in CUT_RULES[cut]]
    return dict(zip(("size", "space", "below", "above"), values))


def min_width(metal):
    """Return the kit's minimum width of a metal in um"""
    return tech.rules()[MIN_WIDTH[metal]]


def snap(value):
    """Round a coordinate in um to the kit's 5 nm grid"""
    return round(round(value / tech.GRID) * tech.GRID, 3)


def dbox(x1, y1, x2, y2):
    """Return a box in um, snapped and ordered"""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def draw_rect(into, layer_name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer of the cell `into` and return its box"""
    box = dbox(x1, y1, x2, y2)
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {layer_name} rectangle {box}")
    into.shapes(tech.layer(into.layout(), layer_name)).insert(box)
    return box


def draw_strap(into, metal, x1, y1, x2, y2, name=None, net=None):
    """Draw a metal strap into the cell `into` and return it as a port

    A strap under the metal's minimum width is refused. The port takes the
    given name, or the metal's name without one.
    """
    box = dbox(x1, y1, x2, y2)
    narrow = min(box.width(), box.height())
    if narrow < min_width(metal) - 1e-6:
        raise ValueError(f"width {narrow:.3f} um of a {metal} strap is under the minimum {min_width(metal)} um")
    draw_rect(into, metal, box.left, box.bottom, box.right, box.top)
    return Port(name or metal, metal, box, net)


def draw_cuts(into, cut, box):
    """Fill a box of the cell `into` with the most cuts that fit, centred, and return how many"""
    rules = cut_rules(cut)
    size, space = rules["size"], rules["space"]
    usable_x = box.width() - 2 * rules["below"]
    usable_y = box.height() - 2 * rules["below"]
    columns = math.floor((usable_x + space) / (size + space) + 1e-9)
    rows = math.floor((usable_y + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"a {box.width():.3f} x {box.height():.3f} um box holds no {cut}")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = snap(box.center().x - span_x / 2)
    y0 = snap(box.center().y - span_y / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            draw_rect(into, cut, x, y, x + size, y + size)
    return columns * rows


def draw_via_stack(into, bottom, top, x1, y1, x2, y2, net=None):
    """Join two levels over a box of the cell `into` with every cut and metal between them

    bottom may be 'Activ' or 'GatPoly' for a contact. Returns a port for the
    box on each level, named by the level.
    """
    levels = ["Activ", "GatPoly"] + tech.METALS
    if bottom not in levels or top not in tech.METALS:
        raise ValueError(f"no via stack from {bottom} to {top}")
    if bottom in ("Activ", "GatPoly"):
        path = [bottom] + tech.METALS[: tech.METALS.index(top) + 1]
    else:
        path = tech.METALS[tech.METALS.index(bottom): tech.METALS.index(top) + 1]
    if len(path) < 2:
        raise ValueError(f"a via stack needs two levels, not {bottom} to {top}")
    box = dbox(x1, y1, x2, y2)
    ports = Ports()
    for lower, upper in zip(path, path[1:]):
        cut = "Cont" if lower in ("Activ", "GatPoly") else tech.CUTS[lower]
        rules = cut_rules(cut)
        minimum = rules["size"] + 2 * max(rules["below"], rules["above"])
        if box.width() < minimum or box.height() < minimum:
            raise ValueError(f"a via stack box of {box.width():.3f} x {box.height():.3f} um is under the "
                             f"{minimum:.2f} um that {cut} needs")

        # Keep the cuts inside the larger of the two enclosures
        margin = -max(rules["below"], rules["above"]) + rules["below"]
        draw_cuts(into, cut, box.enlarged(margin, margin))
        for level in (lower, upper):
            if level not in ports:
                draw_rect(into, level, box.left, box.bottom, box.right, box.top)
                ports.add(level, level, box, net)
    return ports


def draw_label(into, metal, text, x, y):
    """Place a port label into the cell `into`, a text of datatype 25 on a metal, and return its port

    The label names the net of the metal shape under it, so the port's box is
    the point (x, y).
    """
    point = db.DPoint(snap(x), snap(y))
    layer = tech.layer(into.layout(), metal, tech.TEXT_DATATYPE)
    into.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(point))))
    return Port(text, metal, db.DBox(point, point), text)
