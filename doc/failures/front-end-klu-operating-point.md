# Front-end pulse runs without an operating point under KLU

In the CI run of b500243 the planted cml2cmos fault was not counted as caught. Its `model` run at ss stopped in the block measurements' pulse runs: the front-end deck (driver, channel, pad, termination, both CTLE stages, samplers and the faulted cml2cmos) found no operating point with KLU ("singular matrix: check node xctle2.seg1n", gmin and source stepping failed). With boost code 0 both switches of stage 2's segments are off, so the segments' bottom plates are held only by their capacitors and the 1 GΩ shunt of every node. The same deck converged with the cells as drawn, and the code sweep had met the same failure at two points (`doc/failures/ctle-codes-klu-operating-point.md`).

Fix: a front-end pulse run whose operating point fails with KLU is run again with the Sparse solver, which gives the same time points and waveforms. With the fault planted in a copy of the project, `signoff sim signoff/lane.toml model --corner ss` then ran through (all three pulse runs fell back to Sparse) and printed a timing margin of 0.0030 UI against the row's 0.04, so the fault is caught at ss as well as at tt (0.021 UI) and ff (0.005 UI). Runs that converge with KLU are unchanged, so no figure of the sign-off moves. CI has not been rerun with the fix.
