# Reference copy and masters spread the DAC's range

With the exponential DAC in place, a DC sweep of 16 seeds at tt (`benches/dac.py --corner tt --seeds 16`, schematic) still put 4 GHz outside the DAC's range at seed 15, and at seed 7 only 88 codes from the top. The footer probe's code-0 current ran from 16.8 to 24.7 µA across the seeds against 20.6 µA as drawn.

Two mirrors set that spread, and neither is in the DAC core. The DAC's reference current is a copy of the 4-fin master stack in `ibias`, which put about 16% sigma on the string current and with it on the whole range and on the step. The `vbp` master, its copy into `vbn` and the `vbn` master had 16 fins each, about 10% sigma of current between the rings and the DAC.

The first fix took the masters to 64 fins and the `ibias` stack to 16 fins at 80 µA, each at its old current density. The spread was smaller but seed 15 still missed the range. The second took the masters to 256 fins and the `ibias` stack to 64 fins at a 320 µA reference, with the DAC's output device, reference diode and rung scaled to keep the same tap step and base current. The same sweep then put 4 GHz between codes 435 and 727 over the 16 seeds, at least 216 codes from either end with the ring's own 4.5% added, and the worst step at 0.075% of ring frequency. The extra bias current costs about 0.4 mW, under 0.05 pJ/bit.
