"""Draw an xschem schematic from a table of ports and instances"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

N, P = "sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym"


def mos(name, symbol, w, l, ng, d, g, s):
    """Return a kit MOSFET instance with its body on the rail of its kind"""
    body = "vdd" if symbol == P else "vss"
    kind = "pmos" if symbol == P else "nmos"
    return (name, symbol, {"D": d, "G": g, "S": s, "B": body},
            f"l={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X")


def kit_symbols():
    """Return the kit's xschem folder under PDK_ROOT"""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("schematic: PDK_ROOT is not set, so the kit's symbols cannot be read")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem"


def symbol_pins(symbol):
    """Return each pin's centre on a symbol, by pin name"""
    for folder in (ROOT / "xschem", kit_symbols()):
        path = folder / symbol
        if path.is_file():
            break
    else:
        raise SystemExit(f"schematic: no symbol {symbol}")
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def draw(path, ports, instances, notes):
    """Write the schematic with the notes, the ports and every instance, each pin on a labelled stub"""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = [0]

    # Write the notes
    y = -900
    for index, text in enumerate(notes):
        size = "0.5 0.5" if index == 0 else "0.25 0.25"
        out.append(f"T {{{text}}} -460 {y} 0 0 {size} {{}}")
        y += 50 if index == 0 else 30

    # Place the ports
    for index, (net, kind) in enumerate(ports):
        label[0] += 1
        out.append(f"C {{{kind}.sym}} -400 {-600 + 50 * index} 0 0 {{name=p{label[0]} lab={net}}}")

    # Place each instance with a labelled stub on every pin
    for index, (name, symbol, nets, params) in enumerate(instances):
        x = (index % 6) * 400
        y = -600 + (index // 6) * 250
        pins = symbol_pins(symbol)
        unknown = set(nets) ^ set(pins)
        if unknown:
            raise SystemExit(f"schematic: {name} pins {sorted(nets)} differ from {symbol} {sorted(pins)}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{params}}}")
        for pin, (px, py) in pins.items():
            label[0] += 1
            tip = 40 if px >= 0 else -40
            flip = 1 if px >= 0 else 0
            px, py = x + px, y + py
            out.append(f"N {px:g} {py:g} {px + tip:g} {py:g} {{lab={nets[pin]}}}")
            out.append(f"C {{lab_pin.sym}} {px + tip:g} {py:g} 0 {flip} "
                       f"{{name=l{label[0]} sig_type=std_logic lab={nets[pin]}}}")

    Path(path).write_text("\n".join(out) + "\n")


def write_symbol(path, short, pins):
    """Write a box symbol with every pin on its left side, in the subcircuit's order

    pins is a list of (port, direction), with a direction of in, out or inout.
    """
    half = 20 * (len(pins) - 1) + 40
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           "K {type=subcircuit", 'format="@spiceprefix@name @pinlist @symname"',
           f'template="name={short} spiceprefix=X"', "}", "V {}", "S {}", "E {}",
           f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 80 {-half} 80 {half} {{}}",
           f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {-half} {{}}"]
    for index, (port, direction) in enumerate(pins):
        y = -half + 40 + 40 * index
        out += [f"L 4 -100 {y} -80 {y} {{}}",
                f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}",
                f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
    out += [f"T {{@name}} 85 {-half - 15} 0 0 0.2 0.2 {{}}", f"T {{@symname}} 85 {half + 5} 0 0 0.2 0.2 {{}}"]
    Path(path).write_text("\n".join(out) + "\n")
