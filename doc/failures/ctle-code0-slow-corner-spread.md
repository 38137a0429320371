# CTLE code 0 over-equalizes the 8 dB trace at ss

The 120 fF across the stage 2 sources, added for the long-channel boost row, also acts at code 0. At ss the code-0 boost rose from the single stage's 7.3 dB to 12.7 dB, and the crossing spread at dp - dn over the 8 dB trace came out at 0.096 UI against 0.082 UI for the single stage (code sweep run, schematic). At tt (0.083 against 0.083 UI) and ff (0.056 against 0.072 UI) it is no worse.

This is not fixed yet. A smaller capacitor across the stage 2 sources lowers the code-3 boost at ss below 12 dB, so the remedy is a boost segment for the 2.2 GHz zero as well, switched in with the long-channel codes, or a smaller zero in stage 1 at code 0. Either has to be checked again over both traces at all three corners.

Code 0 now shorts stage 2's middle resistor, which was added for the shelf that only codes 1 to 3 use. The code-0 boost at ss falls to 10.2 dB and the DC gain rises by 2.4 dB, and the crossing spread at dp - dn over the 8 dB trace at ss is 0.083 UI against the single stage's 0.082 UI (the sweep's deck for that entry, schematic). The 2.2 GHz zero still acts at code 0.
