# HADRIS

HADRIS is a Python library of analog layout primitives for IHP SG13G2. It draws devices through the kit's SG13_dev PCells with klayout.db and adds its own geometry between them: via stacks, straps, tap rings and MIM capacitor arrays. Every primitive and cell has an xschem schematic, and the netlist from that schematic is the LVS reference.

The library is proven on one block, a 38.4 MHz Pierce crystal oscillator at 1.2 V with zero-phase adaptive chirp start-up. Its cells so far are the core amplifier `xo_amp`, described in [doc/xo_amp.md](doc/xo_amp.md), the ring oscillator with its sweep generator and injection buffer `xo_vco`, described in [doc/xo_vco.md](doc/xo_vco.md), the PTAT bias `xo_bias`, described in [doc/xo_bias.md](doc/xo_bias.md), the clock squarer `xo_clk`, described in [doc/xo_clk.md](doc/xo_clk.md), and the zero-phase detector `xo_zpd`, described in [doc/xo_zpd.md](doc/xo_zpd.md).

## Set-up

The project runs on a machine that has klayout, xschem, ngspice, magic and netgen on PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. It also needs `signoff`, the sign-off command of this machine. The project does not ship it. Only a `signoff` run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which `make test` prints.

The Makefile runs Python from `PYTHON_EXE` when it is set, and `python3` otherwise. That interpreter needs the klayout module, numpy and pytest, which `make setup` installs into it. `make demo` and `make test` run `make setup` first. `.ci/run` installs make and patch where they are missing, stops with a list of any tool that the machine lacks, and then calls `make test`.

Two commands do all the work:

| command | what it does |
|---|---|
| `make demo` | builds the layout and the netlist of every cell and runs the core amplifier's benches and the bias's operating point at the typical corner, printing the figures |
| `make test` | builds every layout and netlist from source, then runs pytest, the guard-ring check and `signoff run signoff/xo.toml` whole side by side, and prints `signoff/pending` |

Other targets are `make layout` (GDS into `build/gds`), `make netlist` (SPICE into `build/netlist`), and `make pytest`, `make check-guard` and `make signoff`, each of which builds what it needs first. `make test` runs the three side by side because pytest keeps one core busy while the sign-off spreads its simulations over the cores it is given, so their lines interleave in its output. `make plain-start` extracts `xo_amp` and runs its full plain start for 3 ms at tt, ss_cold and ff_hot, which takes about three quarters of an hour on three cores and is not part of CI. It writes the regrowth table `doc/plain_regrowth.csv` that the loop model reads, and `doc/xo_amp.md` gives its figures. `make detect-corners` runs the `detect` deck at tt, ss_cold and ff_hot without mismatch through `signoff sim`, about 12 minutes on one core, also outside CI, and `doc/xo_zpd.md` gives its figures.

Every bench run writes its deck, log and `.spiceinit` into a fresh folder under `build/bench`, named after the bench and corner with a random ending, for example `build/bench/amp_op-tt-k2x9f1ab`. `python3 -m hadris.bench` prints that folder after the figures, and a failed run names it in its error. Two runs of one bench at one corner can thus run at once. `hadris.cost` keeps its runs the same way under `build/cost`. The folders stay until `make clean`.

## Repository

| path | contents |
|---|---|
| `src/hadris/` | the library, with the cell generators under `cells/` |
| `xschem/` | symbols and schematics of the primitives and cells |
| `benches/` | ngspice decks and the crystal model |
| `scripts/` | the netlist script, the layout snapshot, the shifted resonance that sign-off prints after the `amp` bench, the plot of the ring's tuning curves, and the drawings of `xschem/xo_vco.sch`, and of `xschem/xo_bias.sch`, `xschem/xo_clk.sch`, `xschem/xo_zpd.sch` and the logic cells through `scripts/schematic.py`, from their device tables, the figures of the `detect` bench, the fits of the loop model to the extracted amplifier at each corner, and the first look at the start-up loop |
| `signoff/` | `xo.toml`, the locked `xo.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` for inputs the project writes and `faults/` for planted faults |
| `doc/` | datasheets, the cost of CI and the design review |

| module | contents |
|---|---|
| `hadris.tech` | layer table, the kit's design rules by name, PCell access |
| `hadris.route` | the port type, via stacks, straps and labels, each drawn into the caller's cell |
| `hadris.primitives` | transistors, dummies, guard rings, MIM arrays, current mirrors, matched pairs, common-centroid npn arrays and segmented rppd resistors over the PCells, and the fingers, units and centroids read back from a drawn cell |
| `hadris.guards` | the fixed table of guarded regions, read and validated for generators and the check |
| `hadris.checks` | the guard-ring check |
| `hadris.cells` | one generator per oscillator cell, with the two-row placement of `xo_vco`, `xo_bias`, `xo_clk`, `xo_zpd` and the logic cells in `cells/rows.py` |
| `hadris.logic` | the static CMOS gates as device tables for other cells' rows, drawn alone as the `logic_*` cells by `cells/logic_cells.py` |
| `hadris.crystal` | the crystal model, the shifted resonance of equation (5) and the start-up time of equation (3) |
| `hadris.bench`, `hadris.spice` | deck assembly and ngspice runs |
| `hadris.fingers` | the map of extracted fingers to schematic devices, and the headroom check on the extracted netlist |
| `hadris.measure`, `hadris.limits`, `hadris.hand` | figures read from a run, the amplifier's limits, and the hand calculations the tests compare with |
| `hadris.ringdown`, `hadris.cost` | the trapezoidal shift of the crystal copy, and the cost of a simulation step of `xo_amp`, `xo_vco`, `xo_bias` or `xo_clk` |
| `hadris.envelope` | peaks, growth rate, steady amplitude and hold of a start-up record |
| `hadris.plain_start` | the plain start of `xo_amp` from 1 nA, against equations (2) and (3) |
| `hadris.loop`, `hadris.lock` | the carrier-level model of the injection, and the lock measure of the aided start and the aided run's stop rule |
| `hadris.detect` | the detection frequencies of the `detect` bench, from the records of its two chirps |

The documents in `doc/` are the amplifier's datasheet (`xo_amp.md`), the guide to the mirror, pair, npn array and resistor primitives (`primitives.md`), the crystal model, its simulated resonance shift and the start-up measures (`crystal.md`), the ring oscillator's datasheet (`xo_vco.md`) and its benches (`xo_vco_benches.md`), the PTAT bias's datasheet (`xo_bias.md`), the clock squarer's datasheet (`xo_clk.md`), the zero-phase detector's datasheet (`xo_zpd.md`), the guide to the static CMOS gates and their cells (`logic.md`), the injection model, the lock measure and the stop rule of the start-up loop (`startup_loop.md`), the cost of CI and of a simulation step (`ci.md`), and the project's review table (`design_review.rst`).
