# Edge bits disagree within a few picoseconds of ck90

The edge bench counts a disagreement wherever an edge bit does not match the side of `ck90` on which its crossing fell, once the two are more than 2 ps apart. On the cells of a427cb3 it counted 7, 8 and 3 disagreements at tt, ss and ff, and the lane at tt counted 4 of 21 judged edge bits. Every disagreement had its crossing 2 to 7 ps after the `ck90` edge, and sampler E read the later bit, as if the crossing had come before `ck90`. No disagreement was seen with the crossing before `ck90`.

## Cause

Sampler E decides on dp − dn some picoseconds after `ck90` crosses half the supply, not at that crossing. The bench prints the latest crossing after `ck90` that still read as the later bit and the earliest that read as the earlier bit, and the instant at which the sampler decides lies between them.

| Run | Latest read as later | Earliest read as earlier |
|---|---|---|
| Edge bench, tt, code 460 | 4.8 ps | 5.0 ps |
| Edge bench, ss, code 418 | 6.6 ps | 6.8 ps |
| Edge bench, ff, code 562 | 3.1 ps | 5.4 ps |

So the sampler's decision lags the mid-supply crossing of its clock by about 3 to 7 ps, most at ss. The runs are `signoff sim signoff/lane.toml edge` on the cells of a427cb3 (schematic). In the lane the phase places `ck90` on the crossings, so most crossings fall within a few picoseconds of it. The lane at tt judged 21 edge bits and four disagreed, with their crossings 2.1 to 4.6 ps after `ck90` (lane bench at tt on the cells of 1e575a2, schematic, its waveforms measured again with the edge bits judged only within half a UI of their boundary).

## Consequence and fix

The phase loop will centre sampler E's decision instant on the crossings, not the mid-supply crossing of `ck90`. Samplers A and B have the same lag behind `ck0` and `ck180` only if their clock edges are as fast as `ck90`'s, and `ck0` carries four times the load. The row keeps the 2 ps guard of the plan and stays open. To close it, either the lag of sampler E must be measured on the sampler itself and the comparison taken against `ck90` plus that lag, or the bench must show that the lags of samplers A and E agree, which is what the phase loop relies on. Either is a change to the plan's rule and is left to its owner.
