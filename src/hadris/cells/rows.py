"""Two device rows about a rail channel"""

from dataclasses import dataclass

from .. import primitives, route, tech
from . import common
from .common import place, region_box

# Row placement: room left of each device for its gate riser, and between devices
ROW_START = 1.5
ROW_INSET = 1.0
GATE_ROOM = 0.9
DEVICE_GAP = 0.6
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

# Capacitors above the channel, with their plate tabs
CAP_GAP = 3.0
STACK = 1.7
TAB_INSET = 2.0
TAB_SPACE = 1.0

# Room between a resistor and its neighbours
RESISTOR_GAP = 2.0


@dataclass(frozen=True)
class Device:
    """A transistor of a cell's schematic with its drain, gate and source nets"""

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


@dataclass(frozen=True)
class Resistor:
    """A meander resistor of the schematic with an odd number of bends, so that both ends are at its bottom"""

    model: str
    width: float
    length: float
    bends: int
    ends: tuple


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


def place_transistor(layout, top, cell_name, device, region, x, risers):
    """Draw one transistor in the slot from x, facing the channel, and return the slot's end"""
    facing = "up" if device.kind == "nmos" else "down"
    gate_side = "top" if facing == "up" else "bottom"
    cell, local = primitives.transistor(layout, f"{cell_name}_{device.name}", device.kind, device.width,
                                        device.length, device.fingers, gate_side)
    active = local["active"].box
    x += GATE_ROOM
    y = region.bottom + ROW_INSET if facing == "up" else region.top - ROW_INSET - active.height()
    ports = local.moved(place(top, cell, x - active.left, y - active.bottom))
    common.fits(cell_name, inner(region), ports, device.name)
    active = ports["active"].box

    # Pads on every stripe and on the gate
    for index, net in enumerate(stripe_nets(device)):
        risers.append(Riser(net, *pad_stripe(top, ports[f"s{index}"].box, facing)))
    risers.append(Riser(device.gate, *pad_gate(top, ports["g"].box, active)))
    return active.right + DEVICE_GAP


def place_resistor(layout, top, cell_name, name, resistor, region, x, risers):
    """Draw a meander resistor in the bottom row from x, collect the risers of its two ends and return the slot's end"""
    if resistor.bends % 2 != 1:
        raise ValueError(f"{cell_name}: {name} needs an odd number of bends to end at its bottom, not "
                         f"{resistor.bends}")
    cell = tech.pcell(layout, resistor.model, w=f"{resistor.width}u", l=f"{resistor.length}u",
                      b=str(resistor.bends))
    box = cell.dbbox()
    x += RESISTOR_GAP
    offset = place(top, cell, x - box.left, region.bottom + ROW_INSET - box.bottom)
    ends = primitives.drawn_boxes(cell, "Metal1")
    if len(ends) != 2:
        raise ValueError(f"{cell_name}: the {resistor.model} PCell drew {len(ends)} Metal1 ends, not 2")
    for end, net in zip(ends, resistor.ends):
        centre = end.moved(offset).center()
        route.draw_via_stack(top, "Metal1", "Metal3", centre.x - PAD_LENGTH / 2, centre.y - PAD / 2,
                             centre.x + PAD_LENGTH / 2, centre.y + PAD / 2)
        risers.append(Riser(net, centre.x, centre.y))
    common.fits(cell_name, inner(region), {name: route.Port(name, "Metal1", box.moved(offset))}, name)
    return box.moved(offset).right + RESISTOR_GAP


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


def assign_tracks(risers, wide):
    """Pack each net's rail into the lowest track free over its span, and return the tracks by net

    wide maps a net to the width of its rail, where it is not RAIL_WIDTH.
    """
    spans = {}
    for riser in risers:
        low, high = spans.get(riser.net, (riser.x, riser.x))
        spans[riser.net] = (min(low, riser.x), max(high, riser.x))

    # Left edge first, each rail in the lowest free track
    tracks = []
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        low, high = spans[net]
        width = wide.get(net, RAIL_WIDTH)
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


