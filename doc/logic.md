# Logic cells

`hadris.logic` holds the project's own static CMOS gates as device tables on `sg13_lv_nmos` and `sg13_lv_pmos` at 0.13 um. Each gate is a function that returns its transistors as `rows.nmos` and `rows.pmos` devices, named from a prefix that you give and wired to the nets that you pass in. You place them in your own cell's rows with `rows.place_transistor`, as `xo_clk` places its devices. Each gate also stands alone as a cell of its own, `logic_inv`, `logic_nand2`, `logic_nor2`, `logic_tinv`, `logic_tgate` and `logic_dffr`, with a schematic, a layout and the sign-off's DRC, LVS and extraction. The zero-phase detector `xo_zpd` places the flip-flop's devices in its own rows, and the state machine `xo_fsm` is to be built from these gates.

## Gates

| function | cell | MOSFETs | nmos width | pmos width |
|---|---|---|---|---|
| `inverter(prefix, a, y)` | `logic_inv` | 2 | 0.5 um | 1 um |
| `nand2(prefix, a, b, y)` | `logic_nand2` | 4 | 1 um in series | 1 um in parallel |
| `nor2(prefix, a, b, y)` | `logic_nor2` | 4 | 0.5 um in parallel | 2 um in series |
| `tristate_inverter(prefix, a, en, enb, y)` | `logic_tinv` | 4 | 1 um in series | 2 um in series |
| `transmission_gate(prefix, a, y, en, enb)` | `logic_tgate` | 2 | 0.5 um | 1 um |
| `flip_flop(prefix, d, clk, rn, q)` | `logic_dffr` | 22 | 0.5 um and 1 um | 1 um |

Every device has one finger at 0.13 um. A series stack is twice as wide as a single device, so that each gate drives about as hard as the inverter. The tristate inverter puts its enable devices next to `y`, so that a disabled gate shares no charge of its inner nodes with the output. The transmission gate has no inverter of its own, and you drive `en` and `enb` as a complementary pair.

### Flip-flop

`logic_dffr` is a static master-slave D flip-flop with an asynchronous active-low reset, built from the gates above.

| part | gates | state |
|---|---|---|
| clock | one inverter from `clk` to `clkb` | |
| master | a transmission gate from `d`, a NAND with `rn`, and an inverter and a transmission gate back | open while `clk` is low |
| slave | a transmission gate from the master's NAND, an inverter to `q`, and a NAND of `q` with `rn` and a transmission gate back | open while `clk` is high |

`q` takes `d` on the rising edge of `clk` and keeps it through the falling edge. While `rn` is low, the master's NAND holds its output high and the slave's NAND holds `q` low, whichever phase the clock is in. After `rn` rises, `q` stays low until the next rising edge. Only one inverter makes `clkb`, and `clk` drives the other side of each transmission gate directly. `d` must therefore stay put for about one inverter delay after the rising edge.

## Ports

Every cell also has `vdd` and `vss`, 1.2 V and ground, last in its subcircuit. The tables give the other ports in the subcircuit's order.

`logic_inv`

| port | direction | function |
|---|---|---|
| `a` | input | input |
| `y` | output | `a` inverted |

`logic_nand2`

| port | direction | function |
|---|---|---|
| `a`, `b` | input | inputs. `a` drives the nmos next to `y` |
| `y` | output | low only while `a` and `b` are both high |

`logic_nor2`

| port | direction | function |
|---|---|---|
| `a`, `b` | input | inputs. `a` drives the pmos next to `y` |
| `y` | output | high only while `a` and `b` are both low |

`logic_tinv`

| port | direction | function |
|---|---|---|
| `a` | input | input |
| `en`, `enb` | input | enable and its complement. `en` high and `enb` low drive `y` |
| `y` | output | `a` inverted while enabled, high impedance otherwise |

`logic_tgate`

| port | direction | function |
|---|---|---|
| `a`, `y` | both | the two sides of the gate |
| `en`, `enb` | input | enable and its complement. `en` high and `enb` low join `a` and `y` |

