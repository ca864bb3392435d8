# Benches of xo_vco

`xo_vco` holds the five-stage current-starved ring that clocks the start-up, the V-to-I converter that sets the ring's current from `vctrl`, the sweep generator that moves `vctrl` on C_CTRL (about 16 pF), and the tristate buffer that drives `xo` during injection (see `xo_vco.md`). Five decks under `benches/` characterise it alone. They instantiate the cell by name and take only its ports, so the same decks run on the schematic netlist and on the extracted one.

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

Each deck measures the ring's frequency from the rising crossings of `ring` at vdd/2, over whole periods between the first and last crossing in its window. Transients use trapezoidal integration with a maximum step of 1 ns, and the ring's decks set `trtol=1`. At the default trtol the solver steps across the ring's sharp edges in up to 1 ns, which leaves each crossing uncertain by about 0.3 ns and the ring 0.4% slow. With `trtol=1` a period repeats to 0.01 ns, for about 2.2 times the steps.

## Decks and figures

| deck | what it does | figures |
|---|---|---|
| `vco_tune.sp` | holds `vctrl` at k vdd / 8 for k = 0 to 8, one 0.4 us run each, measured from 0.15 us on, and writes the curve to `vco_tune.txt` in the run folder | `f_pre_mhz` (vctrl at vdd), `f_floor_mhz` (vctrl at 0), `f_step0_mhz` to `f_step8_mhz` |
| `vco_sweep.sp` | runs 12.5 us from `en` with `coarse` high, then twice holds `vctrl` where the sweep passed f_01 for 0.2 us and releases it with `down` or `up` high for 2 us | `t_coarse_us`, `vctrl_sweep_f01`, `rate_coarse_mhz_us`, `rate_down_mhz_us`, `rate_up_mhz_us` |
| `vco_buffer.sp` | finds the level for 38.4 MHz by a secant through two 0.3 us probes, then runs 1 us there | `f_buffer_mhz`, `vctrl_buffer`, `xo_pp`, `xo_low`, `xo_high`, `rise_ns`, `fall_ns`, `r_out_rise_ohm`, `r_out_fall_ohm`, `r_out_ohm`, `idd_buffer_ua` |
| `vco_off.sp` | `en`, `coarse`, `down` and `up` low with both bias currents on, by .op and over 0.3 us | `idd_off_na`, `idd_off_tran_na`, `vctrl_off` |
| `vco_trim.sp` | the trim search that the lock bench takes over, below | `f01_mhz`, `vctrl_f01`, `f_f01_mhz`, `itrim_fast_ua`, `f_fast_mhz`, `itrim_slow_ua`, `f_slow_mhz` |

`t_coarse_us` is the time from `en` rising to the middle of the first ring period below f_01, interpolated with the period before. `rate_coarse_mhz_us` is the least-squares slope of the period frequencies between 1.1 f_01 and 0.9 f_01, and the deck prints it only when the sweep crossed that whole band. The fine rates are fitted from 0.2 us after the release. All rates print as positive numbers in the direction of their sweep, so a sweep that moves the wrong way prints a negative rate.

`r_out_ohm` is the larger of the rise and fall estimates. Each is the mean 10% to 90% edge time of `xo` over eight periods divided by 2.2 times the 8 pF load, the resistance of the RC edge that has the same edge time. The buffer's devices are not linear and its own drain capacitance is left out, so the figure is an equivalent, not a small-signal resistance. `idd_buffer_ua` is the mean supply current over the same whole periods.

## Trim search

`vco_trim.sp` closes the bench switch on `vctrl` and runs three searches, each a fixed count of runs of 0.3 us measured from 0.12 us on.

1. The `vctrl` level in 0 to vdd at which the ring runs at f_01.
2. With `vctrl` held there, the current drawn from `vco_trim` (0 to 10 uA) that makes the ring `speed_fast` times as fast, 1.2 by default.
3. The current pushed into `vco_trim` (0 to 6 uA) for `speed_slow` times, 0.8 by default.

Each search measures the ends of its range, halves the bracket `steps` times (6 by default), and then runs once at the point interpolated between the bracket's ends. The trim searches take the zero-trim end from the last run of the first search. A search prints its figure and the frequency it reached only when the ends bracket the target and the last run lies within `tolerance` (0.3%) of it. Otherwise it prints a line that says which test failed and no figure, and a failed `vctrl` search leaves the trim searches out. A ring that stops counts as 0 Hz inside the bracket, never as a result. You set `speed_fast`, `speed_slow`, the ranges, `steps` and `tolerance` on their `.param` lines, and `hadris.bench.run` sets them from its `params`.

## Running

Run a deck at the three corners on the extracted cell, or on the schematic with `--schematic`:

```
signoff sim signoff/xo.toml vco_tune
signoff sim signoff/xo.toml vco_tune --schematic
```

`signoff run` runs every deck at the three corners on the extracted cell, since the cell's rows in `signoff/xo.toml` read their figures.

For one corner through `hadris.bench`, where the header defines both `vsupply` and `vdd`:

```
PYTHONPATH=src python3 -m hadris.bench vco_trim tt --param speed_fast=1.3
```

`tests/test_vco_benches.py` runs the decks at tt on the schematic. It checks the tuning curve and the ring's range, the trim search and two failures (a ring five times as fast, out of reach, and a search with no bisection step), the fine rates against I_fine / C_CTRL times the tuning slope within 15%, the buffer's swing, output resistance and supply current, and the disabled cell's current and `vctrl`.

To plot the curves of the three corners into `doc/xo_vco_tuning.svg`, run after `signoff sim ... vco_tune`:

```
python3 scripts/plot_tuning.py build/signoff/xo.sim.vco_tune
```

The script tells a schematic run from an extracted one by the R and C cards in the run's copy of the cell, and names the netlist and the corners in its output and in the SVG's title. The plot in `doc/` comes from the extracted runs of commit d0a1d8d.

## Results and cost

The figures of the extracted cell at the three corners are in `xo_vco.md`. On the extracted cell at commit d0a1d8d, `signoff sim` took 61 s, 302 s, 30 s, 3 s and 101 s of wall time for `vco_tune`, `vco_sweep`, `vco_buffer`, `vco_off` and `vco_trim`, each with its three corners in parallel on a machine of 8 cores. That is about 25 minutes of one core, or about 12 minutes on two. The cost per step of the cell is in `ci.md`.
