# Mirror and pair primitives

`hadris.primitives` draws two matched-device primitives beside `transistor`, `dummies`, `guard_ring` and `mim_array`. `mirror` draws a current mirror of two devices A and B with a common gate and a common source. `pair` draws a matched pair of A and B with a common source and a gate and a drain each. Both are built from units of one size, a unit being two fingers of half the unit width around one drain stripe.

## Design

All the fingers of a row are one multi-finger PCell of the kit, so that A and B share one diffusion and see the same stress and the same poly around them. A stripe between a finger of A and one of B is the common source. Within a run of one device's fingers the stripes alternate between source and drain. A run at the end of a row may end on a drain stripe with a single finger beside it, which is how a unit is split in halves at the two ends of a row.

Each row has its gate straps above the diffusion and its Metal2 straps below it. Every source and drain stripe drops on Metal1 to its strap and lands on it with one Via1, so that the straps, from the diffusion outwards, are `s`, `d_a`, `d_b` and `dummy`. The straps and gate lines are 0.5 um wide and stand Mn.e apart, the space of the kit for Metal2 wider than 0.39 um. They run over the whole width of the cell, so that you can reach any of them from either end on Metal2 or from above through Via2.

The mirror's gate is one poly strap over all the fingers of the row, with contacts and Metal1 along its length. The pair's gates are one strap for each run of a device's fingers. The straps of neighbouring runs split the space between their fingers and keep Gat.b and M1.b apart. Each strap rises on Metal1 to its device's Metal2 gate line, `g_a` just above the straps and `g_b` above that.

With `dummies=True` a dummy unit stands at each end of each row, on a diffusion of its own, the Act.b space from the row. Its gate strap and its three stripes are joined on Metal1 and land on the `dummy` strap. A dummy on its own diffusion keeps the `dummy` net apart from `s`, which for a pair is a tail node and not a rail.

A cross pair has two rows. The second row is turned over below the first, so that the straps of both rows face each other Mn.e apart, and a Metal3 column at an end of the cell joins each net of the two rows. `g_a`, `d_a` and `s` stand at the left end and `g_b`, `d_b` and `dummy` at the right end. Where the columns do not fit over the width of the rows, as in a cross pair of the smallest units without dummies, every strap and gate line is carried out to them.

A PMOS cell covers the wells of its PCells with one NWell. Neither primitive has a tap. Place it inside a `guard_ring`, as the amplifier places its devices, since the kit's deck flags LU.b on an NMOS diffusion with no ptap within reach.

## Functions

```
cell, ports = primitives.mirror(layout, name, kind, ratio, unit_width, length,
                                style="interdigitated", dummies=True)
cell, ports = primitives.pair(layout, name, kind, unit_width, length,
                              units=1, style="abba", dummies=True)
```

| argument | meaning |
|---|---|
| `kind` | `nmos` or `pmos`, drawn as sg13_lv_nmos or sg13_lv_pmos |
| `ratio` | `(n, m)`, the unit counts of A and B, each a whole number of at least 1 |
| `units` | the unit count of each device of a pair |
| `unit_width` | the width of one unit in um, at least 0.3 um, split into two fingers on the 5 nm grid |
| `length` | the gate length in um, at least 0.13 um, on the 5 nm grid |
| `style` | `interdigitated` or `common_centroid` for a mirror, `abba` or `cross` for a pair |
| `dummies` | `True` or `False` |

A finger under 0.3 um must be a multiple of 10 nm, since the PCell draws narrower fingers only on that step. Every refused value raises `ValueError` with the value in its message, for example `ratio count m = 0 is under its least value 1` or `unit width = 2.005 um gives two fingers of 1.0025 um, off the kit's 5 nm grid`. A cell name already in the layout is refused too. Each function also makes a cell `<name>_row0`, and a cross pair `<name>_row1`, for its rows.

Both return the cell and a `hadris.route.Ports` of these ports, in the cell's own um. The origin is the bottom left corner of the first row's diffusion.