`logic_dffr`

| port | direction | function |
|---|---|---|
| `d` | input | data, taken on the rising edge of `clk` |
| `clk` | input | clock |
| `rn` | input | reset, active low and asynchronous |
| `q` | output | the stored bit, low while `rn` is low |

## Placing a gate in your cell

A gate's devices are named by its prefix followed by a short tag, such as `u1na` for the NAND `u1`. Its inner nodes are named by the prefix and an underscore, such as `u1_stack`. The flip-flop gives its own gates the prefix followed by a letter, so that its inner NANDs have the nodes `u2m_stack` and `u2r_stack`. Give each gate of your cell its own prefix, and no two gates share a device or an inner node. The supplies are `vdd` and `vss` unless you pass others by keyword.

```python
from hadris import logic
from hadris.cells import rows
from hadris.cells.common import region_box

ORDER = [
    *logic.nand2("u1", "up", "ready", "upb"),
    *logic.flip_flop("u2", "upb", "clk", "rn", "state"),
]

x = min(region_box(guard).left for guard in regions.values()) + rows.ROW_START
for device in ORDER:
    x = rows.place_transistor(layout, top, NAME, device, region_box(regions[device.kind]), x, risers)
```

The rest of the cell follows `xo_clk` or `logic_cells.py`, with the rings, their ties, the channel, the risers and the port labels. Draw your schematic from the same list, as `scripts/draw_logic.py` does through `scripts/schematic.py`, so that the LVS reference holds the devices that you placed.

## Layout

`src/hadris/cells/logic_cells.py` draws each cell, and `make layout` writes it to `build/gds`. Each device stands in a slot of its own, the NMOS devices in a row inside a ptap ring on `vss` and the PMOS devices in a row above inside an ntap ring on `vdd`, with the Metal2 rails of every net between them. Every port is labelled at the left end of its rail.

All six cells share one row height. In the cells' own coordinates the nmos region runs from 0 to 5 um and the pmos region from 17 to 22 um, and only the widths differ. The regions are the cells' tables in `src/hadris/cells/guards.toml`. The channel between them holds the nine tracks that `logic_dffr` needs and room for one more. A cell of yours with more nets needs a taller gap, and `rows.draw_channel` raises where its rails would reach the pmos ring.

| cell | width | height |
|---|---|---|
| `logic_inv`, `logic_tgate` | 9.86 um | 23.73 um |
| `logic_nand2`, `logic_nor2`, `logic_tinv` | 13.86 um | 23.73 um |
| `logic_dffr` | 55.86 um | 23.73 um |

## Schematics

`python3 scripts/draw_logic.py xschem` writes each cell's `.sch` and `.sym` from the tables of `hadris.logic`, and `scripts/netlist.sh` netlists them into `build/netlist`. If you change a gate, run the script again rather than editing the files.

## Verification

`signoff run signoff/xo.toml --only drc,lvs,pex` passes all six cells. `tests/test_logic.py` runs each cell's truth table in ngspice at tt on its schematic netlist, each output loaded by 5 fF. Inputs step every 5 ns, and each output is read 0.5 ns before the next step, where a driven output must lie within 10% of the supply of its rail. The tristate inverter and the transmission gate have `y` pulled through 100 kohm to a weak source, and with the gate disabled `y` must follow that source to within 20 mV at either input level. The flip-flop's sequence checks capture on each rising edge, no capture on a falling edge or while `clk` is high, reset in either clock phase and release in either phase. The same sequence runs on the extracted `logic_dffr`.

The tests also show that the checks can fail. The NAND's table run on the NOR's devices misses twice, the flip-flop with its slave opening on the wrong phase misses its falling edges, and a missing netlist or a step with a missing or garbled level is refused. The layout tests check the guard rings, the port labels in the top cell, the devices against the schematic and the common row height.

## Known limits

The truth tables run at tt only, and no delay, set-up or hold time is measured yet.
