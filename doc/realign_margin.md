# Realignment margin

The muxed oscillator realigns its ring on every data transition with two select pulses from the generator. While `hps` is high the realignment stage holds ph0 and ph4 in a regenerative latch, so a ring edge that arrives early waits for the release. When `hps` falls (the release), `hps_late` rises and the stage's late branch drives ph0 from the inverted ph2, which toggles ph0 unless it toggled within the last two ring stages. That branch also takes in a ring edge that arrives after the release. Once `hps_late` falls the ring runs on its own path until the next transition. Each pulse is two generator cells wide: `hps` from tap 1 to tap 3 and `hps_late` from tap 3 to tap 5.

Three timings bound the two pulses, and this testbench measures each of them on transistors:

- `hps` must be long enough to hold the ring's edge after a 0.5 UI phase step, which arrives 62.5 ps before the release.
- The gap from one release to the next hold must let the late branch carry ph0 past mid-rail, or the hold pulls it back and the ring stalls. The release-to-toggle time is about 40 ps at ff on the drawn cells. Mismatch in the generator and the cml2cmos makes the releases after rising and after falling transitions alternate, 118 and 132 ps apart on seed 11 at ff, which shortens every second UI.
- `hps_late` must last until that toggle is through and must end before the toggle returns through two ring stages to ph2.

## Generator cells against ring stages

Each generator cell is a ring cell (`starved_inv`), so a cell delays as the ring stage whose load it carries. Every chain node used to drive two whole ring-cell inputs, while the ring's nodes carry different loads stage by stage. Chain cells 2, 3 and 4 now carry the loads of ring stages 2, 3 and 4, so that `hps` (cells 2 and 3) lasts as long as an edge takes from ph0 to ph2, the path that the late branch reads. Loads on each node, in fins of gate and of drain, for line a, which line b and the generator's b chain repeat:

| Node | Gates | Drains | Wire loads |
|---|---|---|---|
| ph5, ring stage 2 | next cell 16, balance inverter 6, keeper 4: 26 | cell 16, keeper 4, reset device 4: 24 | 1 |
| ph2, ring stage 3 | next cell 16, clock buffer cell 16, late branch 16 (in stacks), keeper 4: 52 | 24 | 1 |
| ph7, ring stage 4 | realignment stage line b 16 (in stacks), keeper 4: 20 | 24 | 1 |
| d2, before | next cell 16, spare cell 16, keeper 4: 36 | cell 16, keeper 4, reset drain 4: 24 | 1 |
| d3, before | next cell 16, tap buffer 16, keeper 4: 36 | 24 | 1 |
| d4, before | next cell 16, spare cell 16, keeper 4: 36 | 24 | 1 |
| d2, now | next cell 16, MOS load 3 + 3, keeper 4: 26 | 24 | 1 |
| d3, now | next cell 16, tap buffer 16, MOS load 4 + 4, keeper 4: 44 | 24 | 1 |
| d4, now | next cell 16, keeper 4: 20 | 24 | 1 |

The extra gates are MOS loads with their channels on the rails. Spare inverters in their place kept the reset operating point from converging (failure note "Generator chain loads as spare inverters"). Tap 3 carries 4 + 4 fins for the 8 + 8 of the late branch, because the late branch's gates sit in stacks and load ph2 less. With 8 + 8 fins cell 3 took 46.8 ps at ff against stage 3's 41.7 ps.

Delays of the lane as drawn, each the mean over both lines of every input crossing to the next opposite output crossing, from the realignment margin runs (schematic). Ring stages are timed in the gap between the bursts, generator cells over both bursts.

| Corner, cells | Ring stages 2, 3, 4 (ps) | Generator cells 2, 3, 4 (ps) | Stages 2 + 3 | Cells 2 + 3 | Realignment stage | Trim cell, cell 5 | `hps`, `hps_late` widest |
|---|---|---|---|---|---|---|---|
| tt, before | 31.2, 39.7, 26.2 | 37.4, 36.1, 35.5 | 70.9 | 73.5 | 28.1 | 28.1, 36.9 | 75.1, 86.6 |
| tt, now | 31.2, 39.7, 26.2 | 31.0, 39.4, 26.7 | 70.9 | 70.4 | 28.1 | 28.2, 34.2 | 70.2, 67.6 |
| ss, before | 30.9, 37.0, 25.8 | 36.4, 34.3, 33.8 | 67.9 | 70.7 | 31.4 | 27.6, 35.2 | 68.5, 82.9 |
| ss, now | 30.9, 37.0, 25.8 | 30.7, 36.9, 26.3 | 67.9 | 67.6 | 31.4 | 27.7, 32.2 | 64.1, 64.7 |
| ff, before | 31.5, 41.7, 26.2 | 39.0, 37.6, 36.9 | 73.2 | 76.6 | 25.9 | 29.7, 38.4 | 80.1, 91.8 |
| ff, now | 31.5, 41.7, 26.2 | 31.7, 41.5, 27.0 | 73.2 | 73.2 | 25.9 | 29.8, 35.8 | 73.4, 70.0 |

