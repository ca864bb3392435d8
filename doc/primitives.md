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
