"""Synthetic layouts for the guard-ring check

Writes one GDS file per case, named after its top cell, into the folder
given on the command line:

    python3 tests/cases/make_guard_cases.py build/guard_cases

The regions that each case guards are in tests/cases/guard_cases.toml.
Layer numbers are written out here rather than taken from hadris.tech,
so that a wrong entry in the library's layer table shows up as a failure.
"""

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
WIDTH = 0.8
CONTACT = 0.16
VIA = 0.19

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT = 25
METAL1, METAL2, TOPMETAL1 = METALS[0], METALS[1], METALS[-1]

CORE = (0.0, 0.0, 10.0, 10.0)
UPPER = (0.0, 14.0, 10.0, 24.0)
OUTER = (-2.0, -2.0, 12.0, 12.0)


def box(x1, y1, x2, y2):
    return db.Box(*(round(value / DBU) for value in (x1, y1, x2, y2)))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw(cell, layer, shapes):
    target = cell.shapes(cell.layout().layer(*layer))
    if isinstance(shapes, db.Region):
        target.insert(shapes)
    else:
        for shape in shapes:
            target.insert(shape)


def label(cell, text, x, y, metal=METAL1):
    layer = cell.layout().layer(metal[0], TEXT)
    cell.shapes(layer).insert(db.Text(text, db.Trans(db.Vector(round(x / DBU), round(y / DBU)))))


def bars(inner, width=WIDTH):
    """Return the four sides of a ring around an inner box, which abut at their ends"""
    x1, y1, x2, y2 = inner
    return {
        "bottom": (x1 - width, y1 - width, x2 + width, y1),
        "top": (x1 - width, y2, x2 + width, y2 + width),
        "left": (x1 - width, y1, x1, y2),
        "right": (x2, y1, x2 + width, y2),
    }


def ring(cell, inner, tap="ptap", sides=None, activ_gap=None, metal_gap=None, contacts=True):
    """Draw a tap ring with Metal1 over it and one contact in the middle of each side"""
    sides = sides or bars(inner)
    diffusion = db.Region([box(*side) for side in sides.values()])
    metal = diffusion.dup()
    if activ_gap:
        diffusion -= db.Region(box(*activ_gap))
    if metal_gap:
        metal -= db.Region(box(*metal_gap))
    draw(cell, ACTIV, diffusion)
    draw(cell, METAL1, metal)

    # Add the implant or the well
    if tap == "ptap":
        draw(cell, PSD, diffusion.sized(round(0.03 / DBU)))
    elif tap == "ntap":
        draw(cell, NWELL, [diffusion.bbox().enlarged(round(0.31 / DBU))])

    # Place the contacts
    if contacts:
        for x1, y1, x2, y2 in sides.values():
            draw(cell, CONT, [square((x1 + x2) / 2, (y1 + y2) / 2, CONTACT)])


def bottom_middle(inner, width=WIDTH):
    x1, y1, x2, _ = inner
    return (x1 + x2) / 2, y1 - width / 2


def top_middle(inner, width=WIDTH):
    x1, _, x2, y2 = inner
    return (x1 + x2) / 2, y2 + width / 2


def left_middle(inner, width=WIDTH):
    x1, y1, _, y2 = inner
    return x1 - width / 2, (y1 + y2) / 2


def standard(cell, tap="ptap", net="vss", **options):
    ring(cell, CORE, tap, **options)
    label(cell, net, *bottom_middle(CORE))


def strap(cell, levels, net, via=True):
    """Run a stack from the ring's Metal1 up through the given number of metals and label the top"""
    x, y = bottom_middle(CORE)
    for level in range(1, levels):
        if via:
            draw(cell, VIAS[level - 1], [square(x, y, VIA)])
        draw(cell, METALS[level], [square(x, y, 0.6)])
    top = METALS[levels - 1]
    draw(cell, top, [box(x - 0.3, y - 2.0, x + 0.3, y)])
    label(cell, net, x, y - 1.8, top)


# Layouts by case name
def intact(cell):
    standard(cell)


def open_side(cell):
    sides = bars(CORE)
    del sides["right"]
    ring(cell, CORE, sides=sides)
    label(cell, "vss", *bottom_middle(CORE))


def metal_gap(cell):
    standard(cell, metal_gap=(9.9, 4.75, 10.9, 5.25))


def diffusion_gap(cell):
    standard(cell, activ_gap=(9.9, 4.75, 10.9, 5.25))


def corner(cell):
    # Let the bottom and left sides meet only at the corner point (0, 0)
    sides = bars(CORE)
    sides["bottom"] = (0.0, -WIDTH, 10.0 + WIDTH, 0.0)
    ring(cell, CORE, sides=sides)
    label(cell, "vss", *bottom_middle(CORE))


def ntap_for_ptap(cell):
    standard(cell, tap="ntap", net="vss")


def ptap_for_ntap(cell):
    standard(cell, tap="ptap", net="vdd")


def ntap(cell):
    standard(cell, tap="ntap", net="vdd")


def nwell_over_ring(cell):
    standard(cell)
    draw(cell, NWELL, [box(9.5, -2.0, 12.0, 12.0)])


def psd_over_ntap(cell):
    standard(cell, tap="ntap", net="vdd")
    draw(cell, PSD, [box(9.5, -2.0, 12.0, 12.0)])


def no_implant(cell):
    standard(cell, tap=None)


def no_contacts(cell):
    standard(cell, contacts=False)


def other_net(cell):
    standard(cell, net="vdd")


def unlabelled(cell):
    ring(cell, CORE)


def label_metal2(cell):
    ring(cell, CORE)
    strap(cell, 2, "vss")


def label_topmetal(cell):
    ring(cell, CORE)
    strap(cell, len(METALS), "vss")


