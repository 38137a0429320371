# Ring search stopped by a backward DAC step in transient decks

The lane with doubled wire loads at tt (`make lane-doubled-wires CORNER=tt`, schematic) stopped in its block measurements. The replica's frequency was 4.00475 GHz at code 495, 4.00156 GHz at 496 and 4.00631 GHz at 497, so no two neighbouring codes straddled 4 GHz after the three rounds of the ring search, and the bench exited with an error before the lane ran.

The step from 495 to 496 goes backward by about one code. The DAC's DC sweep has no backward step at any seed or corner, and it leaves out the benches' gigaohm shunts (`doc/failures/dac-tree-bench-shunts.md`). The transient decks keep them, because the operating points of the unreset latches need them. Each shunt draws about 0.35 nA from a selector node, and the switches on the selected path turn those currents into tap errors of tens of microvolts, about one code, with a pattern that follows the carries. The design is not at fault, but every transient deck with the DAC sees a DAC that is not monotonic at the one-code level.

Not fixed in this run. The fix is for the transient decks to stop loading the selector tree: a far larger shunt if the reset states still converge with it, or a ring search that reads the code from the measured curve without needing two neighbouring codes to straddle 4 GHz. Both need a new run of every lane and block bench.

Fixed by the two-string DAC (`doc/failures/dac-tree-cpu.md`), whose trees have five levels of 16-fin switches in place of ten of 2 to 4 fins. The DAC's DC sweep at tt, seed 0, with the benches' `rshunt=1e9` added (schematic, the deck of `benches/dac.py` with the option set, run once outside the benches) stayed monotonic with every step from 0.053% to 0.083% of ring frequency, and the shunts moved the current by 0.02% to 0.06% against the sweep without them. The ring searches of the next sign-off run found their codes at all three corners.
