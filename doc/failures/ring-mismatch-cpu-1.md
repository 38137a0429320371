# Ring mismatch runs at a larger time step

A ring run of the mismatch bench (seed 1 at code 461, tt, schematic, 2.4 ns of both rings in their lane loads from the held reset) was profiled with `rusage all`. It took 134 s of CPU while the machine was shared, for 1,215 time points and 4,428 Newton iterations. All but 21 of the time points sit at the 2 ps maximum step, and 125 s of the 135 s of analysis went to loading the matrix, so the cost follows the maximum step and the stop time.

The same deck was run with the maximum step changed, and the main ring read over the bench's window (rising edges after 0.4 ns):

| Maximum step | CPU (s) | Time points | Main ring (GHz) | Against 1 ps |
|---|---|---|---|---|
| 1 ps | 198 | 2,414 | 3.839594 | |
| 2 ps | 134 | 1,215 | 3.838479 | −0.029% |
| 3 ps | 92 | 816 | 3.836503 | −0.080% |
| 4 ps | | | | stopped at 0.30 ns |
| 6 ps | | | | stopped at 0.30 ns |

The error grows as the square of the step, so 2 ps already reads about 0.04% slow and 3 ps about 0.09%, an offset shared by both rings that the drawn settling factor does not remove. At 4 ps and 6 ps ngspice stopped with a time step too small at `iref_src`, as the lane did (see "Lane at a larger time step stopped at iref_src"). The main-to-replica ratio moved by only 0.005% at 3 ps, but every frequency against 4 GHz would move by twice the shift seen at 2 ps, so the maximum step stays at 2 ps.
