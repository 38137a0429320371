# Phase trim loads too weak or too wire-sensitive

The phase trim replaces the generator's first cell on each line with a starved cell that carries switched loads. Every trial below was one transient at tt of the trim sweep's deck (an ideal CTLE output into the cml2cmos, the generator, the ring and the clock buffer, schematic) at codes 0, 16 and 31, with the delay from the crossing to ph0 and ph4 after each code had settled. The present generator gave 106.5 ps in that deck at tt. The limits are a step of at most 1.25 ps, at least 15 ps each way from code 16, and code 16 within about half a step of the present delay.

1. MOS-gate loads with switched source and drain on a cell of four times a ring cell's current (two fins of NMOS and PMOS gate a unit, 32-fin switches). The whole range from code 0 to 31 was 13 ps. With four fins a unit code 16 came out 12 ps late, and on a cell of eight times the current with eight fins a unit the range was 19.5 ps with code 16 still 5 ps late. In this kit a gate whose channel is switched off keeps about as much capacitance from its overlap and fringe as the channel adds, so the idle units cost as much delay as the trim gives.
2. Equal units of a one-fin pass gate and a one-fin NMOS and PMOS gate pair on their own net, on a cell of 4.5 times the current with an 8-fin switch and a fixed 30-fin load pair. At tt and 0.15 fF it gave 15.7 ps below and 17.2 ps above code 16 with code 16 at 106.2 ps, but at ss the steps above code 16 averaged 1.26 ps, and with 0.30 fF on every net (DAC code 541) they averaged 1.57 ps. The unit's own 0.15 fF of wire was about a third of its load, while the ring's wire is a much smaller part of a ring node, so the DAC's higher code took back only 7% of the 50% that the unit gained.
3. The same with five-fin load pairs on a cell of eight times the current: 0.30 fF raised the steps by 17%.
4. A cell of four times the current with a 16-fin switch and three-fin load pairs held ngspice's operating point for ten minutes at tt and was stopped, and so did the chosen cell with a 48-fin switch at ss, tried to bring code 16 closer to the present delay there.

The cell now carries eleven times a ring cell's current with a 24-fin switch, eight-fin load pairs a unit and a fixed 98-fin load pair, so that a unit with its switch and wire is about 1 fF and 0.30 fF of wire moves its steps by 6 to 11% at tt. What remains is the curvature: a unit late in the code adds more delay than one early in it, by about 13% at 0.15 fF and 18% at 0.30 fF, because the large header and footer nodes share their charge with the output at the start of each edge. The trim sweep's page gives the figures at every corner and load.
