"""Draw xschem/xo_bias.sch from its device table"""

import os
import re
import sys
from pathlib import Path

# The schematic is written from the tables below, every terminal on a
# labelled stub. Edit the tables and run
# python3 scripts/draw_xo_bias.py xschem/xo_bias.sch, never the .sch itself.
ROOT = Path(__file__).resolve().parents[1]
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("ib_amp", "iopin"), ("ib_ring", "iopin"),
         ("ib_sweep", "iopin"), ("ib_zpd", "iopin"), ("ib_clk", "iopin"), ("ib_timer", "iopin")]

N, P = "sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym"


def mos(name, symbol, w, l, ng, d, g, s):
    body = "vdd" if symbol == P else "vss"
    kind = "pmos" if symbol == P else "nmos"
    return (name, symbol, {"D": d, "G": g, "S": s, "B": body},
            f"l={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X")


# Instances as name, symbol, pin to net, and parameters
INSTANCES = [
    # PTAT core: the npn pair at 1:8, the resistor and the pmos pair that feeds both branches
    ("XQ", "npn_array.sym", {"c_a": "va", "b_a": "va", "e_a": "vss", "c_b": "vr", "b_b": "vr", "e_b": "vss",
                             "dummy": "vss", "sub": "vss"}, "ratio=8\nle=0.9u\nspiceprefix=X"),
    ("XR", "resistor.sym", {"a": "vb", "b": "vr", "dummy": "vss", "sub": "vss"}, "segments=10\nw=1u\nl=10.7u\nspiceprefix=X"),
    ("XMP", "mirror_pmos.sym", {"d_a": "va", "d_b": "vb", "g": "vpg", "s": "vdd", "b": "vdd"},
     "w=2u\nl=4u\nna=2\nnb=2\nspiceprefix=X"),
    ("XDP", "dummies_pmos.sym", {"t": "vdd"}, "w=4u\nl=4u\nng=4\nspiceprefix=X"),

    # Amplifier: nmos pair at the branch voltages, pmos load, tail from the nmos line
    ("XMA", "pair_nmos.sym", {"d_a": "o1", "d_b": "vpg", "g_a": "vb", "g_b": "va", "s": "tail", "b": "vss"},
     "w=2u\nl=2u\nunits=2\nspiceprefix=X"),
    ("XDA", "dummies_nmos.sym", {"t": "vss"}, "w=4u\nl=2u\nng=4\nspiceprefix=X"),
    ("XML", "mirror_pmos.sym", {"d_a": "o1", "d_b": "vpg", "g": "o1", "s": "vdd", "b": "vdd"},
     "w=2u\nl=4u\nna=1\nnb=1\nspiceprefix=X"),
    mos("MT", N, "1u", "8u", 2, "tail", "vn", "vss"),

    # Nmos line and the pmos outputs
    mos("MPN", P, "4u", "4u", 4, "vn", "vpg", "vdd"),
    mos("MND", N, "1u", "8u", 2, "vn", "vn", "vss"),
    mos("MPR", P, "10u", "4u", 10, "ib_ring", "vpg", "vdd"),
    mos("MPS", P, "2u", "4u", 2, "ib_sweep", "vpg", "vdd"),

    # Nmos outputs
    mos("MNA", N, "5u", "8u", 10, "ib_amp", "vn", "vss"),
    mos("MNZ", N, "1u", "8u", 2, "ib_zpd", "vn", "vss"),
    mos("MNC", N, "1u", "8u", 2, "ib_clk", "vn", "vss"),
    mos("MNT", N, "0.5u", "8u", 1, "ib_timer", "vn", "vss"),

    # Compensation, enable and start-up
    mos("MC", P, "10u", "10u", 2, "vdd", "vpg", "vdd"),
    mos("MOFF", P, "0.5u", "0.13u", 1, "vpg", "en", "vdd"),
    mos("MSP", P, "0.15u", "20u", 1, "st", "va", "vdd"),
    mos("MSD", N, "1u", "1u", 1, "st", "vn", "vss"),
    mos("MST", N, "0.5u", "1u", 1, "vpg", "st", "sx"),
    mos("MSE", N, "0.5u", "0.13u", 1, "sx", "en", "vss"),
]

NOTES = [
    "xo_bias: PTAT current reference and mirrors",
    "Drawn by scripts/draw_xo_bias.py from its device table. Edit the table, not this file.",
    "XQ holds the unit npn QA at va and eight npn QB at vr, each with its base on its collector. XR of ten rppd segments joins vb to vr.",
    "XMA, XML and MT force vb to va, so that the branch current of XMP is VT ln 8 over XR, a PTAT current of 2 uA at tt.",
    "vpg feeds the pmos outputs MPR and MPS and, through MPN and MND, the nmos line vn of the outputs MNA, MNZ, MNC and MNT, in units of 1 uA.",
    "MSP holds st high while the core is off, so that MST pulls vpg down. MSD pulls st low once vn carries current.",
    "en low lets MOFF pull vpg to vdd and opens MSE, which turns every branch off.",
]


def symbol_pins(symbol):
    """Return each pin's centre on a symbol, by pin name"""
    for folder in (ROOT / "xschem", KIT_SYMBOLS):
        path = folder / symbol
        if path.is_file():
            break
    else:
        raise SystemExit(f"draw_xo_bias: no symbol {symbol}")
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def main():
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = [0]

    # Write the notes
    y = -900
    for index, text in enumerate(NOTES):
        size = "0.5 0.5" if index == 0 else "0.25 0.25"
        out.append(f"T {{{text}}} -460 {y} 0 0 {size} {{}}")
        y += 50 if index == 0 else 30

    # Place the ports
    for index, (net, kind) in enumerate(PORTS):
        label[0] += 1
        out.append(f"C {{{kind}.sym}} -400 {-600 + 50 * index} 0 0 {{name=p{label[0]} lab={net}}}")

    # Place each instance with a labelled stub on every pin
    for index, (name, symbol, nets, params) in enumerate(INSTANCES):
        x = (index % 6) * 400
        y = -600 + (index // 6) * 250
        pins = symbol_pins(symbol)
        unknown = set(nets) ^ set(pins)
        if unknown:
            raise SystemExit(f"draw_xo_bias: {name} pins {sorted(nets)} differ from {symbol} {sorted(pins)}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{params}}}")
        for pin, (px, py) in pins.items():
            label[0] += 1
            tip = 40 if px >= 0 else -40
            flip = 1 if px >= 0 else 0
            px, py = x + px, y + py
            out.append(f"N {px:g} {py:g} {px + tip:g} {py:g} {{lab={nets[pin]}}}")
            out.append(f"C {{lab_pin.sym}} {px + tip:g} {py:g} 0 {flip} "
                       f"{{name=l{label[0]} sig_type=std_logic lab={nets[pin]}}}")

    Path(sys.argv[1]).write_text("\n".join(out) + "\n")
    print(f"draw_xo_bias: wrote {sys.argv[1]} with {len(INSTANCES)} instances")


if __name__ == "__main__":
    main()
