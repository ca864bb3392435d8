"""Core amplifier layout"""

import klayout.db as db

from .. import primitives, route, tech
from . import guarded_regions

NAME = "xo_amp"

# Devices as in xschem/xo_amp.sch: kind, total width, length, fingers
DEVICES = {
    "mn": ("nmos", 120.0, 0.5, 12),
    "men": ("nmos", 20.0, 0.13, 2),
    "mrf1": ("nmos", 0.15, 10.0, 1),
    "mrf2": ("nmos", 0.15, 10.0, 1),
    "mp": ("pmos", 230.0, 0.5, 23),
    "mr": ("pmos", 30.0, 0.5, 3),
    "moff": ("pmos", 1.0, 0.13, 1),
    "mrb": ("pmos", 0.5, 2.5, 1),
}
DUMMY = (10.0, 0.5)

# MIM units: count, columns, side in um
LOAD_UNIT = 20.0
LOAD_ARRAYS = {"cl1": (12, 4), "cl2": (13, 5)}
COUPLING_SIDE = 36.46
FILTER_SIDE = 25.765

# Channel rails between the rows, bottom to top
RAILS = ["vss", "en", "xi", "xo", "pg", "ib", "vdd"]
PORTS = ["xi", "xo", "en", "ib", "vdd", "vss"]
RAIL_HEIGHT = 0.6
RAIL_PITCH = 1.2

# Strap, riser and stack sizes in um
SD_HEIGHT = 0.5
RISER = 0.5
STACK = 1.7
CAP_GAP = 3.0


