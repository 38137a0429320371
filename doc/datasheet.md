# majolica-lock datasheet

majolica-lock receives 8 Gb/s NRZ bursts and delivers 16-bit words at 500 MHz with a recovered word clock. It is a pre-layout design on the ASAP7 predictive PDK. Every figure here comes from the schematic in ngspice and names its run. No figure comes from an extracted layout, because no block is drawn on this PDK.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.7 V ±5% |
| Junction temperature | 0 to 105 °C |
| Data rate | 8 Gb/s NRZ, bursts of 8 preamble and 56 data bits |
| Input | DC-coupled, driver back-terminated to the receiver's supply, pad common mode vdd − 0.25 V |
| Reference current | 20 µA into `iref` |
| Word clock | 500 MHz, recovered (`wck`) |

## Pins of the lane

| Pin | Direction | Function |
|---|---|---|
| `padp`, `padn` | in | Differential data input |
| `iref` | in | 20 µA reference current |
| `rst` | in | Ring reset, active high, released after the bias settles |
| `rstb` | in | Divider reset, active low |
| `code0` to `code9` | in | DAC code from the frequency loop, `code0` is the LSB |
| `qa0` to `qa7`, `qb0` to `qb7` | out | Word from demuxes A and B. In time order the word is qa0, qb0, qa1, qb1, … qa7, qb7 |
| `wck` | out | Word clock. The word changes on its rising edge |
| `rep_div` | out | Replica ring divided by eight, for the frequency loop |
| `vdd`, `vss` | supply | |

## Performance at typical

| Parameter | Value | Run |
|---|---|---|
| Differential return loss, 100 MHz to 4 GHz | 18.2 dB (ss 15.6, ff 18.0) | `input` bench |
| CTLE boost at 4 GHz | 7.2 dB (ss 6.6, ff 6.2) | `ctle` bench |
| CTLE input capacitance | 7.4 fF a side | an ac run of the CTLE input at tt, not kept as a bench |
| Ring DAC step near 4 GHz | 0.11% | `make ring-sweep` |
| Wrong bits after the fourth of each burst, two bursts with a 0.5 UI step | 0 | `lane` bench, code 669 |
| Eye at the sampler inputs | 307 mV, 0.956 UI | `lane` bench |
| Worst sampling edge from the eye centre | 0.069 UI | `lane` bench |
| Pad-to-word latency | 17.6 UI | `lane` bench |
| Energy | 0.212 pJ/bit (1.7 mW) | `lane` bench |

A lane run compares 128 bits, which proves no error rate.

The other corners, the mismatch run, the model, the logic and the IBIS-AMI views are not built yet. `signoff/pending` lists each of them.
