# xo_vco

`xo_vco` injects energy into the crystal during an aided start. A five-stage current-starved ring starts at 54 MHz to 75 MHz, depending on the corner, and runs down through f_01, a sweep generator moves its control voltage `vctrl`, and a tristate buffer drives `xo` rail to rail with the ring's output. The state machine sets the sweep's direction, and the zero-phase detector tells it when the ring has crossed f_01. This page describes the circuit, its ports and its figures after extraction. The decks that measure it are described in `xo_vco_benches.md`.

## Circuit

The ring's current is the sum of two parts that flow from the PMOS diode MPD, whose node is the port `vco_trim`.

| part | devices | set by |
|---|---|---|
| floor | MFL and the rppd RFL (about 150 kohm), both switched by MFS | a small copy of `ib_ring`, PTAT from the bias, and (`vco_trim` less the drop of MFS) over RFL |
| V-to-I | MVI with the rppd RVI (about 35 kohm), switched by MTL | (`vctrl` less the gate voltage of MVI) over RVI |

MPD drives the five starving PMOS devices MSP1 to MSP5 directly and the starving NMOS devices MSN1 to MSN5 through MPC and MND. The floor keeps the ring running at about 17 MHz to 24 MHz whatever `vctrl` does. Near vdd, MVI leaves saturation against the diode voltage of MPD, so the ring's frequency flattens there and the precharge frequency is set by RVI and the floor rather than by the supply.

A starved ring at a fixed current runs slower as the supply rises, since each stage swings further. With a PTAT floor alone, the extracted cell of commit cdff473 ran from 24.9 MHz at 1.32 V to 31.7 MHz at 1.08 V at ff_hot in a scratch run, over the limit of 30.4 MHz. RFL's current is the supply less the diode voltage of MPD over RFL, which rises faster than the supply. With MFL carrying about a third of the floor at tt, the two trends cancel to within 2.3 MHz between 1.08 V and 1.32 V at every corner (row `vco_floor`).

The sweep capacitor C_CTRL is sixteen MIM units of 26 um, about 16 pF, on `vctrl`. While `en` is low, MPRE holds `vctrl` at vdd. Three paths move it while `en` is high.

| input | path | rate at f_01 |
|---|---|---|
| `coarse` | discharge through the rppd RCO (about 590 kohm) and MCW | the RC time constant, about 9.6 us at tt |
| `down` | one 2 um finger MDS of the four-finger diode MSB, a quarter of `ib_sweep` | PTAT |
| `up` | MUC, copied by MUD and MUS, a quarter of `ib_sweep` | PTAT |

The resistor values are the kit's rppd at tt from an operating point of each resistor alone, a scratch run that is not committed. They are 9% higher at ss_cold (wcs) and 9% lower at ff_hot (bcs).

The clamp MCL follows the ring's NMOS bias `nbias` and holds `vctrl` above about 0.1 V. When it conducts, MCD and MCM mirror its current four times against the fine current of MLD, and two inverters raise `clamp`. MCR holds the comparator low while `en` is low.

MQ1 and MQ2 square the ring's first node into `ring`, which also goes to the state machine. A NAND and a NOR of `ring` and `en` drive the output pair MPO (40 um in four fingers) and MNO (16 um in two fingers), so that `xo` follows `ring` while `en` is high and floats while it is low. Their turn-off paths (MAP, MON) are drawn stronger than their turn-on paths, to shorten the time in which both output devices conduct.

With `en` low every branch is off. MPOFF and MNOFF pull the ring's bias nodes to the rails, MRST holds the ring's first node low, and MFS and MTL open the floor and the V-to-I.

## Ports

| port | direction | function |
|---|---|---|
| `en` | input | ring, V-to-I, sweep and buffer on; low holds `vctrl` at vdd |
| `coarse` | input | coarse discharge of `vctrl` |
| `down` | input | fine down current onto `vctrl` |
| `up` | input | fine up current onto `vctrl` |
| `ib_ring` | bias | PTAT current into the ring's reference, 5 uA at tt in the benches |
| `ib_sweep` | bias | PTAT current into the sweep's reference, 1 uA at tt in the benches |
| `xo` | output | the buffer's output onto the crystal, tristate |
| `ring` | output | the squared ring |
| `clamp` | output | high while the clamp holds `vctrl` |
| `vctrl` | test | the sweep voltage on C_CTRL, left open in use |
| `vco_trim` | test | the diode node of the ring's mirror, left open in use |
| `vdd`, `vss` | supply | 1.2 V and ground |

The bias currents enter as ports that a bench feeds until the PTAT bias `xo_bias` exists.

## Ring corner table

These figures come from the clean-clone CI run of commit 6623c0f, whose `signoff run` simulated the extracted `xo_vco` with the PTAT-like bench reference of the decks. f_01 is 38.398 MHz, equation (5) with CL2 = 8 pF.

