"""Ring oscillator, sweep generator and injection buffer layout"""

from dataclasses import dataclass

from .. import guards, primitives, route, tech
from . import common
from .common import draw_rings, place, region_box

NAME = "xo_vco"


@dataclass(frozen=True)
class Device:
    """A transistor of xschem/xo_vco.sch with its drain, gate and source nets"""

    name: str
    kind: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str


def nmos(name, width, length, drain, gate, source, fingers=1):
    return Device(name, "nmos", width, length, fingers, drain, gate, source)


def pmos(name, width, length, drain, gate, source, fingers=1):
    return Device(name, "pmos", width, length, fingers, drain, gate, source)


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

@dataclass(frozen=True)
class Resistor:
    """A meander resistor of the schematic with an odd number of bends, so that both ends are at its bottom"""

    model: str
    width: float
    length: float
    bends: int
    ends: tuple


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

# Row placement: room left of each device for its gate riser, and between devices
ROW_START = 1.5
ROW_INSET = 1.0
GATE_ROOM = 0.9
DEVICE_GAP = 0.6
RESISTOR_GAP = 2.0
RING_CLEARANCE = 0.5

# Terminal pads and Metal3 risers, just over the 0.29 um that a Via1 or Via2
# needs. Pads are drawn longer than wide to keep the Metal2 area over M2.d.
PAD = 0.3
PAD_LENGTH = 0.5
PAD_DROP = 0.05
GATE_PAD = 0.42
GATE_SETBACK = 0.1
TIE_PAD = 0.4

# Channel of Metal2 rails between the rings
CHANNEL_GAP = 1.0
RAIL_WIDTH = 0.4
RAIL_SPACE = 0.35
RAIL_OVERHANG = 0.5

# Capacitor above the channel, with its plate tabs
CAP_GAP = 3.0
STACK = 1.7
TAB_INSET = 2.0


@dataclass
class Riser:
    """A Metal3 column at x from a pad at height y to the rail of its net"""

    net: str
    x: float
    y: float | None


def stripe_nets(device):
    """Return the net of each stripe, sources and drains alternating from a source on the left"""
    return [device.source if index % 2 == 0 else device.drain for index in range(device.fingers + 1)]


def inner(region):
    """Return the part of a guarded region that devices may take, clear of its ring"""
    return region.enlarged(-RING_CLEARANCE, -RING_CLEARANCE)


def pad_stripe(top, stripe, facing):
    """Stack a Metal1 pad at the channel end of a stripe up to Metal3 and return its centre"""
    x = stripe.center().x
    if facing == "up":
        y_far = stripe.top - PAD_DROP
        y_near = y_far - PAD_LENGTH
    else:
        y_near = stripe.bottom + PAD_DROP
        y_far = y_near + PAD_LENGTH
    route.draw_via_stack(top, "Metal1", "Metal3", x - PAD / 2, y_near, x + PAD / 2, y_far)
    return x, (y_near + y_far) / 2


def pad_gate(top, gate, active):
    """Reach left from a gate strap with Metal1, stack up to Metal3 there and return the stack's centre"""
    x = active.left - GATE_ROOM + GATE_PAD / 2 + GATE_SETBACK
    route.draw_rect(top, "Metal1", x - GATE_PAD / 2, gate.bottom, gate.right, gate.top)
    route.draw_via_stack(top, "Metal1", "Metal3", x - GATE_PAD / 2, gate.bottom, x + GATE_PAD / 2, gate.top)
    return x, gate.center().y


def place_transistor(layout, top, device, region, x, risers):
    """Draw one transistor in the slot from x, facing the channel, and return the slot's end"""
    facing = "up" if device.kind == "nmos" else "down"
    gate_side = "top" if facing == "up" else "bottom"
    cell, local = primitives.transistor(layout, f"{NAME}_{device.name}", device.kind, device.width,
                                        device.length, device.fingers, gate_side)
    active = local["active"].box
    x += GATE_ROOM
    y = region.bottom + ROW_INSET if facing == "up" else region.top - ROW_INSET - active.height()
    ports = local.moved(place(top, cell, x - active.left, y - active.bottom))
    common.fits(NAME, inner(region), ports, device.name)
    active = ports["active"].box

    # Pads on every stripe and on the gate
    for index, net in enumerate(stripe_nets(device)):
        risers.append(Riser(net, *pad_stripe(top, ports[f"s{index}"].box, facing)))
    risers.append(Riser(device.gate, *pad_gate(top, ports["g"].box, active)))
    return active.right + DEVICE_GAP


