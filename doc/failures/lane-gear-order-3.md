# Lane at third-order Gear and a larger step read the ring slow

The lane transient takes almost every time point at its 2 ps maximum step, so a method that holds its accuracy at a larger step would cut the run in proportion. The first 4 ns of the lane deck at tt and code 460 (schematic, the lane of 2154 transistors, ngspice alone under a loaded machine) were run with `.options method=gear maxord=3` and compared with the trapezoidal run of the whole deck at 2 ps.

| Method and maximum step | Time points to 4 ns | CPU | Ring period in the lead-in | Worst `ck0` edge shift by 4 ns |
|---|---|---|---|---|
| Trapezoidal, 2 ps | 2,092 | about 227 s (share of the whole run) | 249.56 ps | |
| Gear order 3, 3 ps | 1,426 | 183 s | 250.29 ps (+0.29%) | 5.3 ps |
| Gear order 3, 4 ps | | stopped at 0.30 ns | | |

At 3 ps each point took 4.2 Newton iterations against 3.9, so the run saved only a fifth of its CPU, and the ring ran 0.29% slower than at 2 ps, ten times the 0.029% that a ring run of the mismatch bench loses at 2 ps against 1 ps. At 4 ps ngspice stopped with a time step too small at `iref_src`, as the trapezoidal method does at 4 ps.

Fix: none. The lane keeps the trapezoidal method at 2 ps.
