# Lane transient CPU

The `lane` bench ends with one ngspice transient of the whole transistor lane, driver and channel included, at the code that the logic found on the model. The run starts from held initial conditions built from two operating points (the rings and clock paths under reset, and the front end with the bias), releases the reset at 0.1 ns, and sends a lead-in of idle, burst 1, the 16 UI gap, burst 2 shifted by 0.5 UI and a tail. Every time point is taken with the trapezoidal method at a maximum step of 2 ps, and KLU factors the matrix. Each block group of the lane top has its own supply port, which the testbench feeds from its own source to ground. Zero-volt ammeters in series inside the lane top stalled KLU and are not used (failure note "Supply ammeters stalled KLU in the lane deck").

The tail is one word period and 1.5 ns (3.5 ns). In the worst word phase the last bit of burst 2 is the first bit of its word, so it is read 5.8 UI of channel, at most 17.7 UI of pad-to-word latency and the 300 ps read delay after it leaves the driver, about 3.1 ns after the burst ends.

## Running the transient alone

You can run the transient without the block measurements and the bring-up by giving the code:

```
python3 benches/lane.py --corner tt --code 460 --folder /path/to/run
```

The codes found by the logic are 460 at tt, 416 at ss and 568 at ff. The deck ends with `rusage all`, so `lane.log` in the run folder holds ngspice's own counts and times. The bench prints its CPU as figures:

| Figure | What it counts |
|---|---|
| `cpu_minutes` | The whole bench, this process and every child it waited for |
| `lane_cpu_minutes` | The same, under the name that earlier runs printed |
| `transient_cpu_minutes` | The ngspice run of the lane deck alone, its operating point included |

CPU times rise by up to 40% when other runs load the machine, so you should compare runs made under a similar load (`uptime`).

## Where the time goes

The profile below is from `python3 benches/lane.py --corner tt --code 460` on the lane of 2154 transistors (schematic, cells of commit fbbc302, load average 9 to 11 on 8 cores), made with KLU before the supply ammeters. ngspice reports its analysis times as elapsed time, which the load stretches beyond the 1,331 s of CPU that the process used.

| Quantity | Value |
|---|---|
| Stop time | 23.56 ns |
| Time points | 12,253, none rejected |
| Time points at the 2 ps maximum step | 11,513 (94%) |
| Newton iterations | 47,382 (3.87 a time point) |
| Circuit equations | 8,440, with 60,900 matrix entries after fill-in |
| Loading the matrix (device evaluation) | 1,423 s (89.6%) |
| Factoring (KLU) | 77.8 s (4.9%) |
| Truncation-error control | 36.9 s (2.3%) |
| Solving | 21.5 s (1.4%) |
| Operating point with the initial conditions held | 6.3 s (0.4%) |
| Reset-state and front-end operating points, before the deck | about 12 s of CPU |

ngspice evaluates every BSIM-CMG instance at every Newton iteration, because the OSDI models have no bypass, so a block costs in proportion to its transistors however quiet it is. The 1,062 capacitors, 70 resistors, the channel and the sources are linear and add little to the load time. The blocks share the devices as follows:

