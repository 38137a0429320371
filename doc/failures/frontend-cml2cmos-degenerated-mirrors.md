# cml2cmos with source-degenerated mirrors

Every cml2cmos device group was mismatched on its own with the same threshold draws as in the whole run, in the cml2cmos offset deck of the block measurements (up and down ramp behind the CTLE, DAC code 460), at tt over the 16 seeds (threshold offsets of 15 mV over the root of the fin count, schematic). The converter is linear in these offsets, and the group offsets add up to each seed's whole offset within 0.12 mV rms. The gain is the fitted ratio of the group's offset to its threshold difference, and the expected share is that gain times the threshold difference that the fin count gives.

| Group | Devices | Fins | Gain | Share over the 16 seeds | Expected share |
|---|---|---|---|---|---|
| Input pair | `Nin1`, `Nin2` | 110 | 1.00 | 2.89 mV | 2.02 mV |
| PMOS diode loads | `Nloada`, `Nloadb` | 24 | 0.47 | 2.01 mV | 2.05 mV |
| PMOS push mirrors | `Nupx`, `Nupy` | 24 | 0.28 | 1.08 mV | 1.19 mV |
| PMOS copy mirrors | `Ncopyx`, `Ncopyy` | 24 | 0.25 | 1.16 mV | 1.10 mV |
| NMOS diodes | `Ndiodex`, `Ndiodey` | 16 | 0.25 | 1.45 mV | 1.32 mV |
| NMOS pull-downs | `Ndownx`, `Ndowny` | 16 | 0.27 | 1.35 mV | 1.42 mV |
| Tail and output inverters | | | | 0.15 mV | 0 |
| Every device | | | | 5.07 mV, worst +10.62 mV | 3.83 mV |

The load gain equals the ratio of the load's gm to the pair's (1.32 mS against 2.79 mS at 107 µA a side, operating point at tt). The pair runs near weak inversion at 26 per volt, and the 24-fin loads and mirrors at about 12 per volt, so the four mirror groups together give more offset than the pair. Note that the pair's threshold differences over these 16 seeds have a sigma of 2.88 mV against the 2.02 mV that 110 fins give, so the 16-seed figure of this converter stays above 2.9 mV whatever is done to the mirrors. Over these seeds the 2 mV of the plan needs a pair of about 230 fins even with every other share at zero. Over seeds 1 to 64 the same deck gives 3.66 mV (worst seed +10.62 mV), close to the 3.83 mV expected from the shares.

## Degenerated mirrors

Every PMOS load and mirror got 300 ohm in its source and every NMOS mirror 600 ohm (each times `res_scale`), which puts gm times R near 0.4 and 0.8. More was not possible, because the diode loads already hold the pair's drains only about 0.17 V above its sources at tt, and the resistors drop that further. The offsets are from the same deck at tt over the 16 seeds. The delay, current and input capacitance come from a front-end transient at the corner's 4 GHz code (416 at ss, 568 at ff) with the lane's loads on the CTLE and the converter's outputs, 30 bits starting with the preamble, with the delay taken from each crossing of dp − dn to the next crossing of d − db, and from an ac run at 1 GHz with one input at the idle common mode (schematic).

| Cell | Sigma at tt | Worst seed | Load share | Delay, ss and ff | Current, ss and ff | Input capacitance, ss and ff |
|---|---|---|---|---|---|---|
| As drawn | 5.07 mV | +10.62 mV | 2.01 mV | 17.6, 13.4 ps | 404, 551 µA | 3.45, 3.92 fF |
| Degenerated mirrors | 4.21 mV | +8.36 mV | 1.43 mV | 19.3, 14.9 ps | 383, 544 µA | 3.79, 4.43 fF |

The degeneration that the headroom allows takes off less than a fifth of the offset and slows the converter by 1.5 to 1.7 ps, so it was dropped. A resistor-loaded first stage does better (see cml2cmos with resistor loads).
