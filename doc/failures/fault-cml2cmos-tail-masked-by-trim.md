# The cml2cmos tail fault is hidden by the trained trim

The planted fault `circuit_cml2cmos_tail.patch` gives the cml2cmos a 32-fin tail, an eighth of its current, and it is meant to fail the model's timing margin. In the CI run of 615f86b it failed nothing. Its model bench gave 0.056 UI at ss and 0.130 UI at ff against the row's 0.04 UI, and at tt the trim table's operating point failed (trouble at node `xc2c.tail`), so tt gave no value.

## Cause

The starved tail adds about 0.3 UI of delay from the crossing to the sampling edge. The phase loop trains the trim against it and pins it at code 0, which takes back 0.105 to 0.130 UI, the trim's whole range below code 16. The fault was caught in the CI run of 47aaab2, before the generator's chain loads. The chain loads made the clock path 3.1 to 3.4 ps (about 0.026 UI) shorter at every corner, which is most likely what took the margin with the fault above the row. No run of the fault on the cells of 47aaab2 was repeated to confirm it. At tt the trim deck starts from scratch with the bias held by sources, and with the starved tail neither KLU nor Sparse found its operating point (a rerun with a Sparse fallback on a copy, `signoff sim signoff/lane.toml model --corner tt`, schematic, stopped the same way, so the fallback was not kept).

## Fix

None in the cells, because a design is never made weaker so that a fault gets caught. The fault stands on the pending list as a listed miss. It needs a row that the pinned trim cannot hide, such as the lane's centring at the pinned trim (about 0.17 UI of the delay would remain, an estimate from the two figures above) or a row on the trim at an end of its range, and the trim deck needs a start that converges with the starved tail.
