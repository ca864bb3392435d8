"""Vias, straps and pin labels"""

import math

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


def rect(cell, layer_name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer and return its box"""
    box = dbox(x1, y1, x2, y2)
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {layer_name} rectangle {box}")
    cell.shapes(tech.layer(cell.layout(), layer_name)).insert(box)
    return box


def strap(cell, metal, x1, y1, x2, y2):
    """Draw a metal strap, refusing one under the metal's minimum width"""
    box = dbox(x1, y1, x2, y2)
    narrow = min(box.width(), box.height())
    if narrow < min_width(metal) - 1e-6:
        raise ValueError(f"width {narrow:.3f} um of a {metal} strap is under the minimum {min_width(metal)} um")
    return rect(cell, metal, box.left, box.bottom, box.right, box.top)


def cut_array(cell, cut, box):
    """Fill a box with the most cuts that fit, centred, and return how many"""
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
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Join two metals over a box with every cut and metal between them

    bottom may be 'Activ' or 'GatPoly' for a contact. Returns a port map of
    the box on each level.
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
    ports = {}
    for lower, upper in zip(path, path[1:]):
        cut = "Cont" if lower in ("Activ", "GatPoly") else tech.CUTS[lower]
        rules = cut_rules(cut)
        inner = box
        minimum = rules["size"] + 2 * max(rules["below"], rules["above"])
        if inner.width() < minimum or inner.height() < minimum:
            raise ValueError(f"a via stack box of {inner.width():.3f} x {inner.height():.3f} um is under the "
                             f"{minimum:.2f} um that {cut} needs")
        cut_array(cell, cut, inner.enlarged(-max(rules["below"], rules["above"]) + rules["below"],
                                            -max(rules["below"], rules["above"]) + rules["below"]))
        for level in (lower, upper):
            if level not in ports:
                rect(cell, level, box.left, box.bottom, box.right, box.top)
                ports[level] = box
    return ports


def label(cell, metal, text, x, y):
    """Place a port label, a text of the pin purpose on a metal"""
    layer = tech.layer(cell.layout(), metal, tech.TEXT_DATATYPE)
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def pin(cell, metal, text, x1, y1, x2, y2):
    """Draw a labelled port: the metal, its pin shape and its label at the centre"""
    box = strap(cell, metal, x1, y1, x2, y2)
    cell.shapes(tech.layer(cell.layout(), metal, tech.PIN_DATATYPE)).insert(box)
    label(cell, metal, text, box.center().x, box.center().y)
    return box
