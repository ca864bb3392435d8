# xo_zpd

`xo_zpd` tells the state machine on which side of its sampling phase the phase of `xi` against `xo` lies during injection. Two lines square `xo` and `xi` into logic levels, and a D flip-flop takes the squared `xi` on a clock taken from `xo`, so that `q` changes where the lag of `xi` passes the sampling phase. The state machine reverses the sweep when `q` has held a new value for its confirmation count of ring periods. This page describes the circuit, its ports, its figures after extraction and the decks that measure them.

## Circuit

The clock line takes `xo` through the transmission gate MTN and MTP, two RC sections of the rppd R1 and R2 with the MIM capacitors C1 and C2, and the coupling capacitor C3 onto the first stage's input `a1`. The data line couples `xi` through C4 onto `a2`. Each line has a first stage, a second stage like it and an inverter, and the flip-flop is the 22 devices of `hadris.logic.flip_flop`, clocked by `clk`, taking `d` and reset by `en`.

| part | devices | function |
|---|---|---|
| phase shift | R1, R2 (rppd, 0.5 um by 15 um in ten segments), C1 (11 um by 11 um), C2 (10 um by 10 um) | most of the sampling phase, a lag of the fundamental of `xo` |
| coupling | C3 and C4, 10 um by 10 um | `n2` onto `a1`, `xi` onto `a2` |
| stages | MN11, MN12 (2 um) and MN21, MN22 (4 um), each loaded by a 40 um by 2 um copy of MPD | common-source amplifiers, each at 20 times `ib_zpd` |
| input bias | MR (nmos 0.15 um by 10 um, gate on vdd) and MQ (pmos 0.15 um by 3.5 um, gate on vss) from each first stage's output to its input | hold each input at the level where its stage's output equals its input |
| squaring | MP13 and MN13, MP23 and MN23 | `clk` and `d` |
| flip-flop | MFF, 22 MOSFETs of `logic_dffr` | `q` takes `d` on the rising edge of `clk` |
| enable | MEI and MEIP, MSW, MPU, MK12, MK22 | off and `q` low while `en` is low |

The architecture asks for two AC-coupled self-biased amplifier lines whose widths differ by two, and the data line's devices are twice as wide as the clock line's. A width ratio alone shifts the sampling by a few degrees at 38.4 MHz, while the loop model finds that the sample must come 90 to 130 degrees after the rising edge of `xo` (`startup_loop.md`), so the clock line delays the fundamental of `xo` through the two RC sections. Their delay moves only with the rppd and the MIM, by about 20% either way from tt.

The stages are common-source NMOS devices loaded by PMOS copies of the diode MPD, which carries `ib_zpd` through MSW. An inverter with its PMOS in the input path left the stages short of headroom at ss_cold and 1.08 V, where they ran at a fifth of their current and the clock line lagged by 50 degrees more than at tt in the extracted cell. Each second stage is a copy of its first stage, so that the first stage's output sits at the second stage's own input level and the squared output keeps its duty cycle.

With `en` low, MSW opens and MPU turns the starve mirror off, the gate from `xo` opens, MK12 and MK22 pull `c1` and `c2` low, and the flip-flop holds `q` low.

## Ports

| port | direction | function |
|---|---|---|
| `xo` | input | the injection node, the crystal's drive side |
| `xi` | input | the amplifier's input, the crystal's far side |
| `en` | input | detector on; low holds `q` low and turns every branch off |
| `ib_zpd` | bias | the bias's PTAT current, 2 uA at tt, sunk from the diode MPD |
| `q` | output | the flip-flop's bit for the state machine |
| `vdd`, `vss` | supply | 1.2 V and ground |

The subcircuit is `.subckt xo_zpd xo xi en ib_zpd q vdd vss`. The cell has 47 MOSFETs, 22 of them in the flip-flop, two rppd and four MIM capacitors.

## Sampling phase

`benches/zpd_phase.sp` drives `xo` rail to rail at 38.4 MHz and `xi` with a sine whose lag behind `xo` turns once in 8 us. `q` changes where the lag passes the sampling phase and again half a turn later, and the deck prints both, their mean as `phase_deg` and half their difference as `split_deg`. `python3 -m hadris.bench zpd_phase CORNER --netlist build/extracted/xo_zpd.spice --param amplitude=A` made the figures below on the extracted cell of this commit.

