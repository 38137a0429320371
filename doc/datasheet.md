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
| Differential return loss, 100 MHz to 4 GHz | 18.1 dB | 15.6 dB | 18.0 dB | schematic | `input` bench |
| CTLE boost at 4 GHz | 8.2 dB | 7.3 dB | 7.4 dB | schematic | `ctle` bench at ss, the same deck at tt and ff outside sign-off |
| DAC code found by the logic | 417 | 362 | 481 | model curve from schematic runs, RTL | `lane` bench |
| Largest DAC step over every code and 16 seeds, in ring frequency | — | — | — | schematic, DC sweep | `ring_mismatch` bench |
| Main ring's worst error from 4 GHz at the code found, 16 seeds | — | — | — | schematic, RTL bring-up | `ring_mismatch` bench |
| Wrong bits after the fourth of each burst, two bursts with a 0.5 UI step | 0 of 128 | 0 of 127 | 0 of 127 | schematic | `lane` bench |
| Eye at the sampler inputs | 322 mV, 0.940 UI | 374 mV, 0.936 UI | 276 mV, 0.956 UI | schematic | `lane` bench |
| Worst sampling edge from the eye centre | 0.034 UI | 0.054 UI | 0.047 UI | schematic | `lane` bench |
| Sampling margin | 0.436 UI | 0.415 UI | 0.433 UI | schematic | `lane` bench |
| Model against transistors, eye height and sampling margin | 0.6%, 0.0% | 0.1%, 1.7% | 0.7%, 0.8% | model and schematic | `lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.228 UI | 0.198 UI | — | model | `model` bench |
| Pad-to-word latency | 17.6 UI | 17.7 UI | 17.5 UI | schematic | `lane` bench |
| Energy | 0.303 pJ/bit | 0.268 pJ/bit | 0.350 pJ/bit | schematic | `lane` bench |
| CTLE input capacitance | 7.4 fF a side | | | schematic | an ac run of the CTLE input at tt with the 220 fF degeneration capacitor, not kept as a bench |

A lane run compares 128 bits, which proves no error rate. The timing margin's error rate is an estimate with 1 ps rms of random jitter, the worst of 16 mismatch seeds for the sampler and cml2cmos offsets, and 0.4% of ring frequency error in the worse direction.

![Bathtub at typical](plots/bathtub_tt.png)

## Frequency acquisition

At bring-up the logic counts the main ring's word clock against the reference over windows of 2048 reference cycles, with the line idle, and searches the code. It then stores the replica's target corrected by the main ring's error and tracks the replica. A retrim in a quiet period repeats the trim one code a window. The trace below is the logic bench's nominal case (model, RTL in Icarus).

![Training trace](plots/training_trace.png)

The DAC sets both rings, the generator and the cml2cmos tail through `vbn` and `vbp`. Its code 0 carries a base current mirrored from the 320 µA reference, and every code multiplies the current by the same factor, about 0.07% of ring frequency, so the 1024 codes span about 2.1 to 2.3 times the base current. The DAC is monotonic by construction.

The tracking loop follows supply and temperature on the replica. The main ring's difference from the replica is a threshold offset over n·kT/q, so it scales with 1/T and drifts between retrims. You should retrim within the temperature change below, which holds that drift under 0.1% for the worst of 16 mismatch seeds. The figure is the worst seed's main-to-replica difference at the corner, divided by the corner's absolute temperature, taken against 0.1%.

| Figure | tt (25 °C) | ss (105 °C) | ff (0 °C) | Run |
|---|---|---|---|---|
| Main ring against replica, worst of 16 seeds | — | — | — | `ring_mismatch` bench (schematic) |
| Drift of that difference | — | — | — | `ring_mismatch` bench (schematic) |
| Temperature change allowed between retrims | — | — | — | `ring_mismatch` bench (schematic) |
| Codes between the code found and the nearer end, worst seed | — | — | — | `ring_mismatch` bench (schematic, RTL) |

A dash marks a run that did not finish in this work. The one whole 16-seed run so far, at tt with the earlier full-scale DAC and the same rings (`benches/ring_mismatch.py --corner tt`, schematic), gave a worst main-to-replica difference of 6.06%, a drift of 0.0217% a kelvin and 4.6 K between retrims. More starving fins widen that in proportion to the square root of their count.

## Doubled wire loads

The lanes with doubled loads did not finish in this work. At tt the block measurements stopped before the lane ran, because the replica's frequency stepped backward by about one code between codes 495 and 496 in the transient deck, so the ring search found no two neighbouring codes on either side of 4 GHz (`doc/failures/dac-bent-by-bench-shunts.md`). At ss and ff the block measurements and the bring-up finished, and the lane transients were stopped to free the cores for the sign-off run. What was measured (schematic, `make lane-doubled-wires`, block measurements only; the 0.15 fF column from the `lane` bench of the sign-off run):

| Figure | tt 0.15 fF | tt 0.30 fF | ss 0.15 fF | ss 0.30 fF | ff 0.15 fF | ff 0.30 fF |
|---|---|---|---|---|---|---|
| Code found by the logic, or the ring search's estimate | 417 | 496 (estimate) | 362 | 486 | 481 | 538 |
| Clock-path delay from the block measurements, mean and spread | 0.497, 0.069 UI | 0.453, 0.065 UI | 0.469, 0.065 UI | 0.418, 0.063 UI | 0.523, 0.073 UI | 0.470, 0.065 UI |

Doubling the loads slows the ring by about 5% at a fixed code (4.0018 to 3.7970 GHz at code 669 with the earlier DAC at tt, replica runs), so the logic takes 57 to 124 codes more, well inside the DAC's range. The main ring's frequency at the code found and the centring with doubled loads were not measured, and stay on `signoff/pending`.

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

The mismatch run under sign-off, the doubled wire loads, the rerun of the burst phase-step sweep and of the crossed corners' ring rows, the logic's flow and the IBIS and AMI views are not finished. `signoff/pending` lists each with its reason.
