# Start-up loop

The aided start is a loop. The ring drives `xo` through the injection buffer, the zero-phase detector reports the polarity of the phase of `xi` against `xo`, and the state machine reverses the sweep of the ring after each confirmed change. Three rows rest on how this loop behaves: the start-up ratio and lock with the ring 20% fast and 20% slow. This page describes the open-loop part of a carrier-level model of the injection, `hadris.loop`, with its check against ngspice, and the two measures that the top-level benches will use to judge the runs, `hadris.lock`. The detector, the state machine and the first look at the loop's settings are not built yet.

## Injection model

`loop.simulate(circuit, frequency, stop)` integrates the crystal under the injection buffer's square drive by fourth-order Runge-Kutta, 128 steps in a period of the drive. The state is the voltages of `xo`, `xi` and the twin's node about their means, the motional current and the voltage of C_M. The drive is a square of the supply's swing, its edges a tanh of the sine whose phase follows `frequency(time)`, through the buffer's output resistance into `xo`. `loop.Circuit` holds the surroundings.

| parameter | meaning | `loop.TYPICAL` |
|---|---|---|
| `r_out` | the buffer's output resistance, and the twin's | 150 ohm |
| `cl1`, `cl2` | the whole capacitance of `xo` and of `xi` to ground | 8.02 pF, 8.09 pF |
| `coupling` | the amplifier's own capacitance from `xo` to `xi` | 0.139 pF |
| `cancellation` | C_c from the twin's inverted square into `xi` | 0 |
| `gm`, `limit` | the amplifier sinks gm limit tanh(v_xi / limit) from `xo` | 2.96 mS, 1 V |
| `g_xo`, `g_xi` | conductances of `xo` and `xi` to their means | 1.5 mS, 9.2 uS |
| `shift` | the share by which the crystal's resonance moves, as a trapezoidal step of ngspice moves it | 0 |

`TYPICAL` takes the node capacitances, the coupling, the transconductance and the input conductance of the extracted `xo_amp` at tt from `amp_negres`. Its `g_xo` is fitted. With the small-signal 156 uS of `amp_negres`, the model swung `xo` by 1.12 V peak to peak under the down chirp below, where ngspice swung it by 0.97 V, because the amplifier's output devices load `xo` far more at rail-to-rail swing. `loop.fit_output_conductance` finds by halving the `g_xo` at which the model's fundamental on `xo` between 4.0 us and 4.3 us matches ngspice's, 1.45 mS, and `TYPICAL` holds 1.5 mS.

`tests/test_loop.py` holds the model to two hand results on a passive surrounding of 8 pF on each node. Held at f_01, the motional current's envelope must first rise at V_1 / (2 L_M), with V_1 the fundamental across the crystal from the same run, within 10%. Held 2000 ppm off f_01, it must beat and peak at V_1 / (2 pi L_M Δf) half a beat after the start, each within 10%. A garbled parameter or run fails.

### Check against ngspice

The check runs `benches/loop_chirp.sp`, the extracted `xo_amp` with the crystal at tt, driven by an ideal square chirp through 150 ohm, once down from 40.7 MHz at 1 MHz/us and once up from 31 MHz at 2 MHz/us, for 10 us each. The model runs the same chirps with the crystal's resonance moved by the trapezoidal shift of a step of 1 ns, -4851 ppm. At every 0.5 us from 1 us to 10 us the model's envelope must lie within 10% of the run's peak from ngspice's, and the phase of `xi` against `xo` over windows of 0.3 us from 2 us, 4 us, 6 us and 8 us within 10 degrees. With `TYPICAL` and the shift of -4851 ppm, a run of the test on the extracted cell of commit 3cfd1e7 gave a worst envelope error of 3.4% of the 80.8 uA peak on the down chirp and 4.7% of the 55.6 uA peak on the up chirp, and phases within 1.3 degrees. The phase of `xi` stays within 5 degrees of `xo` in both runs, since the C_0 feed-through outweighs the motional term at these currents. `g_xo` was fitted on the down chirp, so the up chirp is the check that the fit did not see. Both runs of ngspice take about 25 s of one core in CI.

The architecture gives single facts from earlier runs of the extracted amplifier. The model with `TYPICAL` gives the following, in a scratch run with no shift and the drive at the model's own f_01.

