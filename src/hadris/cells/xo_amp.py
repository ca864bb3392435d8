"""Core amplifier layout"""

from dataclasses import dataclass

from .. import guards, primitives, route
from . import common
from .common import draw_rings, place, region_box
from ..primitives import stripes

NAME = "xo_amp"

SOURCE, DRAIN = 0, 1
INNER, OUTER = "inner", "outer"

# Gate straps face the rails, above the nmos row and below the pmos row
GATE_SIDE = {"nmos": "top", "pmos": "bottom"}


@dataclass(frozen=True)
class Device:
    """A transistor of xschem/xo_amp.sch and the rails its terminals rise to

    straps lists (parity, side, rail, stripes). Each is a Metal2 strap over
    the sources or drains, on the side of the diffusion that faces the rails
    (INNER) or the ring (OUTER), rising to the rail above the listed stripes.
    gate is (rail, stripes), rising from the gate strap above the listed
    stripes, or from its centre when stripes is empty. pads lists
    (stripe, rail) for a riser straight from one stripe.
    """

    kind: str
    width: float
    length: float
    fingers: int
    dummies: bool = False
    straps: tuple = ()
    gate: tuple = ()
    pads: tuple = ()


# Devices in row order, with total width, length and fingers
DEVICES = {
    "mn": Device("nmos", 120.0, 0.5, 12, dummies=True, straps=((DRAIN, INNER, "xo", (3, 9)),),
                 gate=("xi", (2, 10))),
    "men": Device("nmos", 20.0, 0.13, 2, straps=((SOURCE, INNER, "vss", (0,)),), gate=("en", (2,))),
    "mrf1": Device("nmos", 0.15, 10.0, 1, gate=("en", ()), pads=((0, "xo"),)),
    "mrf2": Device("nmos", 0.15, 10.0, 1, gate=("en", ()), pads=((1, "xi"),)),
    "mp": Device("pmos", 230.0, 0.5, 23, dummies=True,
                 straps=((DRAIN, INNER, "xo", (5, 17)), (SOURCE, OUTER, "vdd", (4, 18))), gate=("pg", (10, 12))),
    "mr": Device("pmos", 30.0, 0.5, 3, straps=((DRAIN, INNER, "ib", (1,)), (SOURCE, OUTER, "vdd", (2,))),
                 gate=("pg", (3,))),
    "moff": Device("pmos", 1.0, 0.13, 1),
    "mrb": Device("pmos", 0.5, 2.5, 1, gate=("vss", ()), pads=((0, "pg"), (1, "ib"))),
}

# One dummy finger at each end of a device with dummies: width and length
DUMMY = (10.0, 0.5)


@dataclass(frozen=True)
class Capacitor:
    """A MIM array of the schematic, its place beside the rails and the nets of its plates"""

    units: int
    columns: int
    side: float
    column: int
    row: str
    top_net: str
    bottom_net: str


LOAD_UNIT = 20.0
COUPLING_SIDE = 36.46
FILTER_SIDE = 25.765
# Load capacitors named as in the paper, CL1 on xo and CL2 on xi
CAPACITORS = {
    "cl2": Capacitor(12, 4, LOAD_UNIT, 0, "below", "xi", "vss"),
    "cl1": Capacitor(13, 5, LOAD_UNIT, 0, "above", "xo", "vss"),
    "cc": Capacitor(1, 1, COUPLING_SIDE, 1, "below", "pg", "xi"),
    "cf": Capacitor(1, 1, FILTER_SIDE, 1, "above", "ib", "vdd"),
}

# Channel rails between the rows, bottom to top
RAILS = ["vss", "en", "xi", "xo", "pg", "ib", "vdd"]
PORTS = ["xi", "xo", "en", "ib", "vdd", "vss"]
RAIL_HEIGHT = 0.6
RAIL_PITCH = 1.2

# Rows of devices in their regions
ROW_START = 1.0
ROW_INSET = 1.5
DUMMY_GAP = 0.7
DEVICE_GAP = 2.5
RING_CLEARANCE = 0.5

# Rails and ring ties
RAIL_CLEARANCE = 0.4
RAIL_OVERHANG = 1.0
TIE_INSET = 0.5

# Straps, pads and risers
SD_HEIGHT = 0.5
SD_INSET = 0.2
RISER = 0.5

# Via pads on the stripes, just over the 0.29 um that one Via1 needs
VIA_PAD = 0.3

