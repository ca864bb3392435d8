# CI cost

CI must end within 60 minutes on a machine of two cores. Most of that time will go into the transients that `signoff run` makes on the extracted `xo_top` at three corners, so everything else must fit in about 15 minutes. The project therefore budgets CI in ngspice time steps and in MOSFETs, since the cost of a step grows with the count of transistors that ngspice evaluates. This page gives the budget, the cost per step measured on the project's own netlists, what the cells' benches take, and the measured time of a whole CI run.

## Budget

The architecture's section Repository and CI sets the budget below, from the cost per step of the extracted cells with one ngspice thread.

| item | budget |
|---|---|
| MOSFETs in the extracted `xo_top` | at most 320 |
| MOSFETs in `xo_fsm` | at most 120 of those |
| cost of a step, MOSFET in a quiet circuit | about 17 us |
| cost of a step, MOSFET in the switching ring | 32 us to 37 us |
| cost of a step of `xo_top` | about 10 ms |
| accepted points per microsecond without the ring, at a maximum step of 1 ns | about 1000 |
| the same with the ring running, at trtol=7, 3 and 1 | about 1800, 3200 and 6300 |
| everything but the top level's runs: DRC, LVS, extraction, pytest and the cell benches | about 15 minutes on two cores |
| whole CI run under `taskset -c 0,1` | at most 60 minutes |

| top-level run at one corner | simulated time | ring running | one core, trtol=3 |
|---|---|---|---|
| steady (I_ss search, current with `aid` low and in RUN) | 8 us | no | 1.5 min |
| startup, plain part (I_ss search, 5 us of growth) | 9 us | no | 1.5 min |
| startup, aided part to the 50-period hold | 25 us with the ring, 5 us after `ready` | to `ready` | 14 min |
| lock_shift (check of the trim currents, a lock run with the ring fast and one slow) | 1 us + at most 20 us + at most 12 us | all | 18 min |
| amplifier fault (plain growth only) | 5 us | no | 1 min |

A design that reaches `ready` 25 us after `en` thus needs about 36 minutes of one core a corner at trtol=3, and about 23 minutes at trtol=7. Three corners at trtol=7 take about 35 minutes of CI on two cores. The budget rests on a closed-loop time-step control looser than trtol=1 and on a `ready` well under 25 us, which the loop study and the state machine must deliver. When a measurement shows the budget broken, you cut steps with shorter runs, runs that stop once their figure is decided, or fewer MOSFETs. You never drop a corner, a row or a sample.

## Cost per time step

`hadris.cost` runs `xo_amp` with the crystal model `benches/crystal.sp` in the `amp_swing` bench at tt. It builds the bench's deck from `benches/amp_swing.sp` and replaces only the `.control` section with its own, so the circuit is always that of the bench. The deck sinks the bench reference of 10 uA from `ib`, and the sine source in series with the crystal kicks the oscillation for the first 3 us. The cost's own control sets trapezoidal integration and runs a transient at a maximum step of 1 ns. A body that does not hold exactly one `.control` line and one `.endc` line makes the command fail. The module runs the same deck to 1 us and to 3 us and takes the cost per step as the difference of the wall times over the difference of the accepted time points, so that loading the models and the operating point cancel. Each stop time runs three times, in turn with the other, and the fastest run of each counts.

As a second measurement, `rusage` in the deck prints ngspice's own transient time and accepted time points. The transient time of the 3 us run over its points must agree with the cost per step within 30%, or the command fails. It also fails when the longer run has no more points than the shorter, when the time vector and `rusage` count different points, or when a `rusage` line is missing or garbled. A caller of the module sees each of these failures as `hadris.measure.MeasureError`, and a failed ngspice run as `hadris.spice.SimulationError`.

Run it from the repository root with `PYTHONPATH=src` set, after `make layout netlist` and `signoff extract signoff/xo.toml xo_amp`:

```
python3 -m hadris.cost build/extracted/xo_amp.spice
python3 -m hadris.cost build/netlist/xo_amp.spice
```

`--stops` sets the two stop times and `--repeats` the runs of each. Every command makes a fresh folder under `build/cost/`, named after the netlist's folder and file with a random ending, for example `build/cost/netlist-xo_amp-0gifl_yc`. Each run writes its deck and log into a folder of its own in there, named after its stop time and repeat, such as `3us-1`. The command prints its folder first, and an error names the folder of the run that failed. Two commands on one netlist therefore keep their runs apart. They still slow each other, so you run one at a time when the figures count.