| Block | Transistors | Share |
|---|---|---|
| Demuxes (two in the lane, two in the replica) | 1,056 | 49% |
| Half-period generators (lane, and the replica's held idle) | 432 | 20% |
| Muxed oscillators | 192 | 9% |
| Dividers | 172 | 8% |
| DAC | 131 | 6% |
| Samplers | 76 | 4% |
| Clock buffers | 68 | 3% |
| cml2cmos, bias and CTLE | 27 | 1% |

## What sets the cost

The transient costs the number of devices times the Newton iterations a time point times the number of time points. The number of time points follows the stop time, because the truncation-error control never undercuts the 2 ps maximum step between edges.

The maximum step is an accuracy limit as well as a convergence one. A ring run of the mismatch bench reads both rings 0.029% slow at 2 ps and 0.080% slow at 3 ps against 1 ps (failure note "Ring mismatch runs at a larger time step"). The lane stops with a time step too small at `iref_src` at 3 ps and at 4 ps (failure note "Lane at a larger time step stopped at iref_src"), and third-order Gear at 3 ps reads the ring 0.29% slow (failure note "Lane at third-order Gear and a larger step read the ring slow"). Second-order Gear, a tighter `reltol` and `bypass=1` change the iteration count by less than 2%.

The other levers are small at tt:

| Lever | Measured | Kept as it is |
|---|---|---|
| Breakpoints at the driver's PWL corners and the reset | 740 steps below 2 ps, about 470 time points (3.9%) beyond a uniform 2 ps grid | Yes, so the driver's edges stay exact |
| Initial state | 6.3 s for the held operating point and about 12 s for the two operating points it is built from | Yes |
| Vectors saved and written | 28 vectors, every one read by a measurement, and the currents of the 11 group sources and their sum for the energy table by block | Yes |
| KLU against Sparse | 15% off the first 3.5 ns with the group sources (58.6 s against 69.0 s), with the same 1833 time points | Yes, with each group on its own source to ground |
| Tail | 4.5 ns, of which the last 1.0 ns held no bit that a measurement reads | Cut to 3.5 ns |

## Changes and their effect

Two changes cut the transient. The tail is half a word shorter (3.5 ns in place of 4.5 ns), which leaves every waveform up to the new stop time exactly as it was, because ngspice's time steps do not depend on the stop time before the last point. The replica carries only the main ring's clock-pin loads and the generator's select drivers, which takes the lane from 2154 to 1406 transistors.

| Run | Transistors | Stop | Transient CPU | Bench CPU |
|---|---|---|---|---|
| Present lane, `--code 460` at tt | 2154 | 23.56 ns | not printed | 22.2 min |
| Tail cut, `--code 460` at tt | 2154 | 22.56 ns | 21.2 min | 21.5 min |
| Tail cut and clock-pin replica, `signoff sim` at tt | 1406 | 22.56 ns | 13.1 min | 22.0 min |
| Tail cut and clock-pin replica, `signoff sim` at ss | 1406 | 22.56 ns | 12.4 min | 20.7 min |
| Tail cut and clock-pin replica, `signoff sim` at ff | 1406 | 22.56 ns | 13.0 min | 22.7 min |
| Sparse with the supply ammeters, `lane` bench at tt on the cells of 044cc90 | 1406 | 22.56 ns | 7.3 min | 10.6 min |

Every run was made while other jobs loaded the machine (load average 6 to 11 on 8 cores, 1 to 4 for the `signoff sim` run at tt and about 4 for the Sparse run). An earlier `signoff sim` run at tt under a load of 9 to 10 took 14.5 minutes for the transient and 24.5 for the bench, with the same figures. The bench CPU of the `signoff sim` runs includes the block measurements (8.2 min at tt, 7.5 min at ss, 9.0 min at ff) and the bring-up.

The figures of the transistor lane (schematic) before and after:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Code found | 460 | 460 | 416 | 416 | 568 | 568 |
| Wrong bits after the fourth, after the second | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 1 | 0, 1 |
| Bits compared | 128 | 128 | 127 | 127 | 127 | 127 |
| Eye height and width | 322 mV, 0.940 UI | 322 mV, 0.940 UI | 374 mV, 0.936 UI | 374 mV, 0.936 UI | 275 mV, 0.956 UI | 275 mV, 0.956 UI |
| Worst sampling edge from the eye centre | 0.034 UI | 0.034 UI | 0.054 UI | 0.054 UI | 0.047 UI | 0.047 UI |
| Sampling margin, transistors and model | 0.436, 0.446 UI | 0.436, 0.446 UI | 0.414, 0.419 UI | 0.414, 0.419 UI | 0.431, 0.423 UI | 0.431, 0.423 UI |
| Model against transistors, eye height and margin | 0.6%, 2.2% | 0.6%, 2.2% | 0.1%, 1.2% | 0.1%, 1.2% | 0.4%, 1.8% | 0.3%, 1.8% |
| AMI model against transistors, eye height | 0.89% | 0.88% | 3.66% | 3.66% | 0.30% | 0.27% |
| Energy | 0.303 pJ/bit | 0.300 pJ/bit | 0.268 pJ/bit | 0.265 pJ/bit | 0.350 pJ/bit | 0.346 pJ/bit |
| Crossing spread at the cml2cmos output | 0.077 UI | 0.077 UI | 0.078 UI | 0.078 UI | 0.065 UI | 0.065 UI |
| Clock-path delay, mean and spread | 0.495, 0.087 UI | 0.495, 0.088 UI | 0.470, 0.082 UI | 0.470, 0.082 UI | 0.514, 0.110 UI | 0.514, 0.111 UI |
| Main ring in the gap | 3.9937 GHz | 3.9937 GHz | 3.9959 GHz | 3.9959 GHz | 3.9939 GHz | 3.9940 GHz |
| Pad-to-word latency, worst | 17.6 UI | 17.6 UI | 17.7 UI | 17.7 UI | 17.6 UI | 17.6 UI |

The "before" columns are the Results table of the CI run that the project's overview quotes. The "after" columns are the `signoff sim` runs above.

The tail cut moves no figure at any of the six digits that the bench prints (tt, the two `--code 460` runs). Every verdict is the same as before at every corner, the stretch row on wrong bits after the second included (missed at ff with one bit, as before). The moves come from the clock-pin replica:

| Figure | Corner | Before | After |
|---|---|---|---|
| Energy | tt, ss, ff | 0.303, 0.268, 0.350 pJ/bit | 0.300, 0.265, 0.346 pJ/bit |
| Clock-path spread | tt | 0.0874 UI (`--code 460` run) | 0.0876 UI |
| Clock-path spread | ff | 0.110 UI | 0.111 UI |
| Main ring in the gap | ff | 3.9939 GHz | 3.9940 GHz |
| Model against transistors, eye height | ff | 0.4% | 0.3% |
| AMI model against transistors, eye height | tt, ff | 0.89%, 0.30% | 0.88%, 0.27% |

The energy falls by about 1% at every corner because the replica's dummy samplers and demuxes, whose clocked nodes switched every cycle, are no longer there. The replica shares `vbn` and `vbp` with the main ring, and a lighter replica is the likely cause of the moves of the clock-path spread (0.03 ps at tt) and of the gap frequency, each in its last printed digit. The agreements move in their last printed digit with the transistor eye.

The transient stays above the 8 CPU minutes a corner aimed at. With every time point at the 2 ps step and 3.9 Newton iterations a point, the lane's 1406 transistors cost about 0.55 CPU seconds each for the run, so the aim needs about 850 transistors or a cheaper device evaluation.