# Stacks up to the plates, just over TM1.a so that a TopMetal1 landing fits
STACK = 1.7

# Risers straight from a stripe are 0.4 um, so that the pad on the 0.3 um
# diffusion of MRF1 and MRF2 keeps M1.b from their gate strap.
PAD_RISER = 0.4

# MOFF's drain pad ends just under the top of its stripe, and its short
# gate strap reaches left to a riser beside it.
SWITCH_PAD_DROP = 0.1
SWITCH_GATE_REACH = 1.2
SWITCH_GATE_RISER = 0.9

# Capacitors and their plate tabs. Tabs below the rails stand further in
# from the plate's edge than those above, so that the Metal3 columns of the
# two rows never share an x.
CAP_GAP = 3.0
COLUMN_GAP = 4.0
TAB_INSET = {"below": 6.0, "above": 2.0}


def check_table():
    """Raise unless every stripe that the device table names exists on its device"""
    for name, device in DEVICES.items():
        named = [index for strap in device.straps for index in strap[3]]
        named += list(device.gate[1]) if device.gate else []
        named += [index for index, _ in device.pads]
        for index in named:
            if not 0 <= index <= device.fingers:
                raise ValueError(f"{NAME}: {name} has no stripe s{index}, only s0 to s{device.fingers}")


def row(kind):
    """Return the names in one row from left to right, each with the gap after it"""
    names = []
    for name, device in DEVICES.items():
        if device.kind != kind:
            continue
        if device.dummies:
            names += [(f"{kind}_dummy_left", DUMMY_GAP), (name, DUMMY_GAP), (f"{kind}_dummy_right", DEVICE_GAP)]
        else:
            names.append((name, DEVICE_GAP))
    return names


def place_devices(layout, top, regions):
    """Draw every device and dummy, place them in rows inside their regions and return their ports"""
    cells = {}
    for name, device in DEVICES.items():
        cells[name] = primitives.transistor(layout, f"{NAME}_{name}", device.kind, device.width, device.length,
                                            device.fingers, GATE_SIDE[device.kind])
    for kind, gate_side in GATE_SIDE.items():
        for side in ("left", "right"):
            cells[f"{kind}_dummy_{side}"] = primitives.dummies(
                layout, f"{NAME}_{kind}_dummy_{side}", kind, 1, DUMMY[0], DUMMY[1], gate_side)

    # Fill each row from the left, nmos at the bottom of its region and pmos at the top
    ports = {}
    for kind in ("nmos", "pmos"):
        region = region_box(regions[kind])
        x = region.left + ROW_START
        for name, gap in row(kind):
            cell, local = cells[name]
            active = local["active"].box
            y = region.bottom + ROW_INSET if kind == "nmos" else region.top - ROW_INSET - active.height()
            ports[name] = local.moved(place(top, cell, x, y))
            x += active.width() + gap
            common.fits(NAME, region.enlarged(-RING_CLEARANCE, -RING_CLEARANCE), ports[name], name)
    return ports


def plan_rails(regions):
    """Return the box of each channel rail, up to the capacitors' left edge"""
    nmos, pmos = region_box(regions["nmos"]), region_box(regions["pmos"])
    cap_left = max(nmos.right, pmos.right) + primitives.RING_WIDTH + CAP_GAP
    channel = nmos.top + primitives.RING_WIDTH + RAIL_CLEARANCE
    rails = {}
    for index, net in enumerate(RAILS):
        y = channel + index * RAIL_PITCH
        rails[net] = route.dbox(nmos.left, y, cap_left, y + RAIL_HEIGHT)
    return rails


def place_capacitors(layout, top, rails):
    """Draw the MIM arrays in two columns right of the devices, below and above the rails"""
    below = rails["vss"].bottom - CAP_GAP
    above = rails["vdd"].top + CAP_GAP
    x = rails["vss"].right
    caps = {}
    for column in (0, 1):
        names = [name for name, cap in CAPACITORS.items() if cap.column == column]
        for name in names:
            cap = CAPACITORS[name]
            cell, local = primitives.mim_array(layout, f"{NAME}_{name}", cap.units, cap.columns, cap.side, cap.side)
            plate = local["bottom"].box
            y = below - plate.height() if cap.row == "below" else above
            caps[name] = local.moved(place(top, cell, x - plate.left, y - plate.bottom))
        x = max(caps[name]["bottom"].box.right for name in names) + COLUMN_GAP
    return caps