| figure | meaning |
|---|---|
| `cost_ms_per_step` | wall time of one accepted step, from the two runs |
| `rusage_ms_per_step` | ngspice's transient time over its accepted points in the longer run |
| `ratio` | the first over the second |
| `points` | accepted points of the longer run less those of the shorter |
| `points_short`, `points_long` | accepted points of each run |
| `points_per_us` | `points` over the difference of the stop times |
| `mosfets`, `mims`, `capacitors`, `resistors` | devices that ngspice evaluates in one cell |
| `devices` | their sum |

A device with several fingers or with m above 1 counts once, since ngspice evaluates it once. The schematic's MP is one MOSFET of 23 fingers, and the extracted netlist has one MOSFET for each finger.

ngspice built with OpenMP sets two threads of its own and ignores `OMP_NUM_THREADS`. `hadris.spice` therefore writes `set num_threads=1` into the `.spiceinit` of every run folder, and `hadris.cost` fails a run whose processor time exceeds 1.1 times its wall time.

These figures come from the two commands above on a machine with 8 cores by `nproc`, with one thread for each ngspice run.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| schematic, `build/netlist/xo_amp.spice` | 10 | 4 | 0 | 14 | 1041 | 0.169 ms | 0.173 ms |
| extracted, `build/extracted/xo_amp.spice` | 48 | 27 | 27 | 102 | 1033 | 0.794 ms | 0.813 ms |

Three runs of the command on the extracted netlist gave 0.779 ms to 0.826 ms a step. Both netlists come to 17 us a step for each MOSFET. The PSP transistors thus set the cost, and the MIMs and wiring capacitors add little that these runs can resolve.

### The ring of xo_vco

`python3 -m hadris.cost NETLIST --cell xo_vco` runs the cell in the circuit of `benches/vco_tune.sp`, whose bench switch holds `vctrl` at vdd. The ring then runs at its precharge frequency, near 67 MHz at tt, and the buffer drives 8 pF. The body's own options stay, so the run keeps the decks' `trtol=1`. These figures come from that command on the extracted cell of commit 2030a76, on the same machine of 8 cores while a CI run held two others, with one thread for each ngspice run.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| extracted, `build/extracted/xo_vco.spice` | 79 | 16 | 354 | 455 | 6787 | 2.04 ms | 2.05 ms |

A step thus costs 26 us for each MOSFET of the switching ring, and at `trtol=1` the ring takes 6.8 times the 1000 points per us of a quiet circuit, because the solver cuts its step at every sharp edge of the ring and the buffer. A simulated microsecond of this cell alone costs about 14 s of one core. The cell of commit d0a1d8d, before the floor resistor, gave 2.49 ms and 6764 points per us on a machine with no other load, so the two cost figures are not from equal conditions.

### The PTAT bias xo_bias

`python3 -m hadris.cost NETLIST --cell xo_bias` runs the cell in the circuit of `benches/bias_op.sp`, with every output on its load, a quiet circuit at its operating point. These figures come from that command on the cell of commit 4aab647, on the machine of 8 cores with nothing else running, with one thread for each ngspice run.

| netlist | MOSFETs | npn13G2 | wiring capacitors | resistors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|---|
| schematic, `build/netlist/xo_bias.spice` | 23 | 2 | 0 | 10 | 35 | 1000 | 0.321 ms | 0.315 ms |
| extracted, `build/extracted/xo_bias.spice` | 70 | 25 | 187 | 24 | 306 | 1000 | 0.873 ms to 1.17 ms | 0.93 ms to 1.05 ms |

The extracted cell counts each finger as a MOSFET, dummies included, and 16 of its npn13G2 are the dummies of the array. Three runs of the extracted cell spread from 0.873 ms to 1.17 ms a step, and two runs of a copy without the dummy npns gave 1.26 ms and 1.35 ms, so these runs do not resolve what the dummies cost. A step of the extracted cell costs 12 us to 17 us for each MOSFET, as for `xo_amp`.

### The clock squarer xo_clk