## Testbench

`benches/realign_margin.py` runs the lane's clock path for the lane as drawn and for each of the 16 mismatch seeds (seeds 1 to 16, delvtrand of 15 mV / √nfin on every transistor) at each seed's own code. The deck is the lane top cut to the cml2cmos, the generator, the ring, the clock buffer, samplers A, B and E, the three demuxes and the word divider, with their wire loads, as the phase-step sweep cuts it. The demuxes are then cut to what their clock pins see (`sim/mismatch.clock_load`). The draws are those of the lane for the same instance paths (`xlane.xgen`, `xlane.xmo`, `xlane.xck`, `xlane.xc2c`, ...), and the DAC and bias block take the mismatch bench's copies, so a seed's ring runs at the frequency that the mismatch bench found for it. The codes are read from the mismatch bench's output at the same corner (the last `seed N: bring-up gives code C` line of each seed, and the drawn rings' code).

The CTLE is replaced by its output levels with the driver held at 0 and at 1, each behind 300 Ω (scaled with the corner), as in the phase-step sweep. The ring starts from the reset state as in the lane.

| Segment | Length |
|---|---|
| Lead-in, reset released at 0.1 ns | 0.5 ns |
| Burst 1 | 8 preamble bits (1010) and 16 PRBS7 bits |
| Idle gap | 16 UI plus the 0.5 UI step |
| Burst 2 | 8 preamble bits and 8 PRBS7 bits |
| Tail | 0.3 ns |

| Figure | Definition |
|---|---|
| `generator_cellN_ps`, `ring_stageN_ps` | Cell and stage delays as in the table above |
| `hps_max_ps_B`, `hpl_max_ps_B` | Widest pulse of `hps` and `hps_late` at vdd/2 in burst B |
| `open_min_ui_B` | Shortest time with both selects below vdd/2, in the UI windows of the preamble. Each window starts where a preamble transition's hold starts and lasts one UI |
| `toggle_ps_B` | Median time from each release in the preamble to the next ph0 crossing |
| `realign_delay_ps_B`, `realign_spread_ps_B` | Mean and peak-to-peak delay from each transition of the cml2cmos output to the next ph0 crossing, from the third transition of the burst |
| `step_capture_ui` | Mean delay of burst 2 against burst 1. A step that was not caught leaves the ring off by the step |
| `ck0_count_error_B` | Rising `ck0` edges from the fifth bit to the end of the burst, less one for each 2 UI, with the window's ends moved midway between `ck0` edges |
| `narrowest_ck0_ps_B` | Narrowest `ck0` pulse in burst B |

A seed fails if it gains or loses a `ck0` edge, leaves a `ck0` pulse narrower than 0.3 UI, lands the realigned edge more than 0.1 UI off after the step, or leaves the ring's path open for less than 0.25 UI in any UI of a preamble. The output lists the seeds that lose clock edges (`seeds_losing_clock`) apart from those that fail on the open time alone.

## Running it

The codes come from the mismatch bench, so run it first at the same corner:

```
make ring-mismatch CORNER=ff
make realign-margin CORNER=ff CORES=2
```

`make ring-mismatch` keeps its output in `build/ring_mismatch/ff/ring_mismatch.out`, and `MISMATCH_LOG` points the margin bench at another output. The runs go to `build/realign_margin/ff`, one folder a seed. `--only 4,11` runs chosen seeds and `--measure-only` measures the runs already in the folder again.

## Results

Every figure here is from the schematic in ngspice. The runs took each seed's code from the mismatch bench's runs on the cells of 47aaab2 (`python3 benches/ring_mismatch.py --corner C` at tt, ss and ff, outputs kept in /work/runs/mm_before). The ring, the clock buffer and the select lines' loads are the same on both sets of cells, so those codes hold for both. "Now" is `benches/realign_margin.py --corner C --codes <that output>` on the cells of 4c295d0, run folders /work/runs/realign/final/C. "Before" is the same bench on the cells of 47aaab2, seeds 0 to 7 at ff (the run was stopped there to free cores for the lanes) and the drawn lane and seed 11 at tt and ss, run folders /work/runs/realign/base_C.

