"""Layout primitives over the SG13_dev PCells"""

import klayout.db as db

from . import route, tech
from .route import snap

# Gate strap geometry
STRAP_HEIGHT = 0.36
STRAP_GAP = 0.25

# Tap ring geometry
RING_WIDTH = 0.62
IMPLANT_ENCLOSURE = 0.18
NWELL_ENCLOSURE = 0.31

# MIM units stand 2 um apart, so that neighbouring top plates keep TM1.b
MIM_SPACE = 2.0

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class Ports(dict):
    """Port map of a primitive: name to (layer name, box in um)"""

    def box(self, name):
        return self[name][1]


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
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
        raise ValueError(f"{name} must be a number in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {value} um is under the kit's minimum of {least} um")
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
    if fingers > 1 and finger_width < 0.3 and abs(round(finger_width * 100) - finger_width * 100) > 1e-6:
        raise ValueError(f"a finger width of {finger_width} um under 0.3 um must be a multiple of 10 nm")

    cell = _new_cell(layout, name)
    device = tech.pcell(layout, kind, w=f"{snap(width)}u", l=f"{snap(length)}u", ng=str(fingers))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # Read stripes and gates from the PCell, whose geometry changes under 0.3 um
    stripes = _shapes(device, "Metal1")
    gates = _shapes(device, "GatPoly")
    active = db.Region(device.begin_shapes_rec(tech.layer(layout, "Activ"))).bbox().to_dtype(tech.DBU)
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"PCell {kind} w={width} l={length} ng={fingers} drew {len(stripes)} stripes "
                         f"and {len(gates)} gates")
    ports = Ports()
    for index, stripe in enumerate(stripes):
        ports[f"s{index}"] = ("Metal1", stripe)
    ports["active"] = ("Activ", active)

    # Join the gate fingers with a contacted poly strap
    if gate_side == "top":
        strap_bottom = active.top + STRAP_GAP
        reach = lambda gate: (gate.top - 0.01, strap_bottom + STRAP_HEIGHT)
    else:
        strap_bottom = active.bottom - STRAP_GAP - STRAP_HEIGHT
        reach = lambda gate: (strap_bottom, gate.bottom + 0.01)
    for gate in gates:
        low, high = reach(gate)
        route.rect(cell, "GatPoly", gate.left, low, gate.right, high)
    left = min(gates[0].left, active.left)
    right = max(gates[-1].right, active.right)
    strap = route.dbox(left, strap_bottom, right, strap_bottom + STRAP_HEIGHT)
    route.rect(cell, "GatPoly", strap.left, strap.bottom, strap.right, strap.top)
    route.cut_array(cell, "Cont", strap)
    route.rect(cell, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    ports["g"] = ("Metal1", strap)
    return cell, ports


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
    _check_size("ring width", width, 0.16 + 2 * 0.07)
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
        route.rect(cell, "Activ", side.left, side.bottom, side.right, side.top)
        route.rect(cell, "Metal1", side.left, side.bottom, side.right, side.top)
        route.cut_array(cell, "Cont", side)
    implant = outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
    hole = region.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
    if tap == "ptap":
        ring = db.Region(_um_box(implant)) - db.Region(_um_box(hole))
        cell.shapes(tech.layer(layout, "pSD")).insert(ring)
    else:
        well = outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
        route.rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
    return cell, Ports(ring=("Metal1", outer), inner=("Metal1", region))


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
    for row in range(rows):
        in_row = min(columns, count - row * columns)
        y = row * pitch_y + length / 2
        route.rect(cell, "TopMetal1", inset, y - 1, (in_row - 1) * pitch_x + width - inset, y + 1)
    for column in range(columns):
        in_column = len(range(column, count, columns))
        x = column * pitch_x + width / 2
        route.rect(cell, "TopMetal1", x - 1, inset, x + 1, (in_column - 1) * pitch_y + length - inset)

    # Draw one bottom plate under the whole array
    plate = 0.6
    bottom = route.rect(cell, "Metal5", -plate, -plate, columns * pitch_x - MIM_SPACE + plate,
                        rows * pitch_y - MIM_SPACE + plate)
    top = route.dbox(inset, inset, (columns - 1) * pitch_x + width - inset, (rows - 1) * pitch_y + length - inset)
    return cell, Ports(top=("TopMetal1", top), bottom=("Metal5", bottom))


def dummies(layout, name, kind, count, width, length, gate_side="top"):
    """Draw dummy MOS fingers whose gate, source and drain the caller ties to one rail

    width is the width of one finger. Ports as for transistor().
    """
    _check_count("count", count)
    return transistor(layout, name, kind, width * count, length, count, gate_side)
