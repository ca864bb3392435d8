# HADRIS

HADRIS is a Python library of analog layout primitives for IHP SG13G2. It draws devices through the kit's SG13_dev PCells with klayout.db and adds its own geometry between them: via stacks, straps, tap rings and MIM capacitor arrays. Every primitive and cell has an xschem schematic, and the netlist from that schematic is the LVS reference.

The library is proven on one block, a 38.4 MHz Pierce crystal oscillator at 1.2 V with zero-phase adaptive chirp start-up. Its first cell is the core amplifier `xo_amp`, described in [doc/xo_amp.md](doc/xo_amp.md).

## Set-up

You need the tools of the `chip` machine on PATH (klayout, xschem, ngspice, magic, netgen) with the kit in `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not ship. Python needs numpy, the klayout module and pytest. `.ci/run` installs the Python and system packages and checks that the tools are there.

Two commands do all the work:

| command | what it does |
|---|---|
| `make demo` | builds the layout and the netlist of every cell and runs the core amplifier's benches at the typical corner, printing the figures |
| `make test` | runs pytest, builds every layout and netlist from source, runs the guard-ring check and `signoff run signoff/xo.toml` whole, and prints `signoff/pending` |

Only a `signoff` run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which `make test` prints.

## Layout

| path | contents |
|---|---|
| `src/hadris/` | the library: `tech`, `route`, `primitives`, `crystal`, `checks`, and the cell generators under `cells/` |
| `xschem/` | symbols and schematics of the primitives and cells |
| `benches/` | ngspice decks and the crystal model |
| `signoff/` | `xo.toml`, the locked `xo.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for planted faults |
| `doc/` | user guide, datasheets and the design review |

The documents in `doc/` are the amplifier's datasheet (`xo_amp.md`), the crystal model and its simulated resonance shift (`crystal.md`), the cost of CI and of a simulation step (`ci.md`), and the project's review table (`design_review.rst`).

Other targets are `make layout` (GDS into `build/gds`), `make netlist` (SPICE into `build/netlist`), `make check-guard` and `make signoff`.
