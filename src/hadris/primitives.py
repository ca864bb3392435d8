"""Layout primitives over the SG13_dev PCells"""

import math
from dataclasses import dataclass, replace
from fractions import Fraction

import klayout.db as db

from . import route, tech
from .measure import is_number
from .route import Ports, snap

# Gate strap of one contact row
STRAP_HEIGHT = 0.36

# Gap from the diffusion to the gate strap. The PCell ends its Metal1
# stripes at the diffusion edge, so this keeps M1.b between them and the
# strap's Metal1 with room to spare.
STRAP_GAP = 0.25

# Overlap of a drawn gate extension on the PCell's own gate, so that the two merge
GATE_OVERLAP = 0.01

# The PCell draws fingers under 0.3 um with another geometry, and only on a 10 nm step
NARROW_FINGER = 0.3

# Tap ring of one contact row
RING_WIDTH = 0.62

# MIM units stand 2 um apart, well over MIM.b, so that neighbouring top plates keep TM1.b
MIM_SPACE = 2.0

# TopMetal1 straps that join the top plates, over TM1.a
TOP_STRAP_WIDTH = 2.0

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

MIRROR_STYLES = ("interdigitated", "common_centroid")
PAIR_STYLES = ("abba", "cross")

# Metal2 straps and gate lines of matched devices. At 0.5 um they are wider
# than the 0.39 um of Mn.e, so they stand the Mn.e space apart.
MATCH_STRAP = 0.5

# Gap from the diffusion to the first strap below it
BAND_GAP = 0.25

# Metal1 pad of one Via1, just over the 0.29 um that it needs
PAD = 0.3

# Metal3 columns that join the two rows of a cross pair
COLUMN = 0.5

# Straps below a row, from the diffusion outwards
BAND_NETS = ("s", "d_a", "d_b", "dummy")

# Gate lines above the gate straps of a pair, from the straps outwards
GATE_LINES = ("g_a", "g_b")

# Columns of a cross pair at each end, from the end inwards
COLUMNS = {"left": ("g_a", "d_a", "s"), "right": ("g_b", "d_b", "dummy")}


def implant_enclosure():
    """Return the pSD enclosure of a ptap ring's diffusion, pSD.c"""
    return tech.rules()["pSD.c"]


def well_enclosure():
    """Return the NWell enclosure of an ntap ring

    The tie alone needs NW.e. The ring keeps the larger NW.c, the well's
    enclosure of P+ diffusion, as it always has, so that its layout stays
    the same.
    """
    rules = tech.rules()
    return max(rules["NW.e"], rules["NW.c"])


def stripes(ports, parity):
    """Return the stripe ports of a transistor of one parity, 0 for sources and 1 for drains"""
    count = sum(1 for name in ports if name.startswith("s") and name[1:].isdigit())
    return [ports[f"s{index}"] for index in range(parity, count, 2)]


def _new_cell(layout, name):
    if layout.has_cell(name):
        raise ValueError(f"cell name '{name}' is already in the layout")
    return layout.create_cell(name)


def _check_count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} = {value} is under its least value {least}")


def _check_size(name, value, least):
    if not is_number(value):
        raise ValueError(f"{name} must be a finite number in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {value} um is under the kit's minimum of {least:g} um")
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{name} = {value} um is off the kit's 5 nm grid")


def transistor(layout, name, kind, width, length, fingers, gate_side="top"):
    """Draw a multi-finger MOSFET with its gate strap

    width is the total gate width in um. Source and drain stripes alternate
    from the left, starting with a source. The gate fingers are joined by a
    poly strap with contacts and Metal1 on the gate_side ('top' or 'bottom').
    Ports: 'g' the gate strap on Metal1, 's0'..'sN' the stripes on Metal1,
    and 'active' the diffusion.
    """
    if kind not in MOS_MODELS:
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    _check_count("fingers", fingers)
    _check_size("length", length, tech.rules()["Gat.a"])
    finger_width = width / fingers
    _check_size("finger width", round(finger_width, 6), tech.rules()["Act.a"])
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side must be top or bottom, not {gate_side!r}")
    narrow = finger_width < NARROW_FINGER
    if fingers > 1 and narrow and abs(round(finger_width * 100) - finger_width * 100) > 1e-6:
        raise ValueError(f"a finger width of {finger_width} um under {NARROW_FINGER} um must be a multiple of 10 nm")

    # Place the PCell
    cell = _new_cell(layout, name)
    device = tech.pcell(layout, kind, w=f"{snap(width)}u", l=f"{snap(length)}u", ng=str(fingers))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # Read stripes and gates from the PCell, whose geometry changes for narrow fingers
    metal = drawn_boxes(device, "Metal1")
    gates = drawn_boxes(device, "GatPoly")
    active = db.Region(device.begin_shapes_rec(tech.layer(layout, "Activ"))).bbox().to_dtype(tech.DBU)
    if len(metal) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"PCell {kind} w={width} l={length} ng={fingers} drew {len(metal)} stripes "
                         f"and {len(gates)} gates")
    ports = Ports()
    for index, stripe in enumerate(metal):
        ports.add(f"s{index}", "Metal1", stripe)
    ports.add("active", "Activ", active)

    ports.add("g", "Metal1", _gate_strap(cell, gates, active, gate_side))
    return cell, ports


def _gate_strap(cell, gates, active, gate_side):
    """Join the gate fingers with a contacted poly strap beside the diffusion and return its box"""
    if gate_side == "top":
        strap_bottom = active.top + STRAP_GAP
        reach = lambda gate: (gate.top - GATE_OVERLAP, strap_bottom + STRAP_HEIGHT)
    else:
        strap_bottom = active.bottom - STRAP_GAP - STRAP_HEIGHT
        reach = lambda gate: (strap_bottom, gate.bottom + GATE_OVERLAP)

    left = min(gates[0].left, active.left)
    right = max(gates[-1].right, active.right)
    strap = route.dbox(left, strap_bottom, right, strap_bottom + STRAP_HEIGHT)
    _draw_gate_strap(cell, gates, strap, reach)
    return strap


