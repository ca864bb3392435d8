"""PTAT bias layout"""

from dataclasses import dataclass

import klayout.db as db

from .. import guards, primitives, route
from . import common, rows
from .common import draw_rings, region_box
from .rows import PAD, Riser, inner, nmos, pmos

NAME = "xo_bias"

PORTS = ["en", "ib_amp", "ib_ring", "ib_sweep", "ib_zpd", "ib_clk", "ib_timer", "vdd", "vss"]


@dataclass(frozen=True)
class Matched:
    """A mirror or pair primitive of the schematic, with the net of each of its ports"""

    name: str
    kind: str
    style: str
    ratio: tuple
    unit_width: float
    length: float
    nets: dict
    dummies: bool = True


# Core pmos pair, amplifier pair and amplifier load
MATCHED = {
    "mp": Matched("mp", "pmos", "common_centroid", (2, 2), 2.0, 4.0,
                  {"d_a": "va", "d_b": "vb", "g": "vpg", "s": "vdd", "dummy": "vdd"}),
    "ma": Matched("ma", "nmos", "abba", (2, 2), 2.0, 2.0,
                  {"d_a": "o1", "d_b": "vpg", "g_a": "vb", "g_b": "va", "s": "tail", "dummy": "vss"}),
    "ml": Matched("ml", "pmos", "common_centroid", (1, 1), 2.0, 4.0,
                  {"d_a": "o1", "d_b": "vpg", "g": "o1", "s": "vdd"}, dummies=False),
}

# The npn pair at 1:8 and the PTAT resistor of ten segments
NPN = {"name": "q", "ratio": 8, "emitter_length": 0.9,
       "nets": {"c_a": "va", "b_a": "va", "e_a": "vss", "c_b": "vr", "b_b": "vr", "e_b": "vss", "dummy": "vss"}}
RESISTOR = {"name": "r", "segments": 10, "width": 1.0, "length": 10.7,
            "nets": {"a": "vb", "b": "vr", "dummy": "vss"}}

# Devices from left to right, nmos in the bottom row and pmos in the top row
ORDER = [
    # Amplifier and its tail
    "ma",
    nmos("mt", 1.0, 8.0, "tail", "vn", "vss", fingers=2),
    "ml",

    # Core pair, resistor and the nmos line
    "mp",
    "r",
    pmos("mpn", 4.0, 4.0, "vn", "vpg", "vdd", fingers=4),
    nmos("mnd", 1.0, 8.0, "vn", "vn", "vss", fingers=2),

    # Outputs
    pmos("mpr", 10.0, 4.0, "ib_ring", "vpg", "vdd", fingers=10),
    pmos("mps", 2.0, 4.0, "ib_sweep", "vpg", "vdd", fingers=2),
    nmos("mna", 5.0, 8.0, "ib_amp", "vn", "vss", fingers=10),
    nmos("mnz", 1.0, 8.0, "ib_zpd", "vn", "vss", fingers=2),
    nmos("mnc", 1.0, 8.0, "ib_clk", "vn", "vss", fingers=2),
    nmos("mnt", 0.5, 8.0, "ib_timer", "vn", "vss"),

    # Compensation, enable and start-up
    pmos("mc", 10.0, 10.0, "vdd", "vpg", "vdd", fingers=2),
    pmos("moff", 0.5, 0.13, "vpg", "en", "vdd"),
    pmos("msp", 0.15, 20.0, "st", "va", "vdd"),
    nmos("msd", 1.0, 1.0, "st", "vn", "vss"),
    nmos("mst", 0.5, 1.0, "vpg", "st", "sx"),
    nmos("mse", 0.5, 0.13, "sx", "en", "vss"),
]

# Nets whose rails are wider
WIDE = {"vdd": 1.0, "vss": 1.0}

# Pitch of the risers that leave one matched cell, and their inset from its ends
RISER_PITCH = 0.8
RISER_INSET = 0.6

# Room between a resistor or the npn array and its neighbours
PIECE_GAP = 2.0


def riser_places(left, right, count):
    """Return count riser columns spread over a span, or raise where they do not fit"""
    low, high = left + RISER_INSET, right - RISER_INSET
    if count == 1:
        return [route.snap((low + high) / 2)]
    if high - low < (count - 1) * RISER_PITCH - 1e-9:
        raise ValueError(f"{NAME}: {count} risers do not fit over {right - left:.2f} um")
    step = (high - low) / (count - 1)
    return [route.snap(low + index * step) for index in range(count)]


def land(top, port, x, risers, net):
    """Stack from a port's metal at column x up to Metal3 and collect the riser"""
    box = port.box
    if port.layer == "Metal3":
        risers.append(Riser(net, x, box.center().y))
        return
    half = max(PAD, box.height()) / 2
    middle = box.center().y
    route.draw_via_stack(top, port.layer, "Metal3", x - rows.GATE_PAD / 2, middle - half, x + rows.GATE_PAD / 2,
                         middle + half)
    risers.append(Riser(net, x, middle))


