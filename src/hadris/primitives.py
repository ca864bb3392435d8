"""Layout primitives over the SG13_dev PCells"""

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
    metal = _shapes(device, "Metal1")
    gates = _shapes(device, "GatPoly")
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

    # Extend each finger to the strap
    for gate in gates:
        low, high = reach(gate)
        route.draw_rect(cell, "GatPoly", gate.left, low, gate.right, high)

    # Draw the strap with its contacts and Metal1
    left = min(gates[0].left, active.left)
    right = max(gates[-1].right, active.right)
    strap = route.dbox(left, strap_bottom, right, strap_bottom + STRAP_HEIGHT)
    route.draw_rect(cell, "GatPoly", strap.left, strap.bottom, strap.right, strap.top)
    route.draw_cuts(cell, "Cont", strap)
    route.draw_rect(cell, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    return strap


def _shapes(cell, layer_name):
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
    top_plate = _shapes(unit, "TopMetal1")[0]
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
