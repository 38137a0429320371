# Ring stage 4 and generator cell 4 loaded together

With the hold pair halved ("Lighter hold pair in the realignment stage") the drawn ring ran 4.5% fast at its code. To bring it back, MOS gate loads of 6 + 6 fins (channels on the rails) were put on the outputs of ring stage 4 (ph7 and ph3) and, so that generator cell 4 kept matching its ring stage, the same loads on taps d4 and b4. Realignment margin runs at ff (`python3 benches/realign_margin.py --corner ff --codes /work/runs/mm_before/ff.out --only 0,10,11`, schematic, run folder /work/runs/toggle/C3/ff):

| Seed, code | Ring stages 1 to 4 in the gap | Cell 4 | `hps_late` widest | Release to toggle | `ck0` count error |
|---|---|---|---|---|---|
| drawn, 564 | 24.1, 30.2, 42.2, 34.6 ps | 35.1 ps | 84.9 ps | 33.3, 33.8 ps | -1, 0 |
| 10, 544 | | | 199.4 ps | 36.3, 40.4 ps | -2, -1 |

The loads were too large: stage 4 slowed by 8.4 ps, the half period went from 125.2 ps as drawn to 131.1 ps (4.6% slow), and the slower cell 4 widened `hps_late` (taps 3 to 5) by 14 ps on the drawn lane, until two late pulses merged on seed 10. Both seeds lost `ck0` edges. The run was stopped before seed 11.

With 3 + 3 fins on both (run folder /work/runs/toggle/C4) the typical reset operating point (`blocks.reset_state`, tt) ran without converging for about a minute at code 682 and for 5.6 minutes at code 1023, and the run was stopped without a figure. Loading tap 4 in the generator was dropped, because it lengthens the late select, which already sets the merge margin.
