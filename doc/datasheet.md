# majolica-lock datasheet

majolica-lock receives 8 Gb/s NRZ bursts and delivers 16-bit words at 500 MHz with a recovered word clock. It is a pre-layout design on the ASAP7 predictive PDK. Every figure here names its run and says whether it comes from the schematic in ngspice or from the model. No figure comes from an extracted layout, because no block is drawn on this PDK.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.7 V ±5% |
| Junction temperature | 0 to 105 °C |
| Data rate | 8 Gb/s NRZ, bursts of 8 preamble and 56 data bits |
| Input | DC-coupled, driver back-terminated to the receiver's supply, pad common mode vdd − 0.25 V |
| Reference current | 320 µA into `iref` |
| Word clock | 500 MHz, recovered (`wck`) |

## Pins of the lane

| Pin | Direction | Function |
|---|---|---|
| `padp`, `padn` | in | Differential data input |
| `iref` | in | 320 µA reference current |
| `rst` | in | Ring reset, active high, released after the bias settles |
| `rstb` | in | Divider reset, active low |
| `code0` to `code9` | in | DAC code from the frequency loop, `code0` is the LSB |
| `qa0` to `qa7`, `qb0` to `qb7` | out | Word from demuxes A and B. In time order the word is qa0, qb0, qa1, qb1, … qa7, qb7 |
| `wck` | out | Word clock. The word changes on its rising edge |
| `rep_div` | out | Replica ring divided by eight, for the frequency loop |
| `vdd`, `vss` | supply | |

## Performance

Transistor figures come from the schematic in ngspice, model figures from the link model on block measurements made on transistors at the same corner. The `lane` and `model` figures are from one run of `signoff run signoff/lane.toml` on a clean clone, the `lane` at the code that the logic found on the model at each corner.

