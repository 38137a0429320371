# Gate-only dummy loads stopped the operating point

The first load-balancing dummies were transistors with drain, source and bulk on one rail and the gate on the phase. After a change of the clkbuf last-stage fins, the `ring_sweep.py --corner tt` operating point failed with a singular matrix at the internal nodes of those dummies, then "timestep too small" at the first time point. BSIM-CMG's internal drain and thermal nodes have no defined solution when drain and source are the same node.

The dummies are now spare starved cells with their own output net (in mo, hpsg and clkbuf), which load the phase exactly as a cell input does and keep every device well posed.