def place_resistor(layout, top, name, region, x, risers):
    """Draw a meander resistor in the bottom row and collect the risers of its two ends"""
    resistor = RESISTORS[name]
    if resistor.bends % 2 != 1:
        raise ValueError(f"{NAME}: {name} needs an odd number of bends to end at its bottom, not {resistor.bends}")
    cell = tech.pcell(layout, resistor.model, w=f"{resistor.width}u", l=f"{resistor.length}u",
                      b=str(resistor.bends))
    box = cell.dbbox()
    x += RESISTOR_GAP
    offset = place(top, cell, x - box.left, region.bottom + ROW_INSET - box.bottom)
    ends = primitives.drawn_boxes(cell, "Metal1")
    if len(ends) != 2:
        raise ValueError(f"{NAME}: the {resistor.model} PCell drew {len(ends)} Metal1 ends, not 2")
    for end, net in zip(ends, resistor.ends):
        moved = end.moved(offset)
        centre = moved.center()
        route.draw_via_stack(top, "Metal1", "Metal3", centre.x - PAD_LENGTH / 2, centre.y - PAD / 2,
                             centre.x + PAD_LENGTH / 2, centre.y + PAD / 2)
        risers.append(Riser(net, centre.x, centre.y))
    common.fits(NAME, inner(region), {name: route.Port(name, "Metal1", box.moved(offset))}, name)
    return box.moved(offset).right + RESISTOR_GAP


def place_devices(layout, top, regions, risers):
    """Draw every device in its own slot from the left, and return the right end of the last slot"""
    x = min(region_box(guard).left for guard in regions.values()) + ROW_START
    for device in ORDER:
        if device in RESISTORS:
            x = place_resistor(layout, top, device, region_box(regions["nmos"]), x, risers)
        else:
            x = place_transistor(layout, top, device, region_box(regions[device.kind]), x, risers)
    return x


def tie_rings(top, regions, risers):
    """Stack up from a corner of each ring that faces the channel, and collect its riser to the supply rail"""
    for guard in regions.values():
        region = region_box(guard)
        half = primitives.RING_WIDTH / 2
        if guard.tap == "ptap":
            x, y = region.left - half, region.top + half
        else:
            x, y = region.right + half, region.bottom - half
        route.draw_via_stack(top, "Metal1", "Metal3", x - TIE_PAD / 2, y - TIE_PAD / 2, x + TIE_PAD / 2,
                             y + TIE_PAD / 2)
        risers.append(Riser(guard.supply, x, y))


def plan_tabs(left, width):
    """Return the risers of the capacitor's two plate tabs, at their x, to be placed above the channel"""
    half = STACK / 2
    return [Riser(CAPACITOR["top"], route.snap(left + TAB_INSET + half), None),
            Riser(CAPACITOR["bottom"], route.snap(left + width - TAB_INSET - half), None)]


def draw_tabs(top, caps, tabs):
    """Reach the top plate through a TopMetal1 landing and the bottom plate through a Metal5 tab"""
    plate, upper = caps["bottom"].box, caps["top"].box
    y = plate.bottom - CAP_GAP / 2
    half = STACK / 2
    upper_tab, lower_tab = tabs

    # Top plate
    landing = route.draw_via_stack(top, "Metal3", "TopMetal1", upper_tab.x - half, y - half, upper_tab.x + half,
                                   y + half)["TopMetal1"].box
    route.draw_rect(top, "TopMetal1", landing.left, landing.center().y, landing.right, upper.bottom)

    # Bottom plate
    tab = route.draw_via_stack(top, "Metal3", "Metal5", lower_tab.x - half, y - half, lower_tab.x + half,
                               y + half)["Metal5"].box
    route.draw_rect(top, "Metal5", tab.left, tab.center().y, tab.right, plate.bottom)
    for riser in tabs:
        riser.y = y


