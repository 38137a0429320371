# Lighter hold pair in the realignment stage

The cross-coupled hold pair of both lines of the realignment stage was halved from 8 to 4 fins, with its enables from 24 to 12 fins (pmos) and 16 to 8 fins (nmos). Realignment margin runs at ff at each seed's code from the mismatch bench on the present ring (`python3 benches/realign_margin.py --corner ff --codes /work/runs/mm_before/ff.out --only 0,10,11`, schematic, run folder /work/runs/toggle/C/ff):

| Seed, code | Release to toggle, bursts 1 and 2 | `ck0` count error | Narrowest `ck0` pulse | Realigned edge after the step | Ring stages 1 to 4 in the gap |
|---|---|---|---|---|---|
| drawn, 564 | 31.8, 31.7 ps | 0, 0 | 116.8 ps | 0.026 UI | 21.2, 30.2, 42.0, 26.4 ps |
| 10, 544 | 38.8, 36.5 ps | 0, 0 | 109.7 ps | 0.019 UI | 21.0, 31.2, 41.7, 25.2 ps |
| 11, 500 | 34.1, 30.3 ps | 0, 0 | 97.4 ps | 0.009 UI | 21.3, 30.9, 41.8, 25.8 ps |

Seeds 10 and 11 kept every `ck0` edge, and the toggle after a release fell by 10 ps. The realignment stage's own delay on the ring's path fell from 25.9 to 21.2 ps, however, so the drawn ring's half period at code 564 went from 125.2 to 119.9 ps and the ring ran 4.5% fast. Every seed's code had been found on the ring as drawn, so the cells could not be kept as they were. The stage-4 loads of the next attempts put the ring's period back ("Ring stage 4 and generator cell 4 loaded together", and "Lighter hold pair in the realignment stage, kept out of the cells").

Loads of the same size on ph0 and ph4 in place of the removed drains and gates (run folder /work/runs/toggle/C2) kept the typical reset operating point (`blocks.reset_state`, tt) from converging at code 682 and at code 1023 for 6 minutes, and that run was stopped without a figure. Note that the typical reset operating point of every cell set with a halved hold pair hung at code 682 as well, and it was stopped by hand after about a minute so that the bench went on to code 1023. The committed cells converge at code 682.