| corner | amplitude on `xi` | `phase_deg` | `split_deg` | supply current |
|---|---|---|---|---|
| tt | 30 mV | 106.1 degrees | 4.3 degrees | 137 uA |
| ss_cold | 30 mV | 116.9 degrees | 3.9 degrees | 96 uA |
| ff_hot | 30 mV | 107.2 degrees | 3.2 degrees | 177 uA |
| tt | 300 mV | 95.6 degrees | 23.2 degrees | 125 uA |
| ss_cold | 300 mV | 130.4 degrees | 24.9 degrees | 89 uA |
| ff_hot | 300 mV | 89.6 degrees | 24.3 degrees | 161 uA |

At 30 mV, which `xi` carries while the motional current is still under about 60 uA, the sampling phase lies between 106 and 117 degrees at the three corners, inside the window of 90 to 130 degrees that the loop model's first look found. At 300 mV the two boundaries part by about 48 degrees, because the common-source stages pull up through their load alone and slew more slowly up than down, and their mean moves to 90 to 130 degrees. The supply current flows only while `en` is high, during injection. `tests/test_zpd_phase.py` runs the deck on a stand-in, `tests/cases/zpd_standin.spice`, whose clock is `xo` through an ideal delay of 100 degrees and 181 degrees, and holds the deck's figure within 4 degrees of the delay.

## Detection

`benches/detect.sp` runs the cell with the extracted `xo_amp` and the crystal. A chirp source drives `xo` rail to rail through 10 ohm, and its inverse drives `xi` through a bench C_c 5% over the feed-through of C_0 and the amplifier's 0.14 pF from `xo` to `xi`, the over-cancellation that the loop model's first look chose. Each chirp starts 60 000 ppm from f_01 and moves toward it at the fine rate of 1 MHz/us, once down and once up, for 3.8 us. The swing rises over the first microsecond, because an abrupt start rings the crystal at its own resonance, and that ringing beats with the drive and turned `q` over before the chirp came near f_01. A passive copy of the crystal with the whole capacitance of `xi`, C_c in it (finding T12), gives f_01 at the run's own steps.

`scripts/detect_figures.py` reads the two records after the run through `hadris.detect`. It samples `q` on each rising edge of `xo` from 1 us on, as the state machine samples it on the ring's edges after CAL, and takes the first new value that holds for two samples. The detection frequency is the drive's edge count over eight whole periods centred there, and f_01 the copy's over the same window. The deck prints both frequencies, each one's offset from f_01 and their mean `offset_ppm`. It then runs both chirps again with the transistors' mismatch parameters set to zero and prints the same figures with `nominal` in their names, `offset_nominal_ppm` among them, so that the detector's own lag shows apart from mismatch. The rppd and MIM keep their mismatch in that pass. On the corner models alone, which hold no mismatch parameters, you set `mismatch_off=0`. A chirp with no detection fails the measure. `tests/test_detect.py` holds the measure to chirps made by hand, a new value one sample short of the confirmation and exactly as long, and unequal detections in both orders.

| run | down | up | `offset_ppm` |
|---|---|---|---|
| tt, no mismatch | -9 687 ppm | -16 480 ppm | -13 084 ppm |
| ss_cold, no mismatch | -6 843 ppm | -15 664 ppm | -11 254 ppm |
| ff_hot, no mismatch | -10 277 ppm | +12 248 ppm | +985 ppm |
| tt, five mismatch samples | -11 080 ppm to -8 307 ppm | -17 894 ppm to -14 406 ppm | -13 100 ppm to -12 395 ppm |
| tt, the same samples with the transistors' mismatch off | -9 684 ppm to -9 674 ppm | -16 491 ppm to -16 483 ppm | -13 086 ppm to -13 078 ppm |