def assign_tracks(risers):
    """Pack each net's rail into the lowest track free over its span, and return the tracks by net"""
    spans = {}
    for riser in risers:
        low, high = spans.get(riser.net, (riser.x, riser.x))
        spans[riser.net] = (min(low, riser.x), max(high, riser.x))

    # Left edge first, each rail in the lowest free track
    tracks = []
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        low, high = spans[net]
        width = WIDE.get(net, RAIL_WIDTH)
        for track in tracks:
            if track["width"] == width and all(high + RAIL_OVERHANG * 2 + RAIL_SPACE < other_low or
                                               low - RAIL_OVERHANG * 2 - RAIL_SPACE > other_high
                                               for other_low, other_high in track["spans"]):
                track["spans"].append((low, high))
                track["nets"].append(net)
                break
        else:
            tracks.append({"width": width, "spans": [(low, high)], "nets": [net]})
    return spans, tracks


def draw_rails(top, risers, channel_bottom):
    """Draw the rail of every net in the channel, and return the rails and the channel's top"""
    spans, tracks = assign_tracks(risers)
    rails = {}
    y = channel_bottom
    for track in tracks:
        for net, (low, high) in zip(track["nets"], track["spans"]):
            rails[net] = route.draw_strap(top, "Metal2", low - RAIL_OVERHANG, y, high + RAIL_OVERHANG,
                                          y + track["width"], net, net)
        y += track["width"] + RAIL_SPACE
    return rails, y


def draw_risers(top, risers, rails):
    """Rise from each pad to its rail on Metal3 and land with a Via2"""
    for riser in risers:
        rail = rails[riser.net].box
        middle = rail.center().y
        low, high = sorted((riser.y, middle))
        route.draw_strap(top, "Metal3", riser.x - PAD / 2, low - PAD / 2, riser.x + PAD / 2, high + PAD / 2)
        route.draw_via_stack(top, "Metal2", "Metal3", riser.x - PAD / 2, middle - PAD / 2, riser.x + PAD / 2,
                             middle + PAD / 2)


def build(layout):
    """Draw xo_vco into layout and return the top cell"""
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    nmos_region, pmos_region = region_box(regions["nmos"]), region_box(regions["pmos"])
    risers = []

    # Devices, resistor and rings
    place_devices(layout, top, regions, risers)
    draw_rings(layout, top, NAME, regions)
    tie_rings(top, regions, risers)

    # Plan the capacitor right of the rows, so that its tabs take part in the channel
    channel_bottom = nmos_region.top + primitives.RING_WIDTH + CHANNEL_GAP
    cap_left = max(nmos_region.right, pmos_region.right) + primitives.RING_WIDTH + CAP_GAP
    cap_cell, cap_ports = primitives.mim_array(layout, f"{NAME}_{CAPACITOR['name']}", CAPACITOR["units"],
                                               CAPACITOR["columns"], CAPACITOR["side"], CAPACITOR["side"])
    plate = cap_ports["bottom"].box
    tabs = plan_tabs(cap_left, plate.width())
    risers += tabs

    # Channel between the rows, then the capacitor above it
    rails, channel_top = draw_rails(top, risers, channel_bottom)
    room = pmos_region.bottom - primitives.RING_WIDTH - CHANNEL_GAP
    if channel_top > room:
        raise ValueError(f"{NAME}: the channel reaches {channel_top:.2f} um, over the {room:.2f} um below "
                         "the pmos ring")
    caps = cap_ports.moved(place(top, cap_cell, cap_left - plate.left,
                                 channel_top + CAP_GAP + STACK - plate.bottom))
    draw_tabs(top, caps, tabs)
    draw_risers(top, risers, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_vco.gds and return its path"""
    return common.write(folder, NAME, build)
