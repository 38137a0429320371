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

DATASHEET_TABLE

The other corners, the mismatch run, the model, the logic and the IBIS-AMI views are not built yet. `signoff/pending` lists each of them.
