"""Draw the logic cells' schematics and symbols from hadris.logic"""

import sys
from pathlib import Path

from schematic import N, P, ROOT, draw, mos, write_symbol

sys.path.insert(0, str(ROOT / "src"))

from hadris import logic  # noqa: E402

# Each cell's schematic and symbol are written from the device tables of
# hadris.logic, every terminal on a labelled stub. Edit the tables and run
# python3 scripts/draw_logic.py xschem, never the .sch or .sym itself.
OUTPUTS = {"y", "q"}
BIDIRECTIONAL = {"logic_tgate": {"a", "y"}}

NOTES = {
    "logic_inv": ["logic_inv: static CMOS inverter from a to y"],
    "logic_nand2": ["logic_nand2: two-input NAND from a and b to y",
                    "The nmos stack has a on top, next to y."],
    "logic_nor2": ["logic_nor2: two-input NOR from a and b to y",
                   "The pmos stack has a at the bottom, next to y."],
    "logic_tinv": ["logic_tinv: tristate inverter from a to y, driving while en is high and enb low",
                   "The enable devices sit next to y, so a disabled gate shares no inner charge with it."],
    "logic_tgate": ["logic_tgate: transmission gate between a and y, closed while en is high and enb low"],
    "logic_dffr": ["logic_dffr: master-slave D flip-flop with an asynchronous active-low reset",
                   "q takes d on the rising edge of clk and is held low while rn is low.",
                   "The master is open while clk is low, the slave while clk is high, and one inverter makes clkb.",
                   "Each latch keeps its state through a NAND with rn, which forces the master's output high "
                   "and the slave's output q low."],
}

SHORT = {"logic_inv": "INV", "logic_nand2": "NAND", "logic_nor2": "NOR", "logic_tinv": "TINV",
         "logic_tgate": "TG", "logic_dffr": "DFF"}


def direction(cell, port):
    """Return the xschem pin kind and the symbol's direction of a port"""
    if port in ("vdd", "vss") or port in BIDIRECTIONAL.get(cell, set()):
        return "iopin", "inout"
    if port in OUTPUTS:
        return "opin", "out"
    return "ipin", "in"


def instances(cell):
    """Return the schematic instances of a cell's devices"""
    found = []
    for device in logic.devices(cell):
        symbol = N if device.kind == "nmos" else P
        found.append(mos(device.name.upper(), symbol, f"{device.width:g}u", f"{device.length:g}u",
                         device.fingers, device.drain, device.gate, device.source))
    return found


def main():
    folder = Path(sys.argv[1])
    for cell, (_, ports) in logic.GATES.items():
        pins = ports + ["vdd", "vss"]

        # Write the symbol and the schematic
        write_symbol(folder / f"{cell}.sym", SHORT[cell], [(port, direction(cell, port)[1]) for port in pins])
        title, *rest = NOTES[cell]
        notes = [title, "Drawn by scripts/draw_logic.py from hadris.logic. Edit the table, not this file.", *rest]
        table = instances(cell)
        draw(folder / f"{cell}.sch", [(port, direction(cell, port)[0]) for port in pins], table, notes)
        print(f"draw_logic: wrote {folder / cell}.sch and .sym with {len(table)} instances")


if __name__ == "__main__":
    main()