def _draw_gate_strap(cell, gates, strap, reach):
    """Extend gate fingers to a strap box and draw the strap's poly, contacts and Metal1"""
    # Extend each finger to the strap
    for gate in gates:
        low, high = reach(gate)
        route.draw_rect(cell, "GatPoly", gate.left, low, gate.right, high)

    # Draw the strap with its contacts and Metal1
    route.draw_rect(cell, "GatPoly", strap.left, strap.bottom, strap.right, strap.top)
    route.draw_cuts(cell, "Cont", strap)
    route.draw_rect(cell, "Metal1", strap.left, strap.bottom, strap.right, strap.top)


def drawn_boxes(cell, layer_name):
    """Return the distinct boxes of a drawn layer in a cell, left to right, in um"""
    region = db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), layer_name))).merged()
    boxes = sorted((polygon.bbox().to_dtype(tech.DBU) for polygon in region.each()),
                   key=lambda box: box.left)
    return boxes


def guard_ring(layout, name, region, tap, width=RING_WIDTH):
    """Draw a closed tap ring just outside a region box given in um

    tap is 'ptap' (p+ in the substrate) or 'ntap' (n+ in an NWell that also
    covers the region). The ring is diffusion with a row of contacts and
    Metal1 all round. Ports: 'ring' the Metal1 ring's outer box and
    'inner' its inner box.
    """
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"tap must be ptap or ntap, not {tap!r}")
    _check_size("ring width", width, tech.rules()["Cnt.a"] + 2 * tech.rules()["Cnt.c"])
    region = route.dbox(region.left, region.bottom, region.right, region.top)
    if region.width() <= 0 or region.height() <= 0:
        raise ValueError(f"guarded region {region} is empty")
    cell = _new_cell(layout, name)
    outer = region.enlarged(width, width)
    sides = [
        route.dbox(outer.left, outer.bottom, outer.right, region.bottom),
        route.dbox(outer.left, region.top, outer.right, outer.top),
        route.dbox(outer.left, region.bottom, region.left, region.top),
        route.dbox(region.right, region.bottom, outer.right, region.top),
    ]
    for side in sides:
        route.draw_rect(cell, "Activ", side.left, side.bottom, side.right, side.top)
        route.draw_rect(cell, "Metal1", side.left, side.bottom, side.right, side.top)
        route.draw_cuts(cell, "Cont", side)
    implant = outer.enlarged(implant_enclosure(), implant_enclosure())
    hole = region.enlarged(-implant_enclosure(), -implant_enclosure())
    if tap == "ptap":
        ring = db.Region(_um_box(implant)) - db.Region(_um_box(hole))
        cell.shapes(tech.layer(layout, "pSD")).insert(ring)
    else:
        well = outer.enlarged(well_enclosure(), well_enclosure())
        route.draw_rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
    ports = Ports()
    ports.add("ring", "Metal1", outer)
    ports.add("inner", "Metal1", region)
    return cell, ports


def _um_box(box):
    return db.Box(round(box.left / tech.DBU), round(box.bottom / tech.DBU),
                  round(box.right / tech.DBU), round(box.top / tech.DBU))


def mim_array(layout, name, count, columns, width, length):
    """Draw count cmim units in rows of columns, with a common bottom plate

    The units fill the rows from the bottom left. Every unit's top plate
    (TopMetal1) is joined by TopMetal1 straps, and the bottom plates (Metal5)
    form one plate over the array's bounding box. Ports: 'top' the box of the
    top plates, whose first column reaches every row, 'bottom' the Metal5
    plate.
    """
    _check_count("count", count)
    _check_count("columns", columns)
    _check_size("unit width", width, tech.rules()["MIM.a"])
    _check_size("unit length", length, tech.rules()["MIM.a"])
    largest = tech.rules()["MIM.g"]
    if width * length > largest:
        raise ValueError(f"unit area {width * length:.0f} um2 is over the kit's {largest:.0f} um2 (MIM.g)")
    cell = _new_cell(layout, name)
    unit = tech.pcell(layout, "cmim", w=f"{snap(width)}u", l=f"{snap(length)}u")
    top_plate = drawn_boxes(unit, "TopMetal1")[0]
    inset = snap(max(top_plate.left, top_plate.bottom, width - top_plate.right, length - top_plate.top))
    pitch_x = snap(width + MIM_SPACE)
    pitch_y = snap(length + MIM_SPACE)
    columns = min(columns, count)
    rows = -(-count // columns)

    # Place the units row by row
    for index in range(count):
        column, row = index % columns, index // columns
        offset = db.Vector(round(column * pitch_x / tech.DBU), round(row * pitch_y / tech.DBU))
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(offset)))

    # Join the top plates along each row and column
    half = TOP_STRAP_WIDTH / 2
    for row in range(rows):
        in_row = min(columns, count - row * columns)
        y = row * pitch_y + length / 2
        route.draw_rect(cell, "TopMetal1", inset, y - half, (in_row - 1) * pitch_x + width - inset, y + half)
    for column in range(columns):
        in_column = len(range(column, count, columns))
        x = column * pitch_x + width / 2
        route.draw_rect(cell, "TopMetal1", x - half, inset, x + half, (in_column - 1) * pitch_y + length - inset)

    # Draw one bottom plate under the whole array, enclosing each unit by MIM.c
    plate = tech.rules()["MIM.c"]
    bottom = route.draw_rect(cell, "Metal5", -plate, -plate, columns * pitch_x - MIM_SPACE + plate,
                             rows * pitch_y - MIM_SPACE + plate)
    top = route.dbox(inset, inset, (columns - 1) * pitch_x + width - inset, (rows - 1) * pitch_y + length - inset)
    ports = Ports()
    ports.add("top", "TopMetal1", top)
    ports.add("bottom", "Metal5", bottom)
    return cell, ports


def dummies(layout, name, kind, count, width, length, gate_side="top"):
    """Draw dummy MOS fingers whose gate, source and drain the caller ties to one rail

    width is the width of one finger. Ports as for transistor().
    """
    _check_count("count", count)
    return transistor(layout, name, kind, width * count, length, count, gate_side)


def spread(n, m, first="a"):
    """Return n units of A and m of B along one row as a string of 'a' and 'b', each device spread evenly

    Every unit stands at the middle of its equal share of the row. Where a
    unit of A and one of B want the same place, the device named by first
    stands first.
    """
    places = [(Fraction(2 * index + 1, 2 * count), device != first, device)
              for device, count in (("a", n), ("b", m)) for index in range(count)]
    return "".join(device for _, _, device in sorted(places))


