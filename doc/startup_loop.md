# Start-up loop

The aided start is a loop. The ring drives `xo` through the injection buffer, the zero-phase detector reports the polarity of the phase of `xi` against `xo`, and the state machine reverses the sweep of the ring after each confirmed change. Three rows rest on how this loop behaves: the start-up ratio and lock with the ring 20% fast and 20% slow. This page describes a carrier-level model of the injection and of the loop, `hadris.loop`, with its check against ngspice and a first look at the loop's settings, and the two measures that the top-level benches will use to judge the runs, `hadris.lock`.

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

## Closed loop

`loop.aided_start(circuit, settings, stop)` runs the same circuit with the detector and the state machine in the loop. The sweep starts `start_ppm` (60 000 ppm) above f_01 and falls at the coarse rate. The detector samples the sign of `xi` about its mean less an offset, once a period, at a sampling phase after each rising edge of the drive and a delay after that. A new value that holds for `confirm` samples is accepted. The first acceptance after a blank of 0.3 us reverses the coarse sweep into the fine rate and starts the adapt timer, each later one reverses the fine sweep, and after `hold_after` reversals the sweep may hold. When the adapt timer ends, the run stops at `ready` and gives the motional current there, the reversals with their frequencies and f_01 of equation (5) with C_c in CL2 and the coupling beside C_0 (finding T12). The ring's frequency is swept directly at the given rates, with no tuning curve of the ring behind it.

`loop.trim(circuit, frequency, over)` trims C_c as CAL would, at a held frequency. It halves C_c until the part of the fundamental on `xi` that is in phase with `xo` vanishes, then raises it by `over`. One capacitor cannot null the part in quadrature, which the buffer's resistance and the loading of `xo` leave, about a quarter of the feed-through at tt. Because `xo` swings less than the twin's node, the null lies at 0.80, 0.89 and 0.74 times C_0 plus the coupling at tt, ss_cold and ff_hot, not at 1.

`tests/test_loop.py` holds the trim to a null of the in-phase part within 1% of the feed-through, and a closed-loop run at tt, trimmed 10% over the null, to a first detection below f_01 and fine reversals on both sides of it. Garbled settings fail.

## First look

`python3 scripts/loop_first_look.py doc/startup_loop_cases.md doc/startup_loop_best.svg --processes 6` runs 312 cases of the closed loop, about 1 minute on six cores, and writes every case into `doc/startup_loop_cases.md`, the failing ones too, and the nominal case at tt that carried the most current into `doc/startup_loop_best.svg`. Both files in the repository were written by that command with the model of the commit that added them. The confirmation is two periods, the fine rate 1 MHz/us, the adapt timer 13.5 us and the coarse rate that of each corner's ring. Each corner runs with no cancellation, with a fixed C_c (the null at tt raised by 10%, moved by the MIM's 10% at ss_cold and ff_hot), and with C_c trimmed 0%, 5%, 10%, 20% and 30% over the corner's null, at sampling phases of 90 to 130 degrees, going on at the fine rate after four reversals and holding after them. With C_c trimmed 5% and 10% over the null, the cases also run at half the fine rate after four reversals, with the ring 20% slow and 20% fast (its rates and precharge scaled with it), and at 110 degrees with the detector's offset at -5 mV and +5 mV. The time after `en` adds CAL (1 us) and the coarse sweep from the ring's precharge to the model's start to the model's own time. The least ratio adds to it the plain growth at the rate alpha of the plain start from the current at `ready` to 0.9 I_ss, which the stop rule uses and which the saturating amplifier only lengthens, so it bounds the ratio from below.

| cancellation, at the nominal ring and fine rate | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | at most 55 uA, no detection | at most 45 uA, no detection | at most 32 uA, no detection |
| trimmed +0% | at most 24 uA, a false detection at the end of the blank | up to 767 uA | at most 24 uA |
| trimmed +5% | 600 uA to 828 uA at every phase, locked | 728 uA to 816 uA at every phase, locked | 655 uA to 798 uA at every phase, locked |
| trimmed +10% | 667 uA to 826 uA from 110 to 130 degrees | 657 uA to 771 uA at 120 and 130 degrees | 644 uA to 906 uA from 100 to 130 degrees |
| trimmed +20% and +30% | at most 63 uA | at most 41 uA | at most 43 uA |
| fixed | up to 826 uA | up to 826 uA | up to 800 uA |

The figures are motional currents at `ready`. With a trimmed or fixed C_c of 5% or 10% over the null, a hold after four reversals left 10 uA to 336 uA, since the sweep then stops following the phase. Half the fine rate after four reversals raised the best cases to 965 uA at tt, 931 uA at ss_cold and 1009 uA at ff_hot, but lowered others. Without cancellation no case detected at all, which agrees with the reference model's finding that no setting without it carries the current past about 130 uA. The band in which the loop works is narrow and lies just above the null, 5% to 10% over it, where the reference model put it at C_0 to 1.2 C_0. The trim must therefore null the feed-through that `xi` actually sees, with the loading of `xo`, and not C_0 by its size. In the nominal cases that left more than 500 uA, the first detection came 15 000 to 31 000 ppm below f_01, after the coarse sweep had passed it, and the best case of each row of the table locked within 126 ppm to 965 ppm.

The ring 20% slow, whose fine rate is then 0.8 MHz/us, did better than the nominal ring: with C_c 5% over the null it carried 836 uA to 965 uA and locked at every phase at tt and ss_cold. The ring 20% fast did worse: 566 uA to 765 uA with C_c 5% over the null, locked at every phase, and 10% over it lost three or four of its five phases. A detector offset of 5 mV either way broke the loop in most of the twelve cases, with a false detection at the end of the blank at -5 mV and C_c 5% over, so the detector's offset must lie well under 5 mV.

0.9 I_ss was reached by `ready` in 19 cases, all at tt and ss_cold with the ring slow, half the fine rate or the best nominal settings at ss_cold. At tt with the nominal ring and fine rate the best case left 828 uA against the 910 uA needed, 19.6 us to 26.8 us after `en` at the three corners. The least ratio lies between 0.04 and 0.12 in the working cases where the corner's plain start is known, far under 0.2, but the regrowth from 800 uA is slow (about 100 us from 500 uA at tt in the plain runs), so only a top-level run can tell the ratio. A longer adapt time and a slower fine rate are the first settings to try.

![Motional current and reversals of the best case at tt](startup_loop_best.svg)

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

The model's check against ngspice runs at tt alone, and its circuits at ss_cold and ff_hot rest on fits to scratch runs of the same chirp at those corners, whose worst envelope errors were 2.8% and 4.9% of the peak. The model sweeps the drive's frequency at the given rates with no tuning curve of the ring behind it, trims C_c with an ideal trim instead of simulating CAL, starts the sweep 60 000 ppm above f_01, and stops at `ready`, so it gives no regrowth, no time to the 50-period hold and no ratio beyond its lower bound. The first look leaves out the detector's delay. Those, and the choice of the loop's settings, are the closed-loop study's.
