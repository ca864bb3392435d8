# CI cost

The architecture budgets CI in ngspice time steps rather than in simulated time, because the cost of a step grows with the netlist. In the plan, a step of a 380-device PSP netlist measured 17.4 ms. `xo_top` may therefore have at most 250 devices, about 11 ms a step, and the transients of one sign-off run may add up to at most 150 us of simulated time at an average of 1500 steps per us. This page gives the cost per step that you measure on the project's own netlists.

## Cost per time step

`hadris.cost` runs `xo_amp` with the crystal model `benches/crystal.sp` in the circuit of the `amp_swing` bench at tt. The deck sinks the bench reference of 10 uA from `ib`, and the sine source in series with the crystal kicks the oscillation for the first 3 us. Integration is trapezoidal with a maximum step of 1 ns. The module runs the same deck to 1 us and to 3 us and takes the cost per step as the difference of the wall times over the difference of the accepted time points, so that loading the models and the operating point cancel. Each stop time runs three times, in turn with the other, and the fastest run of each counts.

As a second measurement, `rusage` in the deck prints ngspice's own transient time and accepted time points. The transient time of the 3 us run over its points must agree with the cost per step within 30%, or the command fails. It also fails when the longer run has no more points than the shorter, when the time vector and `rusage` count different points, or when a `rusage` line is missing or garbled.

Run it from the repository root with `PYTHONPATH=src` set, after `make layout netlist` and `signoff extract signoff/xo.toml xo_amp`:

```
python3 -m hadris.cost build/extracted/xo_amp.spice
python3 -m hadris.cost build/netlist/xo_amp.spice
```

`--stops` sets the two stop times and `--repeats` the runs of each. The runs go to `build/cost/`.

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

These figures come from the two commands above on this machine, which has 8 cores by `nproc`, with one thread for each ngspice run.

| netlist | MOSFETs | MIMs | wiring capacitors | devices | points per us | cost per step | ngspice's figure |
|---|---|---|---|---|---|---|---|
| schematic, `build/netlist/xo_amp.spice` | 10 | 4 | 0 | 14 | 1041 | 0.169 ms | 0.173 ms |
| extracted, `build/extracted/xo_amp.spice` | 48 | 27 | 27 | 102 | 1033 | 0.794 ms | 0.813 ms |

Three runs of the command on the extracted netlist gave 0.779 ms to 0.826 ms a step. Both netlists come to 17 us a step for each MOSFET. The PSP transistors thus set the cost, and the MIMs and wiring capacitors add little that these runs can resolve.

## Against the budget

The extracted `xo_amp` alone brings 102 devices, 41% of the 250 that `xo_top` may have, and 48 of them are MOSFETs. Its step costs 0.794 ms, 7% of the 11 ms. That is 7.8 us for each device, against 46 us in the plan's 380-device figure. Even 250 MOSFETs at 17 us each would take 4.3 ms a step, so on this machine the count of devices limits `xo_top` before the time per step does. The amplifier took 1033 steps per us between 1 us and 3 us, under the plan's average of 1500.

CI runs on two cores, where a step may cost more. Measure there with the same commands before you change the budget.

## Whole CI time

`.ci/run` on a fresh clone of main, with `HOME` empty, took 20 s of wall time on this machine with 8 cores by `nproc`, and 23 s when `taskset -c 0,1` held it to two of them. Of that, pytest took about 9 s and `signoff run signoff/xo.toml` about 11 s, of which drc took 7 s to 9 s. The run builds the layout and netlist of `xo_amp`, runs every test and the amplifier's schematic benches at three corners, and signs off drc, lvs, pex and the guard-ring fault. It runs no extracted transient yet.
