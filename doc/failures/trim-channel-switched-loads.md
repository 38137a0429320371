# Phase trim of channel-switched gate loads puts code 16 late

The phase trim was tried as MOS-gate loads whose source and drain are switched, in place of the 31 equal units with pass gates. The starved inverter was kept as it is (352-fin header and footer, 24-fin switch). Each bit k had one NMOS and one PMOS of 14·2^k SLVT fins with the gate on the output. Their source and drain were tied to the bit's own line, which was driven by two static inverters of 2^k fins from `trim_k`. The NMOS line sits at `vss` when the bit is set, so the NMOS channel forms over the upper part of the swing, and at `vdd` when it is clear. The PMOS line does the opposite. No switched net touches the output, so the bits weigh exactly 1, 2, 4, 8 and 16 units. The cell had 34 transistors against 181.

The cell was run through the trim sweep's deck (schematic, all 32 codes) at three corners and both wire loads, with `clkbuf` on its present four-input ports and an edge sampler's clock load on `ck90`. The present cell's figures, in parentheses, are those of Phase trim sweep (section Summary).

| Corner | Wire load | Largest step | Range below, above code 16 | Code 16 against the ring cell | Disturbance | Sweep CPU |
|---|---|---|---|---|---|---|
| tt | 0.15 fF | 1.18 ps (present 1.26) | 0.135, 0.136 UI (0.123, 0.141) | +14.97 ps (−0.05) | 36 mV (177) | 3.4 min (6.1) |
| ss | 0.15 fF | 1.05 ps (1.23) | 0.119, 0.120 UI (0.113, 0.138) | +18.41 ps (+3.53) | 39 mV (166) | 3.1 min (5.9) |
| ff | 0.15 fF | 1.39 ps (1.31) | 0.159, 0.160 UI (0.136, 0.149) | +13.91 ps (−0.62) | 39 mV (199) | 3.3 min (6.0) |
| tt | 0.30 fF | 1.13 ps (1.36) | 0.129, 0.129 UI (0.132, 0.155) | +13.44 ps (+0.91) | 37 mV (186) | 3.6 min (5.8) |
| ss | 0.30 fF | 0.99 ps (1.40) | 0.113, 0.114 UI (0.124, 0.157) | +17.23 ps (+5.08) | 33 mV (175) | 3.4 min (5.7) |
| ff | 0.30 fF | 1.36 ps (1.41) | 0.154, 0.155 UI (0.144, 0.161) | +12.56 ps (+0.18) | 40 mV (207) | 3.6 min (5.9) |

The steps are nearly even (1.00 to 1.16 ps at tt with 0.15 fF) and never go backwards, and the outputs hardly move while the code changes. Code 16, however, comes out 12.6 to 18.4 ps late at every condition, which is the whole trim range. In this kit a gate whose channel cannot form keeps 0.0225 fF a fin of overlap and fringe capacitance, against about 0.065 fF a fin with a full channel at tt. Each edge is also slowed mainly by one device of a pair, while both devices of every idle pair load it. By the gates' capacitance against voltage an idle pair costs about 0.8 of the delay that it adds when set. At code 0 the trim cell is then only about 2 ps faster than the ring cell that it replaces (tt, 0.15 fF), and code 16 adds its 16 steps on top. More current does not help, because the idle and the switched loads both scale with the current for a given step (an RVT cell of twice the current and twice the fins was as late at tt, 15.9 against 15.8 ps), and a fixed load can only make code 16 later.

The steps also spread more over the corners than those of the present cell. A step comes from the channel's capacitance alone, which changes from ss to ff far more than a ring node's whole load of gates, overlap and wire, so the ss steps are 0.75 of the ff steps. At ss the range falls short of 0.12 UI and at ff the largest step exceeds 0.01 UI, and no unit size meets both. RVT loads (20 fins a unit) gave a similar spread (1.14 and 1.39 ps at ss and ff with 0.15 fF), and code 16 was 30.2 and 25.6 ps late there.

In the block measurements' clock-path run at tt (DAC code 460, trim code 16) the channel-switched cell moved the mean delay from 0.519 to 0.637 UI and the pattern spread from 0.063 to 0.071 UI. It cut that run from 2.22 to 1.46 CPU minutes and the model's trim table from 0.52 to 0.38. The present cell was kept. The same overlap capacitance ended the first trial of Phase trim loads too weak or too wire-sensitive on cells of four and eight times a ring cell's current.
