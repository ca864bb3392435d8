# Start-up loop

The aided start is a loop. The ring drives `xo` through the injection buffer, the zero-phase detector reports the polarity of the phase of `xi` against `xo`, and the state machine reverses the sweep of the ring after each confirmed change. Three rows rest on how this loop behaves: the start-up ratio and lock with the ring 20% fast and 20% slow. This page describes a carrier-level model of the injection and of the loop, `hadris.loop`, with its checks against ngspice and a first look at the loop's settings, and the two measures that the top-level benches will use to judge the runs, `hadris.lock`.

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

`TYPICAL` takes the node capacitances, the coupling, the transconductance and the input conductance of the extracted `xo_amp` at tt from `amp_negres`, and `loop.CORNERS` does the same at ss_cold and ff_hot. `g_xo` is fitted. With the small-signal 156 uS of `amp_negres`, the model swung `xo` by 1.12 V peak to peak under the down chirp below, where ngspice swung it by 0.97 V, because the amplifier's output devices load `xo` far more at rail-to-rail swing. `loop.fit_output_conductance` finds by halving the `g_xo` at which the model's fundamental on `xo` between 4.0 us and 4.3 us matches ngspice's.

`tests/test_loop.py` holds the model to two hand results on a passive surrounding of 8 pF on each node. Held at f_01, the motional current's envelope must first rise at V_1 / (2 L_M), with V_1 the fundamental across the crystal from the same run, within 10%. Held 2000 ppm off f_01, it must beat and peak at V_1 / (2 pi L_M Δf) half a beat after the start, each within 10%. A garbled parameter or run fails.

### Check against ngspice

The check runs `benches/loop_chirp.sp`, the extracted `xo_amp` with the crystal at tt, driven by an ideal square chirp through 150 ohm, once down from 40.7 MHz at 1 MHz/us and once up from 31 MHz at 2 MHz/us, for 10 us each. The model runs the same chirps with the crystal's resonance moved by the trapezoidal shift of a step of 1 ns, -4851 ppm. At every 0.5 us from 1 us to 10 us the model's envelope must lie within 10% of the run's peak from ngspice's, and the phase of `xi` against `xo` over windows of 0.3 us from 2 us, 4 us, 6 us and 8 us within 10 degrees. `tests/test_loop.py` makes this check in CI, and both runs of ngspice take about 25 s of one core there. The phase of `xi` stays within 5 degrees of `xo` in both runs, since the C_0 feed-through outweighs the motional term at these currents.

`python3 scripts/loop_corner_fits.py build/extracted/xo_amp.spice doc/startup_loop_fits.md` makes the same runs at all three corners, adds a drive held at each run's own f_01, fits `g_xo` on the down chirp and writes [startup_loop_fits.md](startup_loop_fits.md). On the extracted cell of commit df7bfa6 the fits came to 1.449 mS, 0.673 mS and 2.174 mS at tt, ss_cold and ff_hot, and `CORNERS` holds them (1.5 mS at tt, within the test's 10%). The worst envelope error was 4.9% of the peak on the chirps and 9.4% on the held drive, and the chirps' phases agreed within 1.7 degrees. On the held drive the phases parted by up to 19 degrees at 8 us. A drive 170 ppm off the run's resonance slips that far in 8 us, and the model's f_01 of equation (5) is not taken from the same run, so part of the gap is the choice of drive frequency. That run does not separate the two.

The architecture quotes single facts from earlier runs of the extracted amplifier. The held drive of the same report gives the following on the current extraction.

| held at f_01 | architecture | ngspice, tt | model, tt |
|---|---|---|---|
| after 1.9 us | 173 uA | 138.0 uA | 143.0 uA |
| after 4.9 us | 430 uA | 348.9 uA | 360.0 uA |
| after 9.9 us | 800 uA | 643.1 uA | 696.6 uA |

ngspice and the model agree within 4% up to 4.9 us and 8% at 9.9 us. Neither reaches the architecture's figures, which are about 25% higher. Those runs' conditions, such as the buffer's resistance and how the drive was held at f_01, are not recorded, so a drive held at f_01 through 150 ohm builds about 140 uA in 1.9 us on this amplifier, not 173 uA. The single passes of the architecture agree with the model within 5% (at 0.5 MHz/us to 4 MHz/us, 130 uA, 88 uA, 68 uA and 44 uA against 128 uA, 93 uA, 65 uA and 43 uA, in a scratch run of the model alone).