| Corner, cells | Seeds | `hps` widest | `hps_late` widest | Ring path open, worst UI | Release to toggle | Worst realigned edge after the step | Seeds that lose `ck0` edges |
|---|---|---|---|---|---|---|---|
| ff, before | 1 to 7 | 94.0 ps | 203.6 ps | 0 | 37 to 46 ps (seed 4 stalled) | 1.61 UI (seed 4) | 1 of 7 (seed 4) |
| ff, now | 1 to 16 | 92.4 ps | 92.2 ps | 0 (0.007 UI on the best seed) | 37 to 48 ps | 0.40 UI (seed 10) | 2 of 16 (seeds 10 and 11) |
| tt, before | 11 | 81.0 ps | 202.7 ps | 0 | 39 to 43 ps | 0.03 UI | 0 of 1 |
| tt, now | 1 to 16 | 82.9 ps | 80.2 ps | 0 | 37 to 45 ps | 0.07 UI (seed 10) | 0 of 16 |
| ss, before | 11 | 71.5 ps | 96.7 ps | 0 | 39 to 40 ps | 0.00 UI | 0 of 1 |
| ss, now | 1 to 16 | 71.1 ps | 74.8 ps | 0 (0.030 UI on the best seed) | 39 to 45 ps | 0.01 UI | 0 of 16 |

The open-time target of 0.25 UI is not met at any corner (see Open time against capture). On the cells before, `hps_late` merged across two UIs on seed 6 (203.6 ps) and stalled the ring on seed 4 at ff. On seed 11 at tt it merged as well (202.7 ps). With the chain loads `hps_late` is 18 to 22 ps shorter on the drawn lane at every corner (91.8 to 70.0 ps at ff), no late pulse merges on any seed, and seed 4 keeps every edge. `hps` is 4 to 7 ps shorter. Seeds 10 and 11 at ff still lose edges.

### ff, now

| Seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | Realigned edge spread (ps) | After the step (UI) | `ck0` count error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 564 | 73.4 | 70.0 | 0.000 | 42.4 | 10.2 | 0.003 | +0, +0 | 85 |
| 1 | 635 | 68.9 | 69.2 | 0.000 | 43.8 | 9.2 | 0.001 | +0, +0 | 80 |
| 2 | 634 | 79.4 | 75.7 | 0.000 | 42.4 | 5.3 | 0.005 | +0, +0 | 99 |
| 3 | 463 | 78.7 | 83.6 | 0.000 | 47.3 | 52.0 | 0.051 | +0, +0 | 95 |
| 4 | 500 | 83.7 | 84.5 | 0.000 | 44.1 | 12.6 | 0.002 | +0, +0 | 91 |
| 5 | 603 | 71.9 | 76.3 | 0.000 | 39.9 | 10.1 | 0.000 | +0, +0 | 89 |
| 6 | 425 | 72.6 | 78.6 | 0.000 | 42.5 | 13.1 | 0.005 | +0, +0 | 84 |
| 7 | 692 | 72.4 | 69.1 | 0.000 | 38.9 | 10.6 | 0.001 | +0, +0 | 85 |
| 8 | 545 | 78.8 | 68.8 | 0.007 | 41.9 | 17.3 | 0.000 | +0, +0 | 94 |
| 9 | 563 | 75.5 | 80.6 | 0.000 | 43.7 | 7.2 | 0.008 | +0, +0 | 88 |
| 10 | 544 | 92.4 | 92.2 | 0.000 | 47.9 | 124.7 | 0.398 | -3, -3 | 76 |
| 11 | 500 | 79.0 | 85.2 | 0.000 | 45.7 | 23.2 | 0.018 | -1, +0 | 82 |
| 12 | 506 | 80.1 | 61.0 | 0.001 | 45.8 | 8.9 | 0.004 | +0, +0 | 87 |
| 13 | 570 | 81.4 | 76.4 | 0.000 | 43.9 | 9.2 | 0.002 | +0, +0 | 90 |
| 14 | 515 | 74.3 | 76.9 | 0.000 | 38.6 | 20.5 | 0.005 | +0, +0 | 87 |
| 15 | 766 | 73.3 | 79.9 | 0.000 | 36.6 | 20.6 | 0.006 | +0, +0 | 85 |
| 16 | 529 | 72.2 | 69.0 | 0.000 | 42.6 | 7.9 | 0.009 | +0, +0 | 87 |