`python3 -m hadris.cost NETLIST --cell xo_clk` runs the cell in the circuit of `benches/clk.sp`, squaring a sine of 0.35 V on `xi` at 38.4 MHz into 50 fF. These figures come from that command on the cell of commit c969ce0, on the machine of 8 cores while a CI run held two others, with one thread for each ngspice run. Three runs of each netlist spread as the table shows.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| schematic, `build/netlist/xo_clk.spice` | 23 | 1 | 0 | 24 | 1108 | 0.696 ms to 0.911 ms | 0.731 ms to 0.805 ms |
| extracted, `build/extracted/xo_clk.spice` | 25 | 1 | 78 | 104 | 1261 | 0.615 ms to 0.689 ms | 0.624 ms to 0.716 ms |

The squarer switches once a period of the crystal, 26 ns, so it takes only about a quarter more points per microsecond than a quiet circuit. These runs spread too widely to give a cost for each MOSFET.

### The zero-phase detector xo_zpd

The `detect` deck runs the extracted `xo_zpd` (47 MOSFETs) with the extracted `xo_amp` (48) and the crystal through two chirps of 3.8 us at trtol=1, and in a mismatch sample again with the transistors' mismatch off. A chirp takes about 19 000 accepted points, twice as many as at the solver's default trtol. In `signoff sim signoff/xo.toml detect --samples 5` on the cells of commit d57d9e8 with trtol=1, five runs of the four chirps at once on five cores of the machine of 8 took about 7 minutes each. Row detect_mismatch runs five such samples at tt, so the deck adds about 35 minutes of one core, 18 minutes of CI on two cores. The runs at the three corners without mismatch, `make detect-corners`, stay outside CI. That takes the cells' share of CI well past the 15 minutes that the architecture leaves it. The sampling-phase deck `zpd_phase` runs outside CI.

### The top level's count

The top level's budget allows 320 MOSFETs after extraction. `xo_amp` holds 48, `xo_vco` 79, `xo_bias` 70, `xo_clk` 25 and `xo_zpd` 47, 269 in all, which leaves 51 for `xo_fsm` (at most 120) and the cancellation twin and its trim in `xo_vco`. The cells to come thus need about 70 more than the budget leaves, unless the state machine comes in far under its 120.

## What pytest runs

pytest holds no figure that a row of `signoff/xo.toml` holds. It tests the decks' own measurement on short runs and on small cases in `tests/cases/`, and it keeps the hand comparisons on the cheapest netlist that shows what they compare.

| test before | now | why |
|---|---|---|
| precharge and floor of the extracted ring at tt | removed | rows `vco_precharge` and `vco_floor` |
| the tuning curve of the extracted ring at nine levels | five levels of the stand-in `tests/cases/vco_standin.spice`, against its known law | the crossing finder and the curve file are the deck's code, and the stand-in's answers are exact |
| the trim search on the extracted ring, and its two failures | the stand-in's search, its two failures and its count of runs | rows `vco_trim_fast` and `vco_trim_slow` hold the cell's trim currents |
| the fine rates of the extracted ring against I / C times the tuning slope | the stand-in's fine rates, and the drift of `vctrl` on the schematic against a quarter of `ib_sweep` over C_CTRL | the drift compares the current itself and needs no tuning curve, and the schematic holds the same mirror and C_CTRL |
| the buffer's swing and resistance on the extracted ring | the stand-in's edge resistance with unequal edges either way, and the buffer's supply current on the schematic against C V f | rows `vco_buffer_resistance` and `vco_buffer_swing` |
| the disabled cell's current and `vctrl` on the extracted ring | the stand-in's leakage, and `vctrl` and the two current readings on the schematic | row `vco_off_current` |
| none | the stand-in's coarse crossing time and fitted rate against the RC discharge, its clamp time, level and frequency, and runs that print no figure for what they missed | the coarse and clamp decks are new or changed |

The plain start of the schematic `xo_amp` (`tests/test_plain_start.py`) stays. It is the comparison of equation (3) with ngspice, which no row holds, and it is a listed miss.

## The ring's decks

The five decks of `xo_vco` took about 19 minutes of one core at three corners on the extracted cell of commit cdff473 in a clean-clone CI run. Each cut below was run before and after on the same extracted cell at three corners, in two steps on the cells of commits 6d3454f and 225185c (scratch runs that are not committed), and each figure that a row reads moved by less than a tenth of that row's margin. The figures of the cell are in `xo_vco.md`.

