# Large boost segments in CTLE stage 1

The first two-stage sizing put most of the boost code into stage 1, with segments that added up to 160 fF across the pair and moved its zero from 0.95 GHz to about 0.6 GHz, and a stage 2 shelf from 400 ohm of switched degeneration. Over the 16 dB trace at code 3 and tt the ac response through the channel rose by 2.8 dB near 1 GHz and fell by 2.2 dB at 4 GHz, and the transient crossing spread at dp - dn was 0.25 UI.

A larger degeneration capacitor in stage 1 raises the gain from 1 to 3 GHz but hardly at 4 GHz, where the stage is already near its ceiling of gm times the load. A linear estimate of the crossing spread from the ac response (114 sizings at tt) placed the best designs with the stage 1 segments at 60 fF a side or less and the low zero of stage 2 near 0.2 GHz. Stage 1 now keeps 30 fF of switched capacitance across the pair, and stage 2 carries the code.
