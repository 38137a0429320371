# majolica-lock datasheet

majolica-lock is an 8 Gb/s burst-mode receive slice for the upstream port of a PON line terminal. It takes NRZ bursts from the optical module's burst-mode limiting amplifier over a DC-coupled host channel and delivers 16-bit words at 500 MHz with a burst-valid flag. Clock recovery is a half-rate muxed-oscillator CDR. Every data transition realigns a 4 GHz ring, so the sampling phase follows each burst within a few transitions of its preamble and the receiver has no phase-detector loop. A replica of the loaded ring, trained by a frequency loop in the logic, holds the ring's frequency between bursts.

The design is a pre-layout schematic on the ASAP7 predictive PDK. Unless a table or caption names another run, every figure here comes from the CI run of commit 8ab3221 (`.ci/run` on a clean clone, that is `make test` and then `signoff run -j 16 signoff/lane.toml`, with every bench sharing the machine's 8 cores). That run ended with the verdict `SIGNOFF OPEN lane (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, and every row that it left open is listed in `signoff/pending` and under Open items below. Transistor figures come from the schematic in ngspice 45 with 0.15 fF of wire load on every local net. Model figures come from the peak-distortion model, which takes its parameters from transistor block benches at the same corner. No analog figure comes from an extracted layout, because no analog block is drawn on this PDK. Only the logic's flow rows come from a routed layout.

## Block diagram

![Block diagram](plots/block_diagram.png)

The diagram is drawn by `doc/plots/block_diagram.py`, which writes `doc/plots/block_diagram.png`.

The pad and a centre-tapped 100 Ω termination feed one source-degenerated CML CTLE, which drives two StrongARM samplers directly. A cml2cmos buffer turns the CTLE output into CMOS data for the half-period generator (`hpsg`). The generator passes the data through a chain of ring cells and forms two pulses at each transition, `hps` (taps 1 ⊕ 3) and `hps_late` (taps 3 ⊕ 5), each half a UI wide. In the muxed oscillator (`mo`) a realignment stage holds its output while `hps` is high and then takes the value that the next ring edge would bring, so the ring's next edge lands a fixed time after each transition whether the ring was early or late. Between transitions the ring free-runs at 4 GHz. The clock buffer takes ph0 and ph4 to `ck0` and `ck180`, which clock sampler A and sampler B. Both 1:8 demuxes shift on `ck0`, and the word divider (`div8`) divides the ring clock by eight into `wck`.

Every cell between the data crossing and the sampling edge is current-starved on `vbn` and `vbp`, so its delay is a fixed fraction of the UI at every corner. A 10-bit exponential current DAC (`idac`) sets those lines. It carries a base current mirrored from the 320 µA reference, and each code raises the current by about the same factor. The replica is a second ring and clock buffer with its own divider, and it carries only the main ring's clock-pin loads. Copies of the generator's four output stages (`hpsg_drivers`) hold its select inputs low as an idle line does. Its `ck0`, `ck180` and divided clock drive copies of the five clocked devices of each sampler (`sampler_clock`) and the two clock inverters of each demux (`demux_clock`), with nothing behind them. The copies are transistors of the same type and fins, so the replica tracks the main ring over supply and temperature. The replica has 250 transistors and the whole lane 1406. It free-runs on the same code, and the logic counts its divided clock against the 500 MHz reference.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 0.7 V ±5% |
| Junction temperature | 0 to 105 °C |
| Data rate | 8 Gb/s NRZ (UI 125 ps) |
| Burst | 8 bits of 1010 preamble and 56 bits of PRBS7, separated by 16 UI idle gaps at logic 0, each at an arbitrary phase |
| Input | DC-coupled, driver of 50 Ω a side back-terminated to the receiver's supply, 500 mVppd into 100 Ω, 25 ps edges (20 to 80%) |
| Pad common mode | vdd − 0.25 V (415 mV at ss, 450 mV at tt, 485 mV at ff) |
| Reference current | 320 µA into `iref` |
| Reference clock | 500 MHz on `refclk`, locked to the upstream bit rate |
| Resistors and capacitors | Ideal, ±15% over corners |
| Wire load | 0.15 fF on every local net |
| Mismatch | 15 mV / sqrt(nfin) threshold sigma |

The figures are judged at three corners. On this PDK at the low supply, hot is the slower temperature, so the slow corner is hot and the fast corner cold.

| Corner | Process | Supply | Temperature | R and C scale |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | 1.00 |
| ss | ss | 0.665 V | 105 °C | 1.15 |
| ff | ff | 0.735 V | 0 °C | 0.85 |

## Lane pins

| Pin | Direction | Function |
|---|---|---|
| `padp`, `padn` | in | Differential data input |
| `iref` | in | 320 µA reference current |
| `rst` | in | Ring reset, active high. Holds both rings stopped |
| `rstb` | in | Divider reset, active low |
| `code0` to `code9` | in | DAC code from the logic, `code0` is the LSB |
| `qa0` to `qa7` | out | Word of demux A (sampler on `ck0`) |
| `qb0` to `qb7` | out | Word of demux B (sampler on `ck180`) |
| `wck` | out | Word clock, main ring / 8. The word changes just after its rising edge |
| `rep_div` | out | Replica ring / 8 |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

In time order a word is `qa0`, `qb0`, `qa1`, `qb1` and so on to `qb7`.

## Logic ports

The logic (`rx_logic` in `rtl/`) is synthesisable SystemVerilog at 500 MHz. It runs in three clock domains (`refclk`, `wck` and `rep_div`), and each domain releases `rst_n` through its own reset synchroniser.

| Port | Direction | Width | Description |
|---|---|---|---|
| `refclk` | in | 1 | 500 MHz reference clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `wck` | in | 1 | Word clock from the lane |
| `qa` | in | 8 | Demux A word, `qa[0]` oldest |
| `qb` | in | 8 | Demux B word, `qb[0]` oldest |
| `rep_div` | in | 1 | Replica ring / 8 from the lane |
| `code` | out | 10 | DAC code |
| `ring_rst` | out | 1 | High holds both rings and their dividers in reset |
| `bias_en` | out | 1 | Bias enable, asserted first in the bring-up sequence |
| `reg_addr` | in | 5 | Register address |
| `reg_wdata` | in | 16 | Write data |
| `reg_write` | in | 1 | Write strobe, one `refclk` cycle a write |
| `reg_rdata` | out | 16 | Read data of `reg_addr`, combinational |
| `rx_word` | out | 16 | Received word on `refclk`, `rx_word[0]` first in time |
| `rx_valid` | out | 1 | `rx_word` carries burst data |
| `burst_valid` | out | 1 | Burst in progress, synchronised to `refclk` |
| `cal_fail` | out | 1 | Bring-up failed |
| `cal_done` | out | 1 | Bring-up finished and the loop is tracking |

You connect the lane to the logic by name for `wck`, `qa`, `qb` and `rep_div`. `code[0]` to `code[9]` drive `code0` to `code9`, `ring_rst` drives `rst`, and its inverse drives `rstb`. The lane has no bias-enable pin, so `bias_en` is available to switch the reference current into `iref`. The benches hold that current on throughout. The register port is in the `refclk` domain.

## Register map

Every register is 16 bits wide. Unmapped addresses read 0, and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | `control` | RW | 0 | Bit 0 `code_override`. Bit 1 `retrim`, write 1 to start a retrim, reads 1 while it runs. Bit 2 `prbs_enable`, turns the PRBS generator on |
| 0x01 | `status` | RO | 0 | Status bits below |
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
| 0 | `cal_done` | Bring-up finished and the loop tracks |
| 1 | `cal_fail` | Bring-up failed |
| 2 | `retrim_failed` | The last retrim timed out or reached the end of the range. Cleared by the next retrim |
| 3 | `retrim_busy` | A retrim runs |
| 4 | `tracking` | The loop tracks the replica |
| 5 | `burst_valid` | A burst is in progress |
| 6 | `code_limit` | The last tracking move was blocked at the end of the range |
| 7 | `window_dirty` | The last window carried data |

`end_run` crosses into the `wck` domain bit by bit, so you should write it only while no burst arrives.

## Bring-up and frequency acquisition

After `rst_n` is released the logic asserts `bias_en`, holds the rings in reset for 256 `refclk` cycles, releases `ring_rst` and waits 64 cycles for the word clock to start. The line must then stay idle while the frequency loop trains. In a PON the line terminal is brought up before it grants upstream time, so this holds at bring-up.

The loop counts over windows of 2048 `refclk` cycles (4.096 µs), in which a 4 GHz ring gives 2048 counts. It searches the code on the main ring's word clock by a binary search from code 512 and then walks one code a window to the code whose count is nearest 2048. It then counts both rings over four windows at that code and at its two neighbours, keeps the code whose main-ring sum is nearest 8192, and stores the replica's target corrected by the main ring's error, N_target = N_replica + 8192 − N_main over those four windows. It then asserts `cal_done`, turns burst detection on and tracks the replica. When the replica's four-window sum leaves the target by more than half a DAC step plus one count, the code moves by one. A window in which any word carried a one is discarded and repeated, because a transition realigns the main ring and spoils its count. Bring-up raises `cal_fail` when the walk ends at code 0 or 1023 with the count still more than 4 away from 2048, or when `bringup_timeout` windows pass.

The tracking loop follows supply and temperature on the replica, but the main ring's offset from the replica drifts with temperature (see Temperature between retrims). To retrim, you write 1 to `control.retrim` during a quiet period. The retrim walks one code per valid window from the present code and then stores a new target and step. If `retrim_timeout` windows pass first, the previous code, target and step are restored and `retrim_failed` is set, without raising `cal_fail`. Setting `control.code_override` holds the code at `override_code` and skips the search, and clearing it starts a fresh bring-up.

![Training trace](plots/training_trace.png)

The trace is the `nominal` case of the logic bench (model rings, RTL in Icarus), drawn by `make logic`. Its rings follow the typical curve of `tests/cases/ring_curve_tt.toml`, which `benches/ring_curve.py` wrote from a transistor run of the replica on the present DAC at tt (schematic, with the replica's earlier full dummy loads). On that curve 4 GHz is nearest code 460, with 0.066% to the next code. In the CI run of 8ab3221 the nominal case found code 460, the code that the lane finds at tt, with a target of 8192 and a step of 6 counts after 40 windows.

## Performance

### Specification and project rows

Every row of the specification's locked limits that a bench measures is listed, followed by the project's own DAC rows. The rows of the long host channel and of doubled wire loads at the trained phase have no bench yet and are listed under Open items. A row judged at one corner shows the other corners' figures from the same run for comparison. A stretch row gates nothing.

| Row | tt | ss | ff | Limit | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| Channel loss at 4 GHz, connector included | 8.00 dB | 8.00 dB | 8.00 dB | 7.9 to 8.1 dB | channel model, ngspice ac | `channel` | met |
| Differential return loss, 100 MHz to 4 GHz | 18.1 dB | 15.6 dB | 18.0 dB | at least 10 dB | schematic | `input` | met |
| Return loss, stretch | 18.1 dB | 15.6 dB | 18.0 dB | at least 12 dB | schematic | `input` | met |
| CTLE boost at 4 GHz over DC | not run | 7.30 dB | not run | at least 5 dB at ss | schematic | `ctle` | met |
| Wrong bits after the fourth of each burst, tt | 0 | | | 0 at tt | schematic | `lane` | met |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | schematic | `lane` | met |
| Bits compared | 128 | 127 | 127 | at least 120 | schematic | `lane` | met |
| Wrong bits after the second of each burst, stretch | 0 | 0 | 1 | 0 | schematic | `lane` | missed at ff (stretch) |
| Eye height at the sampler inputs | 322 mV | 374 mV | 275 mV | at least 60 mV at ss | schematic | `lane` | met |
| Eye width at the sampler inputs | 0.940 UI | 0.936 UI | 0.956 UI | at least 0.6 UI at ss | schematic | `lane` | met |
| Worst sampling edge from its burst's eye centre | 0.034 UI | 0.054 UI | 0.047 UI | at most 0.1 UI | schematic | `lane` | met |
| Energy, both rings and every clock buffer counted | 0.300 pJ/bit | 0.265 pJ/bit | 0.346 pJ/bit | at most 1.6 pJ/bit at tt | schematic | `lane` | met |
| Model against transistors, eye height | 0.6% | 0.1% | 0.3% | at most 20% | model and schematic | `lane` | met |
| Model against transistors, sampling margin | 2.3% | 1.2% | 1.7% | at most 20% | model and schematic | `lane` | met |
| AMI model against transistors, eye height | 0.88% | 3.66% | 0.27% | at most 20% | AMI model on schematic pad waves | `lane` | met |
| Main ring's worst error from 4 GHz at the code found, over the seeds | 0.030% | 0.043% | 0.040% | at most 0.4% | schematic, RTL in Icarus | `ring_mismatch` | met |
| Mismatch seeds simulated | 16 | 16 | 16 | at least 16 | schematic | `ring_mismatch` | met |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.237 UI | 0.210 UI | 0.223 UI | at least 0.04 UI | model | `model` | met |
| Logic bench failures | 0 | | | 0 | RTL in Icarus, model rings | `logic` | met |
| Logic bench cases | 22 | | | at least 6 | RTL in Icarus, model rings | `logic` | met |
| Cases where calibration cannot succeed, flagged | 2 | | | at least 1 | RTL in Icarus, model rings | `logic` | met |
| Unknown output bits after reset | 0 | | | 0 | RTL in Icarus | `reset` | met |
| Output bits checked after reset | 1088 | | | at least 1 | RTL in Icarus | `reset` | met |
| Detailed-route violations of the logic | 0 | | | 0 | routed layout, OpenROAD | `flow` | met |
| Worst setup slack of the logic, slow and fast corners, 5% derate | 0.037 ns | | | at least 0 ns | routed layout with OpenRCX parasitics, OpenSTA | `flow` | met |
| Worst hold slack of the logic, slow and fast corners, 5% derate | 0.020 ns | | | at least 0 ns | routed layout with OpenRCX parasitics, OpenSTA | `flow` | met |
| On-chip variation derate of the flow's timing | 5% | | | at least 5% | OpenSTA's own constraints written back | `flow` | met |
| Largest DAC step over every code and seed, in ring frequency | 0.074% | 0.084% | 0.075% | at most 0.1% (project) | schematic, DC sweep | `ring_mismatch` | met |
| Backward DAC steps over every code and seed | 0 | 0 | 0 | 0 (project) | schematic, DC sweep | `ring_mismatch` | met |
| Codes between the code found and the nearer end of the DAC, worst seed | 366 | 341 | 249 | at least 64 (project) | schematic, RTL in Icarus | `ring_mismatch` | met |
| Seeds whose bring-up raised `cal_fail` or did not finish | 0 | 0 | 0 | 0 (project) | schematic, RTL in Icarus | `ring_mismatch` | met |

The lane runs two bursts with a 0.5 UI phase step between them and compares 127 or 128 bits. That proves no low error rate, and ngspice's devices are silent in transient, so the lane shows function and timing only. Each lane runs at the code that the RTL found in Icarus on the replica curve measured at the same corner. The stretch row is missed at ff by one wrong bit, the third or fourth of a burst, because capture can take three to four transitions.

The bench takes a seed's ring frequency from short runs scaled by the settling of the rings as drawn, and runs the worst seed on until it settles. At ff that seed read 0.040% scaled and 0.079% settled, both well inside the 0.4% limit.

The timing margin is a model estimate. It adds 1 ps rms of Gaussian random jitter at Q = 7.03 (0.056 UI) to the deterministic worst case, takes the ring 0.4% off in the worse direction, and uses the worst of 16 mismatch seeds for the sampler and cml2cmos offsets. No amplitude noise is assumed. The sampling margin is half the eye width at the sampler inputs less the distance of the sample from the eye centre, worst over the bits after the fourth of each burst. The model and the transistors are measured by the same function (`sampling_margin` in `sim/measure.py`).

### Further figures

These figures come from the same benches of the same run and are not judged, unless the Run column names another.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DAC code found by the logic | 460 | 416 | 568 | `lane` bench, RTL in Icarus |
| Sampling margin, transistors | 0.436 UI | 0.414 UI | 0.431 UI | `lane` bench (schematic) |
| Sampling margin, model | 0.446 UI | 0.419 UI | 0.423 UI | `lane` bench (model) |
| Crossing spread at the cml2cmos output, design target 0.1 UI pp at ss | 0.077 UI pp | 0.078 UI pp | 0.065 UI pp | `lane` bench (schematic) |
| Clock-path delay from crossing to sampling edge, mean and spread | 0.495, 0.088 UI | 0.470, 0.082 UI | 0.514, 0.111 UI | `lane` bench (schematic) |
| Main ring free-running in the gap between bursts | 3.9937 GHz | 3.9959 GHz | 3.9940 GHz | `lane` bench (schematic) |
| Pad-to-word latency, worst | 17.6 UI | 17.7 UI | 17.6 UI | `lane` bench (schematic) |
| Main ring against replica at one code, sigma and worst of 16 seeds | 2.48%, 6.47% | 1.71%, 4.29% | 3.17%, 8.12% | `ring_mismatch` bench (schematic) |
| Sampler offset, sigma and worst of 16 seeds, design target 4 mV sigma | 6.2, 9.9 mV | 4.9, 7.9 mV | 7.7, 11.9 mV | `ring_mismatch` bench (schematic) |
| cml2cmos offset, sigma and worst of 16 seeds, design target 2 mV sigma | 5.1, 10.6 mV | 5.1, 10.7 mV | 5.1, 10.8 mV | `ring_mismatch` bench (schematic) |
| CTLE boost at 4 GHz over DC | 8.22 dB | | 7.36 dB | the `ctle` deck at tt and ff after the change to a 280 fF degeneration capacitor, outside sign-off (schematic, `doc/failures/frontend-ctle-boost-low-passives.md`) |
| CTLE input capacitance, C_comp less the 200 fF pad at tt | 8.2 fF a side | | | `make ibis` (schematic, at 4 GHz, with the samplers and cml2cmos as loads) |

Energy is taken from the lane's whole supply current over both bursts and the gap and divided by the bits in that time. It excludes the driver and the reference current.

### Plots

![Channel loss](plots/channel_loss.png)

The channel is the project's own coupled RLGC model of a 724 ps host trace with skin-effect and dielectric-loss branches and the module connector as a capacitive step. `make channel-plot` draws it from `model/channel.py`. No compliance with a standard is claimed.

![Eye at tt](plots/eye_tt.png)

![Eye at ss](plots/eye_ss.png)

![Eye at ff](plots/eye_ff.png)

The eyes at tt, ss and ff were drawn by the `lane` bench of the CI run of 8ab3221 (schematic, 128, 127 and 127 bits compared). Each shows the differential voltage at the sampler inputs for every PRBS bit of both bursts. The ticks at ±20 mV mark the sampling instants of the bits after the fourth of each burst, and the dashed lines mark each burst's eye centre.

![Bathtub at tt](plots/bathtub_tt.png)

The bathtub is a model estimate at tt with 1 ps rms of random jitter on the worst-case eye. `doc/plots/bathtub.py` drew it from the pulse response and the worst sampler offset of the `model` bench in the CI run of 8ab3221 (`make bathtub`), and checked that the rebuilt eye has the 320.044 mV that the run printed.

## Temperature between retrims

The main ring differs from the replica by a threshold offset over n·kT/q, so the difference scales with 1/T and drifts between retrims. You should retrim within the temperature change below, which holds that drift under 0.1% for the worst of 16 mismatch seeds. The drift a kelvin is the worst seed's main-to-replica difference at the corner divided by the corner's absolute temperature, so the temperature figures are estimates.

| Figure | tt (25 °C) | ss (105 °C) | ff (0 °C) |
|---|---|---|---|
| Main ring against replica, worst of 16 seeds | 6.47% | 4.29% | 8.12% |
| Drift of that difference a kelvin | 0.022% | 0.012% | 0.031% |
| Temperature change allowed between retrims | 4.5 K | 8.6 K | 3.3 K |
| Main ring's error against the curve it was predicted on, worst seed | 0.071% | 0.065% | 0.079% |

All four rows come from the `ring_mismatch` bench of the CI run of 8ab3221 (schematic, 16 fixed seeds, 15 mV / sqrt(nfin) of threshold mismatch on every transistor of the lane). More starving fins would narrow the main-to-replica difference in proportion to the square root of their count. Without mismatch the main-to-replica ratio moves by only 0.0011% from 0 to 105 °C at tt and code 460 (`replica_match` bench with its temperature option, schematic), so the drift between retrims comes from mismatch.

## Doubled wire loads

No analog block is drawn on this PDK, so the stand-in for layout is 0.30 fF in place of 0.15 fF on every local net of the ring, the half-period generator and the samplers. `make lane-doubled-wires` runs the whole lane with those loads at each corner, with its own block measurements and bring-up, and `make wire-table` writes the comparison to `doc/wire_loads.md`. The 0.15 fF figures are the `lane` bench of the CI run of 8ab3221, and the 0.30 fF figures come from `make lane-doubled-wires` on the same cells. All are schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code found, 0.15 fF and 0.30 fF | 460, 541 | 416, 546 | 568, 629 |
| Main ring in the gap at the code found, 0.30 fF | 3.9955 GHz | 3.9973 GHz | 3.9950 GHz |
| Move of the main ring's frequency at the code found | +0.045% | +0.034% | +0.024% |
| Wrong bits after the fourth, 0.30 fF | 0 of 127 | 0 of 127 | 0 of 128 |
| Worst sampling edge from the eye centre, 0.15 fF and 0.30 fF | 0.034, 0.082 UI | 0.054, 0.108 UI | 0.047, 0.081 UI |
| Clock-path delay, 0.15 fF and 0.30 fF | 0.495, 0.441 UI | 0.470, 0.414 UI | 0.514, 0.469 UI |

With the doubled loads the lane carries its bits at every corner, and the logic takes 61 to 130 codes more, well inside the DAC's range. The clock path from the cml2cmos crossing to the sampling edge shortens by about 0.05 UI, so the sampling edge moves early. At ss it then lies 0.108 UI from the eye centre, beyond the limit of the centring row. The cells have not been changed for it, and it is an open item.

## IBIS receiver model

The IBIS view `views/majolica_lock_rx.ibs` (IBIS 7.0) describes the receiver at the pads for board and module teams. Both pads use the Input model `majolica_rx`, which holds C_comp, the clamp tables and the `[Algorithmic Model]` that names the AMI view. The 100 Ω on-die termination is the Series model `majolica_term` between the pads. `make ibis` regenerates the file from transistor sweeps of the pad, ESD load, termination and biased CTLE input at tt, ss and ff (`benches/ibis.py`, written by `views/ibis_gen.py`). The typ column is tt, min is ss and max is ff, except that C_comp's min and max hold its smallest and largest value.

| Figure | tt | ss | ff |
|---|---|---|---|
| C_comp at 4 GHz, each pad | 208.2 fF | 238.1 fF | 177.7 fF |
| Differential termination, DC | 100.0 Ω | 115.0 Ω | 85.0 Ω |
| Largest pad current, pad from 0 V to vdd | 36 pA | 52 pA | 36 pA |

These are schematic figures from one `make ibis` run. No ESD diodes are drawn, so the clamp tables hold only the CTLE input's gate leakage. The centre tap's common-mode path (25 Ω and the 2 pF tap capacitor) is not in the view, so a simulation with this file sees a higher common-mode impedance than the die has. You can parse the file with pyibis-ami's `IBISModel`. That parser skips `[Diff Pin]`, `[Series Pin Mapping]` and `[R Series]`, so a flow built on it must set the 100 Ω differential termination itself. `doc/ibis.md` gives the sweeps and the columns in full.

## AMI model

The AMI view is a C++ model of the CTLE and the gated oscillator for channel simulation. `make ami` builds the shared object `views/majolica_lock_rx_x86_64.so` with g++, and `views/majolica_lock_rx.ami` holds its parameters. Its input is the differential pad voltage after the channel and the IBIS front end. `AMI_GetWave` filters it with the CTLE impulse measured on transistors from the pad to the CTLE output, and returns clock times that follow the muxed oscillator. Each zero crossing of the equalised wave places the next sampling edge at the crossing plus `clock_delay`, and between crossings the ring runs at one UI a sampling edge scaled by `ring_frequency_error`.

| Parameter | typ (tt) | min (ss) | max (ff) |
|---|---|---|---|
| `corner`, the CTLE impulse used | tt | ss | ff |
| CTLE DC gain, pad to output | 0.811 | 0.883 | 0.777 |
| `clock_delay`, CTLE crossing to sampling edge | 63.7 ps | 60.5 ps | 66.5 ps |
| `ring_frequency_error` | 0 | 0 | 0 |

`make ami-views` measured these at each corner's code nearest 4 GHz (schematic). You load the model with pyibis-ami's `AMIParamConfigurator`, `AMIModelInitializer` and `AMIModel`, or through the IBIS file's `[Algorithmic Model]`, with the `.so` and `.ami` beside the `.ibs`. `doc/ami.md` shows the code.

The lane bench runs the model on its own pad wave with the CTLE impulse measured at its own corner and code and the clock-path delay and ring frequency from its own blocks. It measures the AMI eye as it measures the transistor eye at the sampler inputs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Transistor eye height | 322.0 mV | 374.0 mV | 275.1 mV | |
| AMI eye height | 324.8 mV | 387.7 mV | 274.3 mV | |
| AMI against transistors, eye height | 0.88% | 3.66% | 0.27% | at most 20% |
| Worst AMI sampling instant from the transistors' nearest sampling edge | 0.054 UI | 0.049 UI | 0.073 UI | |

Every column is from the `lane` bench of the CI run of 8ab3221 (128, 127 and 127 bits). The AMI eye is about 4% high at ss, where the CML stage compresses a little at the lane's signal level.

## Logic flow

The logic goes through the PDK's stock OpenROAD flow by one script, `benches/flow.py`, with `flow/config.mk` and `flow/constraints.sdc`. The routed design is then timed again at the slow and fast corners, one corner per OpenSTA session, with the flow's OpenRCX parasitics and a 5% on-chip-variation derate. `wck` and `rep_div` are timed at 1200 ps, because the bring-up search can run a ring at up to 6.6 GHz (the crossed corners' fastest ring at code 1023), and every clock-domain crossing has its own exception with its reason (`doc/flow.md`).

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.037 ns | 0.582 ns |
| Worst hold slack | 0.051 ns | 0.020 ns |

In the CI run of 8ab3221 the flow took 1741 s of wall time and 3811 CPU seconds on eight threads. The routed layout has 0 detailed-route violations and 10,074 cells without fill and tap cells (1,153 flip-flops and 1,059 low-threshold cells, counted in the run's routed netlist), 1257 µm² of cell area at 51% of the core. The worst setup path runs through the burst detector's preamble search at the slow corner, so its 37 ps of margin is thin. The timing of the logic is the one figure of this datasheet that comes from a layout, the routed logic with extracted parasitics.

![Routed logic](plots/routed_logic.png)

## Open items

Every item below stands in `signoff/pending`, which CI prints. Until none stands, no release is cut.

| Item | Reason |
|---|---|
| CI time | The CI run of 8ab3221 took 2568 s of wall time here (1746 s for the benches and 780 s for the planted faults) and 276.6 CPU minutes for the whole sign-off, and a second run of the same code (8d1397e) 2334 s and 255.0 CPU minutes, against the 35 minutes and 200 CPU minutes aimed at. The specification aims at 30 minutes. Routing the flow on eight threads took CI from 7348 s (13a709f) to 5832 s (e2075ce). Lighter circuits and runs took the sign-off from 667 to 346 CPU minutes (3ef6f4a), and a layout fault stopped after one routing pass, lighter clock-path runs and sleeping OpenMP threads took it to 276.6. The mismatch bench at ff and the flow now set the benches' part, and the layout fault the faults' part |
| Lane bench CPU time | 16.8, 15.9 and 17.2 CPU minutes at tt, ss and ff against 13, of which the transient is 11.6, 11.0 and 11.9. A 3.5 ns tail saved about a minute with every figure the same, the replica with clock-pin loads only cut the bench by about a quarter, and the clock-path run on the demuxes' clock-pin loads cut that run by about 28%. Third-order Gear at a 3 or 4 ps step read the ring 0.29% slow or stopped. Nine tenths of the transient is device evaluation at the 2 ps step that the ring's accuracy needs, so about 850 transistors would be needed for 8 minutes of transient |
| Block measurement CPU time | 6.1, 5.9 and 6.1 CPU minutes a corner in the model bench (with the 16 offset seeds) and about 5 in the lane, against 4. One bias point shared by every deck moved the replica by 0.02% and was dropped. Larger time steps stopped the sampler deck or moved the pulse response, and are kept only for the cml2cmos offsets at 5 ps. The clock path now runs on the demuxes' clock-pin loads (636 transistors in place of 900), which moved no delay by more than 0.04 ps. The clock-path, ring, offset and pulse runs now cost 115 to 128, 93 to 98, 89 to 92 and 46 to 47 CPU s |
| Mismatch bench CPU time | 1.26, 1.22 and 1.48 CPU minutes a seed at tt, ss and ff, within the 1.75 aimed at, and 25.7 and 24.9 CPU minutes at tt and ss, within the 28 a corner, but 30.4 at ff, where the rings as drawn, the offsets and the seeds near the worst add about 7 minutes. Every row is met. A maximum step above 2 ps read the rings slow or stopped the run, and starting from the settled rings saved too little. The bench now runs the main side on its clock-pin loads and reads a refined code off a two-point curve, down from about 95 CPU minutes a corner |
| Flow CPU time | 63.5 CPU minutes on eight threads against 20, with 0 violations and 0.037 and 0.020 ns of setup and hold slack. A lower placement density, the elastic buffer's words without reset, global placement without its routability mode and five cell types kept out of synthesis all left the detailed router's work unchanged or larger. Reusing pin access with the stage reports skipped saved about 6 CPU minutes, and sleeping OpenMP threads took global placement from 546 to 74 CPU s. Detailed routing is 45 CPU minutes of it, and the first pass's violations sit at the cells' pins |
| Planted fault CPU time | 61.4 CPU minutes against 25. The layout fault reruns the flow up to its first detailed-route pass (36.8 CPU minutes), the cml2cmos fault runs the model bench at three corners (21.9), the logic fault the logic bench (2.7) and the CTLE fault the ctle deck. A cap after the second pass cost as much as the flow itself, so the cap now stops the router after its first pass. What is left is the flow up to global routing and one pass, and three model benches |
| Offsets above the design targets | Sampler offset 4.9 to 7.7 mV sigma against 4 mV, cml2cmos offset 5.1 mV sigma against 2 mV, over the 16 mismatch seeds. The timing margin takes the worst seed of each (up to 11.9 and 10.8 mV) and still meets its row. The sampler's offset is mostly its NMOS latch pair's, the cml2cmos's its input pair's, diode loads' and mirrors'. The best of three trials on each cell (copies of the cells in the block measurements' offset decks, 16 seeds, schematic), an 84-fin input pair with a 24-fin latch pair and resistor loads with a 256-fin pair, gave 3.73, 3.51 and 6.17 mV and 2.02, 2.26 and 2.03 mV at tt, ss and ff, at three or more times the input capacitance. Neither is in the cells, because the sampler misses 4 mV at ff and the front-end decks lose their operating point at ff with resistor loads |
| Centring with doubled wire loads | 0.108 UI early at ss with 0.30 fF on the ring, generator and sampler nets (0.082 at tt, 0.081 at ff), beyond the limit of the centring row. A clock buffer with an 84-fin second stage gave 0.031 and 0.083 UI at ss in a trial, but it slowed the ring in the gap at ff to 3.981 GHz and left ff with 0.014 UI of room. It will not go into the cells until the lanes, the mismatch bench and the sweeps run with it |
| Long host channel loss | Not built yet. The long host channel (the same trace at twice its length, 16 dB at 4 GHz) is not in the channel model, so the channel bench prints no long-channel loss |
| Long-channel CTLE boost | Not built yet. The CTLE is one stage without a boost code |
| Long-channel wrong bits at every corner | Not built yet. There is no long-channel lane bench, which needs the long host channel and the two-stage CTLE first |
| Long-channel bits compared | Not built yet. There is no long-channel lane bench |
| Long-channel eye height | Not built yet. There is no long-channel lane bench |
| Long-channel eye width | Not built yet. There is no long-channel lane bench |
| Long-channel centring | Not built yet. There is no long-channel lane bench |
| Long-channel energy | Not built yet. There is no long-channel lane bench |
| Long-channel model against transistors, eye height | Not built yet. There is no long-channel lane bench, and the model has no long host channel |
| Long-channel model against transistors, sampling margin | Not built yet. There is no long-channel lane bench, and the model has no long host channel |
| Long-channel timing margin | Not built yet. There is no long-channel lane bench, and the model has no long host channel |
| Wrong bits with doubled wire loads at the trained phase | Not built yet. That lane bench needs the trained sampling phase (edge sampler, phase trim and phase loop) |
| Centring with doubled wire loads at the trained phase | Not built yet. That lane bench needs the trained sampling phase. The untrained phase gives 0.108 UI at ss with doubled wire loads |
| Long host channel model | Not built yet. The channel model holds only the 8 dB host channel, not the same trace at twice its length (16 dB at 4 GHz) |
| Second CTLE stage | Not built yet. The front end is one CTLE stage without a boost code. The second stage and a two-bit boost code on both stages come with the long host channel |
| Boost register field | Not built yet. The registers have no boost field, and this datasheet has no table of boost codes for host channels from 8 to 16 dB |
| Long-channel lane bench | Not built yet. No bench runs the block measurements, bring-up and transistor lane over the long host channel with the model comparison and timing margin |
| Planted fault in the boost path | Not built yet. It comes with the two-stage CTLE |
| Edge path cells | Not built yet. The clock buffer has no `ck90` line, and there is no edge sampler on it nor an edge demux retimed by `ck0` |
| Phase trim cell | Not built yet. There is no five-bit trim on the common path from the crossing to the ring's edges |
| Phase training logic | Not built yet. The logic has no phase training block, and the registers hold no trim override, hold, value or vote counts |
| Edge bench | Not built yet. No bench compares each edge bit with its crossing against `ck90` on transistors |
| Doubled-wire lane bench | Not built yet. No bench runs the lane with doubled wire loads at ss with the trained trim |
| Planted fault in the edge path | Not built yet. It comes with the edge path (for example the edge sampler's inputs crossed) |
| Planted fault in the phase training | Not built yet. It comes with the phase loop (for example the sign of the vote) |
