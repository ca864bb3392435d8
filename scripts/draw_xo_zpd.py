"""Draw xschem/xo_zpd.sch and its symbol from the cell's device table"""

import sys
from pathlib import Path

from schematic import N, P, ROOT, draw, mos, write_symbol

sys.path.insert(0, str(ROOT / "src"))

from hadris.cells import xo_zpd  # noqa: E402

# The schematic and symbol are written from the tables of
# src/hadris/cells/xo_zpd.py, which the layout draws from too, every terminal
# on a labelled stub. Edit those tables and run
# python3 scripts/draw_xo_zpd.py xschem/xo_zpd.sch, never the .sch itself.
DIRECTIONS = {"xo": "inout", "xi": "inout", "en": "in", "ib_zpd": "inout", "q": "out", "vdd": "inout",
              "vss": "inout"}
PIN_KINDS = {"in": "ipin", "out": "opin", "inout": "iopin"}

NOTES = [
    "xo_zpd: zero-phase detector of xo against xi, its bit on q",
    "Drawn by scripts/draw_xo_zpd.py from the tables of src/hadris/cells/xo_zpd.py. "
    "Edit the tables, not this file.",
    "MTN and MTP pass xo onto t1 while en is high. R1 with C1 and R2 with C2 shift its phase onto n2, "
    "and C3 couples n2 onto a1.",
    "C4 couples xi onto a2. Each line squares its input in a first common-source stage held at its own input level "
    "by the pseudo-resistors MR and MQ, a second stage like the first and an inverter.",
    "MS11, MS12, MS21 and MS22, copies of the diode MPD that carries the ib_zpd current through MSW, load the "
    "stages.",
    "Each line inverts three times, so clk rises as a1 falls through its trip point, and the flip-flop MFF then takes "
    "d, the inverse of the level of a2, onto q.",
    "en low opens MTN, MTP and MSW, lets MPU turn the starve mirror off, pulls c1 and c2 low through MK12 and MK22, "
    "and holds q low through rn.",
]


def instances():
    """Return the schematic instances of the table's transistors, resistors and capacitors"""
    found = []
    for device in xo_zpd.transistors():
        symbol = N if device.kind == "nmos" else P
        found.append(mos(device.name, symbol, f"{device.width:g}u", f"{device.length:g}u", device.fingers,
                         device.drain, device.gate, device.source))

    # Resistors with their body on vss
    for name, resistor in xo_zpd.RESISTORS.items():
        plus, minus = resistor.ends
        found.append((name, f"sg13g2_pr/{resistor.model}.sym", {"P": plus, "M": minus},
                      f"w={resistor.width:g}e-6\nl={resistor.length:g}e-6\nmodel={resistor.model}\nbody=vss\n"
                      f"spiceprefix=X\nb={resistor.bends}\nm=1"))

    # Capacitors, top plate on c0
    for cap in xo_zpd.CAPACITORS:
        found.append((cap["name"], "sg13g2_pr/cap_cmim.sym", {"c0": cap["top"], "c1": cap["bottom"]},
                      f"model=cap_cmim\nw={cap['width']:g}e-6\nl={cap['length']:g}e-6\nm=1\nspiceprefix=X"))
    return found


def main():
    schematic = Path(sys.argv[1])
    pins = [(port, DIRECTIONS[port]) for port in xo_zpd.PORTS]

    # Write the symbol and the schematic
    write_symbol(schematic.with_suffix(".sym"), "ZPD", pins)
    table = instances()
    draw(schematic, [(port, PIN_KINDS[direction]) for port, direction in pins], table, NOTES)
    print(f"draw_xo_zpd: wrote {schematic} and {schematic.with_suffix('.sym').name} with {len(table)} instances")


if __name__ == "__main__":
    main()
