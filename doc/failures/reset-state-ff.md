# Replica reset state at ff

After the exponential DAC went in, the replica's reset operating point (`benches/blocks.py`, `reset_state`) stopped converging at ff. With the 2046-switch selector tree in the deck, gmin stepping failed and source stepping ran for more than ten minutes at code 1023 before it failed too. Seeding Newton with the bias block's own operating point let code 682 converge once, but not with the later select-path and master changes. Holding `vbn` and `vbp` with sources at their operating-point values, without the DAC in the deck, converged at tt and ss but failed at ff at codes 1023, 682 and 511, each after several minutes. A transient operating point (`optran`) failed with a time step too small.

The ring under reset only needs its logic levels found. The reset state is now solved in two steps. The replica is first solved at the typical corner on held bias lines, where it converges from scratch, and that solution is the starting point for the same deck at the corner being run, on that corner's held bias lines. The result is joined with the bias block's operating point. All three locked corners converge in 21 to 38 s (schematic, code 682). The typical solution is only a starting guess, and no figure is taken from it.
