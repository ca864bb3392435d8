"""Extracted fingers mapped to schematic devices"""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import bench, limits, spice
from .measure import MeasureError, figure

# Read the kit's high-voltage MOSFETs too, so that one in the layout cannot go unread
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SOURCES = ("mp", "mr")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_]\w*")

# Compare widths and lengths to 0.1 nm, far below the 5 nm grid
SIZE_TOLERANCE = 1e-10


@dataclass(frozen=True)
class Transistor:
    """One MOSFET line of a netlist, with its subcircuit path as its name"""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    place: str

    def terminals(self):
        """Return what a finger must share with its device: type, length, gate, bulk, drain and source"""
        return (self.model, round(self.length / SIZE_TOLERANCE), self.gate, self.bulk,
                frozenset((self.drain, self.source)))

    def describe(self):
        return (f"{self.name} {self.model} d={self.drain} g={self.gate} s={self.source} b={self.bulk} "
                f"w={self.width * 1e6:.4g}u l={self.length * 1e6:.4g}u at {self.place}")


@dataclass(frozen=True)
class Cell:
    """A .subckt of a netlist: pins, default parameters and element lines"""
    name: str
    pins: tuple
    defaults: dict
    lines: tuple


@dataclass(frozen=True)
class FingerMap:
    """Schematic devices by name, and the extracted fingers of each"""
    devices: dict
    fingers: dict

    def swapped(self, device):
        """Return the fingers of a device whose drain lies on the device's source"""
        schematic = self.devices[device]
        return tuple(finger for finger in self.fingers[device]
                     if finger.drain == schematic.source and finger.drain != finger.source)