| port | layer | cell | what |
|---|---|---|---|
| `g` | Metal1 | mirror | the common gate strap above the row |
| `g_a`, `g_b` | Metal2 | pair | the gate lines of A and B above the gate straps |
| `s` | Metal2 | both | the common source strap |
| `d_a`, `d_b` | Metal2 | both | the drain straps of A and B |
| `dummy` | Metal2 | both, with dummies | the tie of every dummy's gate, source and drain |
| `active` | Activ | both | the box of the diffusion of all rows, dummies included |

A cross pair's Metal2 ports are those of its first row, between the two rows.

Tie `dummy` to the rail of the devices' body, `vss` for NMOS and `vdd` for PMOS. For a mirror on that rail this is its source. A pair's `s` is its tail, so tie a pair's dummies to the rail and not to `s`.

## Arrangements

Each row is a string of finger owners from the left, which `mirror_order(n, m, style)` and `pair_order(units, style)` return.

An interdigitated mirror spreads the units along one row. Every unit stands at the middle of its equal share of the row, and where a unit of A and one of B want the same place, the device with more units comes first. A common-centroid mirror is a palindrome of units about the middle of the row. Where one count is odd, that device's middle unit stands at the centre. Where both counts are odd, no row or pair of rows of whole units can centre both devices, so one unit of the larger device, of B at equal counts, is split into single fingers at the two ends of the row. Swapping n and m swaps the roles of A and B in the same layout.

| ratio | interdigitated fingers | common-centroid fingers |
|---|---|---|
| 1:1 | `aabb` | `baab` |
| 1:2 | `bbaabb` | `bbaabb` |
| 2:2 | `aabbaabb` | `aabbbbaa` |
| 1:3 | `bbbbaabb` | `bbbaabbb` |
| 3:1 | `aaaabbaa` | `aaabbaaa` |
| 2:3 | `bbaabbaabb` | `bbaabbaabb` |
| 3:3 | `aabbaabbaabb` | `baabbaabbaab` |

An abba pair is one row of fingers `abba`, once for each unit, so that each device has its unit in the middle of one `abba` and halves at its ends. A cross pair is two rows, `a` then `b` over `b` then `a`, each letter repeated `units` times, so that the two devices cross about the middle of the cell.

| units | abba | cross, first row over second |
|---|---|---|
| 1 | `abba` | `ab` over `ba` |
| 2 | `abbaabba` | `aabb` over `bbaa` |

## Measuring the drawn cell

`drawn_fingers(cell, ports)` reads every finger from the drawn cell, not from the plan. The channels are the gate poly over diffusion. The nets are traced through the contacts and vias up to Metal3 and named after the ports, so that a finger counts for the device whose drain strap it really reaches. It returns a list of `Finger` records, the first row first and each row from the left.

| field | what |
|---|---|
| `channel` | the box of the gate poly over diffusion, in um |
| `gate` | the port that the gate reaches, such as `g`, `g_a` or `dummy` |
| `drain` | `d_a` or `d_b` where one side reaches a drain, otherwise the port of the first side |
| `source` | the port of the other side |
| `device` | `a`, `b` or `dummy`, from the drain |

`centroids(fingers)` returns the area centroid of the channels of A and of B and the centre of the box of all their channels. `drawn_fingers` raises where two ports are one net or a port lies on no shape of its layer, and `centroids` raises where a device has no finger.

`tests/test_matched.py` holds the common-centroid mirrors of ten ratios from 1:1 to 3:3 and 1:4, and both pair styles of one to three units, to within one 5 nm grid step of the centre, in NMOS and PMOS. It also counts each device's units from its fingers against the ratio, checks that n:m and m:n draw the same channels with the roles swapped, and checks the metal widths and spaces of the cells against M1.a, M1.b, Mn.a and Mn.b.

The kit's KLayout deck, `run_drc.py` without the density rules, finds no violation in an NMOS mirror of 1:3 in 2 um by 0.5 um units in both styles, in PMOS abba and cross pairs of 4 um by 0.5 um units, and in the smallest units of 0.3 um by 0.13 um, each cell placed inside a `guard_ring`.