def mirror_order(n, m, style):
    """Return the rows of a mirror, each a string of finger owners 'a' and 'b' from the left

    A unit is two fingers around one drain stripe. A common-centroid row is a
    palindrome of units. Where both counts are odd, one unit of the larger
    device (of B at equal counts) is split into single fingers at the two
    ends of the row, each on a drain stripe of its own, since no row or pair
    of rows of whole units can centre two odd counts at once.
    """
    first = "a" if n >= m else "b"
    if style == "interdigitated":
        return (_fingers(spread(n, m, first)),)
    if n % 2 and m % 2:
        split = "a" if n > m else "b"
        middle = _palindrome(n - (split == "a"), m - (split == "b"), first)
        return (split + _fingers(middle) + split,)
    return (_fingers(_palindrome(n, m, first)),)


def _palindrome(n, m, first):
    """Return units in a palindrome, with the unit of the one odd count in the middle"""
    half = spread(n // 2, m // 2, first)
    return half + "a" * (n % 2) + "b" * (m % 2) + half[::-1]


def _fingers(units):
    return "".join(unit * 2 for unit in units)


def pair_order(units, style):
    """Return the rows of a pair, each a string of finger owners 'a' and 'b' from the left

    Each letter is one finger, so that 'abba' holds one unit of each device.
    """
    if style == "abba":
        return ("abba" * units,)
    return ("a" * units + "b" * units, "b" * units + "a" * units)


def _runs(owners):
    """Return (start, end, owner) for each run of equal owners"""
    runs, start = [], 0
    for index in range(1, len(owners) + 1):
        if index == len(owners) or owners[index] != owners[start]:
            runs.append((start, index, owners[start]))
            start = index
    return runs


def stripe_nets(owners):
    """Return the net of each stripe of a row of fingers, 's', 'd_a' or 'd_b'

    A stripe between fingers of two devices is the common source. Within a
    run of one device's fingers the stripes alternate, and a run at an end of
    the row ends on whichever its length gives.
    """
    nets = [None] * (len(owners) + 1)
    for start, end, owner in _runs(owners):
        if 0 < start and end < len(owners) and (end - start) % 2:
            raise ValueError(f"fingers {start} to {end - 1} of row {owners!r} lie between two sources "
                             f"and are odd in number")
        source = start if start > 0 else end
        for stripe in range(start, end + 1):
            nets[stripe] = "s" if (stripe - source) % 2 == 0 else f"d_{owner}"
    return nets


def _check_kind(kind):
    if kind not in MOS_MODELS:
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")


def _check_unit(unit_width, length):
    """Check the size of a unit of two fingers and return the finger width"""
    rules = tech.rules()
    _check_size("unit width", unit_width, 2 * rules["Act.a"])
    _check_size("length", length, rules["Gat.a"])
    finger = round(unit_width / 2, 6)
    if abs(snap(finger) - finger) > 1e-9:
        raise ValueError(f"unit width = {unit_width} um gives two fingers of {finger} um, off the kit's 5 nm grid")
    if finger < NARROW_FINGER and abs(round(finger * 100) - finger * 100) > 1e-6:
        raise ValueError(f"unit width = {unit_width} um gives fingers of {finger} um, which under "
                         f"{NARROW_FINGER} um must be a multiple of 10 nm")
    return finger


def _check_ratio(ratio):
    if isinstance(ratio, (str, bytes)) or not hasattr(ratio, "__len__") or len(ratio) != 2:
        raise ValueError(f"ratio must be two unit counts (n, m), not {ratio!r}")
    for label, count in zip("nm", ratio):
        _check_count(f"ratio count {label}", count)
    return tuple(ratio)


def _check_flag(name, value):
    if not isinstance(value, bool):
        raise ValueError(f"{name} must be True or False, not {value!r}")


def mirror(layout, name, kind, ratio, unit_width, length, style="interdigitated", dummies=True):
    """Draw a current mirror of devices A and B with a common gate and source, in equal units

    ratio is (n, m), the unit counts of A and B. A unit is two fingers of half
    unit_width around one drain stripe, and all units share one diffusion.
    style 'interdigitated' spreads the units evenly along one row, and
    'common_centroid' places them in a palindrome about the middle of the
    row (see mirror_order). With dummies, a dummy unit on a diffusion of its
    own stands at each end of the row. Ports: 'g' the gate strap on Metal1,
    's', 'd_a', 'd_b' and 'dummy' straps on Metal2, and 'active' the box of
    the diffusion.
    """
    _check_kind(kind)
    n, m = _check_ratio(ratio)
    finger = _check_unit(unit_width, length)
    if style not in MIRROR_STYLES:
        raise ValueError(f"style must be interdigitated or common_centroid, not {style!r}")
    _check_flag("dummies", dummies)
    return _matched(layout, name, kind, mirror_order(n, m, style), finger, length, dummies, common_gate=True)


def pair(layout, name, kind, unit_width, length, units=1, style="abba", dummies=True):
    """Draw a matched pair of devices A and B with a common source and their own gates and drains

    Each device has units units of two fingers of half unit_width. style
    'abba' is one row of fingers A B B A, repeated once for each unit, and
    'cross' is two rows, the units of A then of B over those of B then of A.
    With dummies, a dummy unit on a diffusion of its own stands at each end
    of each row. Ports: 'g_a' and 'g_b' gate lines, 's', 'd_a', 'd_b' and
    'dummy' straps, all on Metal2, and 'active' the box of the diffusion.
    """
    _check_kind(kind)
    _check_count("units", units)
    finger = _check_unit(unit_width, length)
    if style not in PAIR_STYLES:
        raise ValueError(f"style must be abba or cross, not {style!r}")
    _check_flag("dummies", dummies)
    return _matched(layout, name, kind, pair_order(units, style), finger, length, dummies, common_gate=False)


@dataclass(frozen=True)
class _Piece:
    """A placed PCell of a matched row: the owner of each finger, the net of each stripe and their boxes"""

    owners: tuple
    nets: tuple
    stripes: list
    gates: list
    active: db.DBox


def _matched(layout, name, kind, rows, finger, length, dummies, common_gate):
    """Draw the rows of a matched cell and return the cell and the first row's ports

    A second row is turned over below the first, so that the straps of the
    two rows face each other, and Metal3 columns join their nets.
    """
    cell = _new_cell(layout, name)
    drawn = [_matched_row(layout, f"{name}_row{index}", kind, owners, finger, length, dummies, common_gate)
             for index, owners in enumerate(rows)]
    row, ports = drawn[0]
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans()))
    active = ports["active"].box

    # Turn the second row over, its lowest strap Mn.e under the first row's
    if len(drawn) == 2:
        row, second = drawn[1]
        lowest = min(port.box.bottom for port in ports.values())
        turn = db.DTrans(db.DTrans.M0, db.DVector(0, snap(2 * lowest - tech.rules()["Mn.e"])))
        cell.insert(db.DCellInstArray(row.cell_index(), turn))
        second = Ports({key: replace(port, box=port.box.transformed(turn)) for key, port in second.items()})
        ports = _join_rows(cell, ports, second)
        active = active + second["active"].box
    ports["active"] = replace(ports["active"], box=active)

    # Cover every PMOS PCell's well with one NWell
    if kind == "pmos":
        well = db.Region(cell.begin_shapes_rec(tech.layer(layout, "NWell"))).bbox().to_dtype(tech.DBU)
        route.draw_rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
    return cell, ports


