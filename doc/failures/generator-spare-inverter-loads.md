# Generator chain loads as spare inverters

To give chain cells 2 to 4 the loads of ring stages 2 to 4, tap 2 first got a copy of the ring's balance inverter (3-fin switches on 12-fin starving devices) and tap 3 a spare ring cell, and the spare cell on tap 4 was removed. With those cells the typical reset operating point that every lane deck starts from (`blocks.reset_state`, replica and main clock path at tt, code 682) spent more than five minutes in gmin and source stepping and failed, and the attempt at code 1023 was stopped (run /work/runs/realign/try5). The same operating point converges in seconds with the cells as drawn.

The extra loads are now MOS gate loads with their channels tied to the rails (as the trim cell's fixed load), which add no node, and the operating point converged at the first code tried. A spare cell adds two starved nodes and an output that the operating point has to solve with the chain's keepers.