| deck | cut | largest change of a row's figure | a tenth of the row's margin |
|---|---|---|---|
| `vco_tune` | two levels instead of nine, runs of 0.25 us measured from 0.1 us instead of 0.4 us from 0.15 us | 0.02 MHz in precharge and floor | 0.34 MHz (precharge), 0.23 MHz (floor) |
| `vco_sweep` | the coarse run ends at the first pause after its last period fell below 0.9 f_01, at most 9.5 us instead of 12.5 us, and one fine run of 1.8 us instead of two of 2.2 us | 0.007 MHz/us in the coarse rate, 1.4 ns in the coarse time | 0.079 MHz/us, 0.24 us |
| `vco_trim` | a search that interpolates and stops within its tolerance instead of six halvings, runs of 0.25 us from 0.1 us instead of 0.3 us from 0.12 us | 0.035 uA in the trim currents | 0.25 uA |
| `vco_buffer` | a measured run of 0.65 us instead of 1 us | 0.003 ohm, 0 V | 3.5 ohm, 0.008 V |
| `vco_off` | none | | |

The fine rates are read by no row. With 0.8 us in each direction and fits from 0.2 us after each switch, they lie within 1.6% of a run of 2 us in each direction, held at the same level. Windows of 0.5 us moved them by up to 13% at ss_cold, where the slowest rate changes the frequency least in its window, so the deck keeps 0.8 us.

## Whole CI time

`.ci/run` on a fresh clone of main with `HOME` empty and `taskset -c 0,1` holding it to two of the machine's 8 cores:

| part | commit cdff473 | commit 2030a76 | commit 6623c0f | commit 9d35552 | commit c969ce0 |
|---|---|---|---|---|---|
| whole run | 18 min 42 s | 8 min 48 s | 10 min 14 s | 9 min 53 s | 13 min 25 s |
| pytest | 8 min 17 s, alone | 4 min 47 s, beside the sign-off | 4 min 11 s, beside the sign-off | 4 min 37 s, beside the sign-off | 10 min 25 s, beside the sign-off |
| DRC | 14 s | 23 s | 16 s | 26 s | 27 s |
| LVS and extraction | 4 s | 5 s | 3 s | 16 s | 14 s |
| spec | 614 s | 521 s, beside pytest | 607 s, beside pytest | 584 s, beside pytest | 794 s, beside pytest |
| other load on the machine | none | none | a sign-off of the spec group on two other cores | scratch runs of one ngspice each on other cores | scratch runs of one ngspice each on other cores |

At commit cdff473, `make test` ran pytest and then the sign-off, so one core stood idle while pytest ran. Since commit 2030a76, `make test` runs pytest, the guard check and the sign-off side by side, which is why their times overlap and add up to more than the whole run. Commit 6623c0f runs each fine sweep for 0.8 us instead of 0.5 us and added test cases. The sign-off's spec group runs 33 simulations. Commit 9d35552 added `xo_bias`, whose three decks make 29 runs, 23 of them the operating points of `bias_op` at three corners and in 20 mismatch samples. They took 65 s of one core in that run: 22 s for `bias_op`, 36 s for `bias_start` and 7 s for `bias_temp`. Commit c969ce0 added `xo_clk`, whose deck took 82 s of one core at three corners, most of it in the six runs that find the least swing, and pytest's cases of the squarer and its stand-in about 80 s alone. pytest took twice as long as at commit 9d35552, more than its new cases alone explain. It shares the two cores with the sign-off, and the run did not record how the two divided them. The whole run grew by 3.5 minutes. The cells' work outside the top level now takes about 13.5 of the 15 minutes that the architecture leaves it.

The sign-off's spec group alone on two cores (`taskset -c 0,1 signoff run signoff/xo.toml --only spec` on a clean clone of commit 6623c0f, nothing else running) took 468 s. Its runs took 895 s of one core in all: 446 s for `vco_sweep`, 74 s for `vco_trim`, 52 s each for `vco_tune` and `vco_buffer`, 3 s for `vco_off`, 264 s for `vco_clamp` and 4 s for the amplifier's deck. The five decks of `xo_vco` thus take 627 s, 10.5 minutes of one core, against the 25 minutes of commit d0a1d8d and the 19 minutes of cdff473. Most of it is the coarse run of `vco_sweep`, which must simulate the ring at `trtol=1` from `en` until it passes 0.9 f_01, 6 us to 9 us at the three corners. The three discharge runs of `vco_clamp` take about 80 s each. No top-level transient runs yet, so these times say nothing of the top level's runs above.
