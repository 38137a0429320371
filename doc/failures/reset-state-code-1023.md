# Reset state at code 1023 with the edge path and the phase trim

With the ck90 line in the clock buffers and the trim cells in the generator, the typical replica's operating point under reset no longer converged at code 1023. Newton spent about 6.8 CPU minutes in gmin and source stepping and then stopped, and the next code (682) converged in 8 s. The model bench at tt rose from 4.8 to 11.1 CPU minutes, and every bench that starts from the reset state (lane, long lane, doubled-wire lane, model, edge, mismatch, phase step) paid the same.

## Cause

The typical guess is only a starting point for Newton at the corner's own codes, and no figure is taken from it. It tried code 1023 first because that code converged fastest with the earlier cells.

## Fix

The typical guess now tries code 682 first, then 1023 and 511. On the same cells the model bench at tt (`signoff sim`, schematic) then cost 5.1 CPU minutes in place of 11.1, its ring part 72 CPU s in place of 461, and it printed every figure as before to the digits given.
