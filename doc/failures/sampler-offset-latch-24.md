# Sampler offset with a wider latch pair

The sampler offset is set by two device groups, the input pair and the NMOS latch pair. Each group was mismatched on its own with the same threshold draws as in the whole run, in the sampler offset deck of the block measurements (ramp of ±16 mV over 32 clocks at 4 GHz, 1 mV a clock, input common mode 0.509 V), at tt over the 16 seeds (threshold offsets of 15 mV over the root of the fin count, schematic). The group offsets add up to each seed's whole offset within 0.75 mV rms (2 mV at most), which is the ramp's 1 mV step over six runs. The gain is the fitted ratio of the group's offset to its threshold difference, and the expected share is that gain times the threshold difference that the fin count gives.

| Group | Devices | Fins | Gain | Share over the 16 seeds | Expected share |
|---|---|---|---|---|---|
| Input pair | `Nninp`, `Nninn` | 28 | 1.00 | 3.61 mV | 4.0 mV |
| NMOS latch | `Nnlatn`, `Nnlatp` | 8 | 0.59 | 5.20 mV | 4.4 mV |
| PMOS latch | `Nplatn`, `Nplatp` | 6 | 0.06 | 0.81 mV | 0.5 mV |
| Output precharge | `Npresn`, `Npresp` | 4 | 0.04 | 0.45 mV | 0.4 mV |
| Integration precharge | `Npren`, `Nprep` | 4 | 0.00 | 0.03 mV | 0 |
| Tail and SR latch | | | | 0.45 mV | 0 |
| Every device | | | | 6.17 mV, worst −9.89 mV | 6.0 mV |

The NMOS latch pair takes the larger share, because its threshold difference reaches the input only through the gain of the integration phase, about 1.7 at tt. At ff (common mode 0.568 V) that gain falls to 1.25, and the latch pair alone gives 7.10 mV against 3.61 mV for the input pair, which is why ff has the largest sampler offset.

## Latch pair at 24 fins

The NMOS latch pair was widened from 8 to 24 fins, once alone and once with a 56-fin input pair on a 40-fin tail. Each was run in the same deck at tt over the 16 seeds, and its cost in the sampler bench at ss and ff (schematic).

| Cell | Sigma | Worst seed | Latch share | Pair share |
|---|---|---|---|---|
| As drawn (pair 28, latch 8, tail 20) | 6.17 mV | −9.89 mV | 5.20 mV | 3.61 mV |
| Latch 24 | 5.90 mV | −9.89 mV | 3.98 mV | 3.59 mV |
| Pair 56, latch 24, tail 40 | 5.58 mV | −8.84 mV | 4.36 mV | 2.45 mV |

| Cell | Delay for 10 mV, ss | Delay for 10 mV, ff | Input capacitance, ss and ff | Clock capacitance, ss | Two samplers at 4 GHz, ss |
|---|---|---|---|---|---|
| As drawn | 40.5 ps | 21.9 ps | 1.43, 2.08 fF | 1.60 fF | 13.7 µW |
| Latch 24 | 43.8 ps | 23.9 ps | 1.44, 2.06 fF | 1.60 fF | 16.7 µW |
| Pair 56, latch 24, tail 40 | 42.9 ps | 23.3 ps | 2.87, 4.17 fF | 2.43 fF | 22.0 µW |

Three times the latch fins cut the latch share only from 5.20 to 3.98 mV, because the wider latch loads the integration and output nodes and its gain to the input rose from 0.59 to 0.78. With the tail widened along with the pair, the pair kept its current density and the integration phase gained little. Neither reached the 4 mV sigma of the plan, and both were dropped. A wider input pair on the same tail is the next step (see Sampler offset with a 56-fin input pair).
