# Operating points that failed at single codes

On the two-string DAC the ring sweep (`benches/ring_sweep.py`) of the first crossed-corner pass exited 1 at ff_rc_high and ss_cold, and the realignment bench (`benches/realign.py`) of the second pass exited 1 at ff_hot after 0.4 CPU minutes. Where the logs were read, ngspice had found no operating point from scratch at one code, while the codes on either side ran. Both benches drive the DAC from an ideal 320 µA reference current. Why Newton failed at exactly those codes was not traced further, and the reruns overwrote those logs.

Fix: `sim/spice.py` `run_from_neighbour` runs the operating point of a neighbouring code (one, then two codes away) and starts the failed code's run from it with `.nodeset` cards. The ring sweep and the realignment bench print the code used, and every figure still comes from a run that finished at the code asked for. Any failure of the first run leads to this retry, so the first failure's own message is printed before it. `tests/test_neighbour_start.py` covers the retry.