## Schematics

Each primitive has an xschem symbol and schematic for each kind, since a subcircuit cannot take its device model as a parameter.

| cell | pins | parameters | contents |
|---|---|---|---|
| `mirror_nmos`, `mirror_pmos` | d_a d_b g s b | w, l, na, nb | A with w=w ng=2 m=na and B with w=w ng=2 m=nb |
| `pair_nmos`, `pair_pmos` | d_a d_b g_a g_b s b | w, l, units | A and B, each with w=w ng=2 m=units |

`w` is the unit width, so that A's total width is na times w in 2 na fingers. The mirror's unit counts are `na` and `nb` rather than n and m. xschem leaves `m` out of the defaults of a subcircuit, and ngspice then reads `m` on the instance line as a multiplier of the whole subcircuit. `b` is the body of both devices.

The dummies are not in these schematics. Draw them in your schematic with `dummies_nmos` or `dummies_pmos`, their pin `t` on the body rail that you tie `dummy` to. Each dummy unit is two fingers of half w.

| layout | dummy units | dummies cell |
|---|---|---|
| mirror, abba pair | 2 | w=2w, ng=4 |
| cross pair | 4 | w=4w, ng=8 |

Netlist a primitive from the repository root with `bash scripts/netlist.sh mirror_nmos`. Netlisted alone, its `.subckt` line carries no parameters, and ngspice refuses an instance with parameters on it. Simulate a primitive through a parent schematic instead, where its `.subckt` line takes its defaults from the symbol, as `tests/cases/mirror_ratio.sch` does for the ratio test.

## Bias npn array

`npn_array` draws the npn pair of a PTAT bias, device A of one unit and device B of `ratio` units, in common centroid. Each unit is a kit npn13G2 with one emitter of 0.9 um by 0.07 um, the only emitter that the kit draws. The units stand on a grid of odd rows and odd columns, as square as `ratio + 1` units allow with no more rows than columns. A takes the middle place and B every other place, so that both centroids lie at the middle of the grid. With `dummies=True` a ring of dummy units surrounds the grid, each with its collector, base and emitter on the `dummy` net.

| ratio | grid | with the dummy ring |
|---|---|---|
| 1:2 | 1 x 3 | 3 x 5, 12 dummies |
| 1:8 | 3 x 3 | 5 x 5, 16 dummies |
| 1:14 | 3 x 5 | 5 x 7, 20 dummies |
| 1:24 | 5 x 5 | 7 x 7, 24 dummies |

The units stand 5.8 um apart in x and 6.21 um apart in y. At this pitch each unit's substrate ring of Activ and pSD lies on its neighbours' rings, so the array has one ring with a hole for each unit, and no unit reaches into its neighbour's TRANS marker. The kit's deck passes some smaller pitches too, 5.0 um and 5.3 um in x or 5.5 um in y among them. At those a unit's ring runs inside its neighbour's TRANS, which the deck does not check, since it only asks that each ring enclose a TRANS. The primitive does not use them.

The PCell puts the collector on Metal1 above the emitter, the base on Metal1 below it and the emitter on Metal2 over it. Metal2 tracks 0.3 um wide run between the rows, the Mn.e space apart and clear of the emitters' Metal2. Each collector rises on Metal1 0.5 um left of its unit's centre to its net's track above the unit, and each base drops on Metal1 0.5 um right of the centre to its track below. Each emitter rises on Metal3 from the middle of the unit to its track above. At each side of the array, Metal3 columns 0.5 um wide join all the tracks of their net.

The substrate ring of a unit has no contacts, and the substrate terminal of every npn13G2 is the chip substrate. Place the array inside a ptap `guard_ring` tied to `vss`, and tie `dummy` to `vss` as well.

```
cell, ports = primitives.npn_array(layout, name, ratio, emitter_length=0.9, dummies=True)
```

| argument | meaning |
|---|---|
| `ratio` | the unit count of B against the one unit of A, an even whole number of at least 2 |
| `emitter_length` | the emitter length in um, which the kit holds at 0.9 um |
| `dummies` | `True` or `False` |

