# xo_clk

`xo_clk` squares the crystal's signal on `xi` into the oscillator's clock `clk_out` once `ready` is high. Its first stage is an inverter, AC-coupled to `xi` and biased at its own trip point, whose current comes from the PTAT bias through a starve mirror, so that its current follows the budget over the corners. An inverter, a NAND with `ready` and an output inverter square its output into 50 fF. With `ready` low, the first stage is off and `clk_out` is held low. This page describes the circuit, its ports, its figures after extraction and the deck that measures them.

## Circuit

| part | devices | what it does |
|---|---|---|
| starve mirror | MPD, MS1, MSR | MPD is the diode of the `ib_clk` current that `xo_bias` sinks, 2 uA at tt. MS1 copies three times it into the first stage, and MSR half of it into the replica |
| coupling | CC | a MIM of 9 um by 4 um, about 55 fF, from `xi` on its bottom plate to `g1` on its top plate |
| first stage | MP1, MN1 | an inverter of 2.4 um and 1.2 um at 0.13 um, its PMOS fed from MS1 |
| replica | MPR, MNR | the first stage at a sixth of its current, with its input on its output, which gives the trip point `vtrip` |
| bias of `g1` | MRB, MRBP | an NMOS of 0.15 um by 10 um with its gate on `vdd` and a PMOS of 0.15 um by 3.5 um with its gate on `vss`, in parallel from `vtrip` to `g1` |
| chain | MN2 and MP2, MNA and MPA, MN4 and MP4 | an inverter, a NAND with `ready` and the output inverter |
| enable | MSW, MPU, MRIN and MRIP, MVL, MOD | `ready` low opens MSW, lets MPU pull the starve mirror's gate to `vdd`, and through `readyb` pulls `vtrip` and the first stage's output `o1` low |

Only the PMOS side of the first stage is starved, so its output rises at the starve current and falls fast. The NAND's output `o3` is thus held high and `clk_out` low while `ready` is low, and every node has a defined level.

A single MOS pseudo-resistor from `vtrip` to `g1` rectifies the swing on `g1` and moves its mean away from the trip point, up with an NMOS and down with a PMOS. In scratch runs of the schematic at ss_cold, an NMOS alone put the mean of `g1` 128 mV above `vtrip` and a PMOS alone 200 mV below it, and the duty cycle to 66% and 29%. The two in parallel at the lengths above left the mean within 30 mV of `vtrip` at every corner in the same runs. MNR is 0.5 um wide rather than the 0.2 um of a sixth of MN1, which by hand sets `vtrip` about 25 mV lower. That balances the slow rising edge of the starved stage, which alone would lengthen the high time of `clk_out`.

## Ports

| port | direction | function |
|---|---|---|
| `xi` | analog | crystal terminal and the amplifier's input, AC-coupled to the first stage |
| `ready` | input | high once the core amplifier runs alone. Low holds `clk_out` low and turns the first stage off |
| `ib_clk` | analog | the starve mirror's diode. The bias `xo_bias` sinks its `ib_clk` output from it, 2 uA at tt |
| `clk_out` | output | the squared clock, loaded by 50 fF in every bench |
| `vdd`, `vss` | supply | 1.2 V and ground |

The subcircuit is `.subckt xo_clk xi ready ib_clk clk_out vdd vss`, in that order.

## Figures

These figures come from `signoff sim signoff/xo.toml clk` at each corner on the extracted cell of commit c969ce0. `xi` is driven at 38.4 MHz about 0.28 V with the swing that the extracted `xo_amp` reached at that corner at the end of a 40 us scratch run of `python3 -m hadris.bench amp_swing CORNER --netlist build/extracted/xo_amp.spice`, and `ib_clk` is sunk at a fifth of the bench reference of the amplifier's decks. At ff_hot that swing is not a steady one, because the amplitude there still grows at the end of the run.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| swing on `xi`, peak to peak | 700 mV | 629 mV | 772 mV | |
| duty cycle of `clk_out` | 47.5% | 55.4% | 45.2% | 40% to 60% |
| supply current, starve diode included | 12.0 uA | 7.1 uA | 17.6 uA | 15 uA, 10 uA, 20 uA |
| least swing on `xi` that still squares, peak | 77 mV | 54 mV | 90 mV | |
| drive swing over the least swing | 4.6 | 5.8 | 4.3 | at least 2 |
| capacitance added to `xi` under the drive | 24.3 fF | 22.4 fF | 24.8 fF | |
| supply current with `ready` low | 1.6 nA | 0.12 nA | 26 nA | at most 1000 nA |

