"""Clock squarer layout"""

from .. import guards, primitives
from . import common, rows
from .common import draw_rings, region_box
from .rows import nmos, pmos

NAME = "xo_clk"

PORTS = ["xi", "ready", "ib_clk", "clk_out", "vdd", "vss"]

# Devices from left to right, nmos in the bottom row and pmos in the top row.
# The first stage and its bias stand at the right end beside the coupling
# capacitor, so that g1 and o1, the nodes that the wiring slows most, stay short.
ORDER = [
    # Starve mirror, its switches and the ready inverter
    pmos("mpd", 2.0, 2.0, "pd", "pd", "vdd"),
    nmos("msw", 1.0, 0.13, "pd", "ready", "ib_clk"),
    pmos("mpu", 0.5, 0.13, "pd", "ready", "vdd"),
    nmos("mrin", 0.5, 0.13, "readyb", "ready", "vss"),
    pmos("mrip", 1.0, 0.13, "readyb", "ready", "vdd"),

    # Replica and its hold
    pmos("msr", 1.0, 2.0, "sr", "pd", "vdd"),
    pmos("mpr", 0.4, 0.13, "vtrip", "vtrip", "sr"),
    nmos("mnr", 0.5, 0.13, "vtrip", "vtrip", "vss"),
    nmos("mvl", 0.5, 0.13, "vtrip", "readyb", "vss"),

    # Chain, from the output back to the first stage
    pmos("mp4", 2.0, 0.13, "clk_out", "o3", "vdd"),
    nmos("mn4", 1.0, 0.13, "clk_out", "o3", "vss"),
    pmos("mpa2", 1.0, 0.13, "o3", "ready", "vdd"),
    nmos("mna2", 1.0, 0.13, "na", "ready", "vss"),
    pmos("mpa1", 1.0, 0.13, "o3", "o2", "vdd"),
    nmos("mna1", 1.0, 0.13, "o3", "o2", "na"),
    pmos("mp2", 1.0, 0.13, "o2", "o1", "vdd"),
    nmos("mn2", 0.5, 0.13, "o2", "o1", "vss"),
    nmos("mod", 0.5, 0.13, "o1", "readyb", "vss"),

    # First stage and the transmission gate that holds g1 at vtrip
    pmos("ms1", 6.0, 2.0, "s1", "pd", "vdd", fingers=3),
    pmos("mp1", 2.4, 0.13, "o1", "g1", "s1"),
    nmos("mn1", 1.2, 0.13, "o1", "g1", "vss"),
    pmos("mrbp", 0.15, 3.5, "g1", "vss", "vtrip"),
    nmos("mrb", 0.15, 10.0, "g1", "vdd", "vtrip"),
]

# Coupling capacitor, one MIM unit with its top plate on g1 and its bottom plate on xi
CAPACITOR = {"name": "cc", "width": 9.0, "length": 4.0, "top": "g1", "bottom": "xi"}

# Nets whose rails are wider
WIDE = {"vdd": 1.0, "vss": 1.0}


def place_devices(layout, top, regions, risers):
    """Draw every device in its own slot from the left, and return the right end of the last slot"""
    x = min(region_box(guard).left for guard in regions.values()) + rows.ROW_START
    for device in ORDER:
        x = rows.place_transistor(layout, top, NAME, device, region_box(regions[device.kind]), x, risers)
    return x


def build(layout):
    """Draw xo_clk into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    risers = []

    # Devices and rings
    place_devices(layout, top, regions, risers)
    draw_rings(layout, top, NAME, regions)
    rows.tie_rings(top, regions, risers)

    # Channel between the rows, then the capacitor above it
    capacitor = primitives.mim_array(layout, f"{NAME}_{CAPACITOR['name']}", 1, 1, CAPACITOR["width"],
                                     CAPACITOR["length"])
    rails = rows.draw_channel_and_capacitor(top, NAME, risers, regions, WIDE, capacitor,
                                            (CAPACITOR["top"], CAPACITOR["bottom"]))
    rows.draw_risers(top, risers, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_clk.gds and return its path"""
    return common.write(folder, NAME, build)
