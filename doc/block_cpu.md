# Block measurements and their CPU time

`measure` in `benches/blocks.py` makes every block figure that the link model needs at one corner, on transistors: the replica's frequency against code, the clock-path delay against the run length, the pulse response at the sampler inputs, and the cml2cmos and sampler offsets. The `model` bench calls it with 16 mismatch seeds, and the `lane` bench calls it without seeds before its own transient. Every run is a separate ngspice process on one thread, and at most `--cores` of them run at once (3 by default, 2 in the runs below).

You can read the cost of a run in its output. The model bench prints the CPU seconds of every part (`cpu_ring_s`, `cpu_clock_path_s`, `cpu_offsets_s`, `cpu_pulse_s`) and `cpu_minutes`, the CPU time of the whole bench with every child process it has waited for.

## Runs at one corner

Each part runs the decks below. The figures are from the model bench at tt (schematic, `python3 benches/model.py --corner tt --cores 2`), before on fbbc302 and after on the present code. Every ngspice run was timed on its own with `/usr/bin/time`, and the time points and Newton iterations come from `rusage all` on the decks of the run before. The machine was shared by other runs, with a load of 3 to 12 on 8 cores, which inflates every CPU figure by up to 40%.

| Part | Run | Transistors | Stop | Maximum step | Time points | Newton iterations before | CPU before | CPU after |
|---|---|---|---|---|---|---|---|---|
| ring | Reset state: bias at two codes, the replica under reset at tt and at the corner | 137, 1135 | operating points | | | 380, 908 | 10.2 s | 10.3 s |
| ring | Replica at codes 256, 512, 768 and 1023, each after its own bias point | 1135 | 2.2 ns | 2 ps | 1,115 | 3,813 | 52 to 58 s each | the same |
| ring | Replica at the two codes either side of 4 GHz, divider checked | 1135 | 2.4 ns | 2 ps | 1,215 | | 57 and 61 s | the same |
| clock_path | Driver, channel, front end, cml2cmos and the clock core at the code found | 1156, then 900, now 636 | 9.275 ns | 2 ps | 4,806 | 17,936 | 309 s | 259 s, then 88 to 99 s |
| pulse | Idle run, single 1 and two 1s into the loaded front end at code 512 | 220 | 4.3 ns | 2 ps | 2,165 to 2,178 | 4,747 | 19 to 21 s each | the same |
| offsets | cml2cmos ramp behind the CTLE, drawn cell and 16 seeds | 566 | 5.9 ns | 2 ps, then 5 ps | 2,977, then 1,208 | 9,489 | 99 s | 57 s |
| offsets | Sampler ramp at 4 GHz, drawn cell and 16 seeds | 459 | 12.75 ns, then 8.75 ns | 2 ps | 6,940, then 4,764 | 19,526 | 111 s | 72 s |

Almost every time point of every transient sits at the maximum step, and about nine tenths of the analysis time is spent evaluating the BSIM-CMG devices. The CPU time of a run is therefore close to 15 µs for each transistor, Newton iteration and time point. The operating points are cheap except in the cml2cmos deck, where source stepping takes 2,247 of the 9,489 iterations.

## What the runs hold

The table lists what each run simulates beyond its own figure, and what was done about it.

| Run | Content that the figure does not need | Kept or changed |
|---|---|---|
| Replica runs | The replica's dummy demuxes, 528 of its 998 transistors, whose devices behind the clock pins do not load the ring | Kept, because the runs measure the replica cell as drawn |
| Clock path | The two demuxes behind their clock inverters, 264 transistors in all (the word registers went first) | Removed, the demuxes are their clock-pin loads (`demux_clock`) as in the replica |
| Clock path | The DAC's two selector trees, 124 transistors | Kept, because no ideal source may stand in for the DAC |
| Pulse runs | The DAC (131 of 220 transistors), which only biases the cml2cmos and the generator input cells | Kept, for the same reason |
| Reset state | At tt, the typical replica under reset (9 CPU s) is solved at the same corner only to start the corner's own solution | Kept, because the ring's starting state would move |
| cml2cmos offsets | A 2 ps step on ramps of 2.1 ns | Raised to 5 ps |
| Sampler offsets | A ramp over ±24 mV, where the worst seed lies within ±12 mV | Narrowed to ±16 mV at the same 1 mV a clock |
| Idle run | A 2 ps step on a wave that is flat to 24 µV | Kept, because its start-up step is subtracted from the pulse |

A bias point shared by every deck, larger steps in the sampler and pulse runs, and a larger step in the ring runs were tried and dropped. The failure notes "One shared bias point for every block deck", "Block decks at a larger time step" and "Ring mismatch runs at a larger time step" give the figures.

## Figures before and after

The ring, reset-state and pulse decks are the same as before, so their figures are the same to every printed digit. The three changed decks were compared with the decks they replace at tt, each on the same inputs. The sampler ramp over ±16 mV gave every one of the 17 trip points to within 1e-10 V of the ramp over ±24 mV, because the input at every decision lies on the same millivolt grid. The cml2cmos ramp at 5 ps moved the trip points by at most 2 µV. The clock core without the word registers moved every delay of the table by at most 0.001 ps.

