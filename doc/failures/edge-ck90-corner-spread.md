# ck90 spacing moves with the corner

The `ck90` line cannot hold `ck90` within 0.01 UI of half a UI after `ck0` at tt, ss and ff. In the edge bench, which judges the spacing with data, the spacing at ff exceeded the spacing at ss by 0.026 to 0.033 UI with every line tried, so no size centres all three corners inside ±0.01 UI. The free-running ring gives 0.014 to 0.032 UI.

## Cause

The ring's four stages do not share its half period equally. `ck0` follows ph4, the output of the realignment stage (stage 1), and `ck90` follows ph6, two ring cells later (stages 2 and 3). The table gives the time of each phase edge after the fall of ph4, as a fraction of the half period H, from a replica run at codes 460, 416 and 568 (first `ck90` line, quadrature stages on ph2 and ph6, spare ring cells on stage 2, schematic, 3 ns).

| Edge after ph4 falls | tt | ss | ff |
|---|---|---|---|
| ph1 rises (stage 2) | 0.286 H | 0.275 H | 0.297 H |
| ph6 falls (stage 3) | 0.588 H | 0.568 H | 0.603 H |
| ph3 rises (stage 4) | 0.791 H | 0.764 H | 0.808 H |
| Stage 1, the realignment stage | 0.209 H | 0.236 H | 0.192 H |

The realignment stage's switches are not starved, so its share of the half period grows at ss and shrinks at ff, and the three ring cells take up the rest. Every edge derived from ph6, or from any other phase that the ring cells make, therefore moves by about ±0.017 H against `ck0` over the corners, and a buffer of starved cells moves with it. Only a path that contains the realignment stage's own share in the right proportion could cancel it.

## Attempts

Free-running spacings come from the replica (ring and its loads at a code near 4 GHz, 3 ns, schematic), edge-bench spacings from `signoff sim signoff/lane.toml edge` (reduced lane with data, schematic). Both in 125 ps UI.

| `ck90` line | ss | tt | ff |
|---|---|---|---|
| Spare ring cells kept, 24-fin last stage, free-running | 0.474 | 0.483 | 0.488 |
| Spare ring cells kept, 32-fin last stage, free-running | 0.484 | 0.496 | 0.502 |
| Spare ring cells kept, 12-fin last stage, free-running | 0.491 | 0.502 | 0.511 |
| Spare ring cells kept, 28-fin last stage, edge bench | 0.480 | 0.492 | 0.506 |
| Spare ring cells kept, 30-fin last stage, edge bench | 0.484 | 0.498 | 0.510 |
| Spare ring cells kept, 32-fin last stage, edge bench | 0.487 | 0.502 | 0.516 |
| Two-fin spare, 12-fin second stage, 30-fin last stage, free-running | 0.489 | 0.512 | 0.521 |
| Three-fin spare, 48-fin last stage, free-running | 0.489 | 0.505 | 0.514 |
| Three-fin spare, 46-fin last stage, edge bench | 0.494 | 0.512 | 0.527 |

The spare ring cells had to go for another reason (failure note "Quadrature stages slowed the ring"). With the three-fin spare the spread from ss to ff is 0.033 UI in the edge bench, and the 42-fin last stage in the cells puts the spacing midway between ss and ff.

## Fix

None is in the cells. A trim cannot take it out, because the phase trim sits on the common path and moves `ck0` and `ck90` together. The fix belongs in the ring: a realignment stage whose delay is set by its starved header, with its series switches wide enough that their share stays a fixed fraction of the UI, would make the four stages share the half period alike at every corner. That changes the realignment timing that the lane's centring rests on, so it needs the lane, phase-step and mismatch runs at every corner.