### ff, before

| Seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | Realigned edge spread (ps) | After the step (UI) | `ck0` count error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 564 | 80.1 | 91.8 | 0.000 | 40.6 | 10.9 | 0.004 | +0, +0 | 77 |
| 1 | 635 | 75.9 | 85.8 | 0.000 | 41.8 | 7.8 | 0.001 | +0, +0 | 87 |
| 2 | 634 | 82.0 | 95.6 | 0.000 | 40.6 | 8.2 | 0.002 | +0, +0 | 83 |
| 3 | 463 | 85.6 | 107.0 | 0.000 | 45.9 | 36.8 | 0.024 | +0, +0 | 78 |
| 4 | 500 | 94.0 | 108.4 | 0.000 | 491.0 | 124.2 | 1.614 | -3, -3 | 75 |
| 5 | 603 | 76.8 | 97.6 | 0.000 | 37.9 | 12.4 | 0.002 | +0, +0 | 79 |
| 6 | 425 | 82.5 | 203.6 | 0.000 | 39.3 | 13.3 | 0.009 | +0, +0 | 90 |
| 7 | 692 | 79.5 | 97.0 | 0.000 | 36.8 | 11.5 | 0.000 | +0, +0 | 90 |

### tt, now

| Seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | Realigned edge spread (ps) | After the step (UI) | `ck0` count error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 462 | 70.2 | 67.6 | 0.000 | 41.4 | 6.5 | 0.002 | +0, +0 | 84 |
| 1 | 526 | 65.8 | 66.5 | 0.000 | 42.7 | 6.0 | 0.004 | +0, +0 | 85 |
| 2 | 520 | 75.7 | 73.2 | 0.000 | 41.4 | 6.4 | 0.007 | +0, +0 | 83 |
| 3 | 378 | 75.0 | 80.2 | 0.000 | 43.2 | 6.2 | 0.003 | +0, +0 | 81 |
| 4 | 415 | 78.7 | 79.7 | 0.000 | 42.6 | 10.4 | 0.001 | +0, +0 | 86 |
| 5 | 487 | 69.0 | 74.1 | 0.000 | 40.3 | 8.8 | 0.003 | +0, +0 | 95 |
| 6 | 357 | 68.7 | 74.5 | 0.000 | 41.5 | 7.4 | 0.001 | +0, +0 | 81 |
| 7 | 551 | 68.8 | 66.6 | 0.000 | 39.0 | 9.1 | 0.004 | +0, +0 | 76 |
| 8 | 461 | 73.1 | 66.8 | 0.000 | 40.9 | 10.8 | 0.004 | +0, +0 | 84 |
| 9 | 459 | 72.1 | 76.9 | 0.000 | 42.9 | 5.4 | 0.007 | +0, +0 | 86 |
| 10 | 456 | 82.8 | 79.8 | 0.000 | 41.9 | 49.9 | 0.069 | +0, +0 | 90 |
| 11 | 420 | 73.6 | 76.5 | 0.000 | 42.5 | 17.5 | 0.002 | +0, +0 | 82 |
| 12 | 419 | 75.5 | 59.1 | 0.000 | 45.3 | 6.2 | 0.006 | +0, +0 | 81 |
| 13 | 456 | 77.9 | 72.4 | 0.000 | 42.0 | 5.4 | 0.005 | +0, +0 | 84 |
| 14 | 421 | 71.8 | 74.7 | 0.000 | 38.3 | 13.6 | 0.003 | +0, +0 | 84 |
| 15 | 611 | 69.8 | 76.3 | 0.000 | 37.1 | 14.8 | 0.001 | +0, +0 | 79 |
| 16 | 431 | 69.2 | 67.0 | 0.000 | 42.1 | 7.4 | 0.011 | +0, +0 | 89 |

### ss, now

| Seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | Realigned edge spread (ps) | After the step (UI) | `ck0` count error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 419 | 64.1 | 64.7 | 0.000 | 41.8 | 2.4 | 0.003 | +0, +0 | 88 |
| 1 | 480 | 59.1 | 63.5 | 0.030 | 41.2 | 5.0 | 0.006 | +0, +0 | 89 |
| 2 | 470 | 68.0 | 70.0 | 0.000 | 42.4 | 6.7 | 0.009 | +0, +0 | 94 |
| 3 | 351 | 67.9 | 74.8 | 0.000 | 43.4 | 4.3 | 0.005 | +0, +0 | 87 |
| 4 | 385 | 71.0 | 73.5 | 0.000 | 41.7 | 5.0 | 0.001 | +0, +0 | 90 |
| 5 | 439 | 61.5 | 70.8 | 0.000 | 41.3 | 5.7 | 0.004 | +0, +0 | 92 |
| 6 | 340 | 63.0 | 69.4 | 0.008 | 41.0 | 4.2 | 0.003 | +0, +0 | 88 |
| 7 | 478 | 62.0 | 63.6 | 0.006 | 40.3 | 6.4 | 0.005 | +0, +0 | 84 |
| 8 | 432 | 65.6 | 63.9 | 0.002 | 42.0 | 5.0 | 0.004 | +0, +0 | 87 |
| 9 | 422 | 65.4 | 71.0 | 0.000 | 42.5 | 4.1 | 0.008 | +0, +0 | 83 |
| 10 | 414 | 70.6 | 71.0 | 0.000 | 43.2 | 6.7 | 0.007 | +0, +0 | 84 |
| 11 | 393 | 65.8 | 69.7 | 0.000 | 42.1 | 11.6 | 0.000 | +0, +0 | 82 |
| 12 | 392 | 65.8 | 56.3 | 0.014 | 45.2 | 7.5 | 0.005 | +0, +0 | 78 |
| 13 | 401 | 71.0 | 69.3 | 0.000 | 42.7 | 3.3 | 0.004 | +0, +0 | 78 |
| 14 | 390 | 65.1 | 68.8 | 0.000 | 40.6 | 4.1 | 0.003 | +0, +0 | 77 |
| 15 | 524 | 62.5 | 71.7 | 0.000 | 39.3 | 6.7 | 0.001 | +0, +0 | 75 |
| 16 | 394 | 63.5 | 64.1 | 0.002 | 41.4 | 5.2 | 0.010 | +0, +0 | 73 |

## Open time against capture

The open time is not met at any corner: with the present cells the two selects overlap or abut in every UI of the preamble on every seed (0.030 UI at most, seed 1 at ss). Three pairs of widths were tried at ff on the drawn lane and seed 11, each recorded in a failure note:

| Selects | `hps`, `hps_late` at ff (ps) | Ring path open | What failed | Failure note |
|---|---|---|---|---|
| Taps 2 to 3 and 3 to 4 | 26, 39 to 41 | 0.45 UI | the short `hps` fell 15 ps early and the realigned edge landed 0.11 UI off after the step | "Select pulses one chain cell wide" |
| The same, `hps` XOR reordered | 35 to 37, 37 to 39 | 0.40 UI | 5 `ck0` edges lost after the 0.5 UI step, with a 0.3 ps `ck0` pulse | "Select pulses one chain cell wide" |
| Taps 1 to 3 and 3 to 4 | 76 to 83, 41 to 42 | 0.04 to 0.06 UI | a lost toggle in PRBS bits on both seeds | "Late select one chain cell wide" |

Together they bound the pulses. The hold must catch the ring's edge 62.5 ps before the release after a 0.5 UI step, so it must be about 0.55 UI wide. The late select must stay high until the late branch has carried ph0 past mid-rail, which takes 37 to 48 ps at ff and 37 to 45 ps at tt over the 16 seeds (`toggle_ps`), so it must be about 0.4 UI wide. The two then fill the UI, and a quarter of a UI of open time can only come from a faster toggle after the release. That toggle is set by the realignment stage, which leaves its regenerative hold through three series devices on each side while its line b partner leaves the same hold. A change there (`cells/mo.spice`) moves every seed's code and the replica. A lighter hold pair kept every seed's edges at ff in a trial on a copy of the cells, which is not in the cells yet (failure note "Lighter hold pair in the realignment stage, kept out of the cells").

The seeds that still lose clock edges at ff, 10 and 11, fail on the other bound. Seed 10's hold is 92 ps wide against 73 ps on the drawn lane, because its generator cells are slow against its ring, and the 33 ps left before the next hold is shorter than the toggle. On seed 11 the releases alternate 118 and 132 ps apart, and one toggle in the short UIs was lost. The spread of the hold over the seeds (69 to 92 ps at ff) is the mismatch of the two chain cells and the select path, about 7% sigma, which only larger starving devices in the generator would cut ("majolica-lock architecture", Clock path, Matching).

## Lanes on the nominal die

The whole transistor lane as drawn, run with `signoff sim signoff/lane.toml lane --corner C` on the cells of 4c295d0 (schematic, run folders /work/runs/realign/lane_C), at the code that the logic's bring-up finds on the model and the trim that its phase loop finds on the model's votes. "Before" is the CI run of b7bba31 (README, Results).

