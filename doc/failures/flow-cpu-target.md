# Flow: 20 CPU minutes not reached

## Aim

The flow bench was to cost at most 20 CPU minutes, with no route violation and no negative slack at the slow and fast corners, from a floorplan that routes in a few detailed-route passes.

## What was done

Detailed routing now starts from the pin access that global routing already computed, the stage metric reports are skipped, and the GDS is merged only for the plot. These steps do not change the routed layout of a given floorplan. The floorplan was lowered to 45% utilisation and a density of 0.55.

## Why it fell short

Three costs remain that the settings of the stock flow do not reach:

- The first detailed-route pass costs about 20 CPU minutes and leaves about 1900 violations at 45% and at 55% utilisation, so the second pass is nearly as long.
- Pin access before global routing costs 7 to 8 CPU minutes for the 359 unique instances (cell, orientation and track offset) of this design.
- Every OpenROAD stage reads the slow and fast Liberty files of both threshold voltages, about 20 CPU seconds each time, over fifteen stages.

The violations of the first pass are local to the cells, since global routing uses under 30% of M2 and M3. A DRC report of the first pass alone (`detailed_route -droute_end_iter 0` on the global route of the CI run of 2a7dbbf) lists the 1872 as 757 end-of-line rules, 695 rechecks, 224 spacings, 194 shorts and 2 cut shorts, and 1454 of them lie on M1 and M2. Located by the cell under each, they follow the complex gates and the flops rather than any crowded region:

| Cell | Violations on M1 and M2 | Instances | Per instance |
|---|---|---|---|
| DFFASRHQNx1 | 316 | 1153 | 0.27 |
| OA211x2 | 211 | 414 | 0.51 |
| AO21x1 | 107 | 465 | 0.23 |
| AO221x1 | 90 | 49 | 1.8 |
| OR3x1 | 65 | 306 | 0.21 |
| FAx1 | 49 | 94 | 0.52 |
| Outside every cell | 176 | | |

Two settings were then tried beside the committed flow, on three threads each (runs `flowinv/gplr` and `flowinv/dontuse`). Global placement without its routability mode (`GPL_ROUTABILITY_DRIVEN = 0`) placed the same cells alike and left the same 1872 and 161 violations after the first two passes. Keeping AO221x1, OR5x1, AO32x1, OA211x2 and FAx1 out of synthesis gave 8125 cells in place of 8245 and 1626 violations after the first pass, but 150 after the second, and the two passes cost 13.9 and 17.8 CPU minutes against 12.2 and 14.3 beside it. Neither shortened detailed routing, so the router's first two passes stay the cost of the flow. The same pass took 13.2 CPU minutes on four threads on a lightly loaded machine, and a run on one thread reached 40% of it in 5.7 CPU minutes, against 20.3 in sign-off, so the load of the other benches, not the thread count, inflates it. Run twice at once on eight threads each at a load near 20, the pass cost 14.6 and 14.3 CPU minutes with OpenMP's threads spinning and sleeping when idle. Global placement is different. With its idle threads spinning it cost 315 CPU s on eight threads at a load of 7 to 10, against 67 s with them asleep, and in sign-off the two placement stages took 546 CPU s. Both wrote the same placement database (the same SHA-1 as the whole flow beside them, run `flowinv/omp`). The flow's tools now run with `OMP_WAIT_POLICY=PASSIVE`.

## Layout fault

The fault first capped detailed routing after pass 1 and was caught by `flow_violations` with 161 violations (run F). Because passes 0 and 1 are the expensive ones, it cost 64.7 CPU minutes, no less than the earlier fault. The cap now stops the router after pass 0, which leaves 1872 violations and cost 30.6 CPU minutes beside a whole flow of 49.6 (`doc/flow.md`, Layout fault). Everything up to global routing still runs in the fault, so it cannot cost much less than half of the flow.