| case | architecture | model | error |
|---|---|---|---|
| held at f_01, after 1.9 us | 173 uA | 144 uA | -16.8% |
| held at f_01, after 4.9 us | 430 uA | 362 uA | -15.9% |
| held at f_01, after 9.9 us | 800 uA | 700 uA | -12.5% |
| one pass at 0.5 MHz/us | 128 uA | 130 uA | +1.5% |
| one pass at 1 MHz/us | 93 uA | 88 uA | -4.9% |
| one pass at 2 MHz/us | 65 uA | 68 uA | +5.0% |
| one pass at 4 MHz/us | 43 uA | 44 uA | +2.8% |

The passes agree within 5%. The held drive runs 13% to 17% low, and the conditions of those earlier runs, such as how the drive was held at f_01, are not recorded, so this page does not explain the gap. The check above, on runs whose conditions the test fixes, is the one that counts.

## Lock

A run locks when the state machine has reversed the sweep at least four times after the first reversal, and two successive cycles of those fine reversals are centred on f_01 while their reversals alternate about it. The first reversal ends the coarse sweep and is left out, because its overshoot says nothing about the loop.

`lock.offsets(edges, crossings, reversals)` gives each reversal's frequency as its offset from f_01 in ppm. `edges` are the ring's rising edges, `crossings` the rising zero crossings of the passive copy of the crystal and CL2, and `reversals` the times at which the sweep turned, all in seconds. The ring's frequency at a reversal is its edge count over eight whole periods centred on the edge nearest the reversal, where the sweep's slope is zero. f_01 comes from the copy's crossings inside the same window, so that both see the same time steps. A reversal whose window runs past the end of the record ends the list, so a run that stops early is judged on the reversals that it measured.

`lock.decide(offsets)` leaves out the first offset and forms the weighted centre of each whole cycle of the fine reversals R_k.

    centre_k = (R_k + 2 R_k+1 + R_k+2) / 4

The weights cancel a linear drift of the excursions, which the plain midpoint of two reversals does not. The run is locked at the first cycle k whose centre and the next lie within 1000 ppm of f_01 while R_k to R_k+3 alternate in sign. The result holds every offset and centre, the decision, the cycle that decided it and its error, the larger of the two centres. An unlocked run reports the least such error over its pairs of cycles, and none where it made fewer than four fine reversals.

| case | decision |
|---|---|
| fewer than four fine reversals | not locked, no error |
| two centres within 1000 ppm, reversals alternating | locked at the first such pair |
| a centre 1 ppm past 1000 ppm | not locked |
| reversals that do not alternate | not locked |
| excursions that drift | not locked |

Times that repeat or fall, a time or offset that is not a finite number, and a copy with fewer than two crossings in a window raise `hadris.measure.MeasureError`.

## Stop rule of the aided run

When `ready` rises with a motional current I_r, the amplifier alone needs at least ln(0.9 I_ss / I_r) / alpha to reach 0.9 I_ss, with alpha the plain start's growth rate from the same deck, since the growth only slows as the swing grows. `lock.must_stop(t_ready, I_r, I_ss, alpha, T_plain)` is true when `t_ready` plus that time passes 0.2 T_plain, so that the run can stop at `ready` with its ratio failed. A current at or above 0.9 I_ss needs no time, so such a run stops only when `ready` itself comes after 0.2 T_plain. A design that meets the row is never stopped by the rule. A growth rate that is not positive, a current of zero or below and any input that is not a finite number raise `MeasureError`, since the aided run runs only after a plain run with a positive growth rate.

## Tests

`tests/test_lock.py` builds ring records by hand that hold a chosen offset for 0.5 us around each reversal, and the offsets must come back within 2 ppm. It judges a locked case, drifting excursions, three fine reversals, a second centre 1 ppm inside and 1 ppm past the band, unequal cycles in both orders, reversals that do not alternate, a record that ends before its last two reversals, the best pair of an unlocked run in both orders, and garbled records. The stop rule is tested 0.1 us on each side of its limit, with a current above the hold level, and with garbled inputs.

## Not built yet

The model has no detector, confirmation, state machine, CAL trim or adapt timer yet, so it runs only open-loop drives. Its circuit is fitted at tt alone. The first look at the detector's sampling phase, the hold, the fine rate and the cancellation over three corners, with its table of cases and plots, is still to come.