def _matched_row(layout, name, kind, owners, finger, length, dummies, common_gate):
    """Draw one row of matched fingers between dummy units and return the cell and its ports

    The gate straps lie above the diffusion and the source, drain and dummy
    straps below it. A common gate is one strap, port 'g'. Separate gates
    have one strap for each run of a device's fingers, rising on Metal1 to
    the device's Metal2 line, 'g_a' or 'g_b'.
    """
    rules = tech.rules()
    cell = _new_cell(layout, name)

    # Place the dummies and the row side by side, the diffusion space apart
    dummy = [(("dummy",) * 2, ("dummy",) * 3)] if dummies else []
    pieces = []
    x = 0.0
    for fingers, nets in dummy + [(tuple(owners), tuple(stripe_nets(owners)))] + dummy:
        device = tech.pcell(layout, kind, w=f"{snap(len(fingers) * finger)}u", l=f"{snap(length)}u",
                            ng=str(len(fingers)))
        stripes, gates = drawn_boxes(device, "Metal1"), drawn_boxes(device, "GatPoly")
        active = db.Region(device.begin_shapes_rec(tech.layer(layout, "Activ"))).bbox().to_dtype(tech.DBU)
        if len(stripes) != len(fingers) + 1 or len(gates) != len(fingers):
            raise ValueError(f"PCell {kind} ng={len(fingers)} drew {len(stripes)} stripes and {len(gates)} gates")
        offset = db.DVector(snap(x - active.left), 0)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(offset)))
        pieces.append(_Piece(fingers, nets, [box.moved(offset) for box in stripes],
                             [box.moved(offset) for box in gates], active.moved(offset)))
        x = active.right + offset.x + rules["Act.b"]
    row = pieces[len(pieces) // 2]
    left, right = pieces[0].active.left, pieces[-1].active.right
    top, bottom = row.active.top, row.active.bottom
    ports = Ports()

    # Strap each run of gates above the diffusion, and tie each dummy's stripes to its strap
    strap_bottom = top + STRAP_GAP
    reach = lambda gate: (gate.top - GATE_OVERLAP, strap_bottom + STRAP_HEIGHT)
    risers = []
    for piece in pieces:
        gate_owners = ("g",) * len(piece.owners) if piece is row and common_gate else piece.owners
        for start, end, owner in _runs(gate_owners):
            low = piece.active.left if start == 0 else _segment_edges(piece.gates, start)[1]
            high = piece.active.right if end == len(gate_owners) else _segment_edges(piece.gates, end)[0]
            strap = route.dbox(low, strap_bottom, high, strap_bottom + STRAP_HEIGHT)
            _draw_gate_strap(cell, piece.gates[start:end], strap, reach)
            if owner == "g":
                ports.add("g", "Metal1", strap)
            elif owner == "dummy":
                for stripe in piece.stripes:
                    route.draw_rect(cell, "Metal1", stripe.left, stripe.center().y, stripe.right, strap.top)
            else:
                middle = snap((piece.gates[start].left + piece.gates[end - 1].right) / 2)
                risers.append((f"g_{owner}", middle, strap))

    # Raise each gate strap of a pair to its device's line
    if not common_gate:
        for index, net in enumerate(GATE_LINES):
            low = strap_bottom + STRAP_HEIGHT + index * (MATCH_STRAP + rules["Mn.e"])
            ports[net] = route.draw_strap(cell, "Metal2", left, low, right, low + MATCH_STRAP, net, net)
        for net, middle, strap in risers:
            line = ports[net].box
            if line.bottom > strap.top:
                route.draw_rect(cell, "Metal1", middle - PAD / 2, strap.top, middle + PAD / 2, line.bottom)
            route.draw_via_stack(cell, "Metal1", "Metal2", middle - PAD / 2, line.bottom, middle + PAD / 2, line.top)

    # Draw the source, drain and dummy straps below the diffusion
    band = [net for net in BAND_NETS if any(net in piece.nets for piece in pieces)]
    for index, net in enumerate(band):
        high = bottom - BAND_GAP - index * (MATCH_STRAP + rules["Mn.e"])
        ports[net] = route.draw_strap(cell, "Metal2", left, high - MATCH_STRAP, right, high, net, net)

    # Drop each stripe to its strap on Metal1 and land it with a Via1
    for piece in pieces:
        for stripe, net in zip(piece.stripes, piece.nets):
            strap = ports[net].box
            middle = stripe.center().x
            route.draw_via_stack(cell, "Metal1", "Metal2", middle - PAD / 2, strap.bottom, middle + PAD / 2, strap.top)
            route.draw_rect(cell, "Metal1", stripe.left, strap.top, stripe.right, stripe.center().y)
    ports.add("active", "Activ", route.dbox(left, bottom, right, top))
    return cell, ports


def _segment_edges(gates, index):
    """Return the right edge of the gate strap left of finger index and the left edge of the one right of it

    The two straps split the space between the fingers, keeping Gat.b and
    M1.b between them.
    """
    rules = tech.rules()
    space = max(rules["Gat.b"], rules["M1.b"])
    before, after = gates[index - 1].right, gates[index].left
    if after - before < space - 1e-9:
        raise ValueError(f"fingers {index - 1} and {index} stand {after - before:.3f} um apart, under the "
                         f"{space} um between two gate straps")
    middle = (before + after) / 2
    end = math.floor(round((middle - space / 2) / tech.GRID, 6)) * tech.GRID
    start = math.ceil(round((middle + space / 2) / tech.GRID, 6)) * tech.GRID
    return snap(end), snap(start)


def _join_rows(cell, first, second):
    """Join each net of two rows with a Metal3 column at an end and return the first row's ports

    Where the columns of both ends do not fit within the straps, every
    Metal2 strap and line is carried out to them.
    """
    space = tech.rules()["Mn.e"]
    pitch = COLUMN + space
    metal2 = [key for key, port in first.items() if port.layer == "Metal2"]
    groups = {side: [net for net in nets if net in metal2] for side, nets in COLUMNS.items()}
    left = min(first[key].box.left for key in metal2)
    right = max(first[key].box.right for key in metal2)

    # Widen the straps where the columns need more room
    short = (len(groups["left"]) + len(groups["right"])) * pitch - space - (right - left)
    if short > 0:
        extra = snap(math.ceil(round(short / 2 / tech.GRID, 6)) * tech.GRID)
        for ports in (first, second):
            for key in metal2:
                box = ports[key].box
                route.draw_rect(cell, "Metal2", left - extra, box.bottom, box.left, box.top)
                route.draw_rect(cell, "Metal2", box.right, box.bottom, right + extra, box.top)
                ports[key] = replace(ports[key], box=route.dbox(left - extra, box.bottom, right + extra, box.top))
        left, right = snap(left - extra), snap(right + extra)

    # Drop a column from each net's strap in the first row to its strap in the second
    places = {net: left + index * pitch for index, net in enumerate(groups["left"])}
    places.update({net: right - COLUMN - index * pitch for index, net in enumerate(groups["right"])})
    for net, x in places.items():
        upper, lower = first[net].box, second[net].box
        for box in (upper, lower):
            route.draw_via_stack(cell, "Metal2", "Metal3", x, box.bottom, x + COLUMN, box.top)
        route.draw_strap(cell, "Metal3", x, lower.bottom, x + COLUMN, upper.top)
    return first


@dataclass(frozen=True)
class Finger:
    """A gate finger found in a drawn cell, its channel and the ports that its gate, drain and source reach"""

    channel: db.DBox
    gate: str | None
    drain: str | None
    source: str | None

    @property
    def device(self):
        """Return 'a' or 'b' for a finger on the drain of A or B, otherwise the port of its drain"""
        return {"d_a": "a", "d_b": "b"}.get(self.drain, self.drain)


def drawn_fingers(cell, ports):
    """Return every gate finger of a drawn cell with the ports that its terminals reach

    Channels are the gate poly over diffusion. Nets are traced through the
    contacts and vias up to Metal3, so that a finger counts for the device
    whose drain strap it reaches in the drawing. Raises where two ports are
    one net or a port lies on no shape.
    """
    layout = cell.layout()
    flat = {name: db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
            for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    channels = flat["Activ"] & flat["GatPoly"]
    flat["Diffusion"] = flat.pop("Activ") - flat["GatPoly"]

    # Trace the nets from the diffusion and poly up to Metal3
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in flat.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in [("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                         ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")]:
        l2n.connect(flat[lower], flat[upper])
    l2n.extract_netlist()

    # Name each net after its port
    names = {}
    for name, port in ports.items():
        if port.layer not in flat:
            continue
        net = l2n.probe_net(flat[port.layer], port.box.center())
        if net is None:
            raise ValueError(f"port {name} has no {port.layer} at {port.box.center()}")
        if net.cluster_id in names:
            raise ValueError(f"ports {names[net.cluster_id]} and {name} are one net")
        names[net.cluster_id] = name

    def reach(layer_name, point):
        net = l2n.probe_net(flat[layer_name], point)
        return None if net is None else names.get(net.cluster_id)

    # Read the terminals of each channel
    fingers = []
    for polygon in channels.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        middle = box.center().y
        sides = [reach("Diffusion", db.DPoint(box.left - tech.GRID, middle)),
                 reach("Diffusion", db.DPoint(box.right + tech.GRID, middle))]
        if sides[1] in ("d_a", "d_b") and sides[0] not in ("d_a", "d_b"):
            sides.reverse()
        fingers.append(Finger(box, reach("GatPoly", box.center()), sides[0], sides[1]))
    return sorted(fingers, key=lambda finger: (-finger.channel.bottom, finger.channel.left))


def centroids(fingers):
    """Return the channel area centroids of devices A and B and the centre of the box of their channels"""
    result = {}
    for device in ("a", "b"):
        boxes = [finger.channel for finger in fingers if finger.device == device]
        if not boxes:
            raise ValueError(f"no finger of device {device.upper()} in the drawing")
        area = sum(box.area() for box in boxes)
        result[device] = db.DPoint(sum(box.center().x * box.area() for box in boxes) / area,
                                   sum(box.center().y * box.area() for box in boxes) / area)
    array = db.DBox()
    for finger in fingers:
        if finger.device in ("a", "b"):
            array += finger.channel
    result["centre"] = array.center()
    return result


# The kit draws npn13G2 with one emitter of 0.07 um by 0.9 um only. Its PCell
# table gives 0.9 um as both the least and the greatest emitter length, as
# npn13G2_minWE and npn13G2_maxWE, since the table calls the PCell's le WE.
NPN_EMITTER_WIDTH = 0.07
NPN_EMITTER_LENGTHS = (0.9, 0.9)

# Metal2 tracks of an npn array, and the width of its risers and via pads
TRACK = 0.3

# Collector risers stand this far left of a unit's centre and base risers as
# far right, so that the two never meet. Emitter risers on Metal3 stand at the centre.
RISER_OFFSET = 0.5

# Tracks of a gap between rows, from the row below upwards and from the row above downwards
LOWER_TRACKS = ("c_a", "c_b", "e_a", "e_b", "dummy")
UPPER_TRACKS = ("b_a", "b_b", "dummy")

# Metal3 columns of an npn array at each side, from the array outwards
NPN_COLUMNS = {"left": ("c_a", "b_a", "e_a", "dummy"), "right": ("c_b", "b_b", "e_b")}


def npn_grid(ratio):
    """Return the rows and columns of a common-centroid npn array of 1:ratio

    The ratio + 1 units fill odd rows and odd columns with A's unit in the
    middle, rows no more than columns, as square as the count allows.
    """
    _check_count("ratio", ratio)
    units = ratio + 1
    if units % 2 == 0:
        raise ValueError(f"ratio = {ratio} cannot be centred: its {units} units fill no grid of odd rows "
                         f"and odd columns, so ratio must be even")
    rows = max(count for count in range(1, math.isqrt(units) + 1, 2) if units % count == 0)
    return rows, units // rows


def check_centroid(a, b):
    """Raise ValueError where the centroids a and b, points in um, lie more than one grid step apart"""
    distance = a.distance(b)
    if distance > tech.GRID + 1e-6:
        raise ValueError(f"centroids of A at ({a.x:.4f}, {a.y:.4f}) and B at ({b.x:.4f}, {b.y:.4f}) um lie "
                         f"{distance * 1000:.1f} nm apart, over the {tech.GRID * 1000:.0f} nm grid step")


def _check_emitter(length):
    least, most = NPN_EMITTER_LENGTHS
    _check_size("emitter_length", length, least)
    if length > most + 1e-9:
        raise ValueError(f"emitter_length = {length} um is over the kit's maximum of {most:g} um")


def _npn_terminals(unit):
    """Return the collector and base on Metal1 and the emitter on Metal2 of an npn13G2 unit"""
    metal1 = sorted(drawn_boxes(unit, "Metal1"), key=lambda box: box.bottom)
    metal2 = drawn_boxes(unit, "Metal2")
    if len(metal1) != 3 or len(metal2) != 1:
        raise ValueError(f"PCell npn13G2 drew {len(metal1)} Metal1 and {len(metal2)} Metal2 shapes, not 3 and 1")
    return {"c": metal1[-1], "b": metal1[0], "e": metal2[0]}


def _npn_pitch(unit):
    """Return the unit pitch in x and y at which neighbouring units share one substrate ring

    This is the least pitch that keeps every unit's shapes out of its
    neighbours' TRANS. The deck also passes some smaller pitches, at which a
    unit's ring runs inside its neighbour's TRANS, since it checks only that
    a ring encloses TRANS.
    """
    activ = db.Region(unit.begin_shapes_rec(tech.layer(unit.layout(), "Activ"))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise ValueError(f"PCell npn13G2 drew {len(rings)} substrate rings, not 1")
    outer = rings[0].bbox().to_dtype(tech.DBU)
    inner = db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(tech.DBU)
    return snap((outer.width() + inner.width()) / 2), snap((outer.height() + inner.height()) / 2)


def _npn_net(owner, terminal):
    return "dummy" if owner == "dummy" else f"{terminal}_{owner}"


def npn_array(layout, name, ratio, emitter_length=0.9, dummies=True):
    """Draw a common-centroid array of npn13G2 units for a 1:ratio pair of devices A and B

    A is one unit at the middle of the grid that npn_grid gives, and B is
    ratio units in every other place. With dummies, a ring of dummy units
    surrounds the grid, each with its collector, base and emitter on one
    net. Metal2 tracks run between the rows, and each terminal rises to its
    net's track, collector and base on Metal1, emitter on Metal3. Ports:
    'c_a', 'b_a', 'e_a' and 'dummy' Metal3 columns left of the array,
    'c_b', 'b_b' and 'e_b' Metal3 columns right of it, and 'array' the box
    of the units' substrate rings on Activ. The origin is the centre of A's
    emitter.
    """
    rows, columns = npn_grid(ratio)
    _check_emitter(emitter_length)
    _check_flag("dummies", dummies)
    space = tech.rules()["Mn.e"]
    cell = _new_cell(layout, name)
    unit = tech.pcell(layout, "npn13G2", Nx="1", le=f"{snap(emitter_length)}u", we=f"{NPN_EMITTER_WIDTH}u")
    terminals = _npn_terminals(unit)
    pitch_x, pitch_y = _npn_pitch(unit)
    outline = db.Region(unit.begin_shapes_rec(tech.layer(layout, "Activ"))).bbox().to_dtype(tech.DBU)

    # Give the middle unit to A, the grid round it to B and the ring outside to the dummies
    border = 1 if dummies else 0
    total_rows, total_columns = rows + 2 * border, columns + 2 * border
    owners = {}
    for row in range(total_rows):
        for column in range(total_columns):
            inside = border <= row < total_rows - border and border <= column < total_columns - border
            owners[row, column] = "b" if inside else "dummy"
    owners[total_rows // 2, total_columns // 2] = "a"

    # Place the units about A's emitter
    places = {}
    for row, column in owners:
        offset = db.DVector(snap((column - total_columns // 2) * pitch_x), snap((row - total_rows // 2) * pitch_y))
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(offset)))
        places[row, column] = offset
    corner = places[total_rows - 1, total_columns - 1]
    array = route.dbox(places[0, 0].x + outline.left, places[0, 0].y + outline.bottom,
                       corner.x + outline.right, corner.y + outline.top)

    # Stand the Metal3 columns outside the array, the Mn.e space apart
    present = {_npn_net(owner, terminal) for owner in owners.values() for terminal in "cbe"}
    sides = {side: [net for net in nets if net in present] for side, nets in NPN_COLUMNS.items()}
    spans = {}
    for index, net in enumerate(sides["left"]):
        right = array.left - space - index * (COLUMN + space)
        spans[net] = (snap(right - COLUMN), snap(right))
    for index, net in enumerate(sides["right"]):
        left = array.right + space + index * (COLUMN + space)
        spans[net] = (snap(left), snap(left + COLUMN))
    left = min(low for low, _ in spans.values())
    right = max(high for _, high in spans.values())

    # Lay the tracks of each gap, the row below's from its emitters up and the row above's from its emitters down
    tracks = {}
    for gap in range(total_rows + 1):
        below = {_npn_net(owners[gap - 1, column], terminal) for column in range(total_columns)
                 for terminal in "ce"} if gap > 0 else set()
        above = {_npn_net(owners[gap, column], "b") for column in range(total_columns)} if gap < total_rows else set()
        lower = [net for net in LOWER_TRACKS if net in below]
        upper = [net for net in UPPER_TRACKS if net in above and net not in lower]
        bottom = snap(places[gap - 1, 0].y + terminals["e"].top + space) if gap > 0 else None
        top = snap(places[gap, 0].y + terminals["e"].bottom - space) if gap < total_rows else None
        if lower and upper and bottom + (len(lower) + len(upper)) * (TRACK + space) - space > top:
            raise ValueError(f"the {len(lower) + len(upper)} tracks between rows {gap - 1} and {gap} do not fit "
                             f"in the {top - bottom:.3f} um between their emitters")
        for index, net in enumerate(lower):
            low = bottom + index * (TRACK + space)
            tracks[gap, net] = route.draw_strap(cell, "Metal2", left, low, right, low + TRACK)
        for index, net in enumerate(upper):
            high = top - index * (TRACK + space)
            tracks[gap, net] = route.draw_strap(cell, "Metal2", left, high - TRACK, right, high)

    # Raise each collector and base on Metal1 and each emitter on Metal3 to its net's track
    for (row, column), owner in owners.items():
        offset = places[row, column]
        middle = offset.x
        collector, base, emitter = (terminals[key].moved(offset) for key in "cbe")
        track = tracks[row + 1, _npn_net(owner, "c")].box
        x = middle - RISER_OFFSET
        route.draw_rect(cell, "Metal1", x - TRACK / 2, collector.bottom, x + TRACK / 2, track.top)
        route.draw_via_stack(cell, "Metal1", "Metal2", x - TRACK / 2, track.bottom, x + TRACK / 2, track.top)
        track = tracks[row, _npn_net(owner, "b")].box
        x = middle + RISER_OFFSET
        route.draw_rect(cell, "Metal1", x - TRACK / 2, track.bottom, x + TRACK / 2, base.top)
        route.draw_via_stack(cell, "Metal1", "Metal2", x - TRACK / 2, track.bottom, x + TRACK / 2, track.top)
        track = tracks[row + 1, _npn_net(owner, "e")].box
        centre = snap(emitter.center().y)
        route.draw_via_stack(cell, "Metal2", "Metal3", middle - TRACK / 2, centre - TRACK / 2,
                             middle + TRACK / 2, centre + TRACK / 2)
        route.draw_rect(cell, "Metal3", middle - TRACK / 2, centre, middle + TRACK / 2, track.top)
        route.draw_via_stack(cell, "Metal2", "Metal3", middle - TRACK / 2, track.bottom, middle + TRACK / 2, track.top)

    # Drop each net's column over all its tracks
    low = min(track.box.bottom for track in tracks.values())
    high = max(track.box.top for track in tracks.values())
    ports = Ports()
    for net, (x1, x2) in spans.items():
        ports[net] = route.draw_strap(cell, "Metal3", x1, low, x2, high, net, net)
        for (_, track_net), track in tracks.items():
            if track_net == net:
                route.draw_via_stack(cell, "Metal2", "Metal3", x1, track.box.bottom, x2, track.box.top)
    ports.add("array", "Activ", array)

    # Check the centroids of the drawn emitters
    centres = emitter_centroids(drawn_npns(cell, ports))
    check_centroid(centres["a"], centres["b"])
    return cell, ports


@dataclass(frozen=True)
class Npn:
    """An npn unit found in a drawn cell, its emitter window and the ports that its terminals reach"""

    window: db.DBox
    collector: str | None
    base: str | None
    emitter: str | None

    @property
    def device(self):
        """Return 'a' or 'b' for a unit on the emitter of A or B, otherwise the port of its emitter"""
        return {"e_a": "a", "e_b": "b"}.get(self.emitter, self.emitter)


def _trace(cell, layers, ports):
    """Extract the nets of a drawn cell over a stack of layers and return its merged layers and a probe

    layers lists the stack from the bottom, each joined to the next. The
    probe names the port of the net under a point on a layer. Raises where
    two ports are one net or a port lies on no shape of its layer.
    """
    layout = cell.layout()
    flat = {name: db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged() for name in layers}
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in flat.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(flat[lower], flat[upper])
    l2n.extract_netlist()

    # Name each net after its port
    names = {}
    for name, port in ports.items():
        if port.layer not in flat:
            continue
        net = l2n.probe_net(flat[port.layer], port.box.center())
        if net is None:
            raise ValueError(f"port {name} has no {port.layer} at {port.box.center()}")
        if net.cluster_id in names:
            raise ValueError(f"ports {names[net.cluster_id]} and {name} are one net")
        names[net.cluster_id] = name

    def reach(layer_name, point):
        """Return the port of the net under a point, the net's number where it has no port, or None"""
        net = l2n.probe_net(flat[layer_name], point)
        if net is None:
            return None
        return names.get(net.cluster_id, f"net{net.cluster_id}")
    return flat, reach


def drawn_npns(cell, ports):
    """Return every npn unit of a drawn cell with the ports that its collector, base and emitter reach

    Each emitter window is a unit. Its emitter is the Metal2 over the
    window, and its collector and base are the Metal1 over the nearest
    contact above and below the window, as the PCell draws them. Nets are
    traced through the vias up to Metal3.
    """
    flat, reach = _trace(cell, ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"], ports)
    windows = db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), "EmWind"))).merged()
    contacts = [polygon.bbox().to_dtype(tech.DBU) for polygon in flat["Cont"].each()]
    npns = []
    for polygon in windows.each():
        window = polygon.bbox().to_dtype(tech.DBU)
        middle = window.center()
        over = [box for box in contacts if box.left <= middle.x <= box.right]
        above = [box for box in over if box.bottom >= window.top]
        below = [box for box in over if box.top <= window.bottom]
        if not above or not below:
            raise ValueError(f"emitter window {window} has no contact above or below it")
        collector = min(above, key=lambda box: box.bottom).center()
        base = max(below, key=lambda box: box.top).center()
        npns.append(Npn(window, reach("Metal1", collector), reach("Metal1", base), reach("Metal2", middle)))
    return sorted(npns, key=lambda npn: (-npn.window.bottom, npn.window.left))


def emitter_centroids(npns):
    """Return the area centroids of the emitter windows of devices A and B"""
    result = {}
    for device in ("a", "b"):
        boxes = [npn.window for npn in npns if npn.device == device]
        if not boxes:
            raise ValueError(f"no emitter of device {device.upper()} in the drawing")
        area = sum(box.area() for box in boxes)
        result[device] = db.DPoint(sum(box.center().x * box.area() for box in boxes) / area,
                                   sum(box.center().y * box.area() for box in boxes) / area)
    return result


def resistor(layout, name, segments, width, length, dummies=True):
    """Draw an rppd resistor of equal segments side by side, joined in series by Metal1 links

    Each segment is an rppd PCell of width and length in um with no bend.
    Segment i is linked to segment i + 1 at the top for even i and at the
    bottom for odd i, so that the resistor runs from the bottom of the first
    segment to the bottom of the last for an even count and to its top for
    an odd one. With dummies, a dummy segment stands at each end of the row,
    its two ends joined on Metal1. Ports: 'a' and 'dummy' Metal2 straps below
    the row, 'b' a Metal2 strap below it for an even count and above it for
    an odd one, and 'body' the box of the segments' poly, dummies included.
    The origin is the bottom left corner of the first segment's body.
    """
    _check_count("segments", segments)
    rules = tech.rules()
    _check_size("width", width, rules["Rppd.a"])
    _check_size("length", length, rules["Rppd.e"])
    _check_flag("dummies", dummies)
    space = rules["Mn.e"]
    cell = _new_cell(layout, name)
    unit = tech.pcell(layout, "rppd", w=f"{snap(width)}u", l=f"{snap(length)}u", b="0")
    ends = sorted(drawn_boxes(unit, "Metal1"), key=lambda box: box.bottom)
    if len(ends) != 2:
        raise ValueError(f"PCell rppd drew {len(ends)} Metal1 ends, not 2")
    poly = db.Region(unit.begin_shapes_rec(tech.layer(layout, "GatPoly"))).bbox().to_dtype(tech.DBU)

    # Stand the segments the Gat.b poly space apart, close enough that their
    # pSD, EXTBlock and SalBlock merge. Gaps of 0.38 um to 0.8 um leave
    # slits in those layers that pSD.b, EXTB.b and Sal.b refuse.
    pitch = snap(poly.width() + rules["Gat.b"])

    # Place the segments and the dummies at their ends
    first = -1 if dummies else 0
    last = segments if dummies else segments - 1
    pads = {}
    for index in range(first, last + 1):
        offset = db.DVector(snap(index * pitch), 0)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(offset)))
        pads[index] = tuple(box.moved(offset) for box in ends)
    body = route.dbox(first * pitch + poly.left, poly.bottom, last * pitch + poly.right, poly.top)

    # Link neighbouring segments at the top after an even segment and at the bottom after an odd one
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        near, far = pads[index][side], pads[index + 1][side]
        route.draw_rect(cell, "Metal1", near.left, near.bottom, far.right, far.top)

    # Start a riser at each end of the resistor, and one over the outer side of each dummy that joins its ends
    end = pads[segments - 1][segments % 2]
    risers = [("a", pads[0][0], pads[0][0].center().x), ("b", end, end.center().x)]
    if dummies:
        for index, outer in ((first, "left"), (last, "right")):
            bottom, top = pads[index]
            x = bottom.left if outer == "left" else bottom.right
            risers.append(("dummy", route.dbox(x, bottom.bottom, x, top.top), x))

    # Draw the straps below the row, and above it for the top end of an odd count
    below = ["a"] + (["b"] if segments % 2 == 0 else []) + (["dummy"] if dummies else [])
    straps = {}
    for index, net in enumerate(below):
        high = ends[0].bottom - BAND_GAP - index * (MATCH_STRAP + space)
        straps[net] = (high - MATCH_STRAP, high)
    if segments % 2:
        low = ends[1].top + BAND_GAP
        straps["b"] = (low, low + MATCH_STRAP)
    ports = Ports()
    for net, (low, high) in straps.items():
        ports[net] = route.draw_strap(cell, "Metal2", body.left - PAD, low, body.right + PAD, high, net, net)

    # Run each riser on Metal1 to its strap and land it with a Via1
    for net, start, middle in risers:
        strap = ports[net].box
        route.draw_rect(cell, "Metal1", middle - PAD / 2, min(start.bottom, strap.bottom),
                        middle + PAD / 2, max(start.top, strap.top))
        route.draw_via_stack(cell, "Metal1", "Metal2", middle - PAD / 2, strap.bottom, middle + PAD / 2, strap.top)
    ports.add("body", "GatPoly", body)
    return cell, ports