def place_cell(top, cell, ports, x, y, flip):
    """Insert a primitive with the bottom left of its box at (x, y), turned over if flip, and return its ports"""
    transform = db.DTrans(db.DTrans.M0, db.DVector(0, 0)) if flip else db.DTrans()
    box = cell.dbbox().transformed(transform)
    offset = db.DVector(route.snap(x - box.left), route.snap(y - box.bottom))
    placed = db.DTrans(offset) * transform
    top.insert(db.DCellInstArray(cell.cell_index(), placed))
    return route.Ports({key: route.Port(port.name, port.layer, port.box.transformed(placed), port.net)
                        for key, port in ports.items()})


def place_matched(layout, top, matched, region, x, risers):
    """Draw a mirror or pair facing the channel in the slot from x, and return the slot's end"""
    if matched.style in primitives.MIRROR_STYLES:
        cell, local = primitives.mirror(layout, f"{NAME}_{matched.name}", matched.kind, matched.ratio,
                                        matched.unit_width, matched.length, matched.style, matched.dummies)
    else:
        cell, local = primitives.pair(layout, f"{NAME}_{matched.name}", matched.kind, matched.unit_width,
                                      matched.length, matched.ratio[0], matched.style, matched.dummies)

    # Turn an nmos cell over so that its straps face the channel above it
    flip = matched.kind == "nmos"
    y = region.bottom + rows.ROW_INSET if flip else region.top - rows.ROW_INSET - cell.dbbox().height()
    ports = place_cell(top, cell, local, x + rows.GATE_ROOM, y, flip)
    common.fits(NAME, inner(region), ports, matched.name)

    # Rise from each port at a column of its own
    names = [name for name in matched.nets if name in ports]
    span = ports["active"].box
    for name, column in zip(names, riser_places(span.left, span.right, len(names))):
        land(top, ports[name], column, risers, matched.nets[name])
    return max(port.box.right for port in ports.values()) + rows.DEVICE_GAP


def place_resistor(layout, top, region, x, risers):
    """Draw the PTAT resistor in the nmos row and collect the risers of its ends and dummies"""
    cell, local = primitives.resistor(layout, f"{NAME}_{RESISTOR['name']}", RESISTOR["segments"],
                                      RESISTOR["width"], RESISTOR["length"])
    ports = place_cell(top, cell, local, x + PIECE_GAP, region.bottom + rows.ROW_INSET, False)
    common.fits(NAME, inner(region), ports, RESISTOR["name"])

    # Rise from each strap at a column of its own, since the straps share one span
    span = ports["body"].box
    for (name, net), column in zip(RESISTOR["nets"].items(), riser_places(span.left, span.right,
                                                                          len(RESISTOR["nets"]))):
        land(top, ports[name], column, risers, net)
    return max(port.box.right for port in ports.values()) + PIECE_GAP


def place_devices(layout, top, regions, risers):
    """Draw every device in its own slot from the left, and return the right end of the last slot"""
    x = min(region_box(guard).left for guard in regions.values()) + rows.ROW_START
    for device in ORDER:
        if device == RESISTOR["name"]:
            x = place_resistor(layout, top, region_box(regions["nmos"]), x, risers)
        elif isinstance(device, str):
            matched = MATCHED[device]
            x = place_matched(layout, top, matched, region_box(regions[matched.kind]), x, risers)
        else:
            x = rows.place_transistor(layout, top, NAME, device, region_box(regions[device.kind]), x, risers)
    return x


def place_npn(layout, top, region, risers):
    """Draw the npn array in its own region and collect the risers of its straps"""
    cell, local = primitives.npn_array(layout, f"{NAME}_{NPN['name']}", NPN["ratio"], NPN["emitter_length"])
    area = inner(region)
    box = cell.dbbox()
    ports = place_cell(top, cell, local, area.center().x - box.width() / 2, area.bottom, False)
    common.fits(NAME, area, ports, NPN["name"])
    for name, net in NPN["nets"].items():
        land(top, ports[name], ports[name].box.center().x, risers, net)

    # Tie the ring from its corner that faces the channel
    half = primitives.RING_WIDTH / 2
    x, y = region.left - half, region.bottom - half
    route.draw_via_stack(top, "Metal1", "Metal3", x - rows.TIE_PAD / 2, y - rows.TIE_PAD / 2, x + rows.TIE_PAD / 2,
                         y + rows.TIE_PAD / 2)
    risers.append(Riser("vss", x, y))


def build(layout):
    """Draw xo_bias into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    nmos_region, pmos_region = region_box(regions["nmos"]), region_box(regions["pmos"])
    risers = []

    # Devices, npn array and rings
    place_devices(layout, top, regions, risers)
    place_npn(layout, top, region_box(regions["npn"]), risers)
    draw_rings(layout, top, NAME, regions)
    rows.tie_rings(top, {key: guard for key, guard in regions.items() if key != "npn"}, risers)

    # Channel between the rows
    rails, channel_top = rows.draw_channel(top, NAME, risers, nmos_region, pmos_region, WIDE)
    rows.draw_risers(top, risers, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_bias.gds and return its path"""
    return common.write(folder, NAME, build)