def logical_lines(path):
    """Return (place, text) for each line of a netlist, with + continuations joined"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error.strerror or error}") from error
    return spice.joined_lines(text, str(path))


def split_element(text, place):
    """Return the positional tokens and the name=value parameters of a line"""
    positional, params = [], {}
    for token in text.split():
        if "=" in token:
            name, _, value = token.partition("=")
            if not NAME.fullmatch(name) or not value:
                raise MeasureError(f"{place}: garbled parameter '{token}'")
            params[name.lower()] = value
        elif params:
            raise MeasureError(f"{place}: '{token}' follows the parameters")
        else:
            positional.append(token)
    return positional, params


def read_cells(path):
    """Return every .subckt of a netlist by its lower-case name"""
    cells = {}
    current = None
    for place, text in logical_lines(path):
        keyword = text.split()[0].lower()

        # Open and close subcircuits
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{place}: .subckt inside .subckt {current['name']}")
            positional, defaults = split_element(text.replace("params:", " "), place)
            if len(positional) < 2:
                raise MeasureError(f"{place}: .subckt without a name")
            current = {"name": positional[1].lower(), "pins": tuple(net.lower() for net in positional[2:]),
                       "defaults": defaults, "lines": [], "place": place}
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{place}: .ends outside a subcircuit")
            cells[current["name"]] = Cell(current["name"], current["pins"], current["defaults"],
                                          tuple(current["lines"]))
            current = None

        # Keep element lines of the open subcircuit
        elif current is not None and not keyword.startswith("."):
            current["lines"].append((place, text))

    if current is not None:
        raise MeasureError(f"{current['place']}: .subckt {current['name']} has no .ends")
    return cells


def number(text, scope, place):
    """Return a SPICE value as a float, reading a bare name from the subcircuit's parameters

    The scope maps a parameter to its text and the scope that text is read in,
    so that a name resolves outwards one subcircuit at a time.
    """
    value = text.strip("{}'\"")
    if NAME.fullmatch(value) and value.lower() in scope:
        raw, outer = scope[value.lower()]
        return number(raw, outer, place)
    match = VALUE.fullmatch(value)
    if not match:
        raise MeasureError(f"{place}: '{text}' is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def transistors(path, cell):
    """Return every MOSFET of a cell, flattening the subcircuits that the file defines"""
    cells = read_cells(path)
    if cell.lower() not in cells:
        raise MeasureError(f"{path}: no .subckt {cell}")
    top = cells[cell.lower()]
    scope = {name: (value, {}) for name, value in top.defaults.items()}
    return expand(cells, top, {pin: pin for pin in top.pins}, scope, prefix="")


def expand(cells, cell, nets, scope, prefix):
    """Return the MOSFETs of one cell with its pins replaced by the nets they join"""
    found = []
    for place, text in cell.lines:
        positional, params = split_element(text, place)
        if not positional:
            raise MeasureError(f"{place}: no instance name")
        name, model = positional[0], positional[-1].lower()
        terminals = [net.lower() for net in positional[1:-1]]
        local = [nets.get(net, prefix + net) for net in terminals]

        # Refuse a device type outside its place on the line
        if any(token.lower() in MOSFETS for token in positional[:-1]):
            raise MeasureError(f"{place}: a MOSFET model stands among the terminals")
        if model in MOSFETS and not name.lower().startswith("x"):
            raise MeasureError(f"{place}: {name} uses {model} but is not an X instance")

        # Read a transistor
        if model in MOSFETS:
            if len(terminals) != 4:
                raise MeasureError(f"{place}: {name} has {len(terminals)} terminals, not d g s b")
            for key in ("w", "l"):
                if key not in params:
                    raise MeasureError(f"{place}: {name} has no {key}")
            width = number(params["w"], scope, place) * number(params.get("m", "1"), scope, place)
            length = number(params["l"], scope, place)
            if not width > 0 or not length > 0:
                raise MeasureError(f"{place}: {name} has w={params['w']} l={params['l']}")
            found.append(Transistor(prefix + name, model, *local, width, length, place))

        # Descend into a subcircuit of the same file
        elif name.lower().startswith("x") and model in cells:
            inner = cells[model]
            if len(terminals) != len(inner.pins):
                raise MeasureError(f"{place}: {name} has {len(terminals)} nets for the "
                                   f"{len(inner.pins)} pins of {model}")
            values = {key: (value, {}) for key, value in inner.defaults.items()}
            values.update({key: (value, scope) for key, value in params.items()})
            found += expand(cells, inner, dict(zip(inner.pins, local)), values, prefix + name + ".")
    return found


def device_names(devices):
    """Return schematic devices by the names the benches give them, so XMP is mp

    The one transistor inside a subcircuit instance, such as XDN.XM1 of the
    dummies, takes the instance's name dn.
    """
    paths = [tuple(part[1:] if part.startswith("x") else part for part in device.name.lower().split("."))
             for device in devices]
    parents = Counter(path[:-1] for path in paths)
    named = {}
    for device, path in zip(devices, paths):
        if len(path) > 1 and parents[path[:-1]] == 1:
            path = path[:-1]
        name = ".".join(path)
        if name in named:
            raise MeasureError(f"{named[name].name} and {device.name} both take the name {name}")
        named[name] = device
    return named


def map_fingers(schematic, extracted, cell="xo_amp"):
    """Map each MOSFET of the extracted netlist to the schematic device with its terminals"""
    devices = device_names(transistors(schematic, cell))
    fingers = transistors(extracted, cell)
    print(f"mapping {len(fingers)} extracted MOSFETs onto {len(devices)} schematic devices")

    # Refuse two schematic devices that a finger could not tell apart
    by_terminals = defaultdict(list)
    for name, device in devices.items():
        by_terminals[device.terminals()].append(name)
    for names in by_terminals.values():
        if len(names) > 1:
            raise MeasureError(f"{' and '.join(sorted(names))} have the same terminals in {schematic}, "
                               f"so their fingers are ambiguous")

    # Assign each finger
    assigned = {name: [] for name in devices}
    problems = []
    for finger in fingers:
        names = by_terminals.get(finger.terminals())
        if names is None:
            problems.append(f"finger {finger.describe()} matches no schematic device")
        else:
            assigned[names[0]].append(finger)

    # Check every device's fingers against its width
    for name, device in devices.items():
        total = sum(finger.width for finger in assigned[name])
        if not assigned[name]:
            problems.append(f"{name} ({device.describe()}) has no finger in {extracted}")
        elif abs(total - device.width) > SIZE_TOLERANCE:
            problems.append(f"{name}: its {len(assigned[name])} fingers add up to w={total * 1e6:.4f}u, "
                            f"not the schematic's w={device.width * 1e6:.4f}u")
    if problems:
        raise MeasureError("\n".join(problems))
    return FingerMap(devices, {name: tuple(found) for name, found in assigned.items()})


def figure_name(finger):
    """Return the figure name that a finger's probes print under"""
    return finger.name.lower().replace(".", "_")


