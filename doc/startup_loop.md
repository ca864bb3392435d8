# Start-up loop

The aided start is a loop. The ring drives `xo` through the injection buffer, the zero-phase detector reports the polarity of the phase of `xi` against `xo`, and the state machine reverses the sweep of the ring after each confirmed change. Three rows rest on how this loop behaves: the start-up ratio and lock with the ring 20% fast and 20% slow. This page describes the two measures that the top-level benches will use to judge those runs, `hadris.lock`. The carrier-level model of the loop, its check against ngspice and the first look at its settings are not built yet.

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

The model of the loop that resolves the carrier, its tests against hand results and against ngspice on the extracted `xo_amp`, and the first look at the detector's sampling phase, the hold, the fine rate and the cancellation over three corners are still to come, and so is the table of their cases.
