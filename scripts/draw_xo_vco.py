"""Draw xschem/xo_vco.sch from its device table"""

import sys

# The schematic is written from the table below in the lab_pin style of
# xo_amp.sch, every terminal on a labelled stub. Edit the table and run
# python3 scripts/draw_xo_vco.py xschem/xo_vco.sch, never the .sch itself.
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("coarse", "ipin"), ("down", "ipin"), ("up", "ipin"),
         ("ib_ring", "iopin"), ("ib_sweep", "iopin"), ("vctrl", "iopin"), ("vco_trim", "iopin"),
         ("ring", "opin"), ("clamp", "opin"), ("xo", "iopin")]
N, P = "nmos", "pmos"
# Transistors as name, kind, w, l, ng, drain, gate, source
MOS = [
    ("MENN", N, "0.5u", "0.13u", 1, "enb", "en", "vss"),
    ("MENP", P, "1u", "0.13u", 1, "enb", "en", "vdd"),
    ("MPD", P, "18u", "1u", 2, "vco_trim", "vco_trim", "vdd"),
    ("MPC", P, "18u", "1u", 2, "nbias", "vco_trim", "vdd"),
    ("MND", N, "6u", "1u", 1, "nbias", "nbias", "vss"),
    ("MPOFF", P, "0.5u", "0.13u", 1, "vco_trim", "en", "vdd"),
    ("MNOFF", N, "0.5u", "0.13u", 1, "nbias", "enb", "vss"),
    ("MRB", N, "2u", "2u", 1, "ib_ring", "ib_ring", "vss"),
    ("MFL", N, "1u", "2u", 1, "vco_trim", "ib_ring", "fls"),
    ("MFS", N, "1u", "0.13u", 1, "fls", "en", "vss"),
    ("MVI", N, "4u", "1u", 1, "vco_trim", "vctrl", "src"),
    ("MTL", N, "2u", "0.13u", 1, "tail", "en", "vss"),
    ("MSB", N, "8u", "4u", 4, "ib_sweep", "ib_sweep", "vss"),
    ("MCW", N, "0.5u", "0.5u", 1, "cs", "coarse", "vss"),
    ("MDS", N, "2u", "4u", 1, "ds", "ib_sweep", "vss"),
    ("MDW", N, "0.5u", "0.5u", 1, "vctrl", "down", "ds"),
    ("MUC", N, "2u", "4u", 1, "uc", "ib_sweep", "vss"),
    ("MUW", N, "0.5u", "0.5u", 1, "pu", "up", "uc"),
    ("MUD", P, "2u", "4u", 1, "pu", "pu", "vdd"),
    ("MUS", P, "2u", "4u", 1, "vctrl", "pu", "vdd"),
    ("MPRE", P, "1u", "0.5u", 1, "vctrl", "en", "vdd"),
    ("MCL", N, "4u", "1u", 1, "clampd", "nbias", "vctrl"),
    ("MCD", P, "1u", "2u", 1, "clampd", "clampd", "vdd"),
    ("MCM", P, "4u", "2u", 1, "clampn", "clampd", "vdd"),
    ("MLD", N, "2u", "4u", 1, "clampn", "ib_sweep", "vss"),
    ("MCR", N, "0.5u", "0.13u", 1, "clampn", "enb", "vss"),
    ("MF1N", N, "0.5u", "0.13u", 1, "clampb", "clampn", "vss"),
    ("MF1P", P, "1u", "0.13u", 1, "clampb", "clampn", "vdd"),
    ("MF2N", N, "0.5u", "0.13u", 1, "clamp", "clampb", "vss"),
    ("MF2P", P, "1u", "0.13u", 1, "clamp", "clampb", "vdd"),
    ("MRST", N, "0.5u", "0.13u", 1, "n1", "enb", "vss"),
]
for k in range(1, 6):
    nxt = f"n{k % 5 + 1}"
    MOS += [
        (f"MSP{k}", P, "18u", "1u", 2, f"a{k}", "vco_trim", "vdd"),
        (f"MIP{k}", P, "4u", "0.5u", 1, nxt, f"n{k}", f"a{k}"),
        (f"MIN{k}", N, "2u", "0.5u", 1, nxt, f"n{k}", f"b{k}"),
        (f"MSN{k}", N, "6u", "1u", 1, f"b{k}", "nbias", "vss"),
    ]
