"""Guard-ring check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hadris.guards import TABLE, GuardError, load_table, regions
from hadris.tech import CUTS, LAYERS, METALS, TEXT_DATATYPE


def gds_file(gds_path, cell):
    """Return the GDS file of a cell: gds_path itself if it ends in .gds, else <gds_path>/<cell>.gds"""
    gds_path = Path(gds_path)
    if gds_path.suffix.lower() == ".gds":
        return gds_path
    return gds_path / f"{cell}.gds"


def read_flat(path, cell):
    """Read a GDS file and return its layout and the named cell, flattened"""
    if not path.is_file():
        raise GuardError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"GDS file {path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise GuardError(f"GDS file {path} has no cell {cell}")
    top.flatten(-1, True)
    return layout, top


class CellShapes:
    """The flattened cell's tap rings and metal connectivity"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.contacts = self._region("Cont")
        self._rings = {}
        self._netlist()

    def _index(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def _region(self, name):
        region = db.Region(self.cell.begin_shapes_rec(self._index(name)))
        region.min_coherence = True
        return region.merged()

    def rings(self, tap):
        """Return the merged tap diffusion under Metal1, kept apart where pieces meet only at a corner"""
        if tap not in self._rings:
            activ = self._region("Activ")
            implant = self._region("pSD")
            well = self._region("NWell")
            if tap == "ptap":
                diffusion = (activ & implant) - well
            else:
                diffusion = (activ & well) - implant
            ring = diffusion & self._region("Metal1")
            ring.min_coherence = True
            self._rings[tap] = ring.merged()
        return self._rings[tap]

    def _netlist(self):
        # Connect the metal stack through its cuts
        shapes = db.RecursiveShapeIterator(self.layout, self.cell, [])
        self.netlist = db.LayoutToNetlist(shapes)
        self.metals = {}
        for name in METALS:
            self.metals[name] = self.netlist.make_layer(self._index(name), name)
            self.netlist.connect(self.metals[name])
        for lower, upper in zip(METALS, METALS[1:]):
            cut = self.netlist.make_layer(self._index(CUTS[lower]), CUTS[lower])
            self.netlist.connect(cut)
            self.netlist.connect(self.metals[lower], cut)
            self.netlist.connect(cut, self.metals[upper])
        self.netlist.extract_netlist()

        # Collect the label texts on each net
        self.labels = {}
        for name in METALS:
            texts = self.cell.shapes(self._index(name, TEXT_DATATYPE))
            for shape in texts.each(db.Shapes.STexts):
                point = db.Point() + shape.text_trans.disp
                net = self.netlist.probe_net(self.metals[name], point)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def ring_labels(self, polygon):
        """Return the labels on the Metal1 net over a ring polygon, or None when it has no net"""
        point = _inner_point(polygon)
        net = self.netlist.probe_net(self.metals["Metal1"], point)
        if net is None:
            return None
        return self.labels.get(net.cluster_id, set())

    def has_contact(self, polygon):
        return not (self.contacts & db.Region(polygon)).is_empty()


def _inner_point(polygon):
    # Average the corners of the largest trapezoid, which is convex
    pieces = polygon.decompose_trapezoids(db.Polygon.TD_simple)
    largest = max(pieces, key=lambda piece: piece.area())
    corners = list(largest.each_point())
    x = sum(corner.x for corner in corners) / len(corners)
    y = sum(corner.y for corner in corners) / len(corners)
    return db.Point(round(x), round(y))


def _enclosing(rings, box):
    found = []
    target = db.Region(box)
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if (target - db.Region(inside)).is_empty():
                found.append(polygon)
                break
    return found


def _database_box(guard, dbu):
    values = [value / dbu for value in guard.box]
    if any(abs(value - round(value)) > 1e-6 for value in values):
        raise GuardError(f"box {list(guard.box)} is off the {dbu:g} um database grid")
    return db.Box(*(round(value) for value in values))


def _check_region(shapes, guard):
    box = _database_box(guard, shapes.dbu)
    rings = _enclosing(shapes.rings(guard.tap), box)
    if not rings:
        other = "ntap" if guard.tap == "ptap" else "ptap"
        article = "an" if other == "ntap" else "a"
        hint = f" ({article} {other} ring encloses it)" if _enclosing(shapes.rings(other), box) else ""
        return f"no closed {guard.tap} ring around the region{hint}"

    # Judge every ring around the region
    ring = f"the {guard.tap} ring"
    problems = []
    sound = False
    for polygon in rings:
        labels = shapes.ring_labels(polygon) or set()
        others = ", ".join(sorted(labels - {guard.supply}))
        if not shapes.has_contact(polygon):
            problems.append((f"{ring} has no contact from its diffusion to Metal1", False))
        elif not labels:
            problems.append((f"{ring}'s Metal1 is on no labelled net, not on {guard.supply}", False))
        elif not others:
            sound = True
        if others and guard.supply in labels:
            problems.append((f"{ring}'s Metal1 is on net {guard.supply} and also on {others}", True))
        elif others:
            problems.append((f"{ring}'s Metal1 is on net {others}, not on {guard.supply}", True))

    # A sound ring excuses a floating or uncontacted ring around the same region, but never
    # a ring on another net, which is a short or a misplaced tap whatever the other rings are.
    if sound:
        problems = [(text, other) for text, other in problems if other]
    return "; ".join(dict.fromkeys(text for text, _ in problems)) or None


def check_guard(table_path, gds_path, cell):
    """Check every guarded region of a cell and return the failures as text

    gds_path is the folder that holds <cell>.gds, or the GDS file itself.
    An empty list means every region of the cell passed.
    """
    try:
        guards = regions(cell, table_path)
        layout, top = read_flat(gds_file(gds_path, cell), cell)
        shapes = CellShapes(layout, top)
    except GuardError as error:
        return [f"{cell}: {error}"]

    failures = []
    for guard in guards.values():
        try:
            problem = _check_region(shapes, guard)
        except GuardError as error:
            problem = str(error)
        if problem:
            failures.append(f"{cell}/{guard.name}: {problem}")
    return failures


def _guard_command(arguments):
    cells = [name for item in arguments.cells or [] for name in item.split(",") if name]
    failures = []
    count = 0

    # Load the table once to count regions and list cells
    try:
        table = load_table(arguments.table)
        cells = cells or list(table)
        if not cells:
            failures.append(f"guard table {arguments.table} lists no cells")
    except GuardError as error:
        failures.append(str(error))
        cells = []

    # Check each cell in turn
    for cell in cells:
        print(f"checking {cell} against {arguments.table}", file=sys.stderr)
        failures.extend(check_guard(arguments.table, arguments.gds, cell))
        count += len(table.get(cell, []))

    for failure in failures:
        print(failure)
    if failures:
        print("guard check FAIL")
        return 1
    print(f"guard check PASS: {count} regions")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.checks", description="HADRIS layout checks")
    commands = parser.add_subparsers(dest="command", required=True)
    guard = commands.add_parser("guard", help="check the guard rings of cells against the guard table")
    guard.add_argument("--table", default=str(TABLE), help="guard table (default: the packaged guards.toml)")
    guard.add_argument("--gds", default="build/gds", help="folder holding <cell>.gds (default: build/gds)")
    guard.add_argument("--cells", nargs="+", help="cells to check, by name (default: every cell in the table)")
    arguments = parser.parse_args(argv)

    # Fail rather than pass on anything unforeseen
    try:
        return _guard_command(arguments)
    except Exception as error:
        print(f"guard check crashed: {type(error).__name__}: {error}")
        print("guard check FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main())
