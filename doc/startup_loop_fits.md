<!-- written by scripts/loop_corner_fits.py; do not edit -->

Runs of `benches/loop_chirp.sp` on `build/extracted/xo_amp.spice`, one thread each, and the model with the trapezoidal shift of a 1 ns step. g_xo is fitted on the down chirp.

| corner | gm | g_xo fitted | drive | peak in ngspice | worst envelope error | worst phase error |
|---|---|---|---|---|---|---|
| tt | 2.960 mS | 1.449 mS | down | 80.8 uA | 4.0% of the peak | 1.3 degrees |
| tt | 2.960 mS | 1.449 mS | up | 55.6 uA | 4.2% of the peak | 0.4 degrees |
| tt | 2.960 mS | 1.449 mS | held | 647.9 uA | 8.4% of the peak | 19.4 degrees |
| ss_cold | 2.759 mS | 0.673 mS | down | 81.8 uA | 2.8% of the peak | 0.9 degrees |
| ss_cold | 2.759 mS | 0.673 mS | up | 54.5 uA | 2.4% of the peak | 0.6 degrees |
| ss_cold | 2.759 mS | 0.673 mS | held | 678.4 uA | 3.3% of the peak | 13.3 degrees |
| ff_hot | 3.116 mS | 2.174 mS | down | 79.8 uA | 4.9% of the peak | 1.7 degrees |
| ff_hot | 3.116 mS | 2.174 mS | up | 55.7 uA | 5.6% of the peak | 0.5 degrees |
| ff_hot | 3.116 mS | 2.174 mS | held | 642.4 uA | 9.4% of the peak | 19.3 degrees |

| corner | held for | ngspice | model | error |
|---|---|---|---|---|
| tt | 1.9 us | 138.0 uA | 143.0 uA | +3.6% |
| tt | 4.9 us | 348.9 uA | 360.0 uA | +3.2% |
| tt | 9.9 us | 643.1 uA | 696.6 uA | +8.3% |
| ss_cold | 1.9 us | 135.8 uA | 142.9 uA | +5.2% |
| ss_cold | 4.9 us | 349.6 uA | 359.5 uA | +2.8% |
| ss_cold | 9.9 us | 672.3 uA | 694.7 uA | +3.3% |
| ff_hot | 1.9 us | 139.3 uA | 142.8 uA | +2.5% |
| ff_hot | 4.9 us | 351.3 uA | 359.5 uA | +2.3% |
| ff_hot | 9.9 us | 639.9 uA | 696.7 uA | +8.9% |
