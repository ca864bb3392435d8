"""Draw xschem/xo_clk.sch from its device table"""

import sys

from schematic import N, P, draw, mos

# The schematic is written from the tables below, every terminal on a
# labelled stub. Edit the tables and run
# python3 scripts/draw_xo_clk.py xschem/xo_clk.sch, never the .sch itself.
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("xi", "iopin"), ("ready", "ipin"), ("ib_clk", "iopin"),
         ("clk_out", "opin")]

# Instances as name, symbol, pin to net, and parameters
INSTANCES = [
    # Starve mirror from ib_clk, opened while ready is low
    mos("MPD", P, "2u", "2u", 1, "pd", "pd", "vdd"),
    mos("MSW", N, "1u", "0.13u", 1, "pd", "ready", "ib_clk"),
    mos("MPU", P, "0.5u", "0.13u", 1, "pd", "ready", "vdd"),

    # First stage, starved from the top, and its AC coupling with the bottom plate on xi
    ("CC", "sg13g2_pr/cap_cmim.sym", {"c0": "g1", "c1": "xi"}, "model=cap_cmim\nw=9.0e-6\nl=4.0e-6\nm=1\nspiceprefix=X"),
    mos("MS1", P, "6u", "2u", 3, "s1", "pd", "vdd"),
    mos("MP1", P, "2.4u", "0.13u", 1, "o1", "g1", "s1"),
    mos("MN1", N, "1.2u", "0.13u", 1, "o1", "g1", "vss"),

    # Replica at a sixth of the current, its trip point fed to g1 through a transmission gate
    mos("MSR", P, "1u", "2u", 1, "sr", "pd", "vdd"),
    mos("MPR", P, "0.4u", "0.13u", 1, "vtrip", "vtrip", "sr"),
    mos("MNR", N, "0.5u", "0.13u", 1, "vtrip", "vtrip", "vss"),
    mos("MRB", N, "0.15u", "10u", 1, "g1", "vdd", "vtrip"),
    mos("MRBP", P, "0.15u", "3.5u", 1, "g1", "vss", "vtrip"),

    # Ready inverter and the holds while ready is low
    mos("MRIN", N, "0.5u", "0.13u", 1, "readyb", "ready", "vss"),
    mos("MRIP", P, "1u", "0.13u", 1, "readyb", "ready", "vdd"),
    mos("MVL", N, "0.5u", "0.13u", 1, "vtrip", "readyb", "vss"),
    mos("MOD", N, "0.5u", "0.13u", 1, "o1", "readyb", "vss"),

    # Chain: inverter, NAND with ready, output inverter
    mos("MN2", N, "0.5u", "0.13u", 1, "o2", "o1", "vss"),
    mos("MP2", P, "1u", "0.13u", 1, "o2", "o1", "vdd"),
    mos("MNA1", N, "1u", "0.13u", 1, "o3", "o2", "na"),
    mos("MNA2", N, "1u", "0.13u", 1, "na", "ready", "vss"),
    mos("MPA1", P, "1u", "0.13u", 1, "o3", "o2", "vdd"),
    mos("MPA2", P, "1u", "0.13u", 1, "o3", "ready", "vdd"),
    mos("MN4", N, "1u", "0.13u", 1, "clk_out", "o3", "vss"),
    mos("MP4", P, "2u", "0.13u", 1, "clk_out", "o3", "vdd"),
]

NOTES = [
    "xo_clk: clock squarer from xi to clk_out",
    "Drawn by scripts/draw_xo_clk.py from its device table. Edit the table, not this file.",
    "CC couples xi onto g1, the input of the first stage MP1 and MN1, whose current MS1 takes from the diode MPD at three times ib_clk.",
    "The replica MPR and MNR, starved by MSR, sits at the first stage's trip point vtrip, and the transmission gate MRB and MRBP holds the mean of g1 there.",
    "MN2 and MP2, the NAND MNA and MPA with ready, and MN4 and MP4 square o1 into clk_out.",
    "ready low opens MSW, lets MPU turn the starve mirror off, pulls vtrip and o1 low through MVL and MOD, and holds clk_out low.",
]


def main():
    draw(sys.argv[1], PORTS, INSTANCES, NOTES)
    print(f"draw_xo_clk: wrote {sys.argv[1]} with {len(INSTANCES)} instances")


if __name__ == "__main__":
    main()
