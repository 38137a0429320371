# Phase loop doubled the logic bench's CPU time

With the first form of `phase_train` and its testbench, the logic bench cost 1.93 CPU minutes against 0.91 before the phase loop, and the drift case 41 CPU seconds against 18, though it sends no burst after bring-up. The vote counts were computed by a function call inside the clocked block, so Icarus ran them on every `wck` edge, and the testbench drew the edge bits on idle words too.

The counts are now combinational and re-evaluated only when the words change, and the testbench models the edge bits only while data arrives. The bench costs 1.44 CPU minutes and the drift case 21 CPU seconds. About 3 of those seconds are the two bus synchronisers, whose flops Icarus updates on every edge of their clocks.