| corner | precharge | floor | coarse sweep to f_01 | coarse rate | fine down rate | fine up rate |
|---|---|---|---|---|---|---|
| tt | 66.9 MHz | 20.5 MHz | 7.19 us | 3.12 MHz/us | 0.95 MHz/us | 1.04 MHz/us |
| ss_cold | 53.8 MHz | 17.6 MHz | 5.08 us | 3.21 MHz/us | 0.65 MHz/us | 0.64 MHz/us |
| ff_hot | 74.6 MHz | 21.8 MHz | 7.56 us | 3.03 MHz/us | 1.19 MHz/us | 1.35 MHz/us |

The precharge frequency spreads 1.39 times over the corners, under the 1.5 times that the architecture asks. The floor is read with `vctrl` at 0 V. The lock, adapt length, regrowth and injection time of the architecture's table are the loop study's.

The floor at both ends of the supply, from the same run:

| corner | floor at 1.08 V | floor at 1.32 V |
|---|---|---|
| tt | 21.3 MHz | 19.6 MHz |
| ss_cold | 17.6 MHz | 17.3 MHz |
| ff_hot | 24.1 MHz | 21.8 MHz |

![Tuning curves of xo_vco](xo_vco_tuning.svg)

The plot comes from `signoff sim signoff/xo.toml vco_tune --at levels=25` on the extracted cell of commit df7bfa6, through `python3 scripts/plot_tuning.py --csv doc/xo_vco_tuning.csv`, which also writes the curves as `xo_vco_tuning.csv` for the loop model.

## Clamp and timeout

`vco_clamp.sp` runs the coarse sweep from `en` until `clamp` rises. These figures come from the same CI run.

| corner | `clamp` rises after `en` | `vctrl` then | level where the clamp holds `vctrl` | ring there |
|---|---|---|---|---|
| tt | 21.3 us | 0.148 V | 0.124 V | 20.6 MHz |
| ss_cold | 28.3 us | 0.105 V | 0.087 V | 17.6 MHz |
| ff_hot | 16.0 us | 0.197 V | 0.166 V | 24.1 MHz |

At the ends of the supply the clamp holds `vctrl` at 0.117 V and 0.131 V (tt), 0.087 V and 0.099 V (ss_cold) and 0.150 V and 0.166 V (ff_hot) for 1.08 V and 1.32 V, where the ring runs at 21.4 MHz and 19.8 MHz, 17.6 MHz and 17.3 MHz, and 26.4 MHz and 24.1 MHz. The ring stays between the floor bounds of 15 MHz and 30.4 MHz everywhere, with the least margin at ff_hot and 1.08 V (4.0 MHz) and at ss_cold and 1.32 V (2.3 MHz).

When no detection comes, the clamp flag starts the adapt timer of the state machine, and `ready` rises when the timer ends. The architecture gives the injection 12 us to 15 us after the first detection, so the timer will run about that long, and the timeout then takes about 33 us to 36 us from `en` at tt, 40 us to 43 us at ss_cold and 28 us to 31 us at ff_hot. The timer is sized at its shortest corner and runs longer at the others, so these times are the least that the timeout will take. The clamp time itself is the RC discharge of C_CTRL through RCO from vdd to the clamp level, about 2.2 time constants, and it is longest at ss_cold, where RCO is largest and the clamp level lowest.

## Buffer, disabled current and trim

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `xo` swing into 8 pF at 38.4 MHz | 1.203 V | 1.084 V | 1.323 V |
| output resistance from the edge times | 81.8 ohm | 115.3 ohm | 65.6 ohm |
| mean supply current while driving 8 pF at 38.4 MHz | 438 uA | 389 uA | 510 uA |
| supply current with `en` low | 2.4 nA | 0.08 nA | 137 nA |
| `vctrl` at f_01 | 0.579 V | 0.703 V | 0.522 V |
| trim current for 1.2 times f_01, drawn from `vco_trim` | 2.90 uA | 2.81 uA | 3.38 uA |
| trim current for 0.8 times f_01, pushed into `vco_trim` | 2.86 uA | 2.69 uA | 3.48 uA |

The trim search of `vco_trim.sp` converged at all three corners on the extracted cell, within 0.3% of each target.

## Sign-off rows

`signoff/xo.toml` holds the cell's own rows. Each is judged at the three corners on the extracted netlist, and the rows that name a supply are judged at 1.08 V and 1.32 V at each corner.

| row | figure | limit |
|---|---|---|
| `vco_precharge` | `vco_tune.f_pre_mhz` | at least 50.4 MHz |
| `vco_floor` | `vco_tune.f_floor_mhz`, at 1.08 V and 1.32 V | 15 MHz to 30.4 MHz |
| `vco_clamp_frequency` | `vco_clamp.f_clamp_mhz`, after the coarse sweep to the clamp | 15 MHz to 30.4 MHz |
| `vco_clamp_supply` | `vco_clamp.f_clamp_mhz`, at 1.08 V and 1.32 V with the clamp level from the operating point | 15 MHz to 30.4 MHz |
| `vco_coarse_time` | `vco_sweep.t_coarse_us` | at most 10 us |
| `vco_coarse_rate` | `vco_sweep.rate_coarse_mhz_us` | 2 MHz/us to 4 MHz/us |
| `vco_buffer_resistance` | `vco_buffer.r_out_ohm` | at most 150 ohm |
| `vco_buffer_swing` | `vco_buffer.xo_pp` | at least 1.0 V |
| `vco_off_current` | `vco_off.idd_off_na` | at most 1000 nA |
| `vco_trim_fast` | `vco_trim.itrim_fast_ua` | 0.1 uA to 10 uA, the search's range |
| `vco_trim_slow` | `vco_trim.itrim_slow_ua` | 0.1 uA to 6 uA, the search's range |

