# CTLE stage 2 shelf too small at the slow corner

With 250 ohm in the middle of the stage 2 degeneration and its zero at 150 MHz, the 16 dB trace at code 3 gave a crossing spread at dp - dn of 0.037 UI at tt and 0.048 UI at ff but 0.091 UI at ss (transient, schematic). The shelf height depends on gm times the degeneration, and at ss the lower gm left the skin-effect tail under-equalized, while the 15 % larger RC only moved the zero.

The middle resistor is now 300 ohm and the zero at code 3 190 MHz, chosen from the linear estimate at all three corners for the least worst-corner spread.