def probes(finger_map, devices=SOURCES, instance="xamp"):
    """Return the ngspice expressions of Vds and Vdsat of each finger, by figure name"""
    expressions = {}
    for device in devices:
        if device not in finger_map.fingers:
            raise MeasureError(f"no device {device} in the finger map")
        for finger in finger_map.fingers[device]:
            path = f"@n.{instance}.{finger.name.lower()}.n{finger.model}"
            expressions[f"{figure_name(finger)}_vds"] = f"{path}[vds]"
            expressions[f"{figure_name(finger)}_vdsat"] = f"{path}[vdss]"
    return expressions


def least_finger(figures, fingers):
    """Return (finger, Vds, Vdsat) of the finger with the least Vds - Vdsat"""
    if not fingers:
        raise MeasureError("no finger to read")
    rows = [(finger, figure(figures, f"{figure_name(finger)}_vds"), figure(figures, f"{figure_name(finger)}_vdsat"))
            for finger in fingers]
    return min(rows, key=lambda row: row[1] - row[2])


def source_figures(figures, finger_map, devices=SOURCES):
    """Return each source's Vsd and Vdsat at its least finger, named as amp_op names them, and those fingers"""
    values, least = {}, {}
    for device in devices:
        if device not in finger_map.fingers:
            raise MeasureError(f"no device {device} in the finger map")

        # PSP reports vds after its own source-drain swap and sign change, so a
        # PMOS finger gives its Vsd whichever way round the extractor wrote it.
        finger, vds, vdsat = least_finger(figures, finger_map.fingers[device])
        values[f"{device}_vsd"] = vds
        values[f"{device}_vdsat"] = vdsat
        least[device] = finger
    return values, least


def run_headroom(corner, schematic, extracted, folder=None, devices=SOURCES):
    """Run the operating point of the extracted cell and return its figures and each source's least finger"""
    finger_map = map_fingers(schematic, extracted)
    figures = bench.run("amp_op_fingers", corner, extracted, folder=folder,
                        probes=probes(finger_map, devices))
    values, least = source_figures(figures, finger_map, devices)
    figures.update(values)
    return figures, least


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.fingers",
                                     description="Check the headroom of MP and MR on the extracted xo_amp")
    parser.add_argument("corners", nargs="+", choices=sorted(bench.CORNERS))
    parser.add_argument("--schematic", type=Path, default=bench.NETLISTS / "xo_amp.spice")
    parser.add_argument("--extracted", type=Path, default=bench.ROOT / "build/extracted/xo_amp.spice")
    arguments = parser.parse_args(argv)

    # Print the map
    finger_map = map_fingers(arguments.schematic, arguments.extracted)
    for name, fingers in finger_map.fingers.items():
        print(f"  {name}: fingers {', '.join(finger.name for finger in fingers)}, "
              f"{len(finger_map.swapped(name))} with drain and source swapped")

    # Run and check each corner
    failed = False
    for corner in arguments.corners:
        print(f"amp_op_fingers at {corner}")
        figures, least = run_headroom(corner, arguments.schematic, arguments.extracted)
        for device in SOURCES:
            print(f"  {device}: Vsd {figures[device + '_vsd']:.4f} V, Vdsat {figures[device + '_vdsat']:.4f} V, "
                  f"margin {limits.headroom(figures, device) * 1e3:.1f} mV at finger {least[device].name}")
        try:
            device, margin = limits.check_headroom(figures, SOURCES)
            print(f"  least headroom {device}, {margin * 1e3:.1f} mV")
        except MeasureError as error:
            print(f"  FAIL {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
