# Realignment stage slower than the ring cells

With a ring-cell header and footer (32 fins) and 8-fin enables, the realignment stage delayed 49 ps against about 30 ps for the other stages, and its output edges took 61 ps from 20 to 80 percent (`ring_sweep.py` deck at tt, code 540 with the first DAC). The stage drives six drains on its output and has three devices in series on each side.

The stage now has 56-fin header and footer and wider enables (24 fins for the pmos, 16 for the nmos). The pmos enables are wider because the rising and falling outputs of the stage differed by 3.7 ps with equal widths, which gave a 3 percent duty-cycle error on ph0.
