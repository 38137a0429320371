# Wider late branch in the realignment stage

To shorten the time from the release to the ph0 toggle, the late branch of both lines of the realignment stage was doubled: the late inputs from 8 to 16 fins and the late enables from 24 to 48 fins (pmos) and 16 to 32 fins (nmos). Realignment margin runs at ff at each seed's code from the mismatch bench on the present ring (`python3 benches/realign_margin.py --corner ff --codes /work/runs/mm_before/ff.out --only 0,10,11`, schematic, run folder /work/runs/toggle/B/ff):

| Seed, code | Release to toggle, bursts 1 and 2 | `ck0` count error | Realigned edge after the step | Ring stages 1 to 4 in the gap |
|---|---|---|---|---|
| drawn, 564 | 46.3, 46.2 ps (42.4 ps as drawn) | -1, 0 | 0.031 UI | 26.3, 32.4, 46.2, 27.0 ps |
| 10, 544 | 104.6, 105.6 ps | -3, -3 | 0.440 UI | 25.9, 33.4, 46.0, 25.5 ps |
| 11, 500 | 55.2, 54.8 ps | -2, -3 | 0.134 UI | 26.1, 33.0, 46.0, 26.2 ps |

The toggle became slower and every seed lost `ck0` edges, the drawn lane among them. The 16-fin late inputs double the gate load that the late branch puts on ph2 and ph6, so ring stage 3 slowed from 41.7 to 46.2 ps and the drawn ring's half period at code 564 grew from 125.2 to 131.9 ps (5% lower frequency). ph2 is still settling when the next hold is released (about 0.2 V at the release on the drawn lane), so a later ph2 turns the late input on later, and the wider drains on ph0 add load that the branch has to charge.

The late branch was left at its drawn sizes. Doubling the late enables alone (the inputs kept at 8 fins) was started in /work/runs/toggle/A, but its typical reset operating point (`blocks.reset_state`, tt) ran for about 7 minutes at code 682 and again at code 1023 without converging and was stopped, so it gave no figure.