## Ring and regrowth

`loop.Ring` is the ring's measured tuning curve, read by `loop.read_tuning` from [xo_vco_tuning.csv](xo_vco_tuning.csv), which `scripts/plot_tuning.py --csv` writes from `signoff sim signoff/xo.toml vco_tune --at levels=25`. The sweep moves `vctrl` along it as `xo_vco` does. CAL holds `vctrl` at its precharge level, vdd, for 1 us. The coarse path then discharges it toward ground with a time constant chosen so that the coarse rate at f_01 is the measured one, and the fine paths move it at constant slews whose rate at f_01 is the measured one, up and down each its own. The clamp holds `vctrl` at its level, and reaching it without a detection starts the adapt timer. The ring 20% fast or slow scales the whole curve, so its rates at f_01 change as they would.

| corner | precharge | coarse rate | fine down rate | fine up rate | clamp level |
|---|---|---|---|---|---|
| tt | 66.88 MHz | 3.124 MHz/us | 0.953 MHz/us | 1.042 MHz/us | 0.124 V |
| ss_cold | 53.85 MHz | 3.214 MHz/us | 0.649 MHz/us | 0.644 MHz/us | 0.087 V |
| ff_hot | 74.62 MHz | 3.030 MHz/us | 1.195 MHz/us | 1.346 MHz/us | 0.166 V |

The rates come from `signoff sim signoff/xo.toml vco_sweep` on the extracted `xo_vco` of commit df7bfa6, and the clamp levels from the clamp table of `xo_vco.md`. With the curve of tt, the model passes 38.398 MHz 7.24 us after CAL, where `vco_sweep` on the same cell took 7.19 us, and `tests/test_loop_ring.py` holds that within 2%.

After `ready` the buffer floats and the amplifier carries the oscillation alone. `loop.Regrowth` takes that part from the plain start of the extracted amplifier. `make plain-start` runs it for 3 ms at each corner and writes [plain_regrowth.csv](plain_regrowth.csv), the time from every 10 uA of motional current to the hold of 0.9 I_ss, with I_ss and T_plain extrapolated from 5 us of growth as the `startup` bench takes it. `loop.outcome` adds that time to `ready` for the start of the 50-period hold and divides by T_plain for the ratio. A current at `ready` at or above 0.9 I_ss needs no regrowth. The model takes the hand-over itself to cost nothing, so the outcome holds only as far as the motional current survives it.

## Closed loop

`loop.aided_start(circuit, settings, stop, ring=ring)` runs the same circuit from `en` with the detector and the state machine in the loop. The detector samples the sign of `xi` about its mean less an offset, once a period, at a sampling phase after each rising edge of the drive and a delay after that. A new value that holds for `confirm` samples is accepted. The first acceptance after CAL reverses the coarse sweep into the fine rate and starts the adapt timer, each later one reverses the fine sweep, and after a count of reversals the sweep may hold or slow to half the fine rate. When the adapt timer ends, the run stops at `ready` and gives the motional current there, the reversals with their frequencies and f_01 of equation (5) with C_c in CL2 and the coupling beside C_0 (finding T12). Without a ring the sweep starts 60 000 ppm above f_01 at the given rates, which the tests use.

`loop.trim(circuit, frequency, over)` trims C_c as CAL would, at a held frequency. It halves C_c until the part of the fundamental on `xi` that is in phase with `xo` vanishes, then raises it by `over`. One capacitor cannot null the part in quadrature, which the buffer's resistance and the loading of `xo` leave, about a quarter of the feed-through at tt. Because `xo` swings less than the twin's node, the null lies near 0.8 times C_0 plus the coupling, not at 1.

`tests/test_loop.py` holds the trim to a null of the in-phase part within 1% of the feed-through, and a closed-loop run at tt, trimmed 10% over the null, to a first detection below f_01 and fine reversals on both sides of it. `tests/test_loop_ring.py` holds the ring's CAL, coarse rate at f_01, clamp time against tau ln(V_pre / V_clamp), fine rates up and down, and the regrowth and outcome against hand results. Garbled settings, curves and tables fail.