def draw_rails(top, rails, caps):
    """Draw the rails on Metal2 from the devices to past the last capacitor, and return them as ports"""
    right = max(cap["bottom"].box.right for cap in caps.values()) + RAIL_OVERHANG
    return {net: route.draw_strap(top, "Metal2", rail.left, rail.bottom, right, rail.top, net, net)
            for net, rail in rails.items()}


def tie_rings(top, regions, rails):
    """Tie the ptap ring to vss and the ntap ring to vdd with Metal1 near each end"""
    nmos, pmos = region_box(regions["nmos"]), region_box(regions["pmos"])
    ptap_middle = nmos.top + primitives.RING_WIDTH / 2
    ntap_middle = pmos.bottom - primitives.RING_WIDTH / 2
    vss, vdd = rails["vss"].box, rails["vdd"].box
    for x in (nmos.left + TIE_INSET, min(nmos.right, pmos.right) - TIE_INSET - RISER):
        route.draw_rect(top, "Metal1", x, ptap_middle, x + RISER, vss.top)
        route.draw_via_stack(top, "Metal1", "Metal2", x, vss.bottom, x + RISER, vss.top)
        route.draw_rect(top, "Metal1", x, vdd.bottom, x + RISER, ntap_middle)
        route.draw_via_stack(top, "Metal1", "Metal2", x, vdd.bottom, x + RISER, vdd.top)


def sd_strap(top, boxes, y):
    """Join stripes with Via1 pads and a Metal2 strap from y up, and return the strap's box"""
    for box in boxes:
        centre = box.center().x
        route.draw_via_stack(top, "Metal1", "Metal2", centre - VIA_PAD / 2, y, centre + VIA_PAD / 2, y + SD_HEIGHT)
    left = min(box.center().x for box in boxes) - VIA_PAD / 2
    right = max(box.center().x for box in boxes) + VIA_PAD / 2
    return route.draw_strap(top, "Metal2", left, y, right, y + SD_HEIGHT).box


def strap_height(ports, kind, side):
    """Return the bottom of a source or drain strap on one side of a device's diffusion"""
    active = ports["active"].box
    rails_above = kind == "nmos"
    if (side == INNER) == rails_above:
        return active.top - SD_INSET - SD_HEIGHT
    return active.bottom + SD_INSET