The duty cycle spreads by 10 points over the corners, because the starved stage rises more slowly against its fall at ss_cold. The least swing is found by halving six times between no drive and the drive swing, so it is known to within a sixty-fourth of the drive swing.

## Load on the crystal

The squarer adds about 25 fF to `xi` under the drive of the figures above, and a conductance of 1.2 uS to 1.7 uS. The capacitance is CC in series with the first stage, whose gain multiplies its gate-drain capacitance, and with the wiring of `g1`. The small-signal figure at the operating point is about 4 fF higher. The amplifier's CL2 is twelve MIM units of 20 um, about 0.6 pF each, and `xi` carries 7.5 pF to 8.9 pF in all over the corners. The squarer's share is about 4% of one unit, so CL2 keeps all twelve units when the two cells are joined in `xo_top`, since taking one away would move CL2 by 25 times what the squarer adds. Equation (5) moves by under 1 ppm.

In a scratch run of `amp_negres` on the extracted `xo_amp`, with 25 fF and 690 kohm, AC-coupled, added to `xi` alone, the safety factor fell by 0.27% at each corner, from 4.742 to 4.730 at tt, from 4.131 to 4.121 at ss_cold and from 5.284 to 5.270 at ff_hot. The wiring between the two cells in `xo_top` adds to this, and the top level's `negres` bench decides.

## Layout

`make layout` runs `src/hadris/cells/xo_clk.py`, which writes `build/gds/xo_clk.gds`. The NMOS devices stand in a row inside a ptap ring on `vss`, the PMOS devices in a row above inside an ntap ring on `vdd`, and the rails run between them, each device in a slot of its own, as in `xo_vco` and `xo_bias`. The first stage and the transmission gate stand at the right end beside CC, so that `g1` and `o1` stay short. In the first layout, with the first stage in the middle of the row, the extracted cell ran a duty cycle of 61% at ss_cold, and `g1` reached only 35% of the swing on `xi` at tt against 55% now. CC stands right of the rows above the rails and reaches them through a TopMetal1 landing and a Metal5 tab. The cell is 95 um by 29 um. Its regions are the `xo_clk` table of `src/hadris/cells/guards.toml`.

## Bench

`benches/clk.sp` prints, in this order, the small-signal capacitance and conductance of `xi` and the share of its swing on `g1` at 38.4 MHz, the period and the duty cycle of `clk_out` from its edges over eight periods after 0.78 us, the supply current over the same periods, the capacitance and conductance of `xi` from the fundamentals of `v(xi)` and of the cell's current over them, the least swing that squares and its margin, and the supply current and `clk_out` with `ready` low. A swing squares when `clk_out` rises through half the supply once in each input period of a window of 0.2 us and reaches below 10% and above 90% of it. A run in which `clk_out` never rises fails its measure.

`tests/test_clk_bench.py` runs the deck on a stand-in, `tests/cases/clk_standin.spice`, whose clock follows a threshold of known offset above the mean of `xi` and whose input is a known 20 fF. The duty cycle must follow 0.5 - asin(offset / A) / pi for offsets of either sign, both capacitances must read 20 fF, the supply current must equal the stand-in's load and sink, the least swing must lie within one step above the threshold, an output that stops at 85% of the supply must never square while one at 95% does, and an output that never rises must fail. On the schematic at tt, the small-signal capacitance must lie within 10% of CC by its size times the share of the swing that CC drops, and 50 fF more on `clk_out` must draw C V f of it within 15%.

## Known limits

The deck tells the corner by its supply to choose the swing on `xi`, so a row run at another supply would take the swing of the nearest corner. The hand check of the chain's current covers the load on `clk_out`, not the inner nodes of the chain.
