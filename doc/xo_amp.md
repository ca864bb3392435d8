# Core amplifier xo_amp

`xo_amp` is the amplifier that sustains the 38.4 MHz Pierce oscillation once start-up is over. An NMOS transconductor MN drives `xo` from `xi`, and its load is a PMOS current source MP whose gate `pg` is AC-coupled to `xi` by CC, so that both devices add transconductance. Two triode NMOS in series, MRF1 and MRF2, feed `xo` back to `xi` and set the DC point of both nodes. The load capacitors are MIM arrays in the cell and take the paper's names, CL1 on `xo` (V_XO+, the node that the injection buffer will drive) and CL2 on `xi` (V_XO-).

MP mirrors a reference device MR whose gate is the same node `pg`. With a plain diode mirror, the swing on `pg` in oscillation raises the mean current of MP to more than three times its bias. Here MR sees the same AC swing as MP. Its drain `ib` is filtered by CF, and the triode PMOS MRB returns that drain to `pg`. The loop through MR, CF and MRB therefore holds the mean current of MR at the reference, and the mean current of MP stays near its bias at tt (see the swing study below). At ff_hot the mean current of MP rises with the swing and the amplitude does not settle.

## Ports

| port | direction | function |
|---|---|---|
| `xi` | analog | crystal terminal and amplifier input |
| `xo` | analog | crystal terminal and amplifier output |
| `en` | input | enable, high to run. Low turns off the footer MEN and the feedback pair, and MOFF pulls `pg` to `vdd` |
| `ib` | analog | mirror reference. An NMOS mirror of the PTAT bias sinks the reference current from it, about one eighth of the current of MP |
| `vdd` | supply | 1.2 V, 1.08 V to 1.32 V |
| `vss` | supply | ground |

The subcircuit is `.subckt xo_amp xi xo en ib vdd vss`, in that order.

## Devices

| instance | device | d | g | s | b | size |
|---|---|---|---|---|---|---|
| MN | sg13_lv_nmos | xo | xi | nf | vss | w=120u l=0.5u ng=12 |
| MEN | sg13_lv_nmos | nf | en | vss | vss | w=20u l=0.13u ng=2 |
| MP | sg13_lv_pmos | xo | pg | vdd | vdd | w=230u l=0.5u ng=23 |
| MR | sg13_lv_pmos | ib | pg | vdd | vdd | w=30u l=0.5u ng=3 |
| MOFF | sg13_lv_pmos | pg | en | vdd | vdd | w=1u l=0.13u ng=1 |
| MRB | sg13_lv_pmos | pg | vss | ib | vdd | w=0.5u l=2.5u ng=1 |
| MRF1 | sg13_lv_nmos | xo | en | rf | vss | w=0.15u l=10u ng=1 |
| MRF2 | sg13_lv_nmos | rf | en | xi | vss | w=0.15u l=10u ng=1 |

| instance | cell | plus or top | minus or bottom | size |
|---|---|---|---|---|
| CC | cap_cmim | pg | xi | w=l=36.46u, 2.00 pF at cap_typ |
| CF | cap_cmim | ib | vdd | w=l=25.765u, 1.00 pF at cap_typ |
| CL1 | mim_array | xo | vss | 13 units of w=l=20u |
| CL2 | mim_array | xi | vss | 12 units of w=l=20u |
| DN | dummies_nmos | vss | | w=20u l=0.5u ng=2, two fingers of 10 um beside MN |
| DP | dummies_pmos | vdd | | w=20u l=0.5u ng=2, two fingers of 10 um beside MP |
| GN, GP | guard_ring | vss, vdd | | tap rings, no device |

MP has 23 fingers of 10 um against the 3 of MR, not 24. MP works at a Vsd of about 0.9 V and MR, a diode at DC, at about 0.4 V, and channel-length modulation raised MP to 85.2 uA at tt with 24 fingers. With 22 fingers MP carried 78.1 uA at tt, and the safety factor fell to 4.79 at tt and 4.15 at ss_cold. With 23 fingers MP carries 81.7 uA at tt, near the 80 uA of the current budget. The figures for 22 and 24 fingers come from `amp_op` and `amp_negres` with `--netlist` on a copy of `build/netlist/xo_amp.spice` whose MP line was edited to that count.