The origin of the cell is the centre of A's emitter window.

| port | layer | where |
|---|---|---|
| `c_a`, `b_a`, `e_a` | Metal3 | columns left of the array, in this order from the array outwards |
| `dummy` | Metal3 | the outermost column at the left, with dummies only |
| `c_b`, `b_b`, `e_b` | Metal3 | columns right of the array, in this order from the array outwards |
| `array` | Activ | the box of the substrate rings of all units, dummies included |

Each column runs from the lowest track to the highest, so you can reach it from its side on Metal3 or from above through Via3. In a 1:8 array with dummies the array box runs from (-14.75, -15.55) um to (14.75, 16.0) um and the columns from y = -13.745 um to 13.73 um. `c_a` lies at x = -15.49 um to -14.99 um and `c_b` at x = 14.99 um to 15.49 um, with each further column 0.74 um farther out. The cell is 34.68 um wide and 31.95 um high, and without dummies 22.34 um by 19.53 um.

Every refused value raises `ValueError` with the value in its message.

| argument | refused | message |
|---|---|---|
| `ratio` | zero or negative | `ratio = 0 is under its least value 1` |
| `ratio` | odd, 1 included | `ratio = 3 cannot be centred: its 4 units fill no grid of odd rows and odd columns, so ratio must be even` |
| `ratio` | no whole number, such as `8.0`, `'8'` or `True` | `ratio must be a whole number, not '8'` |
| `emitter_length` | under 0.9 um | `emitter_length = 0.895 um is under the kit's minimum of 0.9 um` |
| `emitter_length` | over 0.9 um | `emitter_length = 0.905 um is over the kit's maximum of 0.9 um` |
| `emitter_length` | off the grid, or no finite number | `emitter_length = 0.9025 um is off the kit's 5 nm grid` |
| `dummies` | anything but a bool | `dummies must be True or False, not 'yes'` |

After drawing, `npn_array` reads the emitter windows (EmWind) back from the cell, finds the device of each from the emitter column that it reaches, and refuses the cell where the centroids of A and B lie more than one 5 nm grid step apart. `check_centroid(a, b)` makes that comparison on two points in um and raises `ValueError` with the distance. `drawn_npns(cell, ports)` returns the units of a drawn cell as `Npn` records, with the emitter window in um and the ports that the collector, base and emitter reach, and `emitter_centroids(npns)` returns the area centroids of A and B.

## Bias resistor

`resistor` draws an rppd resistor of `segments` equal segments standing side by side. Each segment is a kit rppd of `width` by `length` with no bend. Metal1 links join segment i to segment i + 1 at the top for an even i and at the bottom for an odd i, so the resistor is the series sum of its segments. It runs from the bottom of the first segment to the bottom of the last for an even count and to the top of the last for an odd count. With `dummies=True` a dummy segment stands at each end of the row. A Metal1 riser over its outer edge joins its two ends and runs down to the `dummy` strap.

The segments stand the Gat.b space of 0.18 um apart, the least that the kit's deck accepts. At that space their pSD, EXTBlock and SalBlock merge. Gaps of 0.38 um to 0.8 um leave slits in those layers that pSD.b, EXTB.b and Sal.b refuse.

Metal2 straps 0.5 um wide run along the row and 0.3 um beyond the poly at both of its ends. The first lies 0.25 um below the Metal1 of the segments' bottom ends and the others follow downwards the Mn.e space apart, `a`, then `b` for an even count, then `dummy`. For an odd count the `b` strap lies 0.25 um above the Metal1 of the top ends. Each end drops or rises on Metal1 to its strap and lands on it with Via1.

The body of an rppd sits on the substrate, so place the resistor inside a ptap `guard_ring` tied to `vss` and tie `dummy` to `vss`.

```
cell, ports = primitives.resistor(layout, name, segments, width, length, dummies=True)
```

