# Select pulses one chain cell wide

To leave the ring's own path open in every UI of the preamble, `hps` was taken from taps 2 and 3 and `hps_late` from taps 3 and 4, so that each pulse lasts one chain cell. The tap buffers moved from taps 1 and 5 to taps 2 and 4, and the spare cells the other way, so every chain node kept its load and the release (the fall of `hps` on tap 3) kept its place.

With the `hps` XOR's stacks in their old order (the gate that fires each edge at the rail end), `hps` came out 26 ps wide at ff against a 36 ps tap difference, and it fell 15 ps earlier than before, 13 ps ahead of the rise of `hps_late`. The ring's own path was then open between the two selects at the moment of release. Reordering that XOR (the firing gate next to the output, as in the `hps_late` XOR) gave full pulses of 35 to 37 ps and 37 to 39 ps.

Realignment margin runs at ff (`benches/realign_margin.py`, seed 0 at code 565 and seed 11 at code 500, schematic, runs in /work/runs/realign/try2 and try3):

| Cells | `hps`, `hps_late` (ps) | Ring path open, worst UI | Realigned edge spread in burst 2 | Result |
|---|---|---|---|---|
| Taps 2-3 and 3-4, old XOR order | 26, 39 to 41 | 0.45 UI | 57 ps (seed 0) | realigned edge 0.11 UI off after the step on seed 0 |
| Taps 2-3 and 3-4, `hps` XOR reordered | 35 to 37, 37 to 39 | 0.40 UI | 34 ps (seed 0, burst 1) | seed 0 lost 5 `ck0` edges after the 0.5 UI step, with a 0.3 ps pulse on `ck0` |

The open time met its 0.25 UI, but the two selects then cover only 0.6 UI around the release. The 0.5 UI step brings the ring's edge 62.5 ps before the release, outside a 37 ps hold, and its toggle came back through two ring stages to ph2 just as `hps_late` ended, which left a runt. The hold must be at least about 0.55 UI wide to catch that edge, so this pair was dropped.
