"""Zero-phase detector layout"""

import math
from dataclasses import replace

from .. import guards, logic, primitives
from . import common, rows
from .common import draw_rings, region_box
from .rows import Resistor, nmos, pmos

NAME = "xo_zpd"

PORTS = ["xo", "xi", "en", "ib_zpd", "q", "vdd", "vss"]

# Widest finger in um. The kit's PSP model of sg13_lv_pmos loses current per
# um in single fingers wider than about 10 um (doc/xo_vco.md), so a wider
# device of the table is drawn and netlisted in as many fingers as it needs.
FINGER_WIDTH = 10.0

# Device table, the one source of sizes for the layout and for
# scripts/draw_xo_zpd.py. Devices stand from left to right, nmos in the
# bottom row and pmos in the top row, a name standing for a resistor. The two
# lines' stages stand pairwise side by side so that they match, and the first
# stages stand at the right end next to C3 and C4, so that a1 and a2 stay
# short and away from the clk and d wiring of the flip-flop.
TABLE = [
    # Enable inverse, starve mirror from ib_zpd and its switches
    nmos("MEI", 0.5, 0.13, "enb", "en", "vss"),
    pmos("MEIP", 1.0, 0.13, "enb", "en", "vdd"),
    pmos("MPD", 2.0, 2.0, "pd", "pd", "vdd"),
    nmos("MSW", 1.0, 0.13, "pd", "en", "ib_zpd"),
    pmos("MPU", 0.5, 0.13, "pd", "en", "vdd"),

    # Flip-flop, reset while en is low
    *logic.flip_flop("MFF", "d", "clk", "en", "q"),

    # Clock and data inverters
    pmos("MP13", 1.0, 0.13, "clk", "c1", "vdd"),
    nmos("MN13", 0.5, 0.13, "clk", "c1", "vss"),
    pmos("MP23", 1.0, 0.13, "d", "c2", "vdd"),
    nmos("MN23", 0.5, 0.13, "d", "c2", "vss"),

    # Second stages, clock and data side by side
    nmos("MK12", 0.3, 0.13, "c1", "enb", "vss"),
    nmos("MK22", 0.3, 0.13, "c2", "enb", "vss"),
    nmos("MN12", 2.0, 0.13, "c1", "b1", "vss"),
    nmos("MN22", 4.0, 0.13, "c2", "b2", "vss"),
    pmos("MS12", 40.0, 2.0, "c1", "pd", "vdd"),
    pmos("MS22", 40.0, 2.0, "c2", "pd", "vdd"),

    # Gate from xo and the two RC sections
    nmos("MTN", 1.0, 0.13, "t1", "en", "xo"),
    pmos("MTP", 2.0, 0.13, "t1", "enb", "xo"),
    "R1",
    "R2",

    # First stages with their bias, clock and data side by side
    pmos("MS11", 40.0, 2.0, "b1", "pd", "vdd"),
    pmos("MS21", 40.0, 2.0, "b2", "pd", "vdd"),
    nmos("MN11", 2.0, 0.13, "b1", "a1", "vss"),
    nmos("MN21", 4.0, 0.13, "b2", "a2", "vss"),
    nmos("MR1", 0.15, 10.0, "a1", "vdd", "b1"),
    nmos("MR2", 0.15, 10.0, "a2", "vdd", "b2"),
    pmos("MQ1", 0.15, 3.5, "a1", "vss", "b1"),
    pmos("MQ2", 0.15, 3.5, "a2", "vss", "b2"),
]

# Two RC sections from t1, each rppd with its body on vss
RESISTORS = {
    "R1": Resistor("rppd", 0.5, 15.0, 9, ("t1", "n1")),
    "R2": Resistor("rppd", 0.5, 15.0, 9, ("n1", "n2")),
}

# MIM capacitors from left to right of the rows, top plate first. C3 and C4
# stand nearest the first stages, C4 with its bottom plate on xi.
CAPACITORS = [
    {"name": "C3", "width": 10.0, "length": 10.0, "top": "a1", "bottom": "n2"},
    {"name": "C4", "width": 10.0, "length": 10.0, "top": "a2", "bottom": "xi"},
    {"name": "C2", "width": 10.0, "length": 10.0, "top": "n2", "bottom": "vss"},
    {"name": "C1", "width": 11.0, "length": 11.0, "top": "n1", "bottom": "vss"},
]

# Nets whose rails are wider. The inputs a1 and a2 get a width of their own,
# which gives them tracks of their own at the top of the channel, clear of b1
# and b2. On shared tracks each input ran beside the other line's output.
WIDE = {"vdd": 1.0, "vss": 1.0, "a1": 0.5, "a2": 0.5}


def split(device):
    """Return a device of the table with no finger wider than FINGER_WIDTH"""
    if isinstance(device, str):
        return device
    fingers = max(device.fingers, math.ceil(round(device.width / FINGER_WIDTH, 6)))
    return replace(device, fingers=fingers)


ORDER = [split(device) for device in TABLE]


def transistors():
    """Return the transistors of the table in their order"""
    return [device for device in ORDER if not isinstance(device, str)]


def place_devices(layout, top, regions, risers):
    """Draw every device in its own slot from the left, and return the right end of the last slot"""
    x = min(region_box(guard).left for guard in regions.values()) + rows.ROW_START
    for device in ORDER:
        if isinstance(device, str):
            x = rows.place_resistor(layout, top, NAME, device, RESISTORS[device], region_box(regions["nmos"]), x,
                                    risers)
        else:
            x = rows.place_transistor(layout, top, NAME, device, region_box(regions[device.kind]), x, risers)
    return x


def build(layout):
    """Draw xo_zpd into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    risers = []

    # Devices, resistors and rings
    place_devices(layout, top, regions, risers)
    draw_rings(layout, top, NAME, regions)
    rows.tie_rings(top, regions, risers)

    # Channel between the rows, then the capacitors above it
    capacitors = [(primitives.mim_array(layout, f"{NAME}_{cap['name']}", 1, 1, cap["width"], cap["length"]),
                   (cap["top"], cap["bottom"])) for cap in CAPACITORS]
    rails = rows.draw_channel_and_capacitors(top, NAME, risers, regions, WIDE, capacitors)
    rows.draw_risers(top, risers, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_zpd.gds and return its path"""
    return common.write(folder, NAME, build)
