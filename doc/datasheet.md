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

Transistor figures come from the schematic in ngspice, model figures from the link model on block measurements made on transistors at the same corner. The `lane`, `model` and `ring_mismatch` figures are from one run of `signoff run signoff/lane.toml` on a clone of the design with the cells as they stand, the `lane` at the code that the logic found on the model at each corner.

| Parameter | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|
| Differential return loss, 100 MHz to 4 GHz | 18.1 dB | 15.6 dB | 18.0 dB | schematic | `input` bench |
| CTLE boost at 4 GHz | 8.2 dB | 7.3 dB | 7.4 dB | schematic | `ctle` bench at ss, the same deck at tt and ff outside sign-off |
| DAC code found by the logic | 460 | 416 | 568 | model curve from schematic runs, RTL | `lane` bench |
| Largest DAC step over every code and 16 seeds, in ring frequency | 0.074% | 0.084% | 0.075% | schematic, DC sweep | `ring_mismatch` bench |
| Main ring's worst error from 4 GHz at the code found, 16 seeds | 0.028% | 0.043% | 0.031% | schematic, RTL bring-up | `ring_mismatch` bench |
| Wrong bits after the fourth of each burst, two bursts with a 0.5 UI step | 0 of 128 | 0 of 127 | 0 of 127 | schematic | `lane` bench |
| Eye at the sampler inputs | 322 mV, 0.940 UI | 374 mV, 0.936 UI | 275 mV, 0.956 UI | schematic | `lane` bench |
| Worst sampling edge from the eye centre | 0.034 UI | 0.054 UI | 0.047 UI | schematic | `lane` bench |
| Sampling margin | 0.436 UI | 0.414 UI | 0.431 UI | schematic | `lane` bench |
| Model against transistors, eye height and sampling margin | 0.6%, 2.2% | 0.1%, 1.2% | 0.4%, 1.8% | model and schematic | `lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.237 UI | 0.210 UI | 0.223 UI | model | `model` bench |
| Pad-to-word latency | 17.6 UI | 17.7 UI | 17.6 UI | schematic | `lane` bench |
| Energy | 0.303 pJ/bit | 0.268 pJ/bit | 0.350 pJ/bit | schematic | `lane` bench |
| CTLE input capacitance | 7.4 fF a side | | | schematic | an ac run of the CTLE input at tt with the 220 fF degeneration capacitor, not kept as a bench |

A lane run compares 128 bits, which proves no error rate. The timing margin's error rate is an estimate with 1 ps rms of random jitter, the worst of 16 mismatch seeds for the sampler and cml2cmos offsets, and 0.4% of ring frequency error in the worse direction.

![Bathtub at typical](plots/bathtub_tt.png)

## Frequency acquisition

At bring-up the logic counts the main ring's word clock against the reference over windows of 2048 reference cycles, with the line idle, and searches the code. It then stores the replica's target corrected by the main ring's error and tracks the replica. A retrim in a quiet period repeats the trim one code a window. The trace below is the logic bench's nominal case (model, RTL in Icarus).

![Training trace](plots/training_trace.png)

The DAC sets both rings, the generator and the cml2cmos tail through `vbn` and `vbp`. Its code 0 carries a base current mirrored from the 320 µA reference, and every code multiplies the current by about the same factor, 0.05% to 0.08% of ring frequency, so the 1024 codes span about 2.0 to 2.2 times the base current (DC sweeps of seeds 0 to 6 at each corner, schematic). The DAC is monotonic by construction: two tap strings carry the reference current, and two trees that carry none pick a coarse tap for the output device's gate and a fine tap for the reference device's gate.

The tracking loop follows supply and temperature on the replica. The main ring's difference from the replica is a threshold offset over n·kT/q, so it scales with 1/T and drifts between retrims. You should retrim within the temperature change below, which holds that drift under 0.1% for the worst of 16 mismatch seeds. The figure is the worst seed's main-to-replica difference at the corner, divided by the corner's absolute temperature, taken against 0.1%.

| Figure | tt (25 °C) | ss (105 °C) | ff (0 °C) | Run |
|---|---|---|---|---|
| Main ring against replica, worst of 16 seeds | 6.50% | 4.33% | 8.13% | `ring_mismatch` bench (schematic) |
| Drift of that difference | 0.022% /K | 0.012% /K | 0.031% /K | `ring_mismatch` bench (schematic), estimate |
| Temperature change allowed between retrims | 4.5 K | 8.6 K | 3.3 K | `ring_mismatch` bench (schematic), estimate |
| Main ring's worst error from 4 GHz after bring-up, 16 seeds | 0.028% | 0.043% | 0.031% | `ring_mismatch` bench (schematic, RTL) |
| Codes between the code found and the nearer end, worst seed | 366 | 341 | 249 | `ring_mismatch` bench (schematic, RTL) |

The figures are from one sign-off run of the `ring_mismatch` bench at each corner (16 fixed seeds, 15 mV / sqrt(nfin) of threshold mismatch on every transistor, schematic). More starving fins narrow the main-to-replica difference in proportion to the square root of their count.

## Doubled wire loads

On this kit no analog block is drawn, so the stand-in for layout is 0.30 fF in place of 0.15 fF on every local net of the ring, the half-period generator and the samplers. `make lane-doubled-wires` runs the whole lane with those loads at each corner, with its own block measurements and bring-up, and `make wire-table` writes the comparison to `doc/wire_loads.md` (schematic; the 0.15 fF lanes from the sign-off run on a clone above, the 0.30 fF lanes from `make lane-doubled-wires` on the same design).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code found, 0.15 fF and 0.30 fF | 460, 541 | 416, 546 | 568, 629 |
| Main ring in the gap at the code found, 0.30 fF | 3.9955 GHz | 3.9972 GHz | 3.9949 GHz |
| Move of the main ring's frequency at the code found | +0.046% | +0.034% | +0.025% |
| Wrong bits after the fourth, 0.30 fF | 0 of 127 | 0 of 127 | 0 of 128 |
| Worst sampling edge from the eye centre, 0.15 fF and 0.30 fF | 0.034, 0.082 UI | 0.054, 0.108 UI | 0.047, 0.081 UI |
| Clock-path delay, 0.15 fF and 0.30 fF | 0.495, 0.441 UI | 0.470, 0.414 UI | 0.514, 0.469 UI |

The lane carries its bits at every corner with the doubled loads, and the logic takes 61 to 130 codes more, well inside the DAC's range. The heavier loads shorten the clock path from the cml2cmos crossing to the sampling edge by about 0.05 UI, so the sampling edge moves early, and at ss it lies 0.108 UI from the eye centre, beyond the 0.1 UI that the centring row allows at 0.15 fF. No attempt on it is made yet; `signoff/pending` lists it.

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