| Parameter | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Differential return loss, 100 MHz to 4 GHz | 18.2 dB | 15.6 dB | 18.0 dB | schematic | `input` bench |
| CTLE boost at 4 GHz | 7.2 dB | 6.6 dB | 6.2 dB | schematic | `ctle` bench |
| DAC code found by the logic | 669 | 615 | 698 | model curve from schematic runs, RTL | `lane` bench |
| Ring DAC step near 4 GHz | 0.11% | 0.12% | 0.12% | schematic | `model` bench |
| Wrong bits after the fourth of each burst, two bursts with a 0.5 UI step | 0 of 127 | 0 of 127 | 0 of 126 | schematic | `lane` bench |
| Eye at the sampler inputs | 307 mV, 0.956 UI | 354 mV, 0.952 UI | 257 mV, 0.956 UI | schematic | `lane` bench |
| Worst sampling edge from the eye centre | 0.069 UI | 0.056 UI | 0.138 UI (not met) | schematic | `lane` bench |
| Sampling margin | 0.411 UI | 0.420 UI | 0.340 UI | schematic | `lane` bench |
| Model against transistors, eye height and sampling margin | 1.6%, 7.9% | 0.6%, 3.5% | 0.5%, 11.3% | model and schematic | `lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.185 UI | 0.206 UI | 0.193 UI | model | `model` bench |
| Pad-to-word latency | 17.6 UI | 17.7 UI | 17.7 UI | schematic | `lane` bench |
| Energy | 0.212 pJ/bit (1.7 mW) | 0.186 pJ/bit | 0.249 pJ/bit | schematic | `lane` bench |
| CTLE input capacitance | 7.4 fF a side | | | schematic | an ac run of the CTLE input at tt, not kept as a bench |

A lane run compares 128 bits, which proves no error rate. The timing margin's error rate is an estimate with 1 ps rms of random jitter, the worst of 16 mismatch seeds for the sampler and cml2cmos offsets, and 0.4% of ring frequency error in the worse direction.

![Bathtub at typical](plots/bathtub_tt.png)

## Frequency acquisition

At bring-up the logic counts the main ring's word clock against the reference over windows of 2048 reference cycles, with the line idle, and searches the code. It then stores the replica's target corrected by the main ring's error and tracks the replica. A retrim in a quiet period repeats the trim one code a window. The trace below is the logic bench's nominal case (model, RTL in Icarus).

![Training trace](plots/training_trace.png)

## Ports of the logic

| Port | Direction | Width | Description |
|---|---|---|---|
| `refclk` | in | 1 | 500 MHz reference clock |
| `rst_n` | in | 1 | Asynchronous reset, low active |
| `wck` | in | 1 | Recovered word clock, main ring / 8 |
| `qa` | in | 8 | Demux A word (sampler on `ck0`), `qa[0]` oldest, changes just after `wck` rises |
| `qb` | in | 8 | Demux B word (sampler on `ck180`), `qb[0]` oldest |
| `rep_div` | in | 1 | Replica ring / 8 |
| `code` | out | 10 | DAC code to the idac |
| `ring_rst` | out | 1 | High holds both rings and their dividers in reset |
| `bias_en` | out | 1 | Bias enable |
| `reg_addr` | in | 5 | Register address, `refclk` domain |
| `reg_wdata` | in | 16 | Write data |
| `reg_write` | in | 1 | Write strobe, one `refclk` cycle a write |
| `reg_rdata` | out | 16 | Combinational read of `reg_addr` |
| `rx_word` | out | 16 | Received word on `refclk`, `rx_word[0]` first in time |
| `rx_valid` | out | 1 | `rx_word` carries burst data |
| `burst_valid` | out | 1 | Burst in progress, synchronised to `refclk` |
| `cal_fail` | out | 1 | Bring-up failed |
| `cal_done` | out | 1 | Bring-up finished and the loop is tracking |

The word in time order is `qa[0]`, `qb[0]`, `qa[1]`, `qb[1]` and so on to `qb[7]`.

## Register map

Every register is 16 bits wide. Unmapped addresses read 0, and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | `control` | RW | 0 | Bit 0 `code_override`, bit 1 `retrim` (write 1 to start, reads 1 while a retrim runs), bit 2 `prbs_enable` (PRBS generator on) |
| 0x01 | `status` | RO | 0 | Bits listed below |
| 0x02 | `override_code` | RW | 512 | Bits 9:0, the code held while `code_override` is set |
| 0x03 | `code` | RO | 512 | Bits 9:0, the present DAC code |
| 0x04 | `target` | RO | 0 | Replica target N_target, four-window sum |
| 0x05 | `step` | RO | 2 | Bits 7:0, the measured DAC step in four-window counts |
| 0x06 | `end_run` | RW | 10 | Bits 3:0, identical bits that end a burst, 8 to 15. A write below 8 stores 8 |
| 0x07 | `bringup_timeout` | RW | 64 | Bring-up time-out in windows |
| 0x08 | `retrim_timeout` | RW | 32 | Retrim time-out in windows |
| 0x09 | `main_count` | RO | 0 | Main ring count of the last window |
| 0x0a | `replica_count` | RO | 0 | Replica count of the last window |
| 0x0b | `windows` | RO | 0 | Windows since reset, saturating |
| 0x10 | `burst_errors` | RO | 0 | PRBS errors in the last completed burst, saturating |
| 0x11 | `error_count` | RO | 0 | PRBS errors since reset, saturating |
| 0x12 | `burst_count` | RO | 0 | Bursts checked since reset, saturating |
| 0x13 | `drops` | RO | 0 | Idle words dropped by the elastic buffer, saturating |
| 0x14 | `repeats` | RO | 0 | Idle words repeated by the elastic buffer, saturating |
| 0x15 | `prbs_word` | RO | 0 | Present word of the PRBS generator |

| Status bit | Name | Meaning |
|---|---|---|
| 0 | `cal_done` | Bring-up finished, the loop tracks |
| 1 | `cal_fail` | Bring-up failed |
| 2 | `retrim_failed` | The last retrim timed out or reached the end of the range, cleared by the next retrim |
| 3 | `retrim_busy` | A retrim runs |
| 4 | `tracking` | The loop tracks the replica |
| 5 | `burst_valid` | A burst is in progress |
| 6 | `code_limit` | The last tracking move was blocked at the end of the range |
| 7 | `window_dirty` | The last window carried data |

`end_run` crosses into the `wck` domain bit by bit, so you should write it only while no burst arrives.

## Open items

The mismatch run, the DAC's base current, the centring at ff, the doubled wire loads, the logic's flow and the IBIS and AMI views are not finished. `signoff/pending` lists each with its reason.