def riser(top, x, metal, start, rail, size=RISER):
    """Rise from a box on metal at x to a Metal2 rail on a Metal3 column"""
    y = start.center().y
    if metal != "Metal3":
        route.draw_via_stack(top, metal, "Metal3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    end = rail.center().y
    route.draw_via_stack(top, "Metal2", "Metal3", x - RISER / 2, end - RISER / 2, x + RISER / 2, end + RISER / 2)
    (low, low_reach), (high, high_reach) = sorted([(y, size / 2), (end, RISER / 2)])
    route.draw_strap(top, "Metal3", x - RISER / 2, low - low_reach, x + RISER / 2, high + high_reach)


def route_devices(top, ports, rails):
    """Route every terminal that the device table names to its rail"""
    for name, device in DEVICES.items():
        local = ports[name]

        # Strap sources or drains and rise above the listed stripes
        for parity, side, net, indices in device.straps:
            strap = sd_strap(top, [port.box for port in stripes(local, parity)],
                             strap_height(local, device.kind, side))
            for index in indices:
                riser(top, local[f"s{index}"].box.center().x, "Metal2", strap, rails[net].box)

        # Rise from the gate strap
        if device.gate:
            net, indices = device.gate
            gate = local["g"].box
            for x in [local[f"s{index}"].box.center().x for index in indices] or [gate.center().x]:
                riser(top, x, "Metal1", gate, rails[net].box)

        # Rise straight from single stripes
        for index, net in device.pads:
            stripe = local[f"s{index}"].box
            riser(top, stripe.center().x, "Metal1", stripe, rails[net].box, PAD_RISER)


def route_joins(top, ports, regions, rails):
    """Draw the joins that the device table cannot name"""
    mn, men = ports["mn"], ports["men"]
    first, second = ports["mrf1"], ports["mrf2"]
    pmos = region_box(regions["pmos"])

    # Join the input transistor's sources to the enable footer's drains
    boxes = [port.box for port in stripes(mn, SOURCE) + stripes(men, DRAIN)]
    sd_strap(top, boxes, strap_height(mn, "nmos", OUTER))

    # Join the feedback resistors in series
    left, right = first["s1"].box, second["s0"].box
    route.draw_rect(top, "Metal1", left.left, left.bottom, right.right, right.top)

    # Tie the disable switch's source to the ntap ring and raise its drain and gate
    moff = ports["moff"]
    source, drain, gate = moff["s0"].box, moff["s1"].box, moff["g"].box
    route.draw_rect(top, "Metal1", source.left, source.bottom, source.right, pmos.top + primitives.RING_WIDTH / 2)
    pad = route.dbox(drain.left, drain.top - SWITCH_PAD_DROP - PAD_RISER, drain.right, drain.top - SWITCH_PAD_DROP)
    riser(top, drain.center().x, "Metal1", pad, rails["pg"].box, PAD_RISER)
    reach = route.draw_rect(top, "Metal1", gate.left - SWITCH_GATE_REACH, gate.bottom, gate.right, gate.top)
    riser(top, gate.left - SWITCH_GATE_RISER, "Metal1", reach, rails["en"].box)


def tie_dummies(top, ports, regions):
    """Tie each dummy's stripes and gate to the middle of its ring's outer side with Metal1"""
    edges = {
        "nmos": region_box(regions["nmos"]).bottom - primitives.RING_WIDTH / 2,
        "pmos": region_box(regions["pmos"]).top + primitives.RING_WIDTH / 2,
    }
    for kind, edge in edges.items():
        for side in ("left", "right"):
            dummy = ports[f"{kind}_dummy_{side}"]
            gate = dummy["g"].box
            for stripe in stripes(dummy, SOURCE) + stripes(dummy, DRAIN):
                box = stripe.box
                low, high = min(box.bottom, gate.bottom, edge), max(box.top, gate.top, edge)
                route.draw_rect(top, "Metal1", box.left, low, box.right, high)


def stack_up(top, x, y, metal):
    """Stack from Metal3 to metal in a square centred at (x, y), return the box"""
    half = STACK / 2
    return route.draw_via_stack(top, "Metal3", metal, x - half, y - half, x + half, y + half)[metal].box


def join_plates(top, caps, rails):
    """Join each capacitor's top and bottom plates to their rails through tabs beside the array"""
    for name, cap in CAPACITORS.items():
        plate, upper = caps[name]["bottom"].box, caps[name]["top"].box
        above = cap.row == "above"
        y = (plate.bottom - CAP_GAP / 2) if above else (plate.top + CAP_GAP / 2)
        inset = TAB_INSET[cap.row]
        x_top = plate.left + inset + STACK / 2
        x_bottom = plate.right - inset - STACK / 2

        # Reach the top plate with TopMetal1
        landing = stack_up(top, x_top, y, "TopMetal1")
        near = upper.bottom if above else upper.top
        route.draw_rect(top, "TopMetal1", landing.left, min(landing.center().y, near),
                        landing.right, max(landing.center().y, near))
        riser(top, x_top, "Metal3", landing, rails[cap.top_net].box, STACK)

        # Reach the bottom plate with a Metal5 tab
        tab = stack_up(top, x_bottom, y, "Metal5")
        edge = plate.bottom if above else plate.top
        route.draw_rect(top, "Metal5", tab.left, min(tab.center().y, edge), tab.right, max(tab.center().y, edge))
        riser(top, x_bottom, "Metal3", tab, rails[cap.bottom_net].box, STACK)


def build(layout):
    """Draw xo_amp into layout and return the top cell"""
    check_table()
    top = layout.create_cell(NAME)
    regions = guards.regions(NAME)
    ports = place_devices(layout, top, regions)
    draw_rings(layout, top, NAME, regions)
    rail_boxes = plan_rails(regions)
    caps = place_capacitors(layout, top, rail_boxes)
    rails = draw_rails(top, rail_boxes, caps)
    tie_rings(top, regions, rails)
    route_devices(top, ports, rails)
    route_joins(top, ports, regions, rails)
    tie_dummies(top, ports, regions)
    join_plates(top, caps, rails)
    common.label_ports(top, PORTS, rails)
    return top


def write(folder):
    """Write build/gds/xo_amp.gds and return its path"""
    return common.write(folder, NAME, build)