@dataclass(frozen=True)
class Segment:
    """A resistor segment found in a drawn cell, its two poly heads and the nets that they reach"""

    bottom: db.DBox
    top: db.DBox
    ends: tuple


def drawn_segments(cell, ports):
    """Return every resistor segment of a drawn cell, left to right, with the nets of its bottom and top ends

    A segment is a pair of GatPoly heads one above the other, since the
    PCell draws the body between them on a layer of its own. Nets are traced
    from the heads through the contacts and vias up to Metal2 and named after
    the metal ports, or by number where they reach none.
    """
    metal = Ports({name: port for name, port in ports.items() if port.layer in tech.METALS})
    flat, reach = _trace(cell, ["GatPoly", "Cont", "Metal1", "Via1", "Metal2"], metal)
    heads = {}
    for polygon in flat["GatPoly"].each():
        box = polygon.bbox().to_dtype(tech.DBU)
        heads.setdefault((box.left, box.right), []).append(box)
    segments = []
    for (left, right), boxes in sorted(heads.items()):
        if len(boxes) != 2:
            raise ValueError(f"the poly from x = {left} to {right} um has {len(boxes)} heads, not 2")
        bottom, top = sorted(boxes, key=lambda box: box.bottom)
        segments.append(Segment(bottom, top, (reach("GatPoly", bottom.center()), reach("GatPoly", top.center()))))
    return segments
