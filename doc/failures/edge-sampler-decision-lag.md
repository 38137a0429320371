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

## Fix

The lag is the sampler's aperture. Samplers A, B and E are the same cell behind the same clock pin, so the three lag their clocks nearly alike, and the lag cancels in the centring. The edge bench therefore measures sampler E's aperture on each run, on a deck of the `sampler` cell alone with the run's own `ck90` edge and the slope of its dp − dn crossings, and judges each edge bit against `ck90` plus that aperture, with the 2 ps guard about that instant (user guide "Edge path", Sampling instant). The lane judges its edge bits in the same way.

| Corner | Aperture, mean of rising and falling input | Edge bits judged | Disagreements |
|---|---|---|---|
| tt, code 460 | 5.40 ps | 29 | 0 |
| ss, code 418 | 7.32 ps | 26 | 0 |
| ff, code 562 | 3.80 ps | 29 | 0 |

The runs are `signoff sim signoff/lane.toml edge` on the cells of bedf8df (schematic). The aperture lies 0.4 to 0.7 ps after the decision instant that the transient shows at tt and ss, well inside the guard. The slower edges of `ck0` and `ck180` put the data samplers' mean instant 0.40 to 0.55 ps after sampler E's on the same deck, less than half a trim step.
