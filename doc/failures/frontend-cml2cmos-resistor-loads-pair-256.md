# cml2cmos with resistor loads and a 256-fin pair

With the 3.3 kohm loads of cml2cmos with resistor loads, the input pair was widened from 110 to 256 fins on the same 256-fin tail. Offsets are from the cml2cmos offset deck of the block measurements over the 16 seeds at each corner's 4 GHz code, and the costs from the front-end transient and ac run described in cml2cmos with source-degenerated mirrors. Every figure is from the schematic.

| Cell | Corner | Sigma | Worst seed | Pair share |
|---|---|---|---|---|
| As drawn | tt | 5.07 mV | +10.62 mV | 2.89 mV |
| Resistor loads, pair 256 | tt | 2.02 mV | +4.21 mV | 1.88 mV |
| Resistor loads, pair 256 | ss | 2.26 mV | +4.37 mV | |
| Resistor loads, pair 256 | ff | 2.03 mV | +4.22 mV | |

Over seeds 1 to 64 at tt the cell gives 1.41 mV (worst seed +4.23 mV) against 3.66 mV for the drawn cell.

| Cell | Delay, ss and ff | Current, ss and ff | Input capacitance, ss and ff |
|---|---|---|---|
| As drawn | 17.6, 13.6 ps | 404, 536 µA | 3.45, 3.92 fF |
| Resistor loads, pair 256 | 17.6, 13.8 ps | 491, 719 µA | 11.6, 17.3 fF |

The front-end transient at ff did not find its operating point with this cell, so the ff column of both rows was run with a 10 Mohm shunt on every node in place of 1 Gohm (the drawn cell's ff figures with the usual shunt are 13.4 ps and 551 µA). The front end's pulse response at the sampler inputs at ss (DAC code 512, samplers' clocks held low as in the block measurements) lost little with it, from 365.1 to 363.2 mV of peak-distortion eye, and 362.3 mV with the 84-fin sampler of Sampler offset with an 84-fin input pair as well. That deck stopped at its operating point at ff with either resistor-loaded cell, so the ff pulse response was not measured.

The cell comes within 0.3 mV of the 2 mV of the plan at every corner, at 3 to 4.4 times the input capacitance and a third more current at ff, with the delay unchanged. It is not in the cells, because it needs the benches' front-end decks to start at ff and then the lane, mismatch and model runs at tt, ss and ff, and because the CTLE's larger load has been checked only in the pulse response at ss.