A cap_cmim unit of w by l um has 1.5 fF/um^2 of area and 40 aF/um of edge at cap_typ, so that a 20 um unit is 603.2 fF. The cap_wcs and cap_bcs corners scale both by 1.1 and 0.9.

## Schematics and netlist

The schematics live in `xschem/`, with the kit's device symbols and the project's primitives.

| cell | pins | parameters | contents |
|---|---|---|---|
| `mim_array` | top, bottom | w, l, count | one cap_cmim of w by l with m=count |
| `dummies_nmos`, `dummies_pmos` | t | w, l, ng | one sg13_lv_nmos or sg13_lv_pmos with every terminal on t |
| `guard_ring` | supply | none | no device, since the kit's LVS reads ptap1 and ntap1 as wires |
| `xo_amp` | xi xo en ib vdd vss | none | the devices above |

The dummies come as two cells because a SPICE subcircuit cannot take its device model as a parameter. Netlist a cell from the repository root with

```
scripts/netlist.sh xo_amp
```

which writes `build/netlist/xo_amp.spice`, the subcircuit `xo_amp` followed by the primitive subcircuits that it uses. The script runs `xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o <folder> xschem/<cell>.sch` with HOME set to `build/xschem/home`, into a folder of its own run, and moves the netlist into `build/netlist/` only when it holds `.subckt <cell>` and names no missing symbol. It exits non-zero otherwise. `xschem/xschemrc` sets PDK to ihp-sg13g2 before it sources the kit's rc, since the shell may name another kit, and it netlists the top cell as a subcircuit in the pin order of its symbol.

The primitives take their parameters from the instance line. When you netlist a primitive alone, its `.subckt` line declares no parameters, and ngspice refuses an instance with parameters on it. Simulate a primitive through a parent schematic instead, as `doc/primitives.md` describes.

## Layout

`make layout` runs `src/hadris/cells/xo_amp.py`, which writes `build/gds/xo_amp.gds`. The NMOS devices sit in one row inside a ptap ring on `vss`, with one dummy finger at each end of MN, then MEN and the two feedback devices. The PMOS devices sit in a row above, inside an ntap ring on `vdd`, with one dummy finger at each end of MP, then MR, MOFF and MRB. Between the rows run seven Metal2 rails, from the bottom `vss`, `en`, `xi`, `xo`, `pg`, `ib` and `vdd`, and every device terminal rises to its rail on a Metal3 column. The ports are the labels at the left end of the rails. CL2 lies below the rails and CL1 above them, each an array of 20 um units with one Metal5 bottom plate on `vss` and TopMetal1 straps joining the top plates. CC and CF stand to the right. Each plate reaches its rail through a via stack beside the array.

![xo_amp layout](xo_amp_layout.png)

The picture is made by `python3 scripts/snapshot.py build/gds/xo_amp.gds doc/xo_amp_layout.png 1200`.

The generator works from two tables. `DEVICES` gives each transistor its size, whether it has dummies, and the rail that each terminal rises to, with the stripes above which its risers stand. `CAPACITORS` gives each MIM array its units, its place below or above the rails and the nets of its plates. The few joins that no table names, the footer's drains on the input transistor's sources, the feedback pair in series and the disable switch, are drawn in `route_joins`. Every port that a primitive or a route function returns is a `hadris.route.Port` with a name, a layer, a box and, where it has one, a net.

The guard rings follow the fixed table `src/hadris/cells/guards.toml`, which `hadris.guards` reads and validates for both the generator and the guard check. The generator never writes it. `make check-guard` holds the layout to it.

| region | box in um | ring | supply |
|---|---|---|---|
| nmos | 0, 0 to 48, 13 | ptap | `vss` |
| pmos | 0, 23 to 42, 36 | ntap | `vdd` |

`signoff run signoff/xo.toml` passes drc, lvs and pex on this layout. It reports 29 476 um^2 of area, the bounding box of 204 um by 144 um, and 347 fF of wiring capacitance.

## Benches