## First look

`python3 scripts/loop_first_look.py doc/startup_loop_cases.md doc --processes 4` runs 807 cases of the closed loop from `en`, about 12 minutes on four cores, and writes every case into [startup_loop_cases.md](startup_loop_cases.md), the failing ones too, and the nominal case of each corner that carried the most current into `startup_loop_tt.svg`, `startup_loop_ss_cold.svg` and `startup_loop_ff_hot.svg`. The files in the repository were written by that command with the model, the ring's curves and the regrowth table of the commit that added them. `--show N` prints the case of row N in full instead, with every reversal's time, frequency and offset from f_01, the first detection, the current at `ready`, the times from `en` to `ready`, to 0.9 I_ss and to the hold, the ratio and the lock decision. Every case runs the ring as built, with CAL of 1 us, a confirmation of two periods and an adapt timer of 13.5 us, at sampling phases of 90 to 130 degrees. It has no cancellation, a fixed C_c (the null at tt raised by 7.5%, moved by the MIM's 10% at ss_cold and ff_hot), or C_c trimmed by 0% to 30% over the corner's own null, and after four reversals it goes on at the fine rate, holds, or slows to half the fine rate. With C_c 2.5% to 10% over the null, the cases also run with the ring 20% slow and 20% fast (trimmed at its own precharge frequency), with a fine rate of 1 MHz/us at every corner, with an adapt timer of 20 us, and at 110 degrees with a detector offset of ±2 mV and ±5 mV and a delay of 1 ns and 2 ns.

CAL trims the null at 1.696 pF, 1.892 pF and 1.573 pF at tt, ss_cold and ff_hot, 0.79, 0.88 and 0.74 times C_0 plus the coupling. The table gives the motional current at `ready` and the phases of five that locked, at the nominal ring going on at the fine rate.

| cancellation | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | no detection, 26 uA | no detection, no `ready` by 40 us | no detection, 30 uA |
| trimmed +0% | a false detection after CAL, at most 18 uA | 1 uA to 877 uA, 1 locked | a false detection after CAL, at most 20 uA |
| trimmed +2.5% | 691 uA to 809 uA, 5 locked | 852 uA to 961 uA, 5 locked | 497 uA to 627 uA, 5 locked |
| trimmed +5% | 618 uA to 850 uA, 5 locked | 786 uA to 980 uA, 5 locked | 540 uA to 610 uA, 5 locked |
| trimmed +7.5% | 590 uA to 879 uA, 5 locked | 12 uA to 922 uA, 4 locked | 428 uA to 754 uA, 5 locked |
| trimmed +10% | 641 uA to 831 uA, 5 locked | 9 uA to 902 uA, 2 locked | 439 uA to 689 uA, 5 locked |
| trimmed +12.5% and +15% | 9 uA to 786 uA, 2 locked | at most 37 uA, none locked | 6 uA to 674 uA, 3 locked |
| trimmed +20% and +30% | at most 46 uA | at most 49 uA | at most 48 uA |
| fixed | as +7.5% | 697 uA to 1001 uA, 5 locked | 595 uA to 666 uA, 5 locked |

Without cancellation no case detected at all, the sweep ran to the clamp (at 23.5 us, 30.7 us and 18.0 us after `en`), and the timeout left about 30 uA. Trimmed exactly to the null, the detector saw no in-phase residual and fired on the quadrature part right after CAL, 33% and 52% above f_01 at tt and ff_hot. C_c trimmed 2.5% to 5% over the null locked at every phase at all three corners, and from 12.5% over it the loop failed at most phases. The band therefore lies at 0.76 to 0.93 times the feed-through, below the reference model's C_0 to 1.2 C_0, because `xo` swings less than the twin's node. This also confirms the reviewer's loss of ss_cold at 1.125 C_0, which is 19% over the null there. The trim should aim at 5% over the in-phase null, the upper end of the band, because a negative offset of the detector acts as under-cancellation (below). The fixed C_c worked at the three corners, since the MIM's corner and the null moved together and left it 4% to 8% over the null. The first look keeps C_0 at 2 pF, and a crystal whose C_0 is off moves the null, which only a trim follows.

Holding after four reversals left 6 uA to 416 uA, since the sweep then stops following the phase. Half the fine rate after four reversals raised the best cases to 1007 uA at tt and 1005 uA at ss_cold but widened the spread. The ring 20% slow did better, 677 uA to 936 uA at tt with every phase locked from 2.5% to 7.5% over the null. The ring 20% fast did worse, with 576 uA to 634 uA at 5% over the null at tt, and one phase of five locked at 2.5% over it at tt and ff_hot. A fine rate of 1 MHz/us at every corner, in place of the PTAT rates as built (0.65 MHz/us to 1.20 MHz/us), gave about the same at tt, less at ss_cold (672 uA to 806 uA at 5% over the null) and more at ff_hot (551 uA to 764 uA). An adapt timer of 20 us raised ss_cold to 962 uA to 1182 uA at 2.5% and 5% over the null, but lowered tt and ff_hot, where the current at `ready` fell as the loop ran on.

A detector offset of ±2 mV kept C_c 5% over the null working at every corner (558 uA to 908 uA), while +2 mV broke the cases 10% over it at tt and 7.5% and 10% over it at ss_cold. At -5 mV the cases 2.5% to 7.5% over the null fired above f_01 at every corner and only 10% over it worked, and at +5 mV the cases 7.5% and 10% over it failed at tt and ss_cold and 5% over it at ss_cold. The offset thus adds to the residual that the trim leaves, with a negative offset acting as under-cancellation. The detector's offset must stay well under 2 mV, or CAL must trim with the detector's own decision so that its offset is nulled with the feed-through. A delay of 1 ns kept every case locked at 442 uA to 950 uA. At 2 ns the case 2.5% over the null at tt fired 57% above f_01, and the others carried 397 uA to 823 uA.

The ratio adds to `ready` the regrowth of the plain start from the current at `ready`, and at ff_hot, whose plain start has not settled, it is not known. ss_cold met 0.2 in 42 of its 165 nominal cases, with 0.048 wherever the current at `ready` passed 0.9 I_ss (785 uA), since `ready` at 19.9 us is then the start itself. tt is the hard corner. It met 0.2 in only 14 of its 165 nominal cases. Going on at the fine rate, its best case left 879 uA at `ready` and a ratio of 0.113 (7.5% over the null at 90 degrees), and the others of the band 590 uA to 850 uA and 0.15 to 0.32, because the plain start takes 30 us to 45 us from 850 uA and 800 uA to the hold at 910 uA. The case at tt with half the fine rate after four reversals, which the figure below shows, carried 1007 uA and met 0.063. The cases that lost the phase left a ratio of 0.3 to 0.8. No setting of this first look meets 0.2 at tt at every sampling phase, let alone with 25% margin, so the choice of the rates, the adapt length and the hold is the closed-loop study's.

![Motional current and ring of the best nominal case at tt](startup_loop_tt.svg)

![Motional current and ring of the best nominal case at ss_cold](startup_loop_ss_cold.svg)

![Motional current and ring of the best nominal case at ff_hot](startup_loop_ff_hot.svg)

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

The model's check against ngspice runs in CI at tt alone, and the fits at ss_cold and ff_hot come from `scripts/loop_corner_fits.py` outside CI. The model has no time step of ngspice's and none of the edge scatter of a closed-loop run at loose trtol, which the closed-loop study must take up. Its trim is ideal, a halving on the in-phase part of the residual with no binary array, no step and no time beyond CAL's 1 us, and it trims with the crystal's C_0 at 2 pF only. Its detector has an offset and a delay, but no hysteresis, no metastability and no mismatch of its own. The ring's curve is read at the corner's own supply, and its slow first periods after `en` are not modelled. The regrowth after `ready` is the plain start's, so the hand-over from the buffer to the amplifier costs nothing in the model, and at ff_hot, where the plain start has not settled, it gives no ratio at all. The choice of the loop's settings, and the closed loop in ngspice on the extracted ring, are the closed-loop study's.