def draw_rails(top, risers, channel_bottom, wide):
    """Draw the rail of every net in the channel, and return the rails and the channel's top"""
    spans, tracks = assign_tracks(risers, wide)
    rails = {}
    y = channel_bottom
    for track in tracks:
        for net, (low, high) in zip(track["nets"], track["spans"]):
            rails[net] = route.draw_strap(top, "Metal2", low - RAIL_OVERHANG, y, high + RAIL_OVERHANG,
                                          y + track["width"], net, net)
        y += track["width"] + RAIL_SPACE
    return rails, y


def draw_channel(top, name, risers, nmos_region, pmos_region, wide):
    """Draw the rails above the nmos ring, and return them and the channel's top, or raise where they reach the pmos ring"""
    channel_bottom = nmos_region.top + primitives.RING_WIDTH + CHANNEL_GAP
    rails, channel_top = draw_rails(top, risers, channel_bottom, wide)
    room = pmos_region.bottom - primitives.RING_WIDTH - CHANNEL_GAP
    if channel_top > room:
        raise ValueError(f"{name}: the channel reaches {channel_top:.2f} um, over the {room:.2f} um below "
                         "the pmos ring")
    return rails, channel_top


def draw_risers(top, risers, rails):
    """Rise from each pad to its rail on Metal3 and land with a Via2"""
    for riser in risers:
        rail = rails[riser.net].box
        middle = rail.center().y
        low, high = sorted((riser.y, middle))
        route.draw_strap(top, "Metal3", riser.x - PAD / 2, low - PAD / 2, riser.x + PAD / 2, high + PAD / 2)
        route.draw_via_stack(top, "Metal2", "Metal3", riser.x - PAD / 2, middle - PAD / 2, riser.x + PAD / 2,
                             middle + PAD / 2)


def plan_tabs(left, width, top_net, bottom_net):
    """Return the risers of a capacitor's two plate tabs, at their x, to be placed above the channel"""
    half = STACK / 2
    inset = min(TAB_INSET, (width - 2 * STACK - TAB_SPACE) / 2)
    return [Riser(top_net, route.snap(left + inset + half), None),
            Riser(bottom_net, route.snap(left + width - inset - half), None)]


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


def draw_channel_and_capacitors(top, name, risers, regions, wide, capacitors):
    """Draw the rails between the rows and capacitors side by side right of the rows above them, and return the rails

    capacitors is a list of ((cell, ports), (top, bottom)), the (cell, ports)
    of a mim_array and its plate nets, from left to right. The plate tabs
    take part in the channel, so they are planned before the rails, and the
    capacitors stand just above the channel's top.
    """
    nmos_region, pmos_region = region_box(regions["nmos"]), region_box(regions["pmos"])

    # Plan each capacitor's place and tabs
    left = max(nmos_region.right, pmos_region.right) + primitives.RING_WIDTH + CAP_GAP
    plans = []
    for (cap_cell, cap_ports), nets in capacitors:
        plate = cap_ports["bottom"].box
        plans.append((cap_cell, cap_ports, left, plan_tabs(left, plate.width(), *nets)))
        left += plate.width() + CAP_GAP

    # Draw the rails, then the capacitors above them
    tabs = [riser for *_, pair in plans for riser in pair]
    rails, channel_top = draw_channel(top, name, risers + tabs, nmos_region, pmos_region, wide)
    for cap_cell, cap_ports, cap_left, pair in plans:
        plate = cap_ports["bottom"].box
        caps = cap_ports.moved(place(top, cap_cell, cap_left - plate.left,
                                     channel_top + CAP_GAP + STACK - plate.bottom))
        draw_tabs(top, caps, pair)
    risers += tabs
    return rails


def draw_channel_and_capacitor(top, name, risers, regions, wide, capacitor, nets):
    """Draw the rails between the rows and one capacitor right of the rows above them, and return the rails"""
    return draw_channel_and_capacitors(top, name, risers, regions, wide, [(capacitor, nets)])
