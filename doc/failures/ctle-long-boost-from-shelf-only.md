# Long-channel boost from the low shelf alone

With only 20 fF across the stage 2 sources, the two stages equalized the 16 dB trace well in the burst transients (crossing spread at dp - dn of 0.059, 0.072 and 0.050 UI at tt, ss and ff at code 3), but the CTLE testbench gave a code-3 boost of 10.24 dB at ss against the 12 dB of the long-channel boost row. The code's shelf ends below 1 GHz, so it adds little at 4 GHz, and stage 1 is near its gain ceiling there.

A capacitor across the stage 2 sources adds a zero near 2.2 GHz at every code. With 120 fF the code-3 boost at ss is 12.75 dB, and the linear estimate of the crossing spread over the 16 dB trace stayed below the 8 dB reference at all three corners. Moving stage 1's zero higher (240 fF in stage 1 with 140 fF in stage 2) gave a more even linear estimate over the corners, 0.030 to 0.035 UI against 0.014 to 0.057 UI, and 12.76 dB. It was not taken, because stage 1's degeneration would then differ from the single stage's, which the planted degeneration fault edits line by line.
