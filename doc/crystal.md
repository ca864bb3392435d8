# Crystal model

The oscillator is judged against one model of its 38.4 MHz crystal, the Butterworth-Van Dyke circuit. A motional branch of L_M, R_M and C_M in series joins the two terminals, and the shunt capacitance C_0 lies across them. The motional values are those of Table 1 of "A Fast Startup 38.4-MHz Crystal Oscillator Achieving 99-nJ Startup Energy With Adaptive Chirping" (section I). The model lives in `hadris.crystal`, and every bench reads the same values from `benches/crystal.sp`, which is generated from that module.

## Model

| element | SPICE card | value |
|---|---|---|
| L_M | `lm a m1` | 2.865 mH |
| R_M | `rm m1 m2` | 60 ohm |
| C_M | `cm m2 b` | 6 fF |
| C_0 | `c0 a b` | 2 pF |

| figure | function | value |
|---|---|---|
| series resonance f_0 | `series_resonance()` | 38.3868 MHz |
| quality factor Q | `quality_factor()` | 11 517 |
| resonance with 8 pF from each terminal to ground | `load_resonance(8e-12, 8e-12)` | 38.4060 MHz, f_0 + 499.9 ppm |

The load resonance is the zero-reactance frequency of the lossless motional branch when it sees C_0 in parallel with the two load capacitors in series. The module does not yet implement equations (3) and (5) of the paper.

## Using the model in a deck

Include the file and place the subcircuit between the two oscillator nodes.

```
.include crystal.sp
Xcrystal xi xo crystal
```

The crystal has no polarity, so either terminal may go to `xi`. The motional current is the branch current of the inductor, which ngspice names `l.xcrystal.lm#branch` for the instance above. From Python, `crystal.subcircuit()` gives the same `.subckt` text for decks that you build in code.

The AC test `tests/test_crystal.py::test_subcircuit_series_resonance_in_ngspice` drives the crystal alone from a 1 V AC source and finds the peak of its admittance at 38.38678 MHz, 1.2 ppm below f_0 from L_M and C_M. The test allows 20 ppm.

## Regenerating benches/crystal.sp

Do not edit `benches/crystal.sp` by hand. Change `src/hadris/crystal.py` and run, from the repository root,

```
python3 -m hadris.crystal benches/crystal.sp
```

with `PYTHONPATH=src` set unless the package is installed. Commit the regenerated file together with the change. `tests/test_crystal.py::test_committed_model_is_generated` fails while the committed file differs from what the generator writes.

## Trapezoidal shift of the simulated resonance

The benches integrate with the trapezoidal rule at a maximum step h of 1 ns, because Gear integration damps a crystal of this Q by more than the amplifier's margin. The trapezoidal rule keeps the amplitude but lowers the simulated resonance by about (omega h)^2 / 12. A bench that judges a frequency against the resonance therefore carries a passive copy of the crystal, rung once at the start, and takes the resonance from the copy's zero crossings in the same run.

`hadris.ringdown` builds and measures that copy.

| function | purpose |
|---|---|
| `passive_copy(xi, xo, load, suffix)` | netlist lines of the copy, for a bench deck |
| `deck(step)` | a deck that rings the copy alone |
| `measure(step, folder)` | runs the deck and returns the measured frequency, the exact one and the shifts in ppm |
| `crossing_frequency(time, value, start, stop, edge)` | frequency of a record from its rising or falling zero crossings |
| `trapezoid_shift(frequency, step)` | the formula -(omega h)^2 / 12 |
| `trapezoid_shift_discrete(frequency, step)` | the whole series, atan(x) / x - 1 with x = omega h / 2 |

The copy puts the crystal between `xi_copy` and `xo_copy`, with 8 pF from each node to ground and 1 Gohm beside each capacitor so that the operating point has a DC path. A 1 V pulse of 13 ns in series with the crystal rings it, and after the pulse the network rings freely. The deck records the motional current with `wrdata` for 4 us. The frequency is the inverse slope of a straight-line fit of the rising zero crossings between 0.5 us and 4 us against their count. The measurement fails when the record does not cover that window, holds fewer than 100 crossings there, has a period more than 1% from the median, or holds a time that does not rise or a value that is not a number.

The exact frequency is the load resonance from the table above. Damping by R_M lowers a free ringing by 1 / (8 Q^2) of its frequency, about 0.001 ppm, so the lossless value serves as the reference.

`tests/test_trap_shift.py` made the figures below on 8 cores, one thread per ngspice run. Wall time is that of the ngspice call, as `measure` records it.

| maximum step | mean step in the window | crossings | measured shift | formula -(omega h)^2 / 12 | whole series | wall time |
|---|---|---|---|---|---|---|
| 1 ns | 0.9999 ns | 134 | -4810.7 ppm | -4852.6 ppm | -4810.7 ppm | 0.04 s |
| 0.2 ns | 0.2000 ns | 135 | -194.04 ppm | -194.11 ppm | -194.04 ppm | 0.10 s to 0.17 s |

The measured shift is 0.9% smaller than the formula at 1 ns and 0.03% smaller at 0.2 ns. The gap is the next term of the series, x^4 / 5, and the measurement matches the whole series within 0.02 ppm at both steps. `test_trapezoidal_shift_against_formula` holds the shift within 5% of the formula, which catches a doubled, halved or sign-swapped formula and a run at 0.9 ns where 1 ns was asked. `test_trapezoidal_shift_against_discrete_rule` holds it within 1 ppm of the whole series.

You can repeat the measurement outside pytest with

```
python3 -m hadris.ringdown build/ringdown
```

which runs both steps, again with `PYTHONPATH=src` unless the package is installed, and prints one line for each.