| Figure | tt, before | tt, now | ss, before | ss, now | ff, before | ff, now | Limit |
|---|---|---|---|---|---|---|---|
| DAC code found | 462 | 462 | 419 | 419 | 565 | 565 | |
| Phase trim found | 16 | 18 | 18 | 20 | 11 | 14 | 0 to 31 |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Bits compared | 127 | 127 | 128 | 128 | 127 | 127 | at least 120 |
| Worst sampling edge from its burst's eye centre | 0.033 UI | 0.032 UI | 0.052 UI | 0.048 UI | 0.061 UI | 0.054 UI | at most 0.1 UI |
| Sampling-edge spread, half peak to peak, worst burst | 0.026 UI | 0.027 UI | 0.026 UI | 0.025 UI | 0.043 UI | 0.038 UI | |
| Clock-path delay, mean and spread | 0.504, 0.084 UI | 0.501, 0.082 UI | 0.522, 0.084 UI | 0.517, 0.092 UI | 0.484, 0.093 UI | 0.485, 0.081 UI | |
| Energy | 0.433 pJ/bit | 0.433 pJ/bit | 0.386 pJ/bit | 0.385 pJ/bit | 0.494 pJ/bit | 0.494 pJ/bit | at most 1.6 pJ/bit at tt |
| Lane bench CPU | 14.1 min | 14.7 min | 13.7 min | 14.2 min | 14.5 min | 14.6 min | |

Every locked row of the lane bench is met at the three corners. The phase loop settled two or three codes higher than before at every corner. Cells 2 and 3 now take 2.8 to 3.4 ps less than before, so the release on tap 3 and every ring edge after it come that much earlier, and the loop puts back 0.02 to 0.03 UI of trim (0.008 to 0.009 UI a code), which leaves the clock-path delay at the trained trim within 0.005 UI of before. The `realign`, `model`, `edge`, `long_lane`, `lane_doubled` and `ring_mismatch` benches were not rerun on the new cells, nor the phase-step sweep at tt and ss.

## Phase steps at ff

The phase-step sweep moves burst 2 over a whole UI in 0.05 UI steps on a reduced lane at trim 16 (`python3 benches/phase_step.py --corner ff --code 565 --cores 2`, on the cells of 4c295d0, run folder /work/runs/realign/phase_step, schematic). The page "Burst phase-step sweep" keeps the run on the cells before (code 568, cells of 8ab3221). All 21 steps pass, as they did there: no `ck0` or `ck180` edge gained or lost, no clock out of turn, no wrong bit after the fourth of 24, and the narrowest clock pulse 108.4 ps (101.6 ps before). The runs took 21.2 CPU minutes against 28.7 before.

One column moved. The worst sampling edge from its burst's eye centre reads 0.128 to 0.142 UI at 8 of the 21 steps (0 to 0.15, 0.60 and 0.90 to 1.00 UI) and 0.038 UI at the others, where every step read 0.038 UI before. At steps 0, 0.5 and 0.95 UI the sampling edges of burst 2 lie at the same places in their bits, 0.47 to 0.54 UI after each bit's start from the third bit on, so the difference lies in the eye centre that the sweep finds for burst 2 on the CTLE stand-in and not in the clock. The cause was not traced, and the lanes above, which judge the centring row, meet it at every corner.

## CPU

The bench is new. A run of one seed costs 73 to 99 CPU seconds, the levels and the reset state 0.1 to 0.2 CPU minutes, and the drawn lane with 16 seeds 24.0 CPU minutes at tt and ss and 24.9 at ff (the runs of /work/runs/realign/final, on 1 core at tt and ff and 2 at ss, under a load average of 5 to 9 on 8 cores). The wall time is the CPU time over the cores given to it.

The chain loads change the generator inside every lane deck. The `lane` bench took 14.7, 14.2 and 14.6 CPU minutes at tt, ss and ff on the new cells (10.3, 9.6 and 9.6 of them the transient, `signoff sim signoff/lane.toml lane --corner C`), against 14.1, 13.7 and 14.5 CPU minutes at tt, ss and ff (8.9, 8.6 and 9.2 the transient) in the CI run of b7bba31 on the cells before (README, Results, the CPU table). CPU times swing by up to 40% with the load, so the two sets agree within that. The lane has 8 transistors fewer (2112): two spare cells a line left the chain and four MOS loads a line came in.