The mismatch samples and their second pass come from `signoff sim signoff/xo.toml detect --samples 5` on the extracted cell of this commit, and the runs without mismatch from `make detect-corners`, which runs the same deck through `signoff sim` at each corner with `mismatch_off=0`. The deck steps at trtol=1, as the architecture asks of every deck that judges a frequency (finding T8). Mismatch spreads the mean by 293 ppm, a standard deviation, against 3 ppm with the transistors' mismatch off, but at tt and ss_cold every run detects well below f_01 in both directions. Coming down, the chirp has passed f_01 when `q` turns, and going up it has not reached it. At ff_hot the up chirp turns `q` 12 248 ppm above f_01, and the mean lies at +985 ppm, just inside the bound. With C_c over the feed-through, `xi` far from f_01 carries the inverted residual, and the motional term turns its phase across the sampling boundary while the drive is still about 15 000 ppm below f_01 on the way up. The loop model's open chirps at tt with the same over-cancellation, in a scratch run, put both detections between -11 700 ppm and -14 700 ppm for sampling phases of 100 to 120 degrees, and moved their mean by about 70 ppm a degree. The figure thus measures where an open chirp turns `q` with this over-cancellation, and a sampling phase cannot centre it.

## Phase of xi through a chirp

`python3 scripts/plot_xi_phase.py doc/xo_zpd_phase.svg` runs the down chirp of the `detect` deck on the extracted `xo_amp` and `xo_zpd` at tt four times, with C_c of 2 fF standing for no cancellation, 10% under the feed-through, the bench's 5% over it, and 20% over it, and plots the phase of `xi` against `xo` over windows of 0.1 us against the drive's offset from the copy's f_01. The figure in the repository was written by that command on the cells of this commit. A negative phase is a lag of `xi`.

![Phase of xi against xo through a down chirp](xo_zpd_phase.svg)

| drive less f_01 | no cancellation | 10% under | 5% over | 20% over |
|---|---|---|---|---|
| +33 000 ppm | 0 degrees | -18 degrees | -161 degrees | -172 degrees |
| +13 500 ppm | -1 degrees | -46 degrees | -157 degrees | -169 degrees |
| +500 ppm | -4 degrees | -92 degrees | -142 degrees | -158 degrees |
| -6 000 ppm | -10 degrees | -82 degrees | -117 degrees | -138 degrees |
| -12 500 ppm | -11 degrees | -54 degrees | -80 degrees | -108 degrees |
| -25 400 ppm | +9 degrees | +28 degrees | +40 degrees | +62 degrees |

Without cancellation the feed-through holds `xi` within 14 degrees of `xo` through the whole pass, so a detector that needs the motional phase sees almost nothing, as the architecture found at 2 MHz/us. Under-cancelled, `xi` starts near `xo` and passes -90 degrees close to f_01. Over-cancelled, it starts near -180 degrees, where the inverted residual sits, and its lag falls through the sampling phase of about 106 degrees only some 8 000 ppm below f_01, after the chirp has passed f_01. That lag is the down chirp's detection in the table above. The motional term needs the time that the chirp takes to pass f_01 to outweigh the residual, so the more C_c is over the feed-through, the later the phase turns.

## Sign-off rows

| row | figure | limit |
|---|---|---|
| `detect_mismatch` | `detect.offset_ppm` in five mismatch samples at tt | -1000 ppm to 1000 ppm |

Row `detect_mismatch` runs its samples at tt and fails there by more than ten times the bound. It stays in `signoff/pending` with its best figure, -12 395 ppm, and the figures of the three corners without mismatch. The corners have no row of their own, because `signoff/pending` may hold only the rows of the locked list, so you run them with `make detect-corners` outside CI. In the closed loop the same boundary did not stop the loop model from locking within 1000 ppm, since the reversals alternate about it, so the row and the loop judge different things.

## Layout

`hadris.cells.xo_zpd` places the devices from a table that also draws `xschem/xo_zpd.sch` through `scripts/draw_xo_zpd.py`. The nmos devices and the two rppd meanders stand in a ptap-ringed row at the bottom and the pmos devices in an ntap-ringed row at the top, with the Metal2 channel between them and the four capacitors side by side right of the rows. The flip-flop stands at the left, the second stages in pairs in the middle and the first stages at the right end next to C3 and C4, so that `a1` and `a2` stay short and away from the `clk` and `d` wiring. `a1` and `a2` run on tracks of their own, since on shared tracks each input ran beside the other line's output. The cell is clean in signoff's DRC and LVS.

## Not built yet

The phase of `xi` is plotted at tt only, and for the down chirp only. The second pass of the deck leaves the rppd and MIM mismatch on. At 300 mV on `xi` the two boundaries part by about 48 degrees. No row holds the cell's current with `en` low, and the cell has not run in a closed loop with the ring.
