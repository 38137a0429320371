# Mirror masters moved 4 GHz past the end of the DAC

The resistor-string DAC was sized for a span of about 1.8 (0.06% of current a code) around the 4 GHz current. The DC sweep at tt (schematic, `python3 benches/dac.py --corner tt --seeds 16 --cores 1`, stopped after seed 6) put 4 GHz at codes 99 to 819 over seeds 0 to 6. At seed 5 the code-0 current was already above the 4 GHz current, and at seed 6 the lower margin with the ring's ±4.5% was 13 codes. Every seed was monotonic and no step exceeded 0.063% of ring frequency.

The spread comes from the bias masters, not from the string. The footer probe's code-0 current ran from 20.6 to 34.3 µA, and its ratio to the header probe from 0.83 to 1.20. The vbp master, its copy into the vbn master and the vbn master have 16 fins each, so each carries about 3.75 mV of threshold sigma at a gm/I near 27 per volt, 10% of current. The reference diode and output device of the DAC contribute about 1.6% sigma.

The rung was raised to 1.4 Ω, which widens the span to about 2.3, and the output device was cut to 950 fins to bring the 4 GHz codes back towards mid-range. Seeds 5 and 6 at tt then put 4 GHz at codes 173 and 250, with lower margins of 97 and 188, and their worst steps were 0.072% and 0.086% of ring frequency. The full sweep of seeds 0 to 8 (`python3 benches/dac.py --corner tt --seeds 8 --cores 1`, and the same at ss) was monotonic everywhere with worst steps of 0.083% (tt) and 0.074% (ss), but seed 7 failed at both corners. Its whole range, 15.0 to 29.0 µA at tt, lies below the 4 GHz current of 33.3 µA. Its span of 1.93 against 2.23 as drawn shows that its reference current from ibias is about 18% low, on top of the masters' error.

A wider span trades directly against the step, and the step row has little room left. The fix needs less mismatch in the reference copy of ibias (4 and 8 fins) and in the 16-fin masters and their copy. Larger devices at the same current density would do it, but for the masters they raise the DAC's current in proportion.
