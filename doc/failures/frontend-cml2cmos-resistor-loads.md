# cml2cmos with resistor loads

The PMOS diode loads were replaced by 3.3 kohm resistors (times `res_scale`) from `da` and `db` to the supply, which hold the pair's drains at the same 0.35 V as the diodes at tt. The first stage then has a gain of about 9 in place of about 2, so the mirrors' shares reach the input divided by that gain, and the loads' own share is gone. The shares of the drawn cell are in cml2cmos with source-degenerated mirrors. Offsets are from the cml2cmos offset deck of the block measurements over the 16 seeds at each corner's 4 GHz code. The delay, current and input capacitance come from the front-end transient and ac run that the same note describes. Every figure is from the schematic.

| Cell | Corner | Sigma | Worst seed | Pair share |
|---|---|---|---|---|
| As drawn | tt | 5.07 mV | +10.62 mV | 2.89 mV |
| Resistor loads | tt | 2.99 mV | +6.23 mV | 2.89 mV |
| Resistor loads | ss | 3.10 mV | +6.35 mV | |
| Resistor loads | ff | 2.98 mV | +6.21 mV | |

| Cell | Delay, ss and ff | Current, ss and ff | Input capacitance, ss and ff |
|---|---|---|---|
| As drawn | 17.6, 13.4 ps | 404, 551 µA | 3.45, 3.92 fF |
| Resistor loads | 17.6, 13.6 ps | 457, 735 µA | 5.56, 7.48 fF |

What is left is almost all the input pair, whose threshold differences over these 16 seeds give 2.89 mV, so the cell cannot reach the 2 mV of the plan with a 110-fin pair. The mirrors are no longer diode-biased, so their current follows the PMOS threshold against the resistor drop, and at ff the converter draws a third more current. The input capacitance rises with the Miller charge of the higher first-stage gain. The block measurements' front-end deck (KLU, as for the pulse response) also stopped at its operating point at ff with this cell ("Timestep too small" at `iref_src`, as in cml2cmos offset deck with KLU lost its operating point), so the benches would need a starting point for it first. The cell was dropped for a wider pair on the same loads (see cml2cmos with resistor loads and a 256-fin pair). Note that the bench draws no resistor mismatch, which for matched resistors of this size would add a few tenths of a millivolt.
