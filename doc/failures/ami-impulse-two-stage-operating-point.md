# CTLE impulse deck found no operating point with two CTLE stages

The CTLE impulse deck (`benches/ctle_impulse.py`) drives the pads straight from the driver and loads the CTLE output with both samplers, the cml2cmos and two generator input cells, as in the lane. With one CTLE stage its operating point converged only after gmin stepping failed and source stepping took over. With the second stage in the deck, source stepping failed as well, and the transient's first point stopped with "timestep too small" at tt (run `/work/runs/ami/base_tt`, schematic, ngspice). A starting guess on the four CTLE output nets alone did not help.

The cause is the samplers' SR latches. With the clock held low both latch inputs are high, so each latch holds either state and Newton has no unique point to find.

The deck is now solved in two steps. The same deck without the two samplers is solved first, and its node voltages go into the full deck as `.nodeset` cards, with each sampler's output and integration nodes at the supply and its SR latch's q output high. The full deck then converges at tt, ss and ff without stepping (runs `/work/runs/ami/new_tt`, `new_ss` and `new_ff`, boost code 1).
