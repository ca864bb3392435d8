# xo_bias

`xo_bias` is the bias of the whole oscillator. A PTAT core forces VT ln 8 across an rppd resistor with two npn13G2 branches at an emitter ratio of 1:8, and PMOS and NMOS mirrors hand copies of its current to every consumer of the architecture's current budget. Each copy is a port. With `en` low every branch is off and the cell draws only leakage. This page describes the circuit, its ports, its figures after extraction and the decks that measure them.

## Circuit

The core has two branches from the PMOS pair XMP, two units of 2 um by 4 um each.

| branch | from | to |
|---|---|---|
| A | XMP's A half at `va` | the unit npn QA, its base on its collector |
| B | XMP's B half at `vb` | the resistor XR to `vr`, then the eight npn QB in parallel, each with its base on its collector |

The amplifier XMA, XML and MT forces `vb` to `va`. Its NMOS input pair XMA (two units of 2 um by 2 um each) takes `vb` on the side of the diode of its PMOS load XML and `va` on the output side, so that its output `vpg` rises when `vb` rises, and the loop through XR is the stronger one. The load XML has the current density of an XMP unit, so that `vpg` equals the diode's voltage at balance and the pair adds no offset of its own. Its tail MT is two units of the NMOS line. With `va` and `vb` equal, XR carries VT ln 8 over its value, a current that is proportional to absolute temperature and to the inverse of the rppd's sheet resistance. XR is ten segments of 1 um by 10.7 um, about 28 kohm at tt, so each branch carries about 2 uA at tt.

`vpg` drives the PMOS outputs MPR and MPS and MPN, in units of 1 uA at tt, each 1 um by 4 um. MPN feeds the NMOS diode MND, whose node `vn` drives the NMOS outputs MNA, MNZ, MNC and MNT and the tail, in units of 0.5 um by 8 um. The NMOS units are long, because their drains sit at up to 1 V on `ib_amp` against 0.5 V on the diode. In a scratch run a unit of 2 um by 4 um gave 19% more current at 0.9 V than its diode, and one of 0.5 um by 8 um 3.6% more. MC, a PMOS of 10 um by 10 um, holds `vpg` against `vdd` and sets the loop's dominant pole.

The core has a second stable point at zero current. The start-up branch leaves it. MSP, a PMOS of 0.15 um by 20 um with its gate on `va`, pulls `st` up while the core is off and `va` sits at ground, and MST and MSE then pull `vpg` down until current flows. Once `vn` carries current, MSD pulls `st` to ground and MST turns off. With `va` near 0.7 V, MSP is then almost off as well. In a scratch run of the schematic it drew 13 nA at tt, under 0.01 nA at ss_cold and 76 nA at ff_hot, against 290 nA, 230 nA and 350 nA with its gate on `vss`.

With `en` low, MOFF pulls `vpg` to `vdd` and MSE opens the start-up path, so every branch and every output turns off.

## Ports

| port | direction | consumer | current at tt | budget's figure |
|---|---|---|---|---|
| `en` | input | | | high to run |
| `ib_amp` | sinks | `ib` of `xo_amp`, the diode MR | 10 uA | the amplifier's bench reference |
| `ib_ring` | sources | `ib_ring` of `xo_vco`, the diode MRB | 5 uA | half the reference |
| `ib_sweep` | sources | `ib_sweep` of `xo_vco`, the diode MSB | 1 uA | a tenth of the reference |
| `ib_zpd` | sinks | the zero-phase detection unit | 2 uA | a fifth of the reference |
| `ib_clk` | sinks | the clock squarer's starved first stage | 2 uA | a fifth of the reference |
| `ib_timer` | sinks | the adapt timer of the state machine | 1 uA | a tenth of the reference |
| `vdd`, `vss` | supply | | | 1.2 V and ground |

The subcircuit is `.subckt xo_bias en ib_amp ib_ring ib_sweep ib_zpd ib_clk ib_timer vdd vss`, in that order.

The budget's figure of an output is the bench reference that its consumer's own rows were measured with: VT ln 8 over a kit rppd of 1 um by 20.66 um, 10 uA at tt, 7.1 uA at ss_cold and 13.1 uA at ff_hot. The coarse sweep of `xo_vco` discharges C_CTRL through an rppd, as the architecture's Ring and sweep section now has it, so it takes no current from the bias. The zero-phase unit, the squarer and the timer are not built yet. Their currents are the sizes that this cell offers them, and each sinks from a PMOS diode that the consumer holds, so that the consumer can turn its copy off by opening that diode.

## Figures

These figures come from the clean-clone CI run of commit 6204df3, whose `signoff run signoff/xo.toml` simulated the extracted cell. Each ratio is the output over its budget's figure.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| `ib_amp` over its figure | 1.009 | 0.992 | 1.023 | 0.8 to 1.2 |
| `ib_ring` over its figure | 0.982 | 0.980 | 0.991 | 0.8 to 1.2 |
| `ib_sweep` over its figure | 0.985 | 0.983 | 0.993 | 0.8 to 1.2 |
| supply current of the cell with `ib_ring` and `ib_sweep` | 13.7 uA | 9.7 uA | 18.2 uA | |
| supply current with `en` low | 1.5 nA | 0.02 nA | 50 nA | at most 1000 nA |
| change of `ib_amp` from 1.08 V to 1.32 V | 1.8% | 2.2% | 1.6% | |
| slope of `ib_amp` from -40 C to 85 C | 31.9 nA/K | 28.8 nA/K | 35.7 nA/K | |
| the slope over 5 ln(8) k/q / R | 1.003 | 0.993 | 1.012 | 0.9 to 1.1 |
| least `ib_amp` over its figure at the end of the start-up runs | 1.009 | 0.992 | 1.023 | at least 0.8 |
| time from `en` to 0.8 of the figure | 0.062 us | 0.078 us | 0.057 us | at most 0.5 us |

