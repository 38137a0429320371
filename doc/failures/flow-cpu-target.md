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

The violations of the first pass are local to the cells, since global routing uses under 30% of M2 and M3. Their kind was not read from a DRC report, and that is where the next saving should be looked for.

## Layout fault

The fault caps detailed routing after pass 1 and is caught by `flow_violations` with 161 violations (run F). Because passes 0 and 1 are the expensive ones, it cost 64.7 CPU minutes, no less than the earlier fault, so it is not yet the fraction of the flow that was aimed at.
