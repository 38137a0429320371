# Operating points that failed at single codes in the ring sweep

The first crossed-corner pass on the two-string DAC stopped in `benches/ring_sweep.py` at ff_rc_high and ff_hot. At one code of each sweep ngspice found no operating point from scratch, while the codes on either side ran. The sweep drives the DAC from an ideal 320 µA reference current. Why Newton failed at exactly those codes was not traced further.

Fix: `sim/spice.py` `run_from_neighbour` runs the operating point of a neighbouring code (one, then two codes away) and starts the failed code's run from it with `.nodeset` cards. The ring sweep and the realignment bench print the code used, and every figure still comes from a run that finished at the code asked for. Any failure of the first run leads to this retry, so the first failure's own message is printed before it. `tests/test_neighbour_start.py` covers the retry.
