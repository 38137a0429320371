# Late select one chain cell wide

With `hps` kept on taps 1 and 3 (two cells, to catch the ring's edge after a 0.5 UI step) and `hps_late` taken from taps 3 and 4 (one cell), the two selects were 76 and 42 ps wide at ff on the drawn cells, and 83 and 41 ps on seed 11. Realignment margin runs at ff (`benches/realign_margin.py`, seeds 0 and 11, schematic, /work/runs/realign/try4):

| Seed, code | Ring path open, worst UI | `ck0` count error, burst 1, burst 2 | Release to ph0 toggle |
|---|---|---|---|
| 0, 565 | 0.055 UI | -1, 0 | 49.6 ps |
| 11, 500 | 0.043 UI | -2, -2 | 54.4 ps |

Both runs lost `ck0` edges. On seed 0 one ring period in the PRBS bits of burst 1 lasted 366 ps, a lost toggle. After a release the late branch takes about 50 ps at ff to carry ph0 past mid-rail (0.4 UI, the median from the fall of `hps` to the next ph0 crossing in the preamble), because the stage leaves the regenerative hold with its line b partner. `hps_late` must stay high until that toggle is through, or the ring's own path hands ph0 back to the phase it had. A 42 ps late select ends first. The late select must be at least about 0.45 UI wide at ff, and with a hold of at least 0.55 UI the two together leave no open time, so this pair was dropped. On seed 11 the release itself alternates by 15 ps between rising and falling transitions (generator mismatch) and the cml2cmos output by 12 ps more, so its short UIs are about 105 ps long.
