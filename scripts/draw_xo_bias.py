"""Draw xschem/xo_bias.sch from its device table"""

import sys

from schematic import N, P, draw, mos

# The schematic is written from the tables below, every terminal on a
# labelled stub. Edit the tables and run
# python3 scripts/draw_xo_bias.py xschem/xo_bias.sch, never the .sch itself.
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("ib_amp", "iopin"), ("ib_ring", "iopin"),
         ("ib_sweep", "iopin"), ("ib_zpd", "iopin"), ("ib_clk", "iopin"), ("ib_timer", "iopin")]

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


def main():
    draw(sys.argv[1], PORTS, INSTANCES, NOTES)
    print(f"draw_xo_bias: wrote {sys.argv[1]} with {len(INSTANCES)} instances")


if __name__ == "__main__":
    main()