MOS += [
    ("MQ1N", N, "2u", "0.13u", 1, "sq", "n1", "vss"),
    ("MQ1P", P, "4u", "0.13u", 1, "sq", "n1", "vdd"),
    ("MQ2N", N, "2u", "0.13u", 1, "ring", "sq", "vss"),
    ("MQ2P", P, "4u", "0.13u", 1, "ring", "sq", "vdd"),
    ("MAN1", N, "4u", "0.13u", 1, "pg", "ring", "na"),
    ("MAN2", N, "4u", "0.13u", 1, "na", "en", "vss"),
    ("MAP1", P, "6u", "0.13u", 1, "pg", "ring", "vdd"),
    ("MAP2", P, "6u", "0.13u", 1, "pg", "en", "vdd"),
    ("MOP1", P, "4u", "0.13u", 1, "no", "ring", "vdd"),
    ("MOP2", P, "4u", "0.13u", 1, "ng", "enb", "no"),
    ("MON1", N, "3u", "0.13u", 1, "ng", "ring", "vss"),
    ("MON2", N, "3u", "0.13u", 1, "ng", "enb", "vss"),
    ("MPO", P, "40u", "0.13u", 4, "xo", "pg", "vdd"),
    ("MNO", N, "16u", "0.13u", 2, "xo", "ng", "vss"),
]
# Write the header and notes
out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
notes = [
    "xo_vco: current-starved ring, V-to-I with floor, sweep generator and injection buffer",
    "Drawn by scripts/draw_xo_vco.py from its device table. Edit the table, not this file.",
    "The ring's current is the floor, a copy MFL of ib_ring and the resistor RFL from vco_trim, both switched by MFS, plus the V-to-I MVI with RVI, all into the diode MPD at vco_trim.",
    "MPD and MPC feed the starving PMOS and, through MND, the starving NMOS of the five stages.",
    "C_CTRL on vctrl is precharged to vdd by MPRE while en is low. coarse discharges it through RCO, down and up switch PTAT copies of ib_sweep into it.",
    "MCL clamps vctrl from below. Its current, mirrored by MCD and MCM against the sink MLD, raises clamp through two inverters.",
    "MQ1 and MQ2 square the ring into ring. The NAND and NOR of ring and en drive MPO and MNO, a tristate inverter onto xo while en is high.",
]
y = -900
for index, text in enumerate(notes):
    size = "0.5 0.5" if index == 0 else "0.25 0.25"
    out.append(f"T {{{text}}} -460 {y} 0 0 {size} {{}}")
    y += 50 if index == 0 else 30
label = [0]


def pin(x, y, net, side):
    """Draw a labelled stub from a terminal at (x, y)"""
    label[0] += 1
    if side == "right":
        out.append(f"N {x} {y} {x + 40} {y} {{lab={net}}}")
        out.append(f"C {{lab_pin.sym}} {x + 40} {y} 0 1 {{name=l{label[0]} sig_type=std_logic lab={net}}}")
    else:
        out.append(f"N {x} {y} {x - 40} {y} {{lab={net}}}")
        out.append(f"C {{lab_pin.sym}} {x - 40} {y} 0 0 {{name=l{label[0]} sig_type=std_logic lab={net}}}")


# Place the ports, the transistors and the passives
for index, (net, kind) in enumerate(PORTS):
    label[0] += 1
    out.append(f"C {{{kind}.sym}} -400 {-600 + 50 * index} 0 0 {{name=p{label[0]} lab={net}}}")
for index, (name, kind, w, l, ng, d, g, s) in enumerate(MOS):
    x = (index % 8) * 300
    y = -600 + (index // 8) * 150
    body = "vdd" if kind == P else "vss"
    out.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X}}")
    top, bottom = (s, d) if kind == P else (d, s)
    pin(x + 20, y - 30, top, "right")
    pin(x + 20, y, body, "right")
    pin(x + 20, y + 30, bottom, "right")
    pin(x - 20, y, g, "left")
x, y = 0, 1000
out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=RVI\nw=0.5e-6\nl=5e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=11\nm=1}}")
pin(x, y - 30, "src", "right")
pin(x, y + 30, "tail", "right")
x = 150
out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=RCO\nw=0.5e-6\nl=15e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=73\nm=1}}")
pin(x, y - 30, "vctrl", "right")
pin(x, y + 30, "cs", "right")
x = 300
out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=RFL\nw=0.5e-6\nl=14e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=19\nm=1}}")
pin(x, y - 30, "vco_trim", "right")
pin(x, y + 30, "fls", "right")
x = 450
out.append(f"C {{mim_array.sym}} {x} {y} 0 0 {{name=CCTRL\nw=26u\nl=26u\ncount=16\nspiceprefix=X}}")
pin(x, y - 30, "vctrl", "right")
pin(x, y + 30, "vss", "right")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
print(f"draw_xo_vco: wrote {sys.argv[1]} with {len(MOS)} transistors")
