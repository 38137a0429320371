# Lane lost ck0 edges at ff on a mismatch seed

The whole transistor lane was run at ff over the 8 dB host channel on mismatch seeds 1 to 8, each with the mismatch bench's draws on every transistor, at the code that the logic's bring-up found for it in the mismatch bench and at trim 11 (`make lane-mismatch CORNER=ff TRIM=11`, cells of 8b2cfa4, schematic). Seed 4 at code 500 lost bits, and the other seven seeds lost at most two.

| Seed | Code | Wrong bits after the fourth | Bits compared | Centring | ck90 after ck0 | ck180 after ck0 | hps, hps_late (mean) |
|---|---|---|---|---|---|---|---|
| 4 | 500 | 43 | 80 | 0.284 UI | 0.602 UI | 2.060 UI | 93.5 ps, 101.2 ps |
| 8 | 545 | 2 | 125 | 0.092 UI | 0.567 UI | 0.980 UI | 79.7 ps, 83.6 ps |
| 3 | 463 | 1 | 124 | 0.068 UI | 0.552 UI | 1.017 UI | 83.5 ps, 99.0 ps |
| 1 | 635 | 0 | 125 | 0.152 UI | 0.503 UI | 1.078 UI | 74.7 ps, 81.9 ps |

A mean of 2.06 UI from `ck0` to `ck180` means that `ck0` edges went missing on seed 4, so its samplers and demuxes lost whole bits. On every seed `hps` and `hps_late` together were wider than the 125 ps UI (157 to 211 ps of the two means), and the ring's own path was open for 0.000 UI in the least open preamble UI, so the realignment stage held or copied through every preamble UI. On seed 6 two `hps_late` pulses merged into one of 210 ps, but it kept every bit. Edges after rising and after falling transitions lay at most 0.020 UI apart on every seed, so the cml2cmos offset did not separate them in this run. The centring comes instead from a shift common to both (−0.134 to +0.150 UI) and from the spacings, with `ck90` 0.452 to 0.567 UI and `ck180` 0.880 to 1.078 UI after `ck0` on the seven seeds that kept their edges.

## Cause

The generator's cells are slower than the ring's at ff, so the two select pulses are wider than half a UI each even as drawn, and a seed that slows the chain widens them further. With no open time in the preamble the ring's own path never runs there, and seed 4, which had the widest `hps` (93.5 ps mean), lost edges. Seed 6 had a wider `hps_late` and kept every bit, so the width of one pulse alone does not decide. The run saved neither the generator's taps nor the ring's phases, so it does not show which stage dropped the edges.

## Fix

The generator's chain cells 2, 3 and 4 now carry the loads of ring stages 2, 3 and 4, so each delays as its ring stage within 0.8 ps at every corner, and the widest pulses are 69 to 85 ps and 68 to 86 ps over the same seeds at ff. The same run on those cells (`make lane-mismatch CORNER=ff TRIM=14`, cells of 4c295d0, schematic, `doc/lane_mismatch.md`) kept every bit on seed 3 and every `ck0` edge on every seed but 4, which lost 15 bits against 43. Seed 8 lost one bit against two, with its worst sampling edge 0.231 UI from the eye centre, which is the spacing of its sampling clocks rather than its realignment. The margin bench shows that a slow seed's hold still leaves less time than the late branch's toggle at ff (`doc/realign_margin.md`), and the open time of a quarter of a UI is not met, so the rows of the mismatch bench's bursts stay on the pending list.
