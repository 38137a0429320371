# cml2cmos offset deck with KLU lost its operating point

The block decks were moved to KLU to save CPU time, and the cml2cmos offset ramp was shortened to ±0.7 mA of steering over 2.1 ns. With the cml2cmos tail cut to 32 fins, the model bench at ff (schematic) then stopped in the offset deck. Gmin stepping and source stepping both failed, and the transient operating point ended with a time step too small at `iref_src`.

The same deck converged with Sparse, and with KLU when it started from the earlier steering of -1 mA. Only the pair of KLU and the new starting point failed, so the convergence is marginal rather than broken. The offset deck keeps Sparse, which costs it about a tenth of its run time, and the other block decks keep KLU.