def place(top, cell, x, y):
    """Insert a cell at (x, y) um and return the offset"""
    offset = db.DVector(route.snap(x), route.snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return offset


def shifted(ports, offset):
    """Return a port map moved by an offset"""
    return {name: (layer, box.moved(offset)) for name, (layer, box) in ports.items()}


def sd_strap(top, boxes, y):
    """Join stripes with Via1 pads and a Metal2 strap from y up, return the strap"""
    for box in boxes:
        centre = box.center().x
        route.via_stack(top, "Metal1", "Metal2", centre - 0.15, y, centre + 0.15, y + SD_HEIGHT)
    left = min(box.center().x for box in boxes) - 0.15
    right = max(box.center().x for box in boxes) + 0.15
    return route.strap(top, "Metal2", left, y, right, y + SD_HEIGHT)


def riser(top, x, metal, start, rail, size=RISER):
    """Rise from a strap on metal at x to a Metal2 rail on a Metal3 column"""
    y = start.center().y
    if metal != "Metal3":
        route.via_stack(top, metal, "Metal3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    end = rail.center().y
    route.via_stack(top, "Metal2", "Metal3", x - RISER / 2, end - RISER / 2, x + RISER / 2, end + RISER / 2)
    (low, low_reach), (high, high_reach) = sorted([(y, size / 2), (end, RISER / 2)])
    route.strap(top, "Metal3", x - RISER / 2, low - low_reach, x + RISER / 2, high + high_reach)


def stripes(ports, parity):
    """Return the stripe boxes of one parity, 0 for sources and 1 for drains"""
    count = sum(1 for name in ports if name.startswith("s") and name[1:].isdigit())
    return [ports[f"s{index}"][1] for index in range(parity, count, 2)]


def tie_stripes(top, ports, gate, ring_edge):
    """Tie a dummy's stripes and gate to a ring side with Metal1"""
    for box in stripes(ports, 0) + stripes(ports, 1):
        low = min(box.bottom, gate.bottom, ring_edge)
        high = max(box.top, gate.top, ring_edge)
        route.rect(top, "Metal1", box.left, low, box.right, high)


def fits(region, boxes, name):
    """Raise unless every box lies inside the guarded region"""
    for box in boxes:
        if not region.contains(box.p1) or not region.contains(box.p2):
            raise ValueError(f"{NAME}: {name} leaves its guarded region {region}")


def stack_up(top, x, y, metal):
    """Stack from Metal3 to metal in a square centred at (x, y), return the box"""
    return route.via_stack(top, "Metal3", metal, x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)[metal]


def build(layout):
    """Draw xo_amp into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guarded_regions(NAME)
    nmos_region = route.dbox(*regions["nmos"]["box"])
    pmos_region = route.dbox(*regions["pmos"]["box"])

    # Draw the devices and their dummies
    cells = {}
    for name, (kind, width, length, fingers) in DEVICES.items():
        gate_side = "top" if kind == "nmos" else "bottom"
        cells[name] = primitives.transistor(layout, f"{NAME}_{name}", kind, width, length, fingers, gate_side)
    for kind in ("nmos", "pmos"):
        for side in ("left", "right"):
            cells[f"{kind}_dummy_{side}"] = primitives.dummies(
                layout, f"{NAME}_{kind}_dummy_{side}", kind, 1, DUMMY[0], DUMMY[1],
                "top" if kind == "nmos" else "bottom")

    # Place the rows inside their rings
    rows = {
        "nmos": ["nmos_dummy_left", "mn", "nmos_dummy_right", "men", "mrf1", "mrf2"],
        "pmos": ["pmos_dummy_left", "mp", "pmos_dummy_right", "mr", "moff", "mrb"],
    }
    ports = {}
    for row, names in rows.items():
        region = nmos_region if row == "nmos" else pmos_region
        x = region.left + 1.0
        for name in names:
            cell, local = cells[name]
            height = local["active"][1].height()
            y = region.bottom + 1.5 if row == "nmos" else region.top - 1.5 - height
            ports[name] = shifted(local, place(top, cell, x, y))
            x += local["active"][1].width() + (0.7 if name in ("mn", "mp") or "left" in name else 2.5)
            fits(region.enlarged(-0.5, -0.5), [box for _, box in ports[name].values()], name)

    # Draw the guard rings from the fixed table
    for region_name, region in regions.items():
        ring, _ = primitives.guard_ring(layout, f"{NAME}_ring_{region_name}", route.dbox(*region["box"]),
                                        region["tap"])
        place(top, ring, 0, 0)

    # Lay the channel rails
    cap_left = max(nmos_region.right, pmos_region.right) + primitives.RING_WIDTH + CAP_GAP
    channel = nmos_region.top + primitives.RING_WIDTH + 0.4
    rails = {}
    for index, net in enumerate(RAILS):
        y = channel + index * RAIL_PITCH
        rails[net] = route.dbox(nmos_region.left, y, cap_left, y + RAIL_HEIGHT)

    # Tie the rings to the supply rails
    ptap_top = nmos_region.top + primitives.RING_WIDTH / 2
    ntap_bottom = pmos_region.bottom - primitives.RING_WIDTH / 2
    for x in (nmos_region.left + 0.5, min(nmos_region.right, pmos_region.right) - 1.0):
        route.rect(top, "Metal1", x, ptap_top, x + RISER, rails["vss"].top)
        route.via_stack(top, "Metal1", "Metal2", x, rails["vss"].bottom, x + RISER, rails["vss"].top)
        route.rect(top, "Metal1", x, rails["vdd"].bottom, x + RISER, ntap_bottom)
        route.via_stack(top, "Metal1", "Metal2", x, rails["vdd"].bottom, x + RISER, rails["vdd"].top)

    # Wire the input transistor
    mn = ports["mn"]
    gate = mn["g"][1]
    drain = sd_strap(top, stripes(mn, 1), mn["active"][1].top - 0.2 - SD_HEIGHT)
    for index in (2, 10):
        riser(top, mn[f"s{index}"][1].center().x, "Metal1", gate, rails["xi"])
    for index in (3, 9):
        riser(top, mn[f"s{index}"][1].center().x, "Metal2", drain, rails["xo"])

    # Wire the enable footer to the input transistor's source
    men = ports["men"]
    sd_strap(top, stripes(mn, 0) + stripes(men, 1), mn["active"][1].bottom + 0.2)
    footer = sd_strap(top, stripes(men, 0), men["active"][1].top - 0.2 - SD_HEIGHT)
    riser(top, men["s0"][1].center().x, "Metal2", footer, rails["vss"])
    riser(top, men["s2"][1].center().x, "Metal1", men["g"][1], rails["en"])

    # Wire the feedback resistors in series
    first, second = ports["mrf1"], ports["mrf2"]
    riser(top, first["s0"][1].center().x, "Metal1", first["s0"][1], rails["xo"], 0.4)
    route.rect(top, "Metal1", first["s1"][1].left, first["s1"][1].bottom, second["s0"][1].right,
               second["s0"][1].top)
    riser(top, second["s1"][1].center().x, "Metal1", second["s1"][1], rails["xi"], 0.4)
    for device in (first, second):
        riser(top, device["g"][1].center().x, "Metal1", device["g"][1], rails["en"])

    # Wire the current source and its reference
    for name, drain_net, sources, drains, gates in (("mp", "xo", (4, 18), (5, 17), (10, 12)),
                                                    ("mr", "ib", (2,), (1,), (3,))):
        device = ports[name]
        drain = sd_strap(top, stripes(device, 1), device["active"][1].bottom + 0.2)
        source = sd_strap(top, stripes(device, 0), device["active"][1].top - 0.2 - SD_HEIGHT)
        for index in sources:
            riser(top, device[f"s{index}"][1].center().x, "Metal2", source, rails["vdd"])
        for index in drains:
            riser(top, device[f"s{index}"][1].center().x, "Metal2", drain, rails[drain_net])
        for index in gates:
            riser(top, device[f"s{index}"][1].center().x, "Metal1", device["g"][1], rails["pg"])

    # Wire the disable switch
    moff = ports["moff"]
    pmos_ring_top = pmos_region.top + primitives.RING_WIDTH / 2
    source = moff["s0"][1]
    route.rect(top, "Metal1", source.left, source.bottom, source.right, pmos_ring_top)
    drain = moff["s1"][1]
    riser(top, drain.center().x, "Metal1", route.dbox(drain.left, drain.top - 0.5, drain.right, drain.top - 0.1),
          rails["pg"], 0.4)
    gate = moff["g"][1]
    reach = route.rect(top, "Metal1", gate.left - 1.2, gate.bottom, gate.right, gate.top)
    riser(top, gate.left - 0.9, "Metal1", reach, rails["en"])

    # Wire the bias resistor
    mrb = ports["mrb"]
    riser(top, mrb["s0"][1].center().x, "Metal1", mrb["s0"][1], rails["pg"], 0.4)
    riser(top, mrb["s1"][1].center().x, "Metal1", mrb["s1"][1], rails["ib"], 0.4)
    riser(top, mrb["g"][1].center().x, "Metal1", mrb["g"][1], rails["vss"])

    # Tie the dummies to the rings
    nmos_ring_bottom = nmos_region.bottom - primitives.RING_WIDTH / 2
    for name in ("nmos_dummy_left", "nmos_dummy_right"):
        tie_stripes(top, ports[name], ports[name]["g"][1], nmos_ring_bottom)
    for name in ("pmos_dummy_left", "pmos_dummy_right"):
        tie_stripes(top, ports[name], ports[name]["g"][1], pmos_ring_top)

    # Draw the capacitors
    below = rails["vss"].bottom - CAP_GAP
    above = rails["vdd"].top + CAP_GAP
    x = cap_left
    caps = {}
    for name, (count, columns) in LOAD_ARRAYS.items():
        cell, local = primitives.mim_array(layout, f"{NAME}_{name}", count, columns, LOAD_UNIT, LOAD_UNIT)
        height = local["bottom"][1].height()
        y = below - height if name == "cl1" else above
        offset = place(top, cell, x - local["bottom"][1].left, y - local["bottom"][1].bottom)
        caps[name] = shifted(local, offset)
    x = max(caps["cl1"]["bottom"][1].right, caps["cl2"]["bottom"][1].right) + CAP_GAP + 1.0
    for name, side in (("cc", COUPLING_SIDE), ("cf", FILTER_SIDE)):
        cell, local = primitives.mim_array(layout, f"{NAME}_{name}", 1, 1, side, side)
        height = local["bottom"][1].height()
        y = below - height if name == "cc" else above
        offset = place(top, cell, x - local["bottom"][1].left, y - local["bottom"][1].bottom)
        caps[name] = shifted(local, offset)

    # Extend the rails under the capacitors and label the ports
    right = max(cap["bottom"][1].right for cap in caps.values()) + 1.0
    for net, rail in rails.items():
        rails[net] = route.strap(top, "Metal2", rail.left, rail.bottom, right, rail.top)
    for net in PORTS:
        rail = rails[net]
        route.label(top, "Metal2", net, rail.left + 0.3, rail.center().y)

    # Join each plate to its rail
    plates = [("cl1", "xi", "vss"), ("cl2", "xo", "vss"), ("cc", "pg", "xi"), ("cf", "ib", "vdd")]
    for name, top_net, bottom_net in plates:
        plate = caps[name]["bottom"][1]
        upper = caps[name]["top"][1]
        above_rails = plate.bottom > rails["vdd"].top
        y = (plate.bottom - CAP_GAP / 2) if above_rails else (plate.top + CAP_GAP / 2)
        shift = 2.0 if above_rails else 6.0
        x_top = plate.left + shift + STACK / 2
        x_bottom = plate.right - shift - STACK / 2

        # Reach the top plate with TopMetal1
        landing = stack_up(top, x_top, y, "TopMetal1")
        near = upper.bottom if above_rails else upper.top
        route.rect(top, "TopMetal1", landing.left, min(landing.center().y, near),
                   landing.right, max(landing.center().y, near))
        riser(top, x_top, "Metal3", landing, rails[top_net], STACK)

        # Reach the bottom plate with a Metal5 tab
        tab = stack_up(top, x_bottom, y, "Metal5")
        edge = plate.bottom if above_rails else plate.top
        route.rect(top, "Metal5", tab.left, min(tab.center().y, edge), tab.right, max(tab.center().y, edge))
        riser(top, x_bottom, "Metal3", tab, rails[bottom_net], STACK)
    return top


def write(folder):
    """Write build/gds/xo_amp.gds and return its path"""
    layout = tech.new_layout()
    build(layout)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    return path