Each bench under `benches/` is the body of an ngspice deck. `hadris.bench` adds the corner after the title line (model libraries, temperature, `vsupply`, `iref` and the crystal's values as parameters), includes the netlist, runs the deck through `hadris.spice.run` and returns the printed figures. A figure that the bench does not print fails the run. Run a bench from the repository root with `PYTHONPATH=src` set, for example

```
python3 -m hadris.bench amp_negres tt ss_cold ff_hot
```

| corner | MOS | MIM and resistors | temperature | vdd | bench reference at `ib` |
|---|---|---|---|---|---|
| tt | mos_tt | typ | 27 C | 1.20 V | 10 uA |
| ss_cold | mos_ss | wcs | -40 C | 1.08 V | 7 uA |
| ff_hot | mos_ff | bcs | 85 C | 1.32 V | 13.1 uA |

| bench | measures |
|---|---|
| `amp_op` | operating point, device currents, Vsd and Vdsat of MP and MR, gm and gds, the pseudo-resistors |
| `amp_negres` | -Re(Z) seen by the motional branch at f_0 with C_0 across `xi` and `xo`, the safety factor -Re(Z)/R_M, node capacitances and the transconductance |
| `amp_settle` | supply current after a 10% step of the reference at 1 us |
| `amp_swing` | the amplifier with `benches/crystal.sp` in steady oscillation at tt |
| `amp_off` | supply current and node voltages with `en` low and no reference current |
| `amp_op_fingers` | the operating point of the extracted netlist, with Vds and Vdsat of each finger of MP and MR (see After extraction) |
| `plain_start` | the amplifier with the crystal from a motional current of 1 nA, writing the motional current at every step (see Plain start) |

`benches/amp.sp` is not among them. It is a whole deck that sign-off runs on the extracted netlist (see Sign-off rows).

`tests/test_amp_op.py` checks the operating point and the bias loop, and `tests/test_amp_bench.py` the negative resistance, the load and the supply current. They hold the cell to these limits, which `hadris.limits` checks.

| check | limit |
|---|---|
| Vsd - Vdsat of MP and MR | at least 50 mV at every corner |
| safety factor at schematic level | at least 4 at every corner |
| MRB | 100 kohm to 300 kohm, read with 20% either side |
| MRF1 and MRF2 in series | at least 500 kohm |
| bias loop | within 10% of a reference step 1 us after it |
| supply current at tt | 90 uA within 10% |
| load on each node at tt, with 0.2 pF of wiring | within half a unit of 8 pF |
| supply current with `en` low and no reference | at most 1 uA at every corner |

## Operating point

Figures from `python3 -m hadris.bench amp_op tt ss_cold ff_hot`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V(xi) | 0.261 V | 0.339 V | 0.190 V |
| V(xo) | 0.261 V | 0.339 V | 0.187 V |
| V(pg) = V(ib) | 0.806 V | 0.620 V | 0.999 V |
| V(nf) | 2.4 mV | 1.9 mV | 3.4 mV |
| supply current | 91.7 uA | 63.0 uA | 121.8 uA |
| MN, MP | 81.7 uA | 56.0 uA | 108.7 uA |
| MR | 10.0 uA | 7.0 uA | 13.1 uA |
| gm of MN | 1.89 mS | 1.75 mS | 2.01 mS |
| gm of MP | 1.68 mS | 1.54 mS | 1.82 mS |
| gds of MN | 97 uS | 69 uS | 128 uS |
| gds of MP | 6.7 uS | 7.1 uS | 6.5 uS |
| MRB | 117 kohm | 297 kohm | 85 kohm |
| MRF1 + MRF2 | 523 kohm | 653 kohm | 519 kohm |

MOFF, MRB, MRF1 and MRF2 carry under 10 nA, and the dummies none.

Vsd comes from the node voltages and equals the model's own Vds within 0.1 mV. Vdsat is the `vdss` output of the PSP model, read as `@n.xamp.xmp.nsg13_lv_pmos[vdss]`. As a hand check, the inversion coefficient follows from gm/Id with a slope factor of 1.3, and Vdsat = 2 Ut sqrt(IC + 1/4) + 3 Ut. That estimate lies 2% to 5% above the model's figure at every corner (`test_vdsat_against_hand_estimate`, whose output lists both).

| source | corner | Vsd | Vdsat | margin |
|---|---|---|---|---|
| MP | ss_cold | 0.741 V | 0.094 V | 647 mV |
| MR | ss_cold | 0.460 V | 0.094 V | 366 mV |
| MP | tt | 0.939 V | 0.123 V | 817 mV |
| MR | tt | 0.394 V | 0.122 V | 271 mV |
| MP | ff_hot | 1.133 V | 0.147 V | 986 mV |
| MR | ff_hot | 0.321 V | 0.147 V | 174 mV |

## Negative resistance and load

Figures from `python3 -m hadris.bench amp_negres tt ss_cold ff_hot`, at f_0 = 38.3868 MHz with C_0 = 2 pF and R_M = 60 ohm from `hadris.crystal`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -Re(Z) | 294.2 ohm | 255.6 ohm | 328.8 ohm |
| safety factor | 4.90 | 4.26 | 5.48 |
| C_xi to ground | 8.00 pF | 8.71 pF | 7.30 pF |
| C_xo to ground | 7.94 pF | 8.72 pF | 7.16 pF |
| C between xi and xo | 0.101 pF | 0.105 pF | 0.099 pF |
| transconductance Re(Y21) | 2.96 mS | 2.76 mS | 3.12 mS |
| conductance on xo, Re(Y22) | 147 uS | 117 uS | 180 uS |

The bench drives one node of a copy of the amplifier through 1 F with the other node held at AC ground. A node's capacitance to ground is Im(Y11 + Y12)/omega for `xi` and Im(Y22 + Y12)/omega for `xo`, and the capacitance between the nodes, -Im(Y12)/omega, counts with C_0. At tt the transconductance is gm of MN plus 0.64 times gm of MP, since CC couples only part of the swing on `xi` to `pg`.

The counts N1 = 12 and N2 = 13 are the whole numbers of units that bring each node nearest to 8 pF at tt with 0.2 pF left for wiring, 8.20 pF on `xi` and 8.14 pF on `xo`. One unit less would give 7.60 pF and 7.53 pF.

With 0.2 pF of wiring on each node (`python3 -m hadris.bench amp_negres tt ss_cold ff_hot --param c_wire=0.2e-12`), the safety factor is 4.78 at tt, 4.15 at ss_cold and 5.35 at ff_hot. The margin at ss_cold over the limit of 3 on the extracted cell is thin, as expected, and the extracted cell decides.

From the measured transconductance and node capacitances, the hand formula -Re(Z) = gm/(omega^2 C1 C2), in its exact form with C_0 plus the capacitance between the nodes across the pair, gives 321.0 ohm at tt against 294.2 ohm simulated, 9% high (`test_negres_against_hand_calculation`). The formula leaves out the conductances on the two nodes, mostly gds of MN on `xo`, which account for the difference.

## Bias loop

Figures from `python3 -m hadris.bench amp_settle tt ss_cold ff_hot`. The reference steps up by 10% at 1 us.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current before the step | 91.7 uA | 63.0 uA | 121.8 uA |
| supply current after the step | 100.8 uA | 69.3 uA | 133.9 uA |
| overshoot, in % of the step | 22% | 33% | 18% |
| error 1 us after the step, in % of the step | 0.7% | 2.3% | 0.6% |

## Disabled

Figures from `python3 -m hadris.bench amp_off tt ss_cold ff_hot`. With `en` low the PTAT bias is off in use, so the bench sinks no reference current, and 1 Gohm from each of `xi` and `xo` to ground stands in for the board's leakage so that the operating point converges.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current | 0.93 nA | 0.04 nA | 38.0 nA |
| V(pg) | 1.20 V | 1.08 V | 1.32 V |

MOFF holds `pg` at `vdd`, so MP and MR are off. The current is the leakage of the large devices, and it is highest at ff_hot.

## Swing study

This study records the mean current in oscillation. It is not a check. Figures from `python3 -m hadris.bench amp_swing tt` and, for the comparison with MR as a plain diode (its gate on `ib`), `python3 -m hadris.bench amp_swing tt --variant diode`. A sine source of 4.4 V in series with the crystal drives it at f_0 for the first 3 us, which starts the oscillation near its steady amplitude. The run lasts 40 us with trapezoidal integration and a maximum step of 1 ns, and the figures come from its last 3 us.

| figure | filtered reference | plain diode |
|---|---|---|
| supply current at the operating point | 91.7 uA | 91.7 uA |
| mean supply current in oscillation | 94.2 uA | 319.0 uA |
| peak-to-peak on `xi` | 0.713 V | 0.955 V |
| peak-to-peak on `xo` | 0.698 V | 1.261 V |
| peak-to-peak on `pg` | 0.533 V | 0.609 V |
| peak-to-peak on `ib` | 0.141 V | 0.013 V |
| mean of `pg` | 0.962 V | 0.735 V |
| motional current, peak-to-peak | 2.07 mA | 3.01 mA |
| motional amplitude against 30 us to 33 us | 0.999 | 1.036 |

With the filtered reference the mean supply current rises by 3% in oscillation, and the motional amplitude has settled. With a plain diode the mean current is 3.5 times the bias and the amplitude still grows at 40 us.

## After extraction

These figures come from the extracted netlist that the sign-off characterises. Build it from the repository root with

```
make layout netlist
signoff extract signoff/xo.toml xo_amp
```

which writes `build/extracted/xo_amp.spice`, flat and with the ports of the schematic in the same order. Its nets keep their schematic names, such as `pg`, `nf` and `rf`, but its devices are named `X0` to `X74`, one for each finger, and the wiring adds capacitors between nets. A bench runs on this netlist when you give it with `--netlist`, which takes the place of a fresh netlist of the schematic. The table comes from

```
python3 -m hadris.bench amp_negres tt ss_cold ff_hot --netlist build/extracted/xo_amp.spice
python3 -m hadris.bench amp_settle tt ss_cold ff_hot --netlist build/extracted/xo_amp.spice
```

and the schematic's safety factors from the table under Negative resistance and load.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| -Re(Z) | 284.5 ohm | 247.9 ohm | 317.0 ohm |
| safety factor after extraction | 4.74 | 4.13 | 5.28 |
| safety factor of the schematic | 4.90 | 4.26 | 5.48 |
| change of the safety factor | -3.3% | -3.0% | -3.6% |
| C_xi to ground | 8.09 pF | 8.79 pF | 7.38 pF |
| C_xo to ground | 8.02 pF | 8.80 pF | 7.24 pF |
| C between xi and xo | 0.139 pF | 0.142 pF | 0.137 pF |
| transconductance Re(Y21) | 2.96 mS | 2.76 mS | 3.12 mS |
| conductance on xo, Re(Y22) | 156 uS | 124 uS | 192 uS |
| supply current, from `amp_settle` before the step | 91.7 uA | 63.0 uA | 121.8 uA |
| bias loop overshoot, in % of the step | 21% | 30% | 17% |
| bias loop error 1 us after the step, in % of the step | 0.7% | 1.9% | 0.6% |

Extraction lowers the safety factor by 3.0% to 3.6%. The lowest figure, 4.13 at ss_cold, stays above the sign-off row `amp_safety` of 3.5 (see Sign-off rows below). At tt each node carries 8.09 pF on `xi` and 8.02 pF on `xo`, within 0.1 pF of the 8 pF target. The wiring adds about 0.08 pF to each node, less than the allowance of 0.2 pF that the unit counts were chosen with. It also adds 0.04 pF between `xi` and `xo`, which counts with C_0, and 9 uS on `xo` at tt. The safety factors lie below those with 0.2 pF of wiring although the nodes carry less. The supply current is the schematic's to 0.1 uA.

`amp_op` itself does not run on the extracted netlist. It reads MN, MP, MR and the other devices by their schematic names, which the flat netlist does not have, so the gm, gds and pseudo-resistor figures exist for the schematic only. The headroom of MP and MR is checked on the extracted netlist as well, against the same limit as the schematic. `hadris.fingers` maps each extracted MOSFET to the schematic device with the same device type, gate length, gate and bulk, and the same pair of drain and source nets in either order. The four dummy fingers map to DN and DP. The fingers of each device must add up to its width. A finger that matches no device, a device without fingers, two schematic devices with the same terminals, or a line that cannot be read stops the check. The module then runs `benches/amp_op_fingers.sp` with a Vds and a Vdsat probe for each finger of MP and MR, and a source's headroom is the least over its fingers. The PSP model gives a PMOS finger's Vds as its Vsd whichever way round the extractor wrote drain and source, and 11 of the 23 fingers of MP and one of the 3 of MR are written the other way round. Run it from the repository root, after the two build commands above, with

```
python3 -m hadris.fingers tt ss_cold ff_hot
```

| source | corner | Vsd | Vdsat | margin |
|---|---|---|---|---|
| MP | ss_cold | 0.741 V | 0.094 V | 647 mV |
| MR | ss_cold | 0.460 V | 0.094 V | 366 mV |
| MP | tt | 0.939 V | 0.123 V | 817 mV |
| MR | tt | 0.394 V | 0.122 V | 271 mV |
| MP | ff_hot | 1.133 V | 0.147 V | 986 mV |
| MR | ff_hot | 0.321 V | 0.147 V | 174 mV |

Every finger of a source gives the same figures, since the extraction adds capacitors between nets but no wire resistance, and the margins match the schematic's within 0.1 mV. The least margin is again that of MR at ff_hot. `tests/test_amp_op.py` runs this check at all three corners on a netlist that each pytest session extracts afresh from `build/gds/xo_amp.gds`, so `make layout` must come first.

The swing study also holds after extraction. `python3 -m hadris.bench amp_swing tt --netlist build/extracted/xo_amp.spice` gave a mean supply current of 93.7 uA in steady oscillation against 91.7 uA at the operating point, 0.70 V peak to peak on `xi` and 0.69 V on `xo`, 0.51 V on `pg`, and 2.06 mA peak to peak of motional current, settled to 0.998 of its level 7 us earlier. The run took 34 s on one thread.

The netlist holds 48 MOSFETs (23 fingers of MP, 12 of MN, 3 of MR, 2 of MEN, four dummy fingers, MOFF, MRB, MRF1 and MRF2), 27 MIMs (the 25 load units, CC and CF) and 27 wiring capacitors. Its cost in simulation is in `doc/ci.md`.

## Sign-off rows

`signoff run signoff/xo.toml` re-simulates the amplifier's own figures on the extracted netlist at the three corners, with the deck `benches/amp.sp`. The deck instantiates `xo_amp` by name, as sign-off requires, and prints the safety factor and the supply current of one copy that has a supply of its own. These rows are the project's, beside the locked specification, and they gate CI.

| row | figure | limit | corners |
|---|---|---|---|
| `amp_safety` | `amp.safety`, -Re(Z) seen by the motional branch over R_M, by AC at f_0 | at least 3.5 | all three |
| `amp_idd_typical` | `amp.idd_ua`, supply current at the operating point | at most 100 uA | tt |
| `amp_idd_corners` | `amp.idd_ua` | at most 130 uA | all three |

The deck's reference current follows the corner as the PTAT bias will. The PTAT core will force VT ln 8 across an rppd resistor, so the deck gives VT ln 8 from the simulation temperature by a behavioural source, lets a kit rppd of w = 1 um and l = 20.66 um carry it, and sinks a copy of that current from `ib` of each amplifier. The current thus moves with temperature, the rppd's corner and its temperature coefficient. sign-off notes the rppd as a kit device that no layout holds, since the PTAT bias is not built yet. The fixed currents of `hadris.bench` (10 uA, 7 uA and 13.1 uA) agree with this reference within 2.5%, which `tests/test_reference.py` holds.

After each run, `scripts/shifted_resonance.py` reads the whole capacitance of `xi` that the deck prints and adds f_01 of equation (5) (see `doc/crystal.md`). The figures below come from `signoff sim signoff/xo.toml amp` on the extracted netlist, which makes the same runs as `signoff run`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bench reference | 10.001 uA | 7.133 uA | 13.106 uA |
| supply current | 91.69 uA | 64.24 uA | 121.84 uA |
| -Re(Z) | 284.54 ohm | 250.76 ohm | 317.11 ohm |
| safety factor | 4.742 | 4.179 | 5.285 |
| whole capacitance of `xi` | 8.227 pF | 8.937 pF | 7.521 pF |
| whole capacitance of `xo` | 8.159 pF | 8.940 pF | 7.379 pF |
| f_01 | f_0 + 293.3 ppm | f_0 + 274.3 ppm | f_0 + 315.1 ppm |

At ss_cold the rppd reference gives 7.13 uA against the 7 uA of the characterisation benches, so the supply current and the safety factor there lie 1.2 uA and 0.05 above the figures of the table under After extraction.

## Plain start

The plain start is the oscillator's start-up with the aid off, from a motional current of 1 nA to the first instant from which the motional amplitude holds 0.9 I_ss for 50 periods. It sets the time that the aided start is judged against. `make plain-start` extracts `xo_amp`, runs it with the crystal at tt, ss_cold and ff_hot for 1 ms each (`benches/plain_start.sp`, with the fixed bench references of 10 uA, 7 uA and 13.1 uA), and measures the records with `hadris.plain_start`. The three runs take about a quarter of an hour on three cores and are not part of CI. I_ss is the mean amplitude over the last 100 periods of the same run, and it counts only when it lies within 1% of the mean over the 100 periods that end 5% of the record earlier, 50 us in a run of 1 ms. R_n comes from `amp_negres` on the same netlist. The table comes from `make plain-start` on the extracted cell of commit df7bfa6, which also writes the regrowth from every 10 uA into `plain_regrowth.csv` for the loop model.

| figure | tt | ss_cold |
|---|---|---|
| -Re(Z) seen by the motional branch | 284.52 ohm | 247.88 ohm |
| steady motional amplitude I_ss | 1.012 mA | 0.872 mA |
| plain start, to the hold of 0.9 I_ss | 458.4 us | 533.5 us |
| equation (3) with this R_n and I_ss | 350.2 us | 414.0 us |
| extrapolation from 5 us of growth | 350.7 us | 414.5 us |
| plain start over equation (3) | 1.309 | 1.289 |
| growth rate, fitted from 20 us to 200 us and corrected | 39.129 per ms | 32.744 per ms |
| growth rate of equation (2) | 39.184 per ms | 32.789 per ms |
| regrowth from 100 uA to the hold | 159.3 us | 175.6 us |
| regrowth from 300 uA to the hold | 126.7 us | 131.7 us |
| regrowth from 500 uA to the hold | 103.3 us | 94.5 us |

At ff_hot the amplitude had not settled by 1 ms. It grew from 1.10 mA at 500 us to 1.35 mA at 800 us and 1.86 mA at 1 ms, 6% in the last 50 us, faster near the end than before, so that run gives neither I_ss nor the plain start, and the table leaves ff_hot out. Its small-signal growth, 44.79 per ms against 44.86 per ms by equation (2), and its extrapolation from 5 us, 319.9 us, do not depend on I_ss beyond its logarithm. A run of 3 ms at each corner passed the 30-minute limit of one ngspice run in `hadris.spice`, so the steady amplitude at ff_hot is still unknown.

The small-signal growth agrees with equation (2) within 0.15% at both corners, and the 5 us extrapolation, which the `startup` bench will use for T_plain, lands within 0.2% of equation (3). The true plain start is about 30% longer than both. The amplifier's transconductance falls gradually as the swing grows, so the growth slows well before I_ss, and the last factor of two in amplitude takes about 100 us. The extrapolated T_plain is therefore pessimistic by that 30%, as the specification intends, and the ratio of 0.2 allows about 70 us of aided start at tt and 83 us at ss_cold.

The regrowth rows matter for the injection. They give the time from the first instant at which the amplitude reaches a level to the hold, measured on the same plain runs. From 500 uA the regrowth alone takes about 100 us, longer than the whole aided start that the ratio allows, and even from 300 uA it takes about 130 us. An aided start that meets the ratio must therefore leave the motional current at or near 0.9 I_ss when `ready` rises, not several hundred microamperes below it, and let the amplifier hold it from there. The start-up loop study has to size the adapt length for that.

The schematic gives the same picture at tt (443.6 us against 335.9 us by equation (3), growth within 0.14%), which `tests/test_plain_start.py` measures in CI, as `doc/crystal.md` describes.

