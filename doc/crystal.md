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
| `trapezoid_growth_factor(frequency, step)` | the factor 1 / (1 + x^2) on a growth rate, described under start-up measures below |
| `read_record(path, name)` | time and value of a two-column `wrdata` record, with `name` in its errors |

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

## Start-up measures

A start-up run records the motional current from about 1 nA, through exponential growth, to the steady amplitude of about 1 mA that the amplifier holds. `hadris.envelope` turns that record into a growth rate, a steady amplitude and the instant at which the amplitude settles at a level. Every function raises `hadris.measure.MeasureError` when it cannot give its figure, and none returns a stand-in value.

You read the record that `wrdata` wrote and reduce it to one peak for each half period, and the other measures work on those peaks.

```
from hadris import envelope

time, current = envelope.read_record("startup.txt")
times, amplitudes = envelope.peaks(time, current)
rate = envelope.growth_rate(times, amplitudes, start, stop)
steady = envelope.steady_amplitude(times, amplitudes, 500)
instant = envelope.hold_start(times, amplitudes, 0.9 * steady)
```

A half period runs from one zero crossing to the next, taken from `ringdown.crossings`, which also rejects a garbled record. Its peak is the vertex of a parabola through the largest |i| in it and the sample on each side. At about 26 points a period the vertex lies within 0.01% of the true peak, where the largest sample alone can be 0.7% low. The partial half periods before the first crossing and after the last give no peak.

| function | returns | fails when |
|---|---|---|
| `read_record(path)` | time and current of a two-column `wrdata` record | the file is missing or does not parse, or the table has other than two columns or fewer than two rows |
| `peaks(time, current, spread=0.25)` | time and amplitude of the peak of each whole half period | the record is empty or garbled, holds fewer than two zero crossings, or has a half period more than `spread` from the median |
| `growth_rate(times, amplitudes, start, stop, minimum=100)` | the least-squares slope of ln(amplitude) against time in the window, in 1/s | the window is empty, reaches before the first peak or after the last, holds fewer than `minimum` peaks, or holds an amplitude that is not positive |
| `steady_amplitude(times, amplitudes, periods, spread=0.01)` | the mean of the last 2 `periods` peaks | the record holds fewer peaks, or the mean of the second half of them differs from that of the first half by more than `spread` of it |
| `hold_start(times, amplitudes, level, periods=50)` | the first instant from which the amplitude stays at or above `level` for `periods` periods | no run of 2 `periods` peaks in a row reaches the level, or the first such run begins with the record's first peak |

A record is garbled when it holds a value that is not a finite number, a time that does not rise, or time and value arrays of unequal length. The last three functions reject peak arrays with the same faults.

The hold counts periods as peaks, two to a period, so it needs no estimate of the period's length. Its instant is where the straight line from the last peak below the level to the first peak of the run meets the level, up to a half period before that peak. A record that ends before the run reaches 2 `periods` peaks fails. A single peak below the level inside the run ends it, and the hold can then only begin after that dip. The instant is where the simulated amplitude reaches the level, so it includes the knee into saturation that equation (3) leaves out.

Choose the growth window inside the exponential part of the record, after any start transient and well before saturation. The fit does not test that ln(amplitude) is straight in the window, so a window that reaches into the knee gives a lower rate without failing.

### Growth under the trapezoidal rule

The trapezoidal rule lowers a growth rate as it lowers the resonance. It maps an eigenvalue sigma + j omega to a growth of sigma / (1 + (omega h / 2)^2) per unit time for small sigma. `ringdown.trapezoid_growth_factor(frequency, step)` returns that factor, 0.98566 at 38.4 MHz and 1 ns, so a start-up run at the benches' step grows 1.4% slower than the circuit it simulates. Divide a measured rate by the factor before you compare it with (|R_n| - R_M) / (2 L_M).

`tests/test_envelope.py` integrates dx/dt = (sigma + j omega) x with the trapezoidal rule at 1 ns and finds the growth of |x|, and of the peaks of its real part, within 0.1% of the factor. Its other tests build sampled records in numpy at about 26 points a period and check each measure and each way it fails.
