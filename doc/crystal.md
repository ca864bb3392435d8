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
| steady oscillation with 8 pF from each terminal to ground | `load_resonance(8e-12, 8e-12)` | 38.4060 MHz, f_0 + 499.9 ppm |
| injection with 8 pF from `xi` to ground | `shifted_resonance(cl2=8e-12)` | 38.3983 MHz, f_0 + 300.0 ppm |

## Two resonances

The crystal runs at two different frequencies in the oscillator, and the module keeps them apart. The load capacitors carry the paper's names. CL1 is on `xo` (V_XO+), the node that the injection buffer drives, and CL2 is on `xi` (V_XO-).

In steady oscillation the amplifier closes the loop, and the motional branch sees C_0 in parallel with CL1 and CL2 in series through ground. `load_resonance(cl1, cl2)` gives that frequency, f_0 sqrt(1 + C_M / (C_0 + CL1 CL2 / (CL1 + CL2))). It answers where the finished oscillator runs.

During injection the buffer forces `xo`, so CL1 drops out, and the crystal in series with CL2 has zero reactance at f_01 of equation (5) of the paper (section III, derived in its appendix), f_01 = f_0 sqrt(1 + C_M / (C_0 + CL2)). `shifted_resonance(cl2=...)` gives it. It answers where the chirp must find the crystal, and every lock and detection figure is judged against it. Pass the whole capacitance of `xi` to ground as `cl2`: the MIM array, the amplifier's input and the wiring. A capacitance between `xi` and `xo` counts too, since `xo` is held by the buffer. The argument is by name only, so that a load on the wrong node cannot slip in by position.

The `amp` bench of sign-off prints that whole capacitance of the extracted `xo_amp` as `c_xi_all_pf`, and `scripts/shifted_resonance.py` turns it into `f01_mhz` and `f01_shift_ppm` after each run. These figures come from `signoff sim signoff/xo.toml amp`, which runs the bench on the extracted netlist at the three corners as `signoff run` does.

| corner | whole capacitance of `xi` | f_01 | shift from f_0 |
|---|---|---|---|
| tt | 8.227 pF | 38.398 MHz | +293.3 ppm |
| ss_cold | 8.937 pF | 38.397 MHz | +274.3 ppm |
| ff_hot | 7.521 pF | 38.399 MHz | +315.1 ppm |

### Equation (5) against ngspice

`tests/test_crystal.py` drives the crystal at `xo` from an AC source, puts CL1 from `xo` and CL2 from `xi` to ground, and finds the frequency at which the impedance of the branch into the crystal has zero phase. A sweep of 0.05 ppm steps from f_0 + 50 ppm to f_0 + 1000 ppm stays below the crystal's own anti-resonance at f_0 + 1500 ppm, where the phase crosses zero again. The test allows 20 ppm.

| CL1 on `xo` | CL2 on `xi` | ngspice | equation (5) with CL2 | equation (5) with CL1 |
|---|---|---|---|---|
| 8 pF | 4 pF | +501.86 ppm | +499.88 ppm | |
| 8 pF | 8 pF | +301.53 ppm | +299.96 ppm | |
| 8 pF | 14 pF | +189.00 ppm | +187.48 ppm | |
| 4 pF | 12 pF | | 1.57 ppm below ngspice | 283.90 ppm above ngspice |
| 12 pF | 4 pF | | 1.99 ppm below ngspice | 287.54 ppm below ngspice |

The simulated frequency lies 1.5 ppm to 2 ppm above the equation because the equation takes R_M as zero. The last two rows show that the code reads the `xi` side, since the same loads in the other order would miss by almost 300 ppm.

## Using the model in a deck

Include the file and place the subcircuit between the two oscillator nodes.

```
.include crystal.sp
Xcrystal xi xo crystal
```

The crystal has no polarity, so either terminal may go to `xi`. The motional current is the branch current of the inductor, which ngspice names `l.xcrystal.lm#branch` for the instance above. From Python, `crystal.subcircuit()` gives the same `.subckt` text for decks that you build in code.

A start-up run uses `crystal_kicked` in place of `crystal`. It is the same crystal with a voltage pulse in series with the motional branch, 10 ns after the operating point. The pulse's area over L_M sets the motional current to I_0 = 1 nA, the initial current of every start-up run. The file also sets `.param` lines of the crystal's values (`crystal_f0`, `crystal_lm`, `crystal_cm`, `crystal_rm`, `crystal_c0`), so that a deck can use the numbers without writing them again. Sign-off includes the file in every simulation.

The AC test `tests/test_crystal.py::test_subcircuit_series_resonance_in_ngspice` drives the crystal alone from a 1 V AC source and finds the peak of its admittance at 38.38678 MHz, 1.2 ppm below f_0 from L_M and C_M. The test allows 20 ppm.

## Start-up time, equation (3)

Equation (3) of the paper (section I) gives the plain start-up time of a Pierce oscillator, from a motional current I_0 to 0.9 of its steady amplitude I_ss, with the growth rate alpha of equation (2). As printed it reads

T_start = Q / (pi f_0) x 1 / alpha x ln(0.9 I_ss / I_0), with alpha = (|R_n| - R_M) / (2 L_M).

That product has the unit s^2, so the printed form cannot be taken literally. It is consistent when the alpha of equation (3) is read as the normalised margin (|R_n| - R_M) / R_M. Since Q / (pi f_0) = 2 L_M / R_M, the equation then reads

T_start = ln(0.9 I_ss / I_0) / alpha, with alpha = (|R_n| - R_M) / (2 L_M),