At tt, ss and ff every move is below 1 µV of offset and 1e-5 UI of timing margin or delay, so every figure holds at the precision of the Results table in the README. The table gives the figures that moved at all (schematic and model, model bench before on fbbc302 and after on the present code). Every other printed figure, the delay table in picoseconds and the ring's frequencies included, is unchanged.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `timing_margin_ui` | 0.236898 | 0.236896 | 0.209846 | 0.209847 | 0.223093 | 0.2231 |
| `timing_margin_slow_ui` | 0.248545 | 0.248553 | 0.271586 | 0.271585 | 0.223093 | 0.2231 |
| `timing_margin_fast_ui` | 0.236898 | 0.236896 | 0.209846 | 0.209847 | 0.248593 | 0.248592 |
| `crossing_spread_falling_ui` | 0.0611847 | 0.0611848 | | | | |
| `clock_path_delay_ui` | 0.509765 | 0.509763 | | | 0.53237 | 0.532369 |
| `clock_path_spread_ui` | 0.064844 | 0.0648488 | 0.0588519 | 0.0588509 | | |
| `c2c_offset_mv` | 0.0114495 | 0.0116206 | 0.01606 | 0.0164489 | 0.0106349 | 0.00989017 |
| `c2c_offset_worst_mv` | 10.6175 | 10.6178 | 10.6525 | 10.6522 | | |
| `c2c_offset_sigma_mv` | 5.07121 | 5.07118 | 5.05146 | 5.0513 | 5.1346 | 5.13462 |

The planted cml2cmos tail fault (`tests/faults/circuit_cml2cmos_tail.patch` applied to a copy) still fails the timing-margin row. At tt the model bench then gave a clock-path delay of 0.788 UI and a timing margin of −0.049 UI, against the 0.04 UI that the row needs.

The figures after the change at each corner are given below for reference.

| Figure | tt | ss | ff |
|---|---|---|---|
| `timing_margin_ui` (UI) | 0.237 | 0.210 | 0.223 |
| `ring_code_4ghz` | 460 | 416 | 568 |
| `sampler_offset_sigma_mv`, `sampler_offset_worst_mv` | 6.17, −9.89 | 4.87, −7.88 | 7.66, −11.89 |
| `c2c_offset_sigma_mv`, `c2c_offset_worst_mv` | 5.07, 10.62 | 5.05, 10.65 | 5.13, 10.76 |
| `clock_path_delay_ui`, `clock_path_spread_ui` | 0.510, 0.065 | 0.484, 0.059 | 0.532, 0.074 |
| `pulse_peak_mv`, `pulse_two_bit_error_pct` | 402.6, 2.19 | 435.3, 4.70 | 329.2, 1.66 |

## Clock path on clock-pin loads

The clock-path run now holds the demuxes as `demux_clock`, the clock inverters that load `ck0` and the divider output in the replica, in place of the demuxes without their word registers. The samplers stay whole, because their inputs load `dp` and `dn` and their kickback moves the crossings. Nothing behind a demux's clock inverter loads a clock net, but that inverter's output now drives only its wire, so its gate's Miller charge arrives a little sooner. The deck falls from 900 to 636 transistors.

Each row of the table is the clock-path run alone from the same reset state at the corner's code, before on 2a7dbbf and after on the present code, two runs at a time on a machine at a load of 3 to 6 (`/work/runs/clockpath`, schematic).

| Corner (code) | Largest delay move | Mean delay before, after | Spread before, after | CPU before, after |
|---|---|---|---|---|
| tt (460) | 0.018 ps | 0.509763, 0.509741 UI | 0.064849, 0.064716 UI | 133 s, 96 s |
| ss (416) | 0.013 ps | 0.483881, 0.483842 UI | 0.058851, 0.058839 UI | 127 s, 88 s |
| ff (568) | 0.037 ps | 0.532369, 0.532361 UI | 0.073755, 0.073763 UI | 134 s, 99 s |

Each of the 14 delays moved by less than 0.04 ps (0.0003 UI), so the timing margin moves in its fourth decimal at most. The README gives the model bench's figures from the CI run of this code.

## CPU of the bench

CPU minutes of the model bench with 16 seeds, each run on a machine shared with other runs (one-minute load average at the start and the end of the run in brackets). The runs before used 2 cores at tt and 1 at ss and ff, and the runs after used 2. The part columns are the bench's own `cpu_*_s` figures, in minutes, before and after.

| Corner | Before | After | Ring | Clock path | Offsets | Pulse |
|---|---|---|---|---|---|---|
| tt | 16.1 (2.8, 10.0) | 13.6 (8.3, 9.6) | 5.9, 5.9 | 5.4, 4.3 | 3.5, 2.2 | 1.1, 1.1 |
| ss | 13.2 (7.0, 5.0) | 12.6 (8.4, 10.5) | 5.0, 5.4 | 4.2, 3.8 | 2.9, 2.1 | 0.9, 1.1 |
| ff | 13.6 (4.1, 4.1) | 11.8 (7.5, 8.0) | 5.2, 5.2 | 4.4, 3.6 | 3.0, 1.9 | 0.9, 0.9 |

The ring and pulse decks did not change, so their spread between the runs before and after (up to 8%) shows what the load does. Against them, the clock path costs about a fifth less and the offsets about a third less.

The lane bench at tt (schematic, `python3 benches/lane.py --corner tt` with 2 cores for its block measurements) spent 10.1 CPU minutes in its block measurements, against about 11 in the CI run of 13a709f, and 32.3 CPU minutes in all. Without seeds its offset runs are short, so its block measurements are the ring and clock-path runs. The same run found code 460 and gave the lane's figures of the Results table in the README at their printed precision (no wrong bit after the fourth of 128, eye 322.0 mV, centring 0.034 UI, energy 0.303 pJ/bit, model agreement 0.6% and 2.2%, AMI agreement 0.89%).

The block measurements still cost 12 to 14 CPU minutes a corner with the seeds and about 10 without, and the six replica runs are about half of that. They measure the replica cell as drawn, so they follow the cell. A replica with clock-pin dummies in place of its dummy samplers, demuxes and generator (about 300 transistors in place of 998) would take roughly half of the ring's cost away with no change to the bench, by an estimate from the transistor counts.
