# Flow: lower density for fewer detailed-route passes

## Attempt

The core utilisation was lowered from 55% to 45% and the placement density from 0.65 to 0.55, so that the detailed router would have room to clear its violations in fewer passes. A second trial at 40% and 0.50 was started beside it.

## Result

Global routing is far from congested at 45% (M2 29% and M3 26% used, no overflow), yet the first detailed-route pass still ended with 1872 violations, against 1952 at 55% (run `/work/runs/flow/A2`, routed from the global route of `/work/runs/flow/A`, one thread). That pass alone cost 22 CPU minutes. The 40% trial was stopped during its first pass, when it had 393 violations at 30% of the pass against 340 for the 45% trial at the same point.

## Cause

The violations are local to the cells and their pins, not a lack of routing tracks, so spreading the cells barely changes them. The first pass costs about as much CPU at either density.

## What was kept

The 45% floorplan was kept, because the later passes clear its violations sooner (1872, 161, 39, 0 in run C against 1952, 191, 97, 1, 1, 0) and its worst setup slack is larger (0.0370 ns against 0.0261 ns). Its detailed routing costs about as much CPU as before, so the saving of the flow comes from running pin access once and from skipping the stage metric reports, not from the floorplan.
