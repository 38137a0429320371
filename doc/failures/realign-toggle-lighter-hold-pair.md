# Lighter hold pair in the realignment stage, kept out of the cells

A lighter hold pair in the realignment stage of `cells/mo.spice`, with MOS gate loads on ring stage 4 to keep the ring's frequency, kept every `ck0` edge on all 16 mismatch seeds at ff, where the cells of the chain loads lose edges on seeds 10 and 11. It was tried on a copy of the cells and is not in them, because it moves the ring's frequency against code by 0.4 to 0.6% at tt and 1.4 to 1.7% at ss, moves the trained trim at ff from 14 to 24 (7 codes left above it), and its typical reset operating point hung at code 682 in some trial runs. None of the mismatch bench, the lanes at tt and ss, the edge bench, the doubled-wire lane or the phase-step sweep ran on it.

## The trial

The realignment stage's hold pair (the cross-coupled devices of the hold branch) was halved to 4 fins, half a ring input, with its enables at 12 fins (pmos) and 8 fins (nmos). After each release the late branch has to charge ph0 and ph4, and the hold pair's drains and gates are part of that load, so the lighter pair cuts the time from the release to the ph0 toggle from 42.4 to 33.5 ps at ff on the drawn lane. The lighter load would also shorten the ring's half period by about 5 ps (4.5% fast at the drawn code, failure note "Lighter hold pair in the realignment stage"), so the outputs of ring stage 4 (ph7 and ph3) got MOS gate loads of 3 + 3 fins with their channels on the rails. Stage 4 is used because stages 2 and 3 set the hold's match to generator cells 2 and 3, and the generator is left as it was, so `hps` and `hps_late` keep their widths. The new devices come last in the cell, so the mismatch draws of every other device in it are unchanged.

| Figure at ff, drawn lane, code 564 | Present cells | Trial cells |
|---|---|---|
| Realignment stage, ring stages 2, 3, 4 in the gap | 25.9, 31.5, 41.7, 26.2 ps | 22.7, 30.2, 42.1, 30.5 ps |
| Ring half period in the gap | 125.2 ps | 125.6 ps |
| Generator cell 4 | 27.0 ps | 27.0 ps |
| Release to toggle | 42.4 ps | 33.5 ps |

Over the 16 seeds at ff the ring's half period at each seed's code is 0.04 to 0.58% longer than on the cells before. The codes that the mismatch bench found on the cells before were kept, and the mismatch bench was not rerun on these cells. `python3 benches/realign_margin.py --corner ff --codes /work/runs/mm_before/ff.out` on these cells (schematic, run folder /work/runs/toggle/final/ff, seeds 10 and 11 from the same cells in /work/runs/toggle/C5/ff) gives:

| Seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | Realigned edge spread (ps) | After the step (UI) | `ck0` count error | Narrowest `ck0` (ps) | Ring half period (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 564 | 72.5 | 70.2 | 0.018 | 33.5 | 12.3 | 0.008 | +0, +0 | 119.3 | 125.6 | 127 |
| 1 | 635 | 67.2 | 69.2 | 0.000 | 35.1 | 13.3 | 0.008 | +0, +0 | 107.1 | 125.5 | 122 |
| 2 | 634 | 78.6 | 75.3 | 0.000 | 33.8 | 10.2 | 0.001 | +0, +0 | 117.2 | 125.4 | 117 |
| 3 | 463 | 77.8 | 84.0 | 0.000 | 35.4 | 14.2 | 0.006 | +0, +0 | 116.1 | 125.4 | 114 |
| 4 | 500 | 82.8 | 84.9 | 0.000 | 33.6 | 14.1 | 0.006 | +0, +0 | 102.6 | 125.2 | 108 |
| 5 | 603 | 70.4 | 76.6 | 0.000 | 31.6 | 12.2 | 0.007 | +0, +0 | 110.0 | 125.6 | 136 |
| 6 | 425 | 71.4 | 78.4 | 0.002 | 33.3 | 18.3 | 0.013 | +0, +0 | 117.5 | 125.6 | 139 |
| 7 | 692 | 71.4 | 68.7 | 0.018 | 30.6 | 13.6 | 0.008 | +0, +0 | 114.4 | 125.8 | 124 |
| 8 | 545 | 77.8 | 68.5 | 0.025 | 33.3 | 19.0 | 0.010 | +0, +0 | 116.7 | 125.5 | 132 |
| 9 | 563 | 74.7 | 80.4 | 0.000 | 35.1 | 9.6 | 0.001 | +0, +0 | 114.9 | 125.7 | 119 |
| 10 | 544 | 90.9 | 93.5 | 0.000 | 39.7 | 22.6 | 0.005 | +0, +0 | 104.4 | 125.7 | 123 |
| 11 | 500 | 77.8 | 83.8 | 0.000 | 35.0 | 26.3 | 0.013 | +0, +0 | 95.6 | 125.6 | 108 |
| 12 | 506 | 78.9 | 60.4 | 0.008 | 38.6 | 8.3 | 0.001 | +0, +0 | 119.1 | 125.4 | 130 |
| 13 | 570 | 80.3 | 77.0 | 0.000 | 35.3 | 9.7 | 0.004 | +0, +0 | 119.2 | 125.5 | 138 |
| 14 | 515 | 73.4 | 76.7 | 0.000 | 31.1 | 15.9 | 0.010 | +0, +0 | 110.4 | 125.3 | 140 |
| 15 | 766 | 72.3 | 80.3 | 0.000 | 28.8 | 20.3 | 0.013 | +0, +0 | 117.4 | 125.2 | 137 |
| 16 | 529 | 71.2 | 68.8 | 0.000 | 33.9 | 7.4 | 0.006 | +0, +0 | 120.4 | 124.8 | 126 |

No seed gains or loses a `ck0` edge at ff, where seeds 10 and 11 lost edges on the cells before. The release-to-toggle time is 28.8 to 39.7 ps over the seeds, so the target of at most about 30 ps is met on seed 15 alone. Seed 10, with the widest hold, keeps its edges with a 39.7 ps toggle. The open time is still not met on any seed (0.025 UI at most, seed 8), and the realigned edge spread grew (26.3 ps at most, seed 11, against 124.7 ps on seed 10 before and 23.2 ps on seed 11).

The whole transistor lane as drawn at ff (`signoff sim signoff/lane.toml lane --corner ff`, schematic, build/signoff/lane.sim.lane/spec/lane/ff) meets every locked row: 0 wrong bits after the fourth of 127 compared, centring 0.070 UI (0.054 UI on the cells before), eye height 284 mV, eye width 0.96 UI and 0.496 pJ/bit. The bring-up found code 569 (565 before) and the phase loop trim 24 (14 before). The realigned edge now lands about 10 ps earlier after each transition (`realign_delay_ps` 77 against 87 ps on the drawn lane at ff), and the loop adds that back with the trim, so 7 of the 31 trim codes are left above it.

At tt and ss the drawn lane and seeds 10 and 11 were run at their codes from the mismatch bench (`python3 benches/realign_margin.py --corner C --codes /work/runs/mm_before/C.out --only 0,10,11`, schematic, run folders /work/runs/toggle/final/tt and ss). The other 13 seeds at tt and ss were not run.

| Corner, seed | Code | `hps` max (ps) | `hps_late` max (ps) | Open, worst UI (UI) | Release to toggle (ps) | After the step (UI) | `ck0` count error | Narrowest `ck0` (ps) | Ring half period (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt, drawn | 462 | 69.1 | 67.4 | 0.014 | 33.4 (41.4 before) | 0.006 | +0, +0 | 119.1 | 124.6 (125.2 before) |
| tt, 10 | 456 | 82.0 | 79.9 | 0.000 | 33.9 (41.9) | 0.010 | +0, +0 | 113.4 | 124.3 (125.0) |
| tt, 11 | 420 | 73.2 | 77.0 | 0.000 | 33.7 (42.5) | 0.002 | +0, +0 | 101.3 | 124.5 (125.0) |
| ss, drawn | 419 | 63.4 | 64.6 | 0.010 | 34.9 (41.8) | 0.018 | +0, +0 | 98.1 | 123.4 (125.2) |
| ss, 10 | 414 | 70.0 | 71.0 | 0.000 | 35.3 (43.2) | 0.007 | +0, +0 | 105.8 | 122.9 (125.0) |
| ss, 11 | 393 | 65.1 | 69.8 | 0.000 | 33.9 (42.1) | 0.009 | +0, +0 | 98.8 | 123.3 (125.0) |

Every run keeps every `ck0` edge, and the toggle is 8 ps shorter than before at both corners. The stage-4 loads were sized at ff, however, and the ring runs 0.4 to 0.6% fast at tt and 1.4 to 1.7% fast at ss at the same code, which was not traced. At ss that is more than the codes can be trusted for, so the mismatch bench must be rerun on these cells at tt and ss (and the seeds' codes taken from it) before the figures above stand. The lanes at tt and ss, the `realign`, `edge` (whose `ck90` spacing depends on the realignment stage's share of the half period), `replica_match`, `ring_mismatch` and phase-step benches were not run on these cells.

## What is needed

The trial has to be finished before the change can go into the cells: the stage-4 loads sized at tt and ss as well as at ff, the mismatch bench rerun on the new cells for every seed's code, the margin bench over the 16 seeds at tt and ss at those codes, the lanes and the doubled-wire lane at every corner with the trim's headroom, and the edge bench. The reset operating point must converge from the typical guess in every bench that starts from it.