| argument | meaning |
|---|---|
| `segments` | the count of segments in series, a whole number of at least 1 |
| `width` | the width of a segment in um, at least 0.5 um (Rppd.a), on the 5 nm grid |
| `length` | the length of a segment in um, at least 0.5 um (Rppd.e), on the 5 nm grid |
| `dummies` | `True` or `False` |

The origin of the cell is the bottom left corner of the first segment's body.

| port | layer | where |
|---|---|---|
| `a` | Metal2 | the strap below the row nearest to it, joined to the bottom of the first segment |
| `b` | Metal2 | the next strap below the row for an even count, the strap above it for an odd count |
| `dummy` | Metal2 | the lowest strap, with dummies only |
| `body` | GatPoly | the box of the poly of all segments from head to head, dummies included |

Eight segments of 1 um by 10 um with dummies make a cell 12.22 um wide and 13.27 um high. Its straps run from x = -1.48 um to 10.74 um, `a` at y = -1.18 um to -0.68 um, `b` at -1.92 um to -1.42 um and `dummy` at -2.66 um to -2.16 um, and `body` runs from (-1.18, -0.43) um to (10.44, 10.43) um.

Every refused value raises `ValueError` with the value in its message, for example `segments = 0 is under its least value 1`, `segments must be a whole number, not '8'`, `width = 0.495 um is under the kit's minimum of 0.5 um`, `length = 0.495 um is under the kit's minimum of 0.5 um`, `width = 1.002 um is off the kit's 5 nm grid` or `width must be a finite number in um`. A cell name already in the layout is refused too.

`drawn_segments(cell, ports)` returns the segments of a drawn cell from the left as `Segment` records. Each holds the boxes of its two poly heads and the nets of its bottom and top ends, named after the metal ports or by number.

## Sign-off of the bias primitives

In a scratch project that is not committed, sign-off's drc and lvs passed on each primitive placed inside a ptap `guard_ring` with its ports labelled, for npn arrays of 1:8 and 1:24 with dummies and of 1:2 and 1:14 without, and for resistors of eight segments of 1 um by 10 um with dummies, three of 0.5 um by 0.5 um without and one of 0.5 um by 2 um with. Magic alone finds one unconnected emitter in an npn13G2 and swaps le and we, and sign-off mends both. Sign-off's lvs drops shorted dummies on both sides, so a dummy npn with its collector, base and emitter on one net and a dummy rppd with both ends on one net may stand in the schematic or not.

`tests/test_bias_primitives.py` counts the units of each device and the dummies from the drawing, checks that A stands at the origin with B's centroid within one grid step, and follows the resistor's series chain from `a` to `b` through the drawn Metal1. It also checks the metal widths and spaces against M1.a, M1.b, Mn.a and Mn.b, every refusal just past its limit and just inside it, and the test cells of the sign-off run.

## Schematics of the bias primitives

| cell | pins | parameters | contents |
|---|---|---|---|
| `npn_array` | c_a b_a e_a c_b b_b e_b dummy sub | ratio, le | QA, npn13G2 with Nx=1 and m=1, and QB with Nx=1 and m=ratio |
| `resistor` | a b dummy sub | segments, w, l | ten rppd of w by l with no bend in series |

`sub` is the substrate of the npn13G2 units and the body of the rppd segments. Connect it to `vss`. `dummy` connects to nothing inside, since the schematics hold no dummies. It carries the tie of the layout's `dummy` strap into your schematic, so connect it to `vss` too.

The kit's npn13G2 symbol passes only Nx to the netlist, so each npn instance gives its own format with le, we and m. xschem cannot take a count of instances from a parameter, so `resistor.sch` holds ten segments whatever `segments` says. For another count, copy the schematic and change the range of its instance `R[1:10]` and of its two bus labels. Sign-off's lvs reports a count that differs from the layout's as a different length of the merged resistor.

`tests/cases/bias_check.sch` places a 1:8 `npn_array` as two diodes and a ten-segment `resistor`. The test netlists it and simulates it against one and eight kit npn13G2 and ten kit rppd in series, which agree to 0.1% in the difference of the base-emitter voltages and in the resistance.