which is the plain exponential growth of equation (1) solved for the time. `startup_time(negative_resistance, steady, initial=1e-9)` implements this reading, and `growth_rate(negative_resistance)` implements equation (2). `tests/test_crystal.py` holds the code equal to the printed form with the normalised margin. Pass R_n as -Re(Z) seen by the motional branch, the `rn_ohm` of the `amp_negres` bench. The code does not take its magnitude, so an amplifier whose -Re(Z) is negative or below R_M raises `MeasureError` rather than passing for a strong one.

### Equation (3) against ngspice

`tests/test_plain_start.py` runs the schematic `xo_amp` with the crystal at tt, with the bench reference of 10 uA, from I_0 = 1 nA to 700 us (`benches/plain_start.sp`). It takes R_n from `amp_negres` on the same netlist, and I_ss as the mean amplitude over the last 100 periods of the same run. `hadris.plain_start` measures the record with `hadris.envelope`. The small-signal growth is fitted from 20 us to 200 us, where the amplitude stays under a thousandth of I_ss, and divided by the trapezoidal factor of the run's steps, weighted as the fit weighs them (see Growth under the trapezoidal rule). These figures come from `python3 -m hadris.plain_start build/netlist/xo_amp.spice tt --stop 700u`, which makes the same run as the test.

| figure | ngspice | equation | difference | bound |
|---|---|---|---|---|
| growth rate alpha | 40.806 per ms, fitted 40.221 per ms at a mean step of 1.000 ns | 40.864 per ms from R_n = 294.15 ohm | -0.14% | 5% |
| time to hold 0.9 I_ss for 50 periods, I_ss = 1.018 mA | 443.6 us | 335.9 us | +32.0% | 15% |

The table was made when the factor was taken at the mean step. The bench holds every step to 1 ns at most, and with their mean at 1.000 ns the two factors can differ by no more than about 0.002%, so the growth figures stand.

The growth rate agrees. The start-up time does not. The linear model grows at alpha until it meets 0.9 I_ss, but the amplifier's transconductance falls gradually as the swing grows, so the last decade of growth slows well before I_ss, and the hold comes about a third later than equation (3). The test of the time therefore stays in as a listed miss, marked `xfail` so that it does not fail CI, and row `hadris:model:eq3` stays in `signoff/pending` with this figure. Equation (3) is an underestimate of the plain time of this amplifier, so the `startup` bench, which extrapolates T_plain from 5 us of growth in the same way, makes the ratio pessimistic by the same third. `doc/xo_amp.md` gives the same comparison for the extracted cell.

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
| `check_record(time, current)` | time and current as float arrays | the record is garbled |
| `hold_start(times, amplitudes, level, periods=50)` | the first instant from which the amplitude stays at or above `level` for `periods` periods | no run of 2 `periods` peaks in a row reaches the level, or the first such run begins with the record's first peak |

A record is garbled when it holds a value that is not a finite number, a time that does not rise, fewer than two points, or time and value arrays of unequal length. The growth, steady and hold functions reject peak arrays with the same faults.

`plain_start.analyse` checks the whole record before it cuts away the samples up to the end of the kick, so a bad sample before the kick fails the analysis rather than vanishing with the cut. It also fails a record that begins after the kick, since the plain time is counted from it. `plain_start.regrowth` checks its peaks in the same way, and fails a hold that is not a finite instant by the last peak and a level that is not a positive number.

The hold counts periods as peaks, two to a period, so it needs no estimate of the period's length. Its instant is where the straight line from the last peak below the level to the first peak of the run meets the level, up to a half period before that peak. A record that ends before the run reaches 2 `periods` peaks fails. A single peak below the level inside the run ends it, and the hold can then only begin after that dip. The instant is where the simulated amplitude reaches the level, so it includes the knee into saturation that equation (3) leaves out.

Choose the growth window inside the exponential part of the record, after any start transient and well before saturation. The fit does not test that ln(amplitude) is straight in the window, so a window that reaches into the knee gives a lower rate without failing.

### Growth under the trapezoidal rule

The trapezoidal rule lowers a growth rate as it lowers the resonance. It maps an eigenvalue sigma + j omega to a growth of sigma / (1 + (omega h / 2)^2) per unit time for small sigma. `ringdown.trapezoid_growth_factor(frequency, step)` returns that factor, 0.98566 at 38.4 MHz and 1 ns, so a start-up run at the benches' step grows 1.4% slower than the circuit it simulates. Divide a measured rate by the factor before you compare it with (|R_n| - R_M) / (2 L_M).

ngspice varies its step, and each step loses growth at its own factor, so the factor at the mean step is not the right one. The fitted rate is a least-squares slope over the peaks, which weighs the growth in each step by the step's length and by a weight that is largest in the middle of the window and zero at its ends. `plain_start.growth_factor(time, times, start, stop, frequency)` averages the steps' factors with that weight, and `plain_start.corrected_growth` divides by it. At a constant step it equals the factor at that step. The long steps lose the most growth, so the factor at the mean step is too close to 1 and leaves the corrected rate low. On a record whose steps were drawn evenly from 0.1 ns to 1 ns it left the rate 0.29% low, where the weighted factor gives it within 0.001%.

`tests/test_envelope.py` integrates dx/dt = (sigma + j omega) x with the trapezoidal rule at 1 ns and finds the growth of |x|, and of the peaks of its real part, within 0.1% of the factor. Its other tests build sampled records in numpy at about 26 points a period and check each measure and each way it fails.

`tests/test_plain_start.py` integrates the same equation over varying steps, with each step's exact gain, and holds the corrected rate within 0.02% of the true one. One of its records has steps from 0.75 ns to 1 ns, for which the factor at the mean step leaves the rate 0.022% low, just past that bound.
