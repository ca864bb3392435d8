"""Labels and netlist instances that the layout tests compare"""

import re

import klayout.db as db

from hadris import bench, tech


def labels(path, cell):
    """Return the texts of the port labels in the top cell of a GDS"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == tech.TEXT_DATATYPE:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return texts


def micro(text):
    """Return a length such as 4u or 6.2e-6 in um"""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise ValueError(f"garbled length '{text}'")
    value = float(match.group(1))
    return round(value if match.group(2) else value * 1e6, 6)


def instances(cell):
    """Netlist a cell and return the instances of its subcircuit by lower-case name, as nodes, model and parameters"""
    text = bench.netlist(cell).read_text()
    body = text.split(f".subckt {cell}", 1)[1].split(".ends", 1)[0]
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        found[fields[0][1:].lower()] = (nodes[:-1], nodes[-1], values)
    return found
