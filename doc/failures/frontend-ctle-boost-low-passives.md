# CTLE boost below 5 dB with low passives

The `ctle` deck gave 4.42 dB of boost at 4 GHz over DC at the ss_rc_low crossing (ss, 0.665 V, 105 °C, R and C × 0.85), against the specification's 5 dB. The figure comes from `make crossed-corners` (schematic, ngspice). In the same runs the deck gives 6.59 dB at the locked ss corner, where R and C are × 1.15, and 5.51 dB at ff_hot (ff, 0.665 V, 105 °C, × 0.85).

## Cause

Focused runs of the same deck moved one factor at a time away from ss_rc_low (schematic, headers written by hand in the run folder, cells unchanged):

| Case | Boost (dB) | DC gain (dB) |
|---|---|---|
| ss_rc_low as run | 4.42 | −2.32 |
| Capacitors back to × 1.0 | 4.99 | −2.32 |
| Resistors back to × 1.0 | 5.04 | −1.61 |
| Both back to × 1.0 | 5.62 | −1.61 |
| 0 °C instead of 105 °C | 4.67 | −1.68 |
| 0.735 V instead of 0.665 V | 5.27 | −2.96 |

The boost is set by the degeneration, `Rdeg` (600 Ω) with `Cdeg` (220 fF). With both at −15% the zero moves from about 1.2 GHz to 1.67 GHz, and the lower `Rdeg` also lowers the ratio of high-frequency to DC gain. The slow, hot transistors at the low supply leave only 5.62 dB with nominal passives, so the passive spread alone takes it under 5 dB. Over the four crossings and tt the boost spans 4.42 to 9.39 dB. At ss the passives alone move it by 2.17 dB (4.42 dB at × 0.85 against 6.59 dB at × 1.15).

## Fix

Runs with a changed copy of the cell in the deck (schematic):

| Change | ss_rc_low | ff_hot | ff_rc_high | tt |
|---|---|---|---|---|
| As drawn | 4.42 dB | 5.51 dB | 9.39 dB | 7.25 dB |
| `Cdeg` 260 fF | 5.01 dB | 6.21 dB | 10.07 dB | 7.93 dB |
| `Cdeg` 300 fF | 5.48 dB | 6.77 dB | 10.57 dB | 8.44 dB |
| `Rdeg` 700 Ω | 5.06 dB | 6.34 dB | 10.38 dB | 8.14 dB |

A larger `Cdeg` (about 300 fF, to leave margin) meets the row at every crossing, but it raises the boost at ff_rc_high to 10.6 dB against a channel that loses 8 dB. That over-equalization must be checked in the lane at ff before the change lands. A degeneration capacitor trimmed in a few switched steps, set by a register, would hold the boost near the channel's loss over the whole passive spread, and is the better fix if the lane at ff_rc_high shows the over-equalized eye.

`Cdeg` is now 280 fF, which puts the zero near 0.95 GHz. The `ctle` and `input` decks at every corner after the change (schematic, built as sign-off builds them, `make test` cells):

| Corner | Boost (dB) | DC gain (dB) | Tail V_DS (mV) | Return loss (dB) |
|---|---|---|---|---|
| ss_cold | 7.88 | −0.43 | 134 | 15.54 |
| ff_hot | 6.51 | −2.44 | 193 | 18.01 |
| ff_rc_high | 10.34 | −1.44 | 235 | 15.46 |
| ss_rc_low | 5.28 | −2.36 | 155 | 18.02 |
| tt | 8.22 | −1.81 | 190 | 18.13 |
| ss | 7.30 | −1.06 | 154 | 15.56 |
| ff | 7.36 | −2.18 | 237 | 18.02 |

At tt the boost is now 8.2 dB against the channel's 8 dB loss at 4 GHz, where it was 7.2 dB. The lane at tt, ss and ff carries its bits with it (README, results). The lane was not run at ff_rc_high, where the stage boosts 2.3 dB more than the channel loses, so a trimmed degeneration capacitor remains the better fix if that corner's eye proves over-equalized.
