# Short ring runs read the rings fast

The ring mismatch bench first read each ring's frequency from a 2.4 ns run that starts at the lane's held reset state, as the replica runs of the block measurements do. A 24 ns run of both rings as drawn at tt and code 666 (schematic, line idle, `benches/ring_mismatch.py`) showed the period still rising long after the ring had started.

| Window (ns) | Main ring period (ps) | Mean vbn (mV) | Mean vbp (mV) |
|---|---|---|---|
| 0 to 2 | 249.84 | 321.652 | 380.823 |
| 4 to 6 | 250.59 | 321.587 | 380.863 |
| 10 to 12 | 250.94 | 321.499 | 380.907 |
| 22 to 24 | 251.20 | 321.432 | 380.936 |

The operating point puts `vbn` at 321.412 mV and `vbp` at 380.939 mV. When the rings start, the charge on the starving gates changes, and both bias lines are kicked by a fraction of a millivolt. The weak-inversion masters pull them back through the 2 pF decoupling with a time constant near 9 ns, so the settled lines sit within 0.03 mV of the operating point. Starting the short runs from the settled lines therefore changes nothing, because the kick comes after the start.

The bench now runs both rings as drawn for 24 ns at the corner's nominal code and scales every short run by the ratio of the last 2 ns to the short run's own window. At tt and code 666 that factor is −0.379%. The bench fails if the period still moves by more than 0.02% between the last two 2 ns windows. The factor is taken as drawn and applied to every seed, so a seed-to-seed difference in the kick is not measured. The lane and the block measurements' replica runs are shorter than the settling too, so their ring frequencies read fast by a similar amount.
