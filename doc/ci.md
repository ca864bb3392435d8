# CI cost

CI must end within 60 minutes on a machine of two cores, and the project aims at 45. Most of that time goes into the transients that `signoff run` makes on the extracted `xo_top` at three corners. The project therefore budgets CI in ngspice time steps and in MOSFETs, since the cost of a step grows with the count of transistors that ngspice evaluates. This page gives the budget, the cost per step measured on the project's own netlists, and the measured time of a whole CI run.

## Budget

| item | budget |
|---|---|
| MOSFETs in the extracted `xo_top` | at most 400 |
| MOSFETs in `xo_fsm` | at most 200 of those |
| cost of a step, PSP MOSFET in a steady circuit | about 17 us for each MOSFET |
| cost of a step, MOSFET in a switching ring | about 55 us for each MOSFET |
| cost of a step of `xo_top` with its logic switching | about 16 ms |
| accepted steps at a maximum step of 1 ns | about 1000 per simulated microsecond |
| whole CI run under `taskset -c 0,1` | at most 60 minutes, aim 45 |

| top-level run at one corner | simulated time | ring running |
|---|---|---|
| steady (I_ss search, current with `aid` low and in RUN) | 8 us | no |
| startup (I_ss search, plain growth, injection to the 50-period hold) | 4 us + 5 us + at most 0.2 T_plain | to the hold |
| lock_shift (trim search at forced `vctrl`, two locks) | 5 us + 2 x 20 us | 45 us |
| amplifier fault (plain growth only) | 5 us | no |

A design that starts in the stretch time of 30 us needs about 92 us of simulated time a corner, about 100 000 steps and 25 minutes of one core. signoff runs the runs of all benches and corners in parallel, one on each core, so three corners on two cores take about 40 minutes before DRC, LVS and pytest. When a measurement shows the budget broken, you cut steps with shorter runs, runs that stop once their figure is decided, or fewer MOSFETs. You never drop a corner, a row or a sample.

Each cell's issue measures its MOSFET count, its cost per step and its steps per microsecond, and records them below with the core count of the machine.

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
| `mosfets`, `mims`, `capacitors`, `resistors` | devices that ngspice evaluates in one `xo_amp` |
| `devices` | their sum |

A device with several fingers or with m above 1 counts once, since ngspice evaluates it once. The schematic's MP is one MOSFET of 23 fingers, and the extracted netlist has one MOSFET for each finger.

ngspice built with OpenMP sets two threads of its own and ignores `OMP_NUM_THREADS`. `hadris.spice` therefore writes `set num_threads=1` into the `.spiceinit` of every run folder, and `hadris.cost` fails a run whose processor time exceeds 1.1 times its wall time.

These figures come from the two commands above on a machine with 8 cores by `nproc`, with one thread for each ngspice run.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| schematic, `build/netlist/xo_amp.spice` | 10 | 4 | 0 | 14 | 1041 | 0.169 ms | 0.173 ms |
| extracted, `build/extracted/xo_amp.spice` | 48 | 27 | 27 | 102 | 1033 | 0.794 ms | 0.813 ms |

Three runs of the command on the extracted netlist gave 0.779 ms to 0.826 ms a step. Both netlists come to 17 us a step for each MOSFET, the figure of the budget. The PSP transistors thus set the cost, and the MIMs and wiring capacitors add little that these runs can resolve. The amplifier took 1033 steps per us between 1 us and 3 us. No switching cell is built yet, so the 55 us figure for a ring is not yet measured here. The cost per step has not been measured on a machine of two cores either.

### The ring of xo_vco

`python3 -m hadris.cost NETLIST --cell xo_vco` runs the cell in the circuit of `benches/vco_tune.sp`, whose bench switch holds `vctrl` at vdd. The ring then runs at its precharge frequency, near 67 MHz at tt, and the buffer drives 8 pF. The body's own options stay, so the run keeps the decks' `trtol=1`. These figures come from that command on the extracted netlist of commit d0a1d8d, on the same machine of 8 cores, with one thread for each ngspice run.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| extracted, `build/extracted/xo_vco.spice` | 79 | 16 | 348 | 447 | 6764 | 2.49 ms | 2.53 ms |

A step thus costs 32 us for each MOSFET of the switching ring, under the 55 us of the budget, but the ring takes 6.8 times the 1000 points per us that the budget assumes, because the solver cuts its step at every sharp edge of the ring and the buffer, and `trtol=1` holds the ring's period to 0.01 ns. The cost of a simulated microsecond is therefore about 17 s of one core for this cell alone.

The five decks of `xo_vco` took about 25 minutes of one core for their three corners on the extracted cell (`xo_vco_benches.md`), about 12 minutes of CI on two cores.

## Against the budget

The extracted `xo_amp` holds 48 of the 400 MOSFETs that `xo_top` may have, 12%, and the extracted `xo_vco` 79, another 20%. The architecture's budget of 400 MOSFETs is followed here, not the 250 devices that the ring's issue named. Their steps cost 0.794 ms and 2.49 ms.

The ring breaks the budget's assumption of 1000 points per us. At the 6764 points per us measured on `xo_vco` with `trtol=1`, the lock_shift row's 45 us with the ring running would need about 300 000 steps, against the 45 000 of the table above, and the 150 us of top-level transient (finding R7) about a million. At the 16 ms a step of the whole block that is far beyond an hour. The top level will therefore need a looser trtol for its long runs, a ring whose edges cost fewer steps, or shorter runs, and the trim and lock benches will have to hold their frequency accuracy some other way. This is for the top level's issue to settle, and its budget is not met as it stands.

## Whole CI time

`.ci/run` on a fresh clone of main at commit eef4d35, with `HOME` empty and `taskset -c 0,1` holding it to two of the machine's 8 cores, took 20 min 28 s of wall time. pytest took 8 min 29 s for its 682 passing tests and the two listed misses. The largest parts are the plain start of the schematic `xo_amp` at tt in `tests/test_plain_start.py`, about 100 s of one core, and the benches of the extracted `xo_vco` at tt in `tests/test_vco_benches.py`, about four minutes. The sign-off's spec group took 707 s, nearly all of it the five `xo_vco` decks at three corners, and drc took 18 s. The full plain start of the extracted amplifier (`make plain-start`) is not part of CI. No top-level transient runs yet, so these times say nothing yet of the top level's budget above.