def label_unconnected(cell):
    ring(cell, CORE)
    strap(cell, 2, "vss", via=False)


def partial(cell):
    inner = (0.0, 0.0, 6.0, 10.0)
    ring(cell, inner)
    label(cell, "vss", *bottom_middle(inner))


def pair(cell):
    standard(cell)
    right = (20.0, 0.0, 30.0, 10.0)
    sides = bars(right)
    del sides["right"]
    ring(cell, right, sides=sides)
    label(cell, "vss", *bottom_middle(right))


def hierarchy(cell):
    # Place the ring in a child turned by 90 degrees, so the guarded box is (20, 5) to (30, 15)
    layout = cell.layout()
    child = layout.create_cell(f"{cell.name}_ring")
    standard(child)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, db.Vector(30000, 5000))))


def supply_twice(cell):
    standard(cell)
    label(cell, "vss", *top_middle(CORE))


def foreign_label(cell):
    standard(cell)
    label(cell, "vdd", *top_middle(CORE))


def foreign_labels(first, second):
    """Return a case with two foreign labels on the ring, written in the given order"""
    def build(cell):
        standard(cell)
        label(cell, first, *top_middle(CORE))
        label(cell, second, *left_middle(CORE))
    return build


def two_supplies(cell):
    standard(cell)
    ring(cell, UPPER, tap="ntap")
    label(cell, "vdd", *top_middle(UPPER))


def strapped_supplies(cell):
    two_supplies(cell)
    draw(cell, METAL1, [box(4.8, 10.0, 5.2, 14.0)])


def strap_island(cell, net):
    # Strap the ring's bottom side to a Metal1 island in the core
    standard(cell)
    draw(cell, METAL1, [box(3.0, 3.0, 7.0, 4.0), box(4.8, -0.4, 5.2, 3.0)])
    if net:
        label(cell, net, 5.0, 3.5)


def strapped_signal(cell):
    strap_island(cell, "en")


def strapped_unlabelled(cell):
    strap_island(cell, None)


def diffusion_short(cell):
    # Run the ring's diffusion out below it to a contacted Metal1 pad labelled vdd
    standard(cell)
    tail = box(4.6, -3.0, 5.4, -0.8)
    draw(cell, ACTIV, [tail])
    draw(cell, PSD, [tail.enlarged(round(0.03 / DBU))])
    draw(cell, METAL1, [box(4.6, -3.0, 5.4, -2.2)])
    draw(cell, CONT, [square(5.0, -2.6, CONTACT)])
    label(cell, "vdd", 5.0, -2.6)


def double_ring(inner_nets, outer_nets, outer_contacts=True):
    """Return a case with two ptap rings around the core, each labelled with the given nets"""
    def build(cell):
        ring(cell, CORE)
        ring(cell, OUTER, contacts=outer_contacts)
        for net, place in zip(inner_nets, (bottom_middle, top_middle)):
            label(cell, net, *place(CORE))
        for net, place in zip(outer_nets, (bottom_middle, top_middle)):
            label(cell, net, *place(OUTER))
    return build


CASES = {
    "guard_intact": intact,
    "guard_unlisted": intact,
    "guard_grid": intact,
    "guard_open": open_side,
    "guard_metal_gap": metal_gap,
    "guard_diffusion_gap": diffusion_gap,
    "guard_corner": corner,
    "guard_ntap_for_ptap": ntap_for_ptap,
    "guard_ptap_for_ntap": ptap_for_ntap,
    "guard_ntap": ntap,
    "guard_nwell_over_ring": nwell_over_ring,
    "guard_psd_over_ntap": psd_over_ntap,
    "guard_no_implant": no_implant,
    "guard_no_contacts": no_contacts,
    "guard_other_net": other_net,
    "guard_unlabelled": unlabelled,
    "guard_label_metal2": label_metal2,
    "guard_label_topmetal": label_topmetal,
    "guard_label_unconnected": label_unconnected,
    "guard_partial": partial,
    "guard_pair": pair,
    "guard_hierarchy": hierarchy,
    "guard_supply_twice": supply_twice,
    "guard_foreign_label": foreign_label,
    "guard_foreign_en_xi": foreign_labels("en", "xi"),
    "guard_foreign_xi_en": foreign_labels("xi", "en"),
    "guard_two_supplies": two_supplies,
    "guard_strapped_supplies": strapped_supplies,
    "guard_strapped_signal": strapped_signal,
    "guard_strapped_unlabelled": strapped_unlabelled,
    "guard_diffusion_short": diffusion_short,
    "guard_double": double_ring(["vss"], ["vss"]),
    "guard_double_inner_shorted": double_ring(["vss", "vdd"], ["vss"]),
    "guard_double_outer_shorted": double_ring(["vss"], ["vss", "vdd"]),
    "guard_double_outer_other": double_ring(["vss"], ["vdd"]),
    "guard_double_outer_floating": double_ring(["vss"], []),
    "guard_double_outer_uncontacted": double_ring(["vss"], ["vss"], outer_contacts=False),
    "guard_double_both_floating": double_ring([], []),
}


def write_case(folder, name, build, top=None):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top or name)
    build(cell)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_cases(folder):
    """Write every case into folder and return the paths"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [write_case(folder, name, build) for name, build in CASES.items()]

    # Add a file whose top cell has another name, and one that is not GDS
    paths.append(write_case(folder, "guard_renamed", intact, top="guard_other"))
    corrupt = folder / "guard_corrupt.gds"
    corrupt.write_bytes(b"this is not a GDS stream\n" * 4)
    paths.append(corrupt)
    return paths


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FOLDER", file=sys.stderr)
        return 2
    for path in write_cases(argv[1]):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
