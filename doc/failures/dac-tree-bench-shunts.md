# Gigaohm shunts bent the DAC's steps

The shared bias lines of the benches set `.options rshunt=1e9`, a 1 GΩ resistor from every node to ground. In the selector tree each node then draws about 0.35 nA, and the path's switch resistance turns that into a tap error that depends on which switch types the code selects. In the DC sweep at tt (schematic, seed 0, codes 0 to 70), the steps ran from -0.58% to +0.24% with a fall at every 32nd code. Wider switches did not remove it (-0.11% to +0.13% and -0.32% to +0.26%). The same codes without the shunts gave steps of 0.047% to 0.067%.

The shunts are a simulation aid for the latches of other cells, not a leakage of the design. The DAC sweep leaves them out. Benches that keep them see a DAC whose steps are wrong by several codes' worth near every 32nd code, and their ring curves inherit that.
