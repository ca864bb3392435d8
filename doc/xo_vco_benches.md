# Benches of xo_vco

`xo_vco` holds the five-stage current-starved ring that clocks the start-up, the V-to-I converter that sets the ring's current from `vctrl`, the sweep generator that moves `vctrl` on C_CTRL (about 16 pF), the clamp that holds `vctrl` above about 0.1 V, and the tristate buffer that drives `xo` during injection (see `xo_vco.md`). Six decks under `benches/` characterise it alone. They instantiate the cell by name and take only its ports, so the same decks run on the schematic netlist, on the extracted one and on the stand-in that the tests use.

## Bench circuit

Every deck feeds the cell from `{vdd}` and loads it as the oscillator will. The bias comes from the PTAT-like bench reference of `benches/amp.sp`: a kit rppd carries VT ln 8 and current-controlled sources copy its 10 uA at tt into the cell.

| port | in the benches |
|---|---|
| `en` | rises at 10 ns in each transient, low in `vco_off` |
| `coarse`, `down`, `up` | low, except where a sweep is measured |
| `ib_ring` | 0.5 times the reference, 5 uA at tt |
| `ib_sweep` | 0.1 times the reference, 1 uA at tt |
| `xo` | 8 pF to ground (CL1) |
| `ring` | 10 fF |
| `clamp` | 5 fF |
| `vctrl` | held by a bench switch (a source behind an ideal switch of 1 ohm), or left to the sweep |
| `vco_trim` | open, or a bench current source in `vco_trim` |

f_01 is equation (5) with CL2 = 8 pF, computed in each deck from `crystal_f0`, `crystal_cm` and `crystal_c0` of `benches/crystal.sp`. It is 38.398 MHz.

Each deck measures the ring's frequency from the rising crossings of `ring` at vdd/2, over whole periods between the first and last crossing in its window. Transients use trapezoidal integration with a maximum step of 1 ns, and every run that measures a frequency sets `trtol=1`. At the default trtol the solver steps across the ring's sharp edges in up to 1 ns, which leaves each crossing uncertain by about 0.3 ns and the ring 0.4% slow. With `trtol=1` a period repeats to 0.01 ns, for about 2.2 times the steps.

## Decks and figures

| deck | what it does | figures |
|---|---|---|
| `vco_tune.sp` | holds `vctrl` at k vdd / (levels - 1) for k = 0 to levels - 1, one 0.25 us run each, measured from 0.1 us on, and writes the curve to `vco_tune.txt` in the run folder. `levels` is 2 unless you ask for more | `f_pre_mhz` (vctrl at vdd), `f_floor_mhz` (vctrl at 0), `f_step0_mhz` and up |
| `vco_sweep.sp` | runs from `en` with `coarse` high until the ring has passed 0.9 f_01, at most 9.5 us, then holds `vctrl` where the sweep passed f_01 for 0.2 us and releases it with `down` high for 0.8 us and then `up` high for 0.8 us | `t_coarse_us`, `vctrl_sweep_f01`, `rate_coarse_mhz_us`, `rate_down_mhz_us`, `rate_up_mhz_us`, `vrate_down_v_us`, `vrate_up_v_us` |
| `vco_clamp.sp` | runs from `en` with `coarse` high until `clamp` rises, at most 40 us, then finds the level where the clamp holds `vctrl` at the operating point with `en` and `coarse` high, and runs the ring 0.25 us with `vctrl` held there | `t_clamp_us`, `vctrl_flag`, `vctrl_clamp`, `f_clamp_mhz` |
| `vco_buffer.sp` | finds the level for 38.4 MHz by a secant through two 0.3 us probes, then runs 0.65 us there | `f_buffer_mhz`, `vctrl_buffer`, `xo_pp`, `xo_low`, `xo_high`, `rise_ns`, `fall_ns`, `r_out_rise_ohm`, `r_out_fall_ohm`, `r_out_ohm`, `idd_buffer_ua` |
| `vco_off.sp` | `en`, `coarse`, `down` and `up` low with both bias currents on, by .op and over 0.3 us | `idd_off_na`, `idd_off_tran_na`, `vctrl_off` |
| `vco_trim.sp` | the trim search that the lock bench takes over, below | `f01_mhz`, `vctrl_f01`, `f_f01_mhz`, `itrim_fast_ua`, `f_fast_mhz`, `itrim_slow_ua`, `f_slow_mhz` |

`t_coarse_us` is the time from `en` rising to the middle of the first ring period below f_01, interpolated with the period before. `rate_coarse_mhz_us` is the least-squares slope of the period frequencies between 1.1 f_01 and 0.9 f_01, and the deck prints it only when the sweep crossed that whole band. The coarse run pauses every 0.25 us from 5 us on and ends at the first pause after its last whole period fell below 0.9 f_01, since nothing later enters a figure. The fine rates are fitted from 0.2 us after each switch. All rates print as positive numbers in the direction of their sweep, so a sweep that moves the wrong way prints a negative rate. `vrate_down_v_us` and `vrate_up_v_us` are the slopes of `vctrl` itself over the same windows, the fine currents over C_CTRL.