The supply current counts the core, the amplifier, the NMOS line and the two outputs that the cell sources. The budget gives 15 uA, 11 uA and 20 uA for the PTAT core and its mirrors. The outputs that sink draw from their consumers' supply and count with them.

In 20 mismatch samples at tt, `ib_amp` over its figure ran from 0.891 to 1.169, a standard deviation of 8.2% of the mean. A scratch run with the same seeds on an earlier layout, whose amplifier load still had dummies, gave 7.1%. The worst sample lies 3% inside the window. Every sample holds the 20% window (row `bias_ib_mismatch`), but the spread misses the 5% that would keep that window at four standard deviations (stretch row `bias_ib_spread`). The kit's mismatch model of the npn13G2 varies the area of each device by 10%. With one unit in QA, that alone moves VT ln 8 by about 2.7 mV in 55 mV, about 5%. Scratch runs of the schematic with four times the area in the input pair, the core pair, the amplifier's load and the resistor left the spread between 6.2% and 7.4%. More units in QA, at the same ratio, would cut the npn's share, and a larger ratio would raise VT ln 8 against it. Both change the array that the architecture names.

## Start-up

`bias_start` runs three copies of the cell in one transient, each with `ib_amp` into the diode MR of `xo_amp`. In the first, the supply and `en` rise together in 10 us, in the second together in 1 ms, and in the third the supply rises in 10 us and `en` 10 us after it. With the supply in 1 ms, the core reaches 0.8 of its figure 181 us, 53 us and 279 us before the supply reaches 0.9 of its end value, at tt, ss_cold and ff_hot. With the supply in 10 us, it does so 0.07 us after, 0.07 us before and 0.81 us after it. A copy whose `ib_amp` never reaches 0.8 of its figure fails its measure, and the run then gives no figure at all.

With the gate of MST on `vss`, the schematic cell stays at zero current through the whole run at ss_cold, and the deck fails its measure (`tests/test_bias_benches.py`). At tt and ff_hot the same cell starts by leakage alone, after about 250 us and 5 us. The start-up time row catches the first of these.

The deck uses Gear integration with a tight `reltol`. With trapezoidal steps or the default `reltol`, the npn's model stopped a ramp at low supply with a time step too small, on the schematic or the extracted cell at one corner or another.

## Layout

`make layout` runs `src/hadris/cells/xo_bias.py`, which writes `build/gds/xo_bias.gds`. The NMOS devices and the resistor stand in a row inside a ptap ring on `vss`, the PMOS devices in a row above inside an ntap ring on `vdd`, and the rails run between the rows, each device in a slot of its own in x, as in `xo_vco` (`cells/rows.py`). The core pair and the amplifier's load are common-centroid `mirror` cells, and the input pair an ABBA `pair`, each turned so that its straps face the rails. The npn array of 5 by 5 units, with its ring of 16 dummies, stands in a ptap ring of its own at the right end, above the rails. The cell is 480 um by 64 um. Its regions are the `xo_bias` table of `src/hadris/cells/guards.toml`.

## Benches

| deck | prints | rows |
|---|---|---|
| `bias_op` | every output current and its ratio, the cell's own supply current, `ib_amp` at 1.08 V and 1.32 V, and the currents with `en` low | `bias_ib_amp`, `bias_ib_ring`, `bias_ib_sweep`, `bias_ib_mismatch`, `bias_ib_spread`, `bias_off_current` |
| `bias_temp` | `ib_amp` from -40 C to 85 C, its slope, the hand figure 5 ln(8) k/q / R with R from a replica of XR at 27 C, and the hand current VT ln 8 / R with R's own temperature change | `bias_ptat_slope` |
| `bias_start` | the three start-up runs above | `bias_start_low`, `bias_start_high`, `bias_start_time` |

Each deck loads `ib_amp` with the diode MR of `xo_amp` (30 um by 0.5 um), `ib_ring` and `ib_sweep` with the diodes MRB and MSB of `xo_vco`, and the other outputs with PMOS diodes of 2 um by 1 um, all kit devices of the bench.

`tests/test_bias_benches.py` holds the decks' own arithmetic and measures on the schematic at tt. The hand slope must equal 5 ln(8) k/q over the deck's resistor, the measured slope must lie within 10% of it, and `ib_amp` at 27 C within 10% below and 15% above the hand current. The deck's change with the supply must agree with two runs at 1.08 V and 1.32 V within 0.1%, and the cell without its start-up branch must fail the measure of `bias_start` at ss_cold. A stand-in, `tests/cases/bias_standin.spice`, whose `ib_amp` remembers how fast its supply rose, ends the three copies of `bias_start` unequal, with the slow copy lowest in one case and highest in the other, and the deck's least and greatest ratios must pick them.

## Known limits

The pair `xo_bias` and `xo_amp` is judged together only in `xo_top`. The amplifier's rows keep their bench reference, since no deck yet holds both cells.

The rows are long, because the long NMOS and PMOS units spread their fingers in x. The cell holds 70 MOSFETs after extraction, each finger counted, and 25 npn13G2, of which 16 are dummies (`doc/ci.md`).