The fine rates and the clamp time are printed and not judged. The loop study sets the fine rates, and the specification sets no bound on the clamp time.

## Design choices

The architecture asks for coarse and fine rates set by PTAT currents. With a PTAT coarse current, the coarse rate of an earlier extraction of this cell ran from 2.21 MHz/us at ss_cold to 4.43 MHz/us at ff_hot in a scratch run, a spread of 2.0 that fills the whole window of 2 MHz/us to 4 MHz/us, since the PTAT current alone spreads 1.9 times over the corners. The coarse path is therefore a discharge through an rppd, the fast start-up paper's own R_DCH, whose time constant moves only with the rppd's and the MIM's corners. After the floor resistor steepened the tuning curve, RCO was lengthened to 74 segments, and the rate is 3.03 MHz/us to 3.21 MHz/us over the three corners. It also crosses the flat top of the tuning curve quickly, since its current is largest near vdd. The fine paths stay PTAT, and the loop study may change both.

The kit's PSP model of `sg13_lv_pmos` loses current per um in fingers wider than about 10 um. At ss_cold and mid swing a PMOS of 0.13 um gave 102 uA/um at 2 um and 10 um, 67 uA/um at 22 um and 31 uA/um at 44 um in one finger, against 102 uA/um for 44 um in four fingers. Every finger of `xo_vco` is therefore at most 10 um wide.

The sweep's mirror runs at 0.25 uA to 1 uA in weak inversion, where a narrower device carried 30% to 50% less than its width ratio at ss_cold in a scratch run. Every device of that mirror is therefore made of the same 2 um by 4 um finger, and the ratios are finger counts.

## Layout

`hadris.cells.xo_vco` places every device in a slot of its own from left to right, the NMOS devices and both resistors in a ptap-ringed row at the bottom and the PMOS devices in an ntap-ringed row at the top. Since no two devices share an x range, their Metal3 risers never meet, and the Metal2 rails in the channel between the rows are packed into tracks from the left, each net in the lowest track that is free over its span. The devices of one function stand together, so that the ring's nodes stay a few microns long. C_CTRL stands right of the rows above the channel. The regions come from the fixed guard table `src/hadris/cells/guards.toml`, and the generator refuses a device or a channel that does not fit.

The cell is clean in signoff's DRC and LVS (69 devices and 13 ports match, with parallel fingers and MIM units counted as one). It measures 428 um by 150 um.

## Size and cost

| netlist | MOSFETs | resistors | MIMs | wiring capacitors | cost per step | points per us |
|---|---|---|---|---|---|---|
| schematic | 65 | 3 | 1 array of 16 units | 0 | not measured | not measured |
| extracted | 79, each finger counted | 6 | 16 | 354 | 2.04 ms | 6787 |

The extracted figures come from `python3 -m hadris.cost build/extracted/xo_vco.spice --cell xo_vco` on the cell of commit 2030a76, with the ring at its precharge frequency and `trtol=1` (`ci.md`).

The architecture budgets `xo_top` at 320 MOSFETs after extraction, of which the state machine takes 120. With the 48 MOSFETs of the extracted `xo_amp`, the two cells built so far hold 127 of the 200 that the cells other than the state machine may have, which leaves 73 for `xo_zpd`, `xo_bias` and `xo_clk`.

## Known limits

- After `en` rises, the bias nodes take a few hundred nanoseconds to settle, and the ring's first periods run slow, within the band around f_01 at ss_cold in a scratch run of an earlier extraction. A detection in that time says nothing of the crystal, and the state machine or the loop study must leave it out.
- The fine rates at ss_cold are near 0.65 MHz/us, about two thirds of the 1 MHz/us that the architecture names until the loop study sets them, because the fine currents are PTAT.
- The fine up current runs about 25% above its ratio at tt (weak inversion at L = 4 um, drain voltages far from those of the diodes), and up and down rates differ by up to 13% at ff_hot, which shifts a lock's centre.
- The precharge frequency at ss_cold, 53.8 MHz, stands 6.8% above its limit of 50.4 MHz.
- `clamp` rises 28.3 us after `en` at ss_cold, so a start without a detection takes at least about 40 us there before `ready`.
- `r_out_ohm` is the resistance of an RC edge with the same 10% to 90% time into 8 pF. The output devices are not linear, so it is an equivalent, not a small-signal resistance.