`t_clamp_us` is the time from `en` rising to the rising crossing of `clamp` at vdd/2, and `vctrl_flag` is `vctrl` at that instant. `vctrl_clamp` is the level at which the clamp's current balances the coarse discharge, and `f_clamp_mhz` is the ring's frequency there. The discharge run steps at `trtol=7` (`trtol_discharge`), since it measures a time and a level and no period. On the extracted cell of commit 2030a76, the deck with its discharge run at trtol=1 and at trtol=7 at tt, ss_cold and ff_hot (scratch runs that are not committed) gave the time of `clamp` within 1.8 ns, `vctrl_flag` within 0.13 mV and the same `vctrl_clamp` and `f_clamp_mhz`, while the discharge at trtol=1 took 2.5 to 3.1 times the steps. On an earlier extraction, runs that measured the ring's frequency at the end of the discharge read it up to 0.4% lower at trtol=7, so the frequency run keeps `trtol=1`. With `discharge=0` the deck leaves out the discharge run and prints only `vctrl_clamp` and `f_clamp_mhz`, which it finds the same way. A clamp that does not rise within the run prints a line that says so and no figure.

`r_out_ohm` is the larger of the rise and fall estimates. Each is the mean 10% to 90% edge time of `xo` over eight periods divided by 2.2 times the 8 pF load, the resistance of the RC edge that has the same edge time. The buffer's devices are not linear and its own drain capacitance is left out, so the figure is an equivalent, not a small-signal resistance. `idd_buffer_ua` is the mean supply current over the same whole periods.

## Trim search

`vco_trim.sp` closes the bench switch on `vctrl` and runs three searches, each a run of 0.25 us for every point, measured from 0.1 us on.

1. The `vctrl` level in 0 to vdd at which the ring runs at f_01.
2. With `vctrl` held there, the current drawn from `vco_trim` (0 to 10 uA) that makes the ring `speed_fast` times as fast, 1.2 by default.
3. The current pushed into `vco_trim` (0 to 6 uA) for `speed_slow` times, 0.8 by default.

Each search measures the ends of its range and then at most `steps` (6) points, each interpolated between the bracket's ends, and it stops at the first point within `tolerance` (0.3%) of its target. The end on the side of the point is replaced, and an end kept twice in a row has its distance to the target halved, so that a curved tuning law cannot pin the interpolation to one side. The trim searches take the zero-trim end from the last point of the first search. A search prints its figure and the frequency it reached only when the ends bracket the target and a point lies within the tolerance. Otherwise it prints a line that says which test failed and no figure, and a failed `vctrl` search leaves the trim searches out. A ring that stops counts as 0 Hz inside the bracket, never as a result. You set `speed_fast`, `speed_slow`, the ranges, `steps` and `tolerance` on their `.param` lines, and `hadris.bench.run` sets them from its `params`.

## Running

Run a deck at the three corners on the extracted cell, or on the schematic with `--schematic`:

```
signoff sim signoff/xo.toml vco_tune
signoff sim signoff/xo.toml vco_tune --schematic
```

`signoff run` runs every deck on the extracted cell for the cell's rows in `signoff/xo.toml`. `vco_tune` runs at the corners and again at 1.08 V and 1.32 V for the floor. `vco_clamp` runs whole at the corners and with `discharge=0` at 1.08 V and 1.32 V.

For one corner through `hadris.bench`, where the header defines both `vsupply` and `vdd`:

```
PYTHONPATH=src python3 -m hadris.bench vco_trim tt --param speed_fast=1.3
```

To plot the curves of the three corners into `doc/xo_vco_tuning.svg`, run the tuning deck with nine levels and then the plot script:

```
signoff sim signoff/xo.toml vco_tune --at levels=9
python3 scripts/plot_tuning.py build/signoff/xo.sim.vco_tune
```

The script tells a schematic run from an extracted one by the R and C cards in the run's copy of the cell, and names the netlist and the corners in its output and in the SVG's title.

## Tests

`tests/test_vco_benches.py` tests the decks' own measurement on a stand-in, `tests/cases/vco_standin.spice`, whose answers are known by hand. Its ring is an XSPICE sine oscillator at 20 MHz plus 40 MHz/V times `vctrl` and 0.05 V/uA times the trim current, its C_CTRL of 16 pF discharges through 375 kohm, its fine currents are 0.25 uA, its clamp holds 0.12 V and flags at 50 nA, and its buffer switches `xo` through 100 ohm. The tests hold each deck's figures to those values: the tuning levels, the trim search and its two failures (a ring five times as fast, and a search with no interpolated point), the coarse crossing time and the least-squares rate of the RC discharge, the fine rates, the clamp's time, level and frequency, the buffer's resistance and supply current, and the disabled current. They also check that a run which ends inside the band, never passes f_01 or never raises `clamp` prints no figure for what it missed, and that `r_out_ohm` follows the slower edge with unequal switches either way round. The stand-in's output swings 0 V to 1.2 V, so these tests run at tt only. They take about 30 s.

The cell itself is held to three hand figures on its schematic netlist at tt, the cheapest netlist that carries the sweep mirror, C_CTRL and the buffer. The fine drift of `vctrl` must be a quarter of `ib_sweep` over C_CTRL within 15%, the buffer's supply current must lie between C V f of CL1 and 1.5 times it, and the disabled cell must hold `vctrl` at vdd with the same current at the operating point and over the transient. The fine up drift runs about 25% high and is a listed miss. The precharge, floor, coarse time and rate, buffer resistance and swing, disabled current, trim currents and clamp frequency are the rows' and are not held again in pytest.

## Results and cost

The figures of the extracted cell at the three corners are in `xo_vco.md`, and the time that each deck takes in CI is in `ci.md`.
