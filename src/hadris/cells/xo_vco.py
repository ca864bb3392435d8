"""Ring oscillator, sweep generator and injection buffer layout"""

from .. import guards, primitives
from . import common, rows
from .common import draw_rings, region_box
from .rows import RAIL_OVERHANG, RAIL_SPACE, ROW_START, Resistor, Riser, draw_risers, nmos, pmos, tie_rings

NAME = "xo_vco"


def ring_stages():
    """Return the four devices of each of the five stages, stage by stage"""
    devices = []
    for stage in range(1, 6):
        node, after = f"n{stage}", f"n{stage % 5 + 1}"
        devices += [nmos(f"msn{stage}", 6.0, 1.0, f"b{stage}", "nbias", "vss"),
                    nmos(f"min{stage}", 2.0, 0.5, after, node, f"b{stage}"),
                    pmos(f"msp{stage}", 18.0, 1.0, f"a{stage}", "vco_trim", "vdd", fingers=2),
                    pmos(f"mip{stage}", 4.0, 0.5, after, node, f"a{stage}")]
    return devices


# Devices from left to right, nmos in the bottom row and pmos in the top row.
# Each takes a slot of its own in x, so that the risers of the two rows never
# share a column, and the devices of one function stand together.
ORDER = [
    # Reference, floor and V-to-I
    nmos("mrb", 2.0, 2.0, "ib_ring", "ib_ring", "vss"),
    nmos("mfl", 1.0, 2.0, "vco_trim", "ib_ring", "fls"),
    nmos("mfs", 1.0, 0.13, "fls", "en", "vss"),
    "rfl",
    nmos("mvi", 4.0, 1.0, "vco_trim", "vctrl", "src"),
    "rvi",
    nmos("mtl", 2.0, 0.13, "tail", "en", "vss"),

    # Ring bias and its switches
    pmos("mpd", 18.0, 1.0, "vco_trim", "vco_trim", "vdd", fingers=2),
    pmos("mpc", 18.0, 1.0, "nbias", "vco_trim", "vdd", fingers=2),
    nmos("mnd", 6.0, 1.0, "nbias", "nbias", "vss"),
    pmos("mpoff", 0.5, 0.13, "vco_trim", "en", "vdd"),
    nmos("mnoff", 0.5, 0.13, "nbias", "enb", "vss"),
    nmos("menn", 0.5, 0.13, "enb", "en", "vss"),
    pmos("menp", 1.0, 0.13, "enb", "en", "vdd"),

    # Sweep currents, precharge and clamp
    nmos("msb", 8.0, 4.0, "ib_sweep", "ib_sweep", "vss", fingers=4),
    "rco",
    nmos("mcw", 0.5, 0.5, "cs", "coarse", "vss"),
    nmos("mds", 2.0, 4.0, "ds", "ib_sweep", "vss"),
    nmos("mdw", 0.5, 0.5, "vctrl", "down", "ds"),
    nmos("muc", 2.0, 4.0, "uc", "ib_sweep", "vss"),
    nmos("muw", 0.5, 0.5, "pu", "up", "uc"),
    pmos("mud", 2.0, 4.0, "pu", "pu", "vdd"),
    pmos("mus", 2.0, 4.0, "vctrl", "pu", "vdd"),
    pmos("mpre", 1.0, 0.5, "vctrl", "en", "vdd"),

    # Clamp and its flag
    nmos("mcl", 4.0, 1.0, "clampd", "nbias", "vctrl"),
    pmos("mcd", 1.0, 2.0, "clampd", "clampd", "vdd"),
    pmos("mcm", 4.0, 2.0, "clampn", "clampd", "vdd"),
    nmos("mld", 2.0, 4.0, "clampn", "ib_sweep", "vss"),
    nmos("mcr", 0.5, 0.13, "clampn", "enb", "vss"),
    nmos("mf1n", 0.5, 0.13, "clampb", "clampn", "vss"),
    pmos("mf1p", 1.0, 0.13, "clampb", "clampn", "vdd"),
    nmos("mf2n", 0.5, 0.13, "clamp", "clampb", "vss"),
    pmos("mf2p", 1.0, 0.13, "clamp", "clampb", "vdd"),

    # Ring
    nmos("mrst", 0.5, 0.13, "n1", "enb", "vss"),
    *ring_stages(),

    # Squarers, predriver and the buffer's output pair
    nmos("mq1n", 2.0, 0.13, "sq", "n1", "vss"),
    pmos("mq1p", 4.0, 0.13, "sq", "n1", "vdd"),
    nmos("mq2n", 2.0, 0.13, "ring", "sq", "vss"),
    pmos("mq2p", 4.0, 0.13, "ring", "sq", "vdd"),
    nmos("man1", 4.0, 0.13, "pg", "ring", "na"),
    nmos("man2", 4.0, 0.13, "na", "en", "vss"),
    pmos("map1", 6.0, 0.13, "pg", "ring", "vdd"),
    pmos("map2", 6.0, 0.13, "pg", "en", "vdd"),
    nmos("mon1", 3.0, 0.13, "ng", "ring", "vss"),
    nmos("mon2", 3.0, 0.13, "ng", "enb", "vss"),
    pmos("mop1", 4.0, 0.13, "no", "ring", "vdd"),
    pmos("mop2", 4.0, 0.13, "ng", "enb", "no"),
    nmos("mno", 16.0, 0.13, "xo", "ng", "vss", fingers=2),
    pmos("mpo", 40.0, 0.13, "xo", "pg", "vdd", fingers=4),
]

