# Lane operating point did not converge

The first transistor lane runs at tt (code 707) stopped before the first time point. ngspice's operating point for the whole lane failed through gmin and source stepping, then hung in its transient operating point for more than eight minutes. The replica alone converged in 5 s once `.options rshunt=1e9 gminsteps=20` was set, and the front end with the bias and the cml2cmos converged in about 1 s. Removing blocks one at a time showed that the failure needs the cml2cmos outputs on the generator's inputs together with the samplers on the CTLE outputs. Node guesses (`.nodeset`) from the two converging parts did not help.

The lane now starts from an initial condition built from those two operating points: the front end, bias and cml2cmos as solved, and the replica's reset state copied onto both rings, because with the line idle at logic 0 the main clock path sits in the same state. The values are given as `.ic` without `uic`, so ngspice holds them while it solves each device's internal nodes and then releases them at the first time step. The bias lines stay within 0.6 mV of their DC values over the first nanosecond (`vbn` 0.3234 V, `vbp` 0.3784 V at tt).
