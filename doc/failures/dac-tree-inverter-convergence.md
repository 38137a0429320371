# Inverter-driven selector tree stalled the DAC sweep

The first resistor-string DAC picked its tap through a tree of nmos pass gates, with one inverter a bit for the complementary gates. In the DC sweep at tt (schematic, `python3 benches/dac.py --corner tt --seeds 0`), no point after a bit change converged from the previous one. Every point fell back to gmin and source stepping, so the sweep of 1024 codes did not finish in ten minutes. Steps of the swept bit down to 0.1 V still failed, and 35 mV steps converged.

The kit's models carry gate tunnelling (`igcmod = 1`). With the gate current of 512 switches on one inverter output, Newton diverged on that node whenever the bit changed. The same deck converged at once with the inverter replaced by an ideal inverse, and again with a copy of the model that had `igcmod = 0`, which was used for that diagnosis only.

The tree now selects with an nmos and a pmos on the same code line, so it has no inverters. Both devices share a source resistor of 5 kΩ, which lifts the taps to about 0.34 V where both switch types conduct. The sweep now converges directly at every code, in about 80 CPU seconds.