# Floor resistor, V-to-I resistor and coarse discharge resistor
RESISTORS = {
    "rfl": Resistor("rppd", 0.5, 14.0, 19, ("vco_trim", "fls")),
    "rvi": Resistor("rppd", 0.5, 5.0, 11, ("src", "tail")),
    "rco": Resistor("rppd", 0.5, 15.0, 73, ("vctrl", "cs")),
}

# Sweep capacitor, 4 x 4 MIM units of 26 um on vctrl
CAPACITOR = {"name": "cctrl", "units": 16, "columns": 4, "side": 26.0, "top": "vctrl", "bottom": "vss"}

PORTS = ["en", "coarse", "down", "up", "ib_ring", "ib_sweep", "xo", "ring", "clamp", "vctrl", "vco_trim",
         "vdd", "vss"]

# Nets whose rails carry the buffer's current
WIDE = {"vdd": 1.5, "vss": 1.5, "xo": 1.5}


def place_transistor(layout, top, device, region, x, risers):
    """Draw one transistor in the slot from x, facing the channel, and return the slot's end"""
    return rows.place_transistor(layout, top, NAME, device, region, x, risers)


def place_devices(layout, top, regions, risers):
    """Draw every device in its own slot from the left, and return the right end of the last slot"""
    x = min(region_box(guard).left for guard in regions.values()) + ROW_START
    for device in ORDER:
        if device in RESISTORS:
            x = rows.place_resistor(layout, top, NAME, device, RESISTORS[device], region_box(regions["nmos"]), x,
                                    risers)
        else:
            x = place_transistor(layout, top, device, region_box(regions[device.kind]), x, risers)
    return x


def assign_tracks(risers):
    """Pack each net's rail into the lowest track free over its span, and return the tracks by net"""
    return rows.assign_tracks(risers, WIDE)


def build(layout):
    """Draw xo_vco into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    risers = []

    # Devices, resistor and rings
    place_devices(layout, top, regions, risers)
    draw_rings(layout, top, NAME, regions)
    tie_rings(top, regions, risers)

    # Channel between the rows, then the capacitor above it
    capacitor = primitives.mim_array(layout, f"{NAME}_{CAPACITOR['name']}", CAPACITOR["units"],
                                     CAPACITOR["columns"], CAPACITOR["side"], CAPACITOR["side"])
    rails = rows.draw_channel_and_capacitor(top, NAME, risers, regions, WIDE, capacitor,
                                            (CAPACITOR["top"], CAPACITOR["bottom"]))
    draw_risers(top, risers, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_vco.gds and return its path"""
    return common.write(folder, NAME, build)
