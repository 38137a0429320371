# majolica-lock datasheet

majolica-lock is an 8 Gb/s burst-mode receive slice for the upstream port of a PON line terminal. It takes NRZ bursts from the optical module's burst-mode limiting amplifier over a DC-coupled host channel and delivers 16-bit words at 500 MHz with a burst-valid flag. Clock recovery is a half-rate muxed-oscillator CDR. Every data transition realigns a 4 GHz ring, so the sampling phase follows each burst within a few transitions of its preamble and the receiver has no phase-detector loop. A replica of the loaded ring, trained by a frequency loop in the logic, holds the ring's frequency between bursts. A two-stage CTLE with a two-bit boost code serves host channels from the specification's 8 dB to a long host channel of 16 dB at 4 GHz.

The design is a pre-layout schematic on the ASAP7 predictive PDK. Unless a table or caption names another run, every figure here comes from the CI run of commit 59aff30 (`.ci/run` on a clean clone, that is `make test` and then `signoff run -j 16 signoff/lane.toml`, with every bench sharing the machine's 8 cores). That run ended SIGNOFF OPEN with 40 of 42 rows met and every planted fault caught. The two rows it left open need the trained sampling phase and are listed under Open items. Transistor figures come from the schematic in ngspice 45 with 0.15 fF of wire load on every local net. Model figures come from the peak-distortion model, which takes its parameters from transistor block benches at the same corner. No analog figure comes from an extracted layout, because no analog block is drawn on this PDK. Only the logic's flow rows come from a routed layout.

## Block diagram

![Block diagram](plots/block_diagram.png)

The diagram is drawn by `doc/plots/block_diagram.py`, which writes `doc/plots/block_diagram.png`.

The pad and a centre-tapped 100 Ω termination feed two source-degenerated CML CTLE stages in series, and the second stage drives two StrongARM samplers directly. Stage 1 (`ctle`) has its zero at 0.95 GHz for the loss at 4 GHz. Stage 2 (`ctle2`) adds a zero near 2.2 GHz and a shelf of up to 4.5 dB whose zero the boost code places at 570, 290 or 190 MHz, against the skin-effect tail that moves the crossings after long runs. Codes 1 to 3 switch capacitor segments to ground, so they leave the DC gain and the bias alone. Code 0, for the 8 dB channel, needs no shelf and shorts stage 2's middle resistor instead, which raises its DC gain by 2.4 to 3.0 dB (`doc/ctle.md`). A cml2cmos buffer turns the CTLE output into CMOS data for the half-period generator (`hpsg`). The generator passes the data through a chain of ring cells and forms two pulses at each transition, `hps` (taps 1 ⊕ 3) and `hps_late` (taps 3 ⊕ 5), each half a UI wide. In the muxed oscillator (`mo`) a realignment stage holds its output while `hps` is high and then takes the value that the next ring edge would bring, so the ring's next edge lands a fixed time after each transition whether the ring was early or late. Between transitions the ring free-runs at 4 GHz. The clock buffer takes ph0 and ph4 to `ck0` and `ck180`, which clock sampler A and sampler B. Both 1:8 demuxes shift on `ck0`, and the word divider (`div8`) divides the ring clock by eight into `wck`.

Every cell between the data crossing and the sampling edge is current-starved on `vbn` and `vbp`, so its delay is a fixed fraction of the UI at every corner. A 10-bit exponential current DAC (`idac`) sets those lines. It carries a base current mirrored from the 320 µA reference, and each code raises the current by about the same factor. The replica is a second ring and clock buffer with its own divider, and it carries only the main ring's clock-pin loads. Copies of the generator's four output stages (`hpsg_drivers`) hold its select inputs low as an idle line does. Its `ck0`, `ck180` and divided clock drive copies of the five clocked devices of each sampler (`sampler_clock`) and the two clock inverters of each demux (`demux_clock`), with nothing behind them. The copies are transistors of the same type and fins, so the replica tracks the main ring over supply and temperature. The replica has 250 transistors and the whole lane 1768, 362 of them in the generator's two phase trim cells. It free-runs on the same code, and the logic counts its divided clock against the 500 MHz reference.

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
| `boost0`, `boost1` | in | CTLE boost code from the logic, the same code on both stages, `boost0` is the LSB |
| `trim0` to `trim4` | in | Phase trim code, `trim0` is the LSB. Code 16 is the untrained phase, and a higher code delays every ring edge (`doc/trim.md`) |
| `qa0` to `qa7` | out | Word of demux A (sampler on `ck0`) |
| `qb0` to `qb7` | out | Word of demux B (sampler on `ck180`) |
| `qe0` to `qe7` | out | Edge bits of demux E (sampler on `ck90`). Each lies between the bits of `qa` and `qb` with the same index |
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
| `qe` | in | 8 | Demux E word, `qe[k]` the edge between `qa[k]` and `qb[k]` |
| `rep_div` | in | 1 | Replica ring / 8 from the lane |
| `code` | out | 10 | DAC code |
| `boost` | out | 2 | CTLE boost code, from the `boost` register |
| `trim` | out | 5 | Sampling-phase trim, from a `wck` flop. Mid code 16 keeps the untrained delay, and a higher code delays every ring edge |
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

You connect the lane to the logic by name for `wck`, `qa`, `qb`, `qe` and `rep_div`. `code[0]` to `code[9]` drive `code0` to `code9`, `boost[0]` and `boost[1]` drive `boost0` and `boost1`, `trim[0]` to `trim[4]` drive `trim0` to `trim4`, `ring_rst` drives `rst`, and its inverse drives `rstb`. The lane has no bias-enable pin, so `bias_en` is available to switch the reference current into `iref`. The benches hold that current on throughout. The register port is in the `refclk` domain.

A burst's first aligned word and the burst detector's `burst_valid` come four `wck` cycles after the `wck` edge on which the demux loads the word that holds the burst's first bit (three before the detector's preamble search was registered in 18165ce). `burst_valid` then reaches its port through a two-flop synchroniser on `refclk`.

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
| 0x0c | `boost` | RW | 0 | Bits 1:0, the CTLE boost code for the host channel (see Host channels and boost code) |
| 0x0d | `trim_control` | RW | 0x10 | Bits 4:0, the trim held while bit 5 `trim_override` is set. Bit 6 `trim_hold` freezes the trim and lets the votes be counted |
| 0x0e | `trim` | RO | 16 | Bits 4:0, the present sampling-phase trim |
| 0x0f | `trim_windows` | RO | 0 | Vote windows closed since reset, saturating |
| 0x10 | `burst_errors` | RO | 0 | PRBS errors in the last completed burst, saturating |
| 0x11 | `error_count` | RO | 0 | PRBS errors since reset, saturating |
| 0x12 | `burst_count` | RO | 0 | Bursts checked since reset, saturating |
| 0x13 | `drops` | RO | 0 | Idle words dropped by the elastic buffer, saturating |
| 0x14 | `repeats` | RO | 0 | Idle words repeated by the elastic buffer, saturating |
| 0x15 | `prbs_word` | RO | 0 | Present word of the PRBS generator |
| 0x16 | `late_votes` | RO | 0 | Bits 8:0, late votes in the last vote window |
| 0x17 | `early_votes` | RO | 0 | Bits 8:0, early votes in the last vote window |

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

## Host channels and boost code

You set the boost code for the loss of your host channel at 4 GHz, connector included, by writing the `boost` register. It resets to code 0, the code of the specification's 8 dB channel. The code takes effect at once and needs no retrim, because it leaves the CTLE's bias and the rings alone.

| Loss at 4 GHz | Code |
|---|---|
| up to 9.5 dB (the 8 dB host channel) | 0 |
| 9.5 to 11.5 dB | 2 |
| 11.5 to 16.1 dB (the 16 dB long host channel) | 3 |

The table comes from `make ctle-codes` (`benches/ctle_codes.py`, schematic), which runs the front end in the lane's loads over the trace scaled to each whole dB from 8 to 16 dB at every code and keeps the code with the least crossing spread whose eye is open (`doc/ctle_codes.md`). Code 1 was never the best at tt over 8 to 16 dB. Over 9 to 12 dB the best spread at tt is 0.088 to 0.091 UI against 0.083 UI at 8 dB.

`make lane-losses` runs the whole transistor lane at tt over the trace scaled to 10 dB and to 13 dB, each at the code of the table, with its own block measurements, bring-up and model and AMI comparisons. The figures below are from those two runs (`benches/lane.py --corner tt --loss 10` and `--loss 13`, as the target calls it, schematic, on a machine shared with other lane runs). Both carried every bit.

| Figure | 10 dB (9.98 dB, code 2) | 13 dB (12.98 dB, code 3) |
|---|---|---|
| Wrong bits after the fourth of each burst | 0 of 126 | 0 of 128 |
| Eye at the sampler inputs | 287 mV, 0.912 UI | 286 mV, 0.924 UI |
| Worst sampling edge from its burst's eye centre | 0.040 UI | 0.037 UI |
| Sampling-edge spread, half peak to peak | 0.036 UI | 0.032 UI |
| Sampling margin, transistors and model | 0.416, 0.431 UI | 0.427, 0.443 UI |
| Model against transistors, eye height and sampling margin | 2.0%, 3.6% | 0.9%, 3.8% |
| AMI model against transistors, eye height | 4.0% | 3.9% |
| Energy | 0.409 pJ/bit | 0.410 pJ/bit |
| CPU of the run | 21.6 min | 22.5 min |

## Bring-up and frequency acquisition

After `rst_n` is released the logic asserts `bias_en`, holds the rings in reset for 256 `refclk` cycles, releases `ring_rst` and waits 64 cycles for the word clock to start. The line must then stay idle while the frequency loop trains. In a PON the line terminal is brought up before it grants upstream time, so this holds at bring-up.

The loop counts over windows of 2048 `refclk` cycles (4.096 µs), in which a 4 GHz ring gives 2048 counts. It searches the code on the main ring's word clock by a binary search from code 512 and then walks one code a window to the code whose count is nearest 2048. It then counts both rings over four windows at that code and at its two neighbours, keeps the code whose main-ring sum is nearest 8192, and stores the replica's target corrected by the main ring's error, N_target = N_replica + 8192 − N_main over those four windows. It then asserts `cal_done`, turns burst detection on and tracks the replica. When the replica's four-window sum leaves the target by more than half a DAC step plus one count, the code moves by one. A window in which any word carried a one is discarded and repeated, because a transition realigns the main ring and spoils its count. Bring-up raises `cal_fail` when the walk ends at code 0 or 1023 with the count still more than 4 away from 2048, or when `bringup_timeout` windows pass.

The tracking loop follows supply and temperature on the replica, but the main ring's offset from the replica drifts with temperature (see Temperature between retrims). To retrim, you write 1 to `control.retrim` during a quiet period. The retrim walks one code per valid window from the present code and then stores a new target and step. If `retrim_timeout` windows pass first, the previous code, target and step are restored and `retrim_failed` is set, without raising `cal_fail`. Setting `control.code_override` holds the code at `override_code` and skips the search, and clearing it starts a fresh bring-up.

![Training trace](plots/training_trace.png)

The trace is the `nominal` case of the logic bench (model rings, RTL in Icarus), drawn by `make logic`. Its rings follow the typical curve of `tests/cases/ring_curve_tt.toml`, which `benches/ring_curve.py` wrote from a transistor run of the replica on the present DAC at tt (schematic, with the replica's earlier full dummy loads). On that curve 4 GHz is nearest code 460, with 0.066% to the next code. In the CI run of 8ab3221 the nominal case found code 460, the code that the lane finds at tt, with a target of 8192 and a step of 6 counts after 40 windows.

## Sampling-phase training

After bring-up the logic trains the sampling phase from the edge bits. It counts a vote at every boundary between `qa[k]` and `qb[k]` whose two bits differ and whose earlier bit is a run of one bit, late when `qe[k]` equals the later bit and early when it equals the earlier one. After 256 votes it steps `trim` down by one when late exceeds early by more than 32, up when early exceeds late by more than 32, and holds it otherwise. The trim starts at 16 at reset and stays within 0 to 31. On the model's votes at tt it reaches its balance from either end of the range in 15 to 16 windows, about 26 bursts a window (`logic` bench, RTL in Icarus, see `doc/logic.md`).

You can hold the trim with `trim_control.trim_hold`, or set it with `trim_control.trim_override` and the value in bits 4:0, which restarts the vote window. The votes are counted in both cases, so a crossing scan on the part is a loop over the 32 codes: write the code with the override, wait until `trim_windows` has advanced by two, and read `late_votes` and `early_votes`. Their balance against code traces the distribution of the crossings around `ck90` over the trim's range.

Every lane bench runs its transistor lane at the trim that the phase loop reaches on the model's votes at the lane's own code. The votes take the model's sampling edges plus the `ck90` spacing of the block measurements' clock-path run, the trim table measured in the same block measurements (codes 0, 16 and 31 and the parabola through them), and 1 ps rms of seeded jitter. Figures from the CI run of b7bba31 and the make targets named, schematic and RTL in Icarus:

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim, 8 dB channel (`lane`) | 18 | 20 | 14 |
| Trim, long channel (`long_lane`) | 17 | 16 | 11 |
| Trim with doubled wire loads (`lane_doubled` at ss, `make lane-doubled-wires` at tt and ff on the cells before the generator's chain loads) | 21 | 25 | 16 |
| Trim step and range each way at the 4 GHz code (`model`) | 0.0082, 0.115 UI | 0.0077, 0.105 UI | 0.0090, 0.130 UI |
| `ck90` after `ck0` (`edge`, tt and ss from `signoff sim`) | 0.504 UI | 0.482 UI | 0.524 UI |
| Sampler E's sampling instant after `ck90` (`edge`, tt and ss from `signoff sim`) | 5.32 ps | 7.26 ps | 3.73 ps |

The loop centres sampler E's sampling instant on the crossings after one-bit runs, so the data samplers sit off the eye centre by the distance of the `ck90` spacing from half a UI. Over the long channel at ss the loop held its start code through every window, because late and early stayed within 32 of each other although the votes balance on average at 8.2. The full sweep of the trim is in `doc/trim.md` (`make trim-sweep` on the cells of 69bc848, with the present trim cell but before the `ck90` line) and the edge path in `doc/edge.md`.

## Performance

### Specification and project rows

Every row of the specification's locked limits that a bench measures is listed, followed by the project's own DAC and burst rows. The lane, long-lane, doubled-wire, model, edge and mismatch rows come from the CI run of 615f86b, whose edge bench timed out at tt and ss, so those two come from `signoff sim` of the bench on the same cells. The 8 dB host channel runs at boost code 0 and the long host channel at boost code 3. The rows of doubled wire loads are judged at ss by the `lane_doubled` bench, and the edge bench's rows are the project's own. A row judged at one corner shows the other corners' figures from the same run for comparison where the run made them. A stretch row gates nothing.

| Row | tt | ss | ff | Limit | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| Channel loss at 4 GHz, connector included | 8.00 dB | 8.00 dB | 8.00 dB | 7.9 to 8.1 dB | channel model, ngspice ac | `channel` | met |
| Differential return loss, 100 MHz to 4 GHz | 18.1 dB | 15.6 dB | 18.0 dB | at least 10 dB | schematic | `input` | met |
| Return loss, stretch | 18.1 dB | 15.6 dB | 18.0 dB | at least 12 dB | schematic | `input` | met |
| CTLE boost at 4 GHz over DC, both stages, code 0 | not run | 10.22 dB | not run | at least 5 dB at ss | schematic | `ctle` | met |
| Wrong bits after the fourth of each burst, tt | 0 | | | 0 at tt | schematic | `lane` | met |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | schematic | `lane` | met |
| Bits compared | 127 | 128 | 127 | at least 120 | schematic | `lane` | met |
| Wrong bits after the second of each burst, stretch | 0 | 0 | 0 | 0 | schematic | `lane` | met (stretch) |
| Eye height at the sampler inputs | 332 mV | 369 mV | 284 mV | at least 60 mV at ss | schematic | `lane` | met |
| Eye width at the sampler inputs | 0.944 UI | 0.936 UI | 0.960 UI | at least 0.6 UI at ss | schematic | `lane` | met |
| Worst sampling edge from its burst's eye centre | 0.032 UI | 0.048 UI | 0.054 UI | at most 0.1 UI | schematic | `lane` | met |
| Energy, both rings, both CTLE stages and every clock buffer counted | 0.433 pJ/bit | 0.385 pJ/bit | 0.494 pJ/bit | at most 1.6 pJ/bit at tt | schematic | `lane` | met |
| Model against transistors, eye height | 3.3% | 1.6% | 3.4% | at most 20% | model and schematic | `lane` | met |
| Model against transistors, sampling margin | 1.7% | 3.7% | 1.6% | at most 20% | model and schematic | `lane` | met |
| AMI model against transistors, eye height | 4.4% | 9.1% | 2.4% | at most 20% | AMI model on schematic pad waves | `lane` | met |
| Main ring's worst error from 4 GHz at the code found, over the seeds | 0.084% | 0.041% | 0.035% | at most 0.4% | schematic, RTL in Icarus | `ring_mismatch` | met |
| Mismatch seeds simulated | 16 | 16 | 16 | at least 16 | schematic | `ring_mismatch` | met |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.272 UI | 0.258 UI | 0.251 UI | at least 0.04 UI | model | `model` | met |
| Long channel's loss at 4 GHz, connector included | 15.90 dB | 15.90 dB | 15.90 dB | 15.9 to 16.1 dB | channel model, ngspice ac | `channel` | met (15.905 dB) |
| CTLE boost at 4 GHz over DC, both stages, code 3 | not run | 12.75 dB | not run | at least 12 dB at ss | schematic | `ctle` | met |
| Long channel: wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | schematic | `long_lane` | met |
| Long channel: bits compared | 128 | 128 | 128 | at least 120 | schematic | `long_lane` | met |
| Long channel: eye height | 262 mV | 280 mV | 208 mV | at least 60 mV at ss | schematic | `long_lane` | met |
| Long channel: eye width | 0.944 UI | 0.964 UI | 0.968 UI | at least 0.6 UI at ss | schematic | `long_lane` | met |
| Long channel: worst sampling edge from its burst's eye centre | 0.051 UI | 0.029 UI | 0.040 UI | at most 0.1 UI | schematic | `long_lane` | met |
| Long channel: energy | 0.435 pJ/bit | 0.388 pJ/bit | 0.496 pJ/bit | at most 1.6 pJ/bit at tt | schematic | `long_lane` | met |
| Long channel: model against transistors, eye height | 0.3% | 1.9% | 1.5% | at most 20% | model and schematic | `long_lane` | met |
| Long channel: model against transistors, sampling margin | 4.4% | 6.3% | 3.6% | at most 20% | model and schematic | `long_lane` | met |
| Long channel: timing margin after 24 identical bits, estimated 1e-12 | 0.225 UI | 0.206 UI | 0.204 UI | at least 0.04 UI | model | `long_lane` | met |
| Doubled wire loads: wrong bits after the fourth of each burst, trained trim | | 0 | | 0 at ss | schematic, 0.30 fF | `lane_doubled` | met |
| Doubled wire loads: worst sampling edge from its burst's eye centre, trained trim | | 0.057 UI | | at most 0.1 UI at ss | schematic, 0.30 fF | `lane_doubled` | met |
| Edge bits that disagree with their crossing | 0 | 0 | 0 | 0 (project) | schematic | `edge` | met |
| Edge bits judged | 32 | 33 | 30 | at least 24 (project) | schematic, tt and ss from `signoff sim` | `edge` | met |
| `ck90` after `ck0`, distance of the mean from half a UI | 0.0039 UI | 0.0176 UI | 0.0237 UI | at most 0.01 UI (project) | schematic, tt and ss from `signoff sim` | `edge` | missed at ss and ff, pending |
| Logic bench failures | 0 | | | 0 | RTL in Icarus, model rings | `logic` | met |
| Logic bench cases | 28 |  |  | RTL in Icarus, model rings | `logic` | met |
| Cases where calibration cannot succeed, flagged | 2 | | | at least 1 | RTL in Icarus, model rings | `logic` | met |
| Unknown output bits after reset | 0 | | | 0 | RTL in Icarus | `reset` | met |
| Output bits checked after reset | 1102 |  |  | RTL in Icarus | `reset` | met |
| Detailed-route violations of the logic | 0 | | | 0 | routed layout, OpenROAD | `flow` | met |
| Worst setup slack of the logic, slow and fast corners, 5% derate | 0.075 ns |  |  | routed layout with OpenRCX parasitics, OpenSTA | `flow` | met |
| Worst hold slack of the logic, slow and fast corners, 5% derate | 0.020 ns |  |  | routed layout with OpenRCX parasitics, OpenSTA | `flow` | met |
| On-chip variation derate of the flow's timing | 5% | | | at least 5% | OpenSTA's own constraints written back | `flow` | met |
| Largest DAC step over every code and seed, in ring frequency | 0.073% | 0.083% | 0.074% | at most 0.1% (project) | schematic, DC sweep | `ring_mismatch` | met |
| Backward DAC steps over every code and seed | 0 | 0 | 0 | 0 (project) | schematic, DC sweep | `ring_mismatch` | met |
| Codes between the code found and the nearer end of the DAC, worst seed | 357 | 340 | 257 | at least 64 (project) | schematic, RTL in Icarus | `ring_mismatch` | met |
| Seeds whose bring-up raised `cal_fail` or did not finish | 0 | 0 | 0 | 0 (project) | schematic, RTL in Icarus | `ring_mismatch` | met |
| Bits after the fourth wrong or never read in the mismatch bursts, worst seed | 0 | 0 | 7 | 0 (project) | schematic | `ring_mismatch` | missed at ff, pending |
| Missing or extra clock edges in the mismatch bursts, worst seed | 0 | 0 | 7 | 0 (project) | schematic | `ring_mismatch` | missed at ff, pending |
| Ring path open in the least open preamble UI, worst seed | 0.000 UI | 0.000 UI | 0.000 UI | at least 0.25 UI (project) | schematic | `ring_mismatch` | missed, pending |

The lanes run two bursts with a 0.5 UI phase step between them and compare 125 to 128 bits. That proves no low error rate, and ngspice's devices are silent in transient, so the lane shows function and timing only. Each lane runs at the code that the RTL found in Icarus on the replica curve measured at the same corner, and at the trim that the RTL's phase loop found on the model's votes at that code (Sampling-phase training). No bit after the second of a burst is wrong at any corner, so the stretch row is met in this run, though capture can take three to four transitions (the CI run of b500243 had one wrong bit at ff). Over the 8 dB channel the worst sampling edge lies 0.054 UI from the eye centre (at ff) and the sampling edges spread at most 0.038 UI about their mean (at ff), because code 0 shorts stage 2's middle resistor and so keeps the swing at dp - dn.

The bench takes a seed's ring frequency from short runs scaled by the settling of the rings as drawn, and runs the worst seed on until it settles. At ss that seed read 0.029% scaled and 0.065% settled, and at tt 0.101% scaled and 0.008% settled, all well inside the 0.4% limit.

The timing margin is a model estimate. It adds 1 ps rms of Gaussian random jitter at Q = 7.03 (0.056 UI) to the deterministic worst case, takes the ring 0.4% off in the worse direction, and uses the worst of 16 mismatch seeds for the sampler and cml2cmos offsets. No amplitude noise is assumed. The sampling margin is half the eye width at the sampler inputs less the distance of the sample from the eye centre, worst over the bits after the fourth of each burst. The model and the transistors are measured by the same function (`sampling_margin` in `sim/measure.py`).

### Further figures

These figures come from the same benches of the same run and are not judged, unless the Run column names another.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DAC code found by the logic, both channels | 462 | 419 | 565 | `lane` and `long_lane` benches, RTL in Icarus |
| Sampling margin, transistors and model | 0.441, 0.456 UI | 0.416, 0.438 UI | 0.419, 0.429 UI | `lane` bench (schematic and model) |
| Sampling margin over the long channel, transistors and model | 0.422, 0.441 UI | 0.427, 0.400 UI | 0.439, 0.423 UI | `long_lane` bench (schematic and model) |
| Sampling-edge spread, half peak to peak, worst burst | 0.027 UI | 0.025 UI | 0.038 UI | `lane` bench (schematic) |
| Sampling-edge spread over the long channel | 0.032 UI | 0.020 UI | 0.034 UI | `long_lane` bench (schematic) |
| AMI model against transistors over the long channel, eye height | 2.53% | 4.51% | 0.12% | `long_lane` bench |
| Crossing spread at the cml2cmos output | 0.073 UI pp | 0.076 UI pp | 0.056 UI pp | `lane` bench (schematic) |
| Crossing spread at the cml2cmos output over the long channel | 0.066 UI pp | 0.043 UI pp | 0.041 UI pp | `long_lane` bench (schematic) |
| Clock-path delay from crossing to sampling edge, mean and spread | 0.504, 0.084 UI | 0.522, 0.084 UI | 0.484, 0.093 UI | `lane` bench (schematic) |
| Main ring free-running in the gap between bursts | 3.9910 GHz | 3.9916 GHz | 3.9891 GHz | `lane` bench (schematic) |
| Pad-to-word latency, worst | 17.5 UI | 17.7 UI | 17.5 UI | `lane` bench (schematic) |
| Main ring against replica at one code, sigma and worst of 16 seeds | 2.48%, 6.46% | 1.71%, 4.29% | 3.17%, 8.12% | `ring_mismatch` bench (schematic) |
| Sampler offset, sigma and worst of 16 seeds, design target 4 mV sigma | 6.2, 9.9 mV | 4.9, 7.9 mV | 8.0, 12.9 mV | `ring_mismatch` bench (schematic) |
| cml2cmos offset, sigma and worst of 16 seeds, design target 2 mV sigma | 5.1, 10.6 mV | 5.0, 10.6 mV | 5.1, 10.8 mV | `ring_mismatch` bench (schematic) |
| CTLE boost at 4 GHz over DC, codes 0 and 3 | 10.62, 13.91 dB | | 8.96, 12.65 dB | the `ctle` deck at tt and ff outside sign-off (schematic, `doc/ctle.md`) |
| CTLE input capacitance, C_comp less the 200 fF pad at tt | 8.2 fF a side | | | `make ibis` on the two-stage front end of d8b6662 (schematic, at 4 GHz) |

Energy is taken from the lane's whole supply current over both bursts and the gap and divided by the bits in that time. It excludes the driver and the reference current. The second CTLE stage adds about 0.11 pJ/bit at tt.

### Energy by block

Each block group of the lane top has its own supply port, which the `lane` testbench feeds from its own source at vdd, and the bench prints the energy of each group over the same window as the whole energy (`energy_ctle1_pj_per_bit` and so on), followed by their sum (`energy_blocks_pj_per_bit`). The whole supply is the sum of the eleven sources, formed by ngspice after the run, and the bench fails when its own sum of the groups is more than 1% away from it or when a group's current is missing. The termination's centre tap is only decoupled and draws nothing from vdd, and the driver, its termination supply and the 320 µA reference current have sources of their own, so they are left out here as they are from the whole energy.

The table comes from the `lane` bench at tt in the CI run of b7bba31 (schematic, code 462, trim 16). Power is the energy per bit at 8 Gb/s.

| Block | Instances | pJ/bit | mW | Share |
|---|---|---|---|---|
| CTLE stage 1 | `xctle` | 0.1103 | 0.883 | 25.5% |
| CTLE stage 2 | `xctle2` | 0.1096 | 0.877 | 25.3% |
| Bias and DAC | `xbias`, `xdac` | 0.0948 | 0.758 | 21.9% |
| cml2cmos | `xc2c` | 0.0397 | 0.318 | 9.2% |
| Replica ring with its loads | `xrep` | 0.0242 | 0.193 | 5.6% |
| Half-period generator with the phase trim | `xgen` | 0.0212 | 0.170 | 4.9% |
| Clock buffer | `xck` | 0.0158 | 0.126 | 3.6% |
| Demuxes | `xdma`, `xdmb`, `xdme` | 0.0073 | 0.058 | 1.7% |
| Muxed oscillator | `xmo` | 0.0070 | 0.056 | 1.6% |
| Samplers | `xsa`, `xsb`, `xse` | 0.0030 | 0.024 | 0.7% |
| Divider | `xdiv` | 0.0004 | 0.003 | 0.1% |
| Sum of the blocks | | 0.4333 | 3.467 | 100% |
| Whole supply | | 0.4333 | 3.467 | |

The sum and the whole supply agree to the six digits that the bench prints. At ss and ff the blocks sum to 0.3856 and 0.4936 pJ/bit, as the whole supply does.

Three groups take 73% of the energy. Each CTLE stage runs its two tails at 1.875 times the 64-fin master of the bias block, about 0.6 mA each, into 300 Ω loads that set the stage's gain and output common mode. No cut was tried on the front end (both CTLE stages and the cml2cmos). In the bias and DAC group, the reference copy of the bias block and the DAC's tap string each carry the 320 µA reference by design, 0.64 mA of the group's 1.08 mA, and the `vbp` and `vbn` masters at the code's current carry the rest. The copy, the string and the masters were made large at the same current density so that mismatch keeps 4 GHz well inside the DAC's range (failure note "Reference copy and masters spread the DAC's range"). A smaller copy or smaller masters would give that range back to mismatch, which only the ring-mismatch bench judges, so no cut was tried on them. The cml2cmos takes 9%, and the whole clock path, from the generator to the demuxes with the replica, takes 18%, less than either CTLE stage alone. Against the CI run of 59aff30 the edge path (the `ck90` lines of both clock buffers, sampler E, demux E and their replica loads) adds 0.018 pJ/bit (0.15 mW, against 0.35 mW in the plan's budget) and the two trim cells 0.006 pJ/bit. The lane therefore misses the 0.38 pJ/bit that was aimed at before the edge path was added, which stands under Open items, and is well within the specification's 1.6 pJ/bit.

### Plots

![Channel loss](plots/channel_loss.png)

Both host channels are the project's own coupled RLGC model of a host trace with skin-effect and dielectric-loss branches and the module connector as a capacitive step, the 8 dB channel with a 724 ps trace and the long channel with the same trace twice as long (1428 ps). `make channel-plot` draws them from `model/channel.py`. No compliance with a standard is claimed.

![Eye at tt](plots/eye_tt.png)

![Eye at ss](plots/eye_ss.png)

![Eye at ff](plots/eye_ff.png)

![Eye over the long host channel at ss](plots/eye_long_ss.png)

The eyes were drawn by the `lane` bench at tt, ss and ff and by the `long_lane` bench at ss in the CI run of 11279ae, which printed the same figures as that of 59aff30 (schematic, 128, 127, 127 and 125 bits compared). Each shows the differential voltage at the sampler inputs for every PRBS bit of both bursts. The ticks at ±20 mV mark the sampling instants of the bits after the fourth of each burst, and the dashed lines mark each burst's eye centre.

![Bathtub at tt](plots/bathtub_tt.png)

The bathtub is a model estimate at tt with 1 ps rms of random jitter on the worst-case eye. `doc/plots/bathtub.py` drew it from the pulse response and the worst sampler offset of the `model` bench in the CI run of 11279ae (`make bathtub`), and checked that the rebuilt eye has the 339.592 mV that the run printed.

## Temperature between retrims

The main ring differs from the replica by a threshold offset over n·kT/q, so the difference scales with 1/T and drifts between retrims. You should retrim within the temperature change below, which holds that drift under 0.1% for the worst of 16 mismatch seeds. The drift a kelvin is the worst seed's main-to-replica difference at the corner divided by the corner's absolute temperature, so the temperature figures are estimates.

| Figure | tt (25 °C) | ss (105 °C) | ff (0 °C) |
|---|---|---|---|
| Main ring against replica, worst of 16 seeds | 6.46% | 4.29% | 8.12% |
| Drift of that difference a kelvin | 0.022% | 0.012% | 0.031% |
| Temperature change allowed between retrims | 4.5 K | 8.6 K | 3.3 K |
| Main ring's error against the curve it was predicted on, worst seed | 0.071% | 0.064% | 0.084% |

All four rows come from the `ring_mismatch` bench of the CI run of b500243 (schematic, 16 fixed seeds, 15 mV / sqrt(nfin) of threshold mismatch on every transistor of the lane). More starving fins would narrow the main-to-replica difference in proportion to the square root of their count. Without mismatch the main-to-replica ratio moves by only 0.0011% from 0 to 105 °C at tt and code 460 (`replica_match` bench with its temperature option, schematic), so the drift between retrims comes from mismatch.

## Realignment over mismatch

Every transition realigns the ring, so a seed's realignment must hold on its own draws. The `ring_mismatch` bench sends two bursts with a 0.5 UI phase step through each of its 16 seeds' clock paths at the seed's own code (README, Realignment over mismatch), and three project rows judge them: no wrong bit, no missing or extra clock edge, and at least a quarter of a UI in every preamble UI with both select pulses low.

The bursts of the CI run of 615f86b (schematic), with the bench at ff on the cells before the generator's chain loads beside them (`signoff sim signoff/lane.toml ring_mismatch --corner ff` on the cells of 47aaab2):

| Figure, 16 seeds at each seed's code | tt | ss | ff | ff, cells before |
|---|---|---|---|---|
| Seeds with a wrong bit or a missing or extra clock edge | none | none | 4 and 10 | 3, 4, 10 and 11 |
| Bits after the fourth wrong or never read, worst seed | 0 of 18 | 0 of 18 | 7 of 18 (seed 10) | 12 of 18 (seed 4) |
| Missing or extra `ck0` and `ck180` edges, worst seed | 0 | 0 | 7 (seed 10) | 12 (seed 4) |
| Widest `hps`, widest `hps_late` | 83.2, 80.6 ps | 71.4, 74.7 ps | 92.6, 95.7 ps | 206.6, 216.5 ps |
| Ring path open, least preamble UI of any seed | 0.000 UI | 0.000 UI | 0.000 UI | 0.000 UI |
| Best seed's least open preamble UI | 0.000 UI | 0.027 UI | 0.008 UI | 0.000 UI |

`make lane-mismatch` runs the whole transistor lane over the 8 dB channel on seeds 1 to 8 of the same draws, each at the code that its bring-up found and at the corner's trained trim (`doc/lane_mismatch.md`). The first three columns are the present cells, and the last is the lane before the generator's chain loads (`make lane-mismatch CORNER=ff TRIM=11` on the cells of 8b2cfa4). Every figure is from the schematic, and a run of 123 to 128 bits a seed (110 on seed 4 at ff, whose lost edges lost bits) proves no error rate.

| Figure, seeds 1 to 8 | tt | ss | ff | ff, cells before |
|---|---|---|---|---|
| Trim | 18 | 20 | 14 | 11 |
| Seeds with a wrong bit after the fourth | none | none | 4 (15 bits), 8 (1 bit) | 3 (1), 4 (43), 8 (2) |
| Worst sampling edge from its burst's eye centre, seeds that keep every bit | 0.132 UI | 0.113 UI | 0.177 UI | 0.210 UI |
| Half spread of the sampling edges, the same seeds | 0.034 to 0.082 UI | 0.023 to 0.068 UI | 0.058 to 0.093 UI | 0.059 to 0.101 UI |
| `ck90` after `ck0`, the same seeds | 0.444 to 0.560 UI | 0.438 to 0.520 UI | 0.447 to 0.546 UI | 0.452 to 0.510 UI |
| `ck180` after `ck0`, the same seeds | 0.896 to 1.065 UI | 0.925 to 1.057 UI | 0.884 to 1.079 UI | 0.880 to 1.078 UI |
| Edges after rising less after falling transitions, every seed | −0.003 to +0.021 UI | −0.007 to +0.015 UI | −0.015 to +0.016 UI | −0.020 to +0.017 UI |
| `hps`, `hps_late` widest | 78.5, 80.0 ps | 69.4, 74.5 ps | 84.5, 85.9 ps | 96.5, 209.9 ps |
| Ring path open, least preamble UI | 0.000 UI | 0.000 UI | 0.000 UI | 0.000 UI |
| CPU a seed | 12.5 to 13.4 min | 11.9 to 13.1 min | 12.8 to 13.9 min | 9.8 to 10.5 min |

On the present cells the lane keeps every bit on every seed at tt and ss, and at ff seed 4 loses 15 bits after its ring stalls in burst 1's preamble and seed 8 one bit with its worst sampling edge 0.231 UI from the eye centre. Over mismatch the sampling edges do not yet meet the 0.1 UI of the centring row, because `ck90` and `ck180` move against `ck0` from seed to seed while the phase loop centres `ck90` alone. Edges after rising and after falling transitions lie at most 0.021 UI apart, a small part of that error. Both are open items.

## Doubled wire loads

No analog block is drawn on this PDK, so the stand-in for layout is 0.30 fF in place of 0.15 fF on every local net of the ring, the half-period generator and the samplers. The `lane_doubled` bench runs the whole lane with those loads at ss with its own block measurements, bring-up and phase loop, `make lane-doubled-wires` does the same at any corner, `make lane-doubled-untrained` holds the trim at 16, and `make wire-table` writes the comparison to `doc/wire_loads.md`. The 0.15 fF lanes and the trained lane at ss are the CI run of b7bba31, and the other doubled-wire lanes come from the make targets on the same cells (30315e8). All are schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Code found, 0.15 fF and 0.30 fF | 462, 546 | 419, 555 | 565, 629 |
| Trim, 0.30 fF untrained and trained | 16, 21 | 16, 23 | 16, 16 |
| Wrong bits after the fourth, 0.30 fF untrained and trained | 0 of 126, 0 of 128 | 0 of 127, 0 of 128 | 0 of 127, 0 of 127 |
| Worst sampling edge from the eye centre, 0.15 fF | 0.033 UI | 0.052 UI | 0.061 UI |
| The same, 0.30 fF untrained and trained | 0.069, 0.032 UI | 0.068, 0.078 UI | 0.054, 0.054 UI |
| Mean sampling edge from the eye centre, 0.30 fF untrained and trained | −0.046, +0.003 UI | −0.047, +0.017 UI | −0.008, −0.008 UI |
| Half spread of the sampling edges, 0.30 fF untrained and trained | 0.022, 0.026 UI | 0.026, 0.048 UI | 0.040, 0.040 UI |

With the doubled loads the lane carries its bits at every corner, and the logic takes 64 to 136 codes more, well inside the DAC's range. The clock path shortens by about 0.05 UI at trim 16, and the phase loop brings the mean sampling edge back to within 0.017 UI of the eye centre. At ss the trained lane meets the centring row with 0.078 UI. What is left there is the `ck90` spacing, which the loop cannot see, and a half spread of 0.048 UI at trim 23 against 0.026 UI at trim 16, whose cause has not been traced.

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
| `boost`, the boost code whose impulse is used | 0 to 3, default 0 | 0 to 3 | 0 to 3 |
| CTLE DC gain, pad to output, boost code 0 | 0.873 | 0.930 | 0.824 |
| CTLE DC gain, pad to output, boost codes 1 to 3 | 0.624 | 0.703 | 0.587 |
| `clock_delay`, CTLE crossing to sampling edge | 62.9 ps | 59.5 ps | 65.9 ps |
| `ring_frequency_error` | 0 | 0 | 0 |

`make ami-views` measured these at each corner's code nearest 4 GHz and at every boost code (schematic). You load the model with pyibis-ami's `AMIParamConfigurator`, `AMIModelInitializer` and `AMIModel`, or through the IBIS file's `[Algorithmic Model]`, with the `.so` and `.ami` beside the `.ibs`. `doc/ami.md` shows the code.

The lane and long-lane benches run the model on their own pad wave with the CTLE impulse measured at their own corner, code and boost code and the clock-path delay and ring frequency from its own blocks. It measures the AMI eye as it measures the transistor eye at the sampler inputs.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Transistor eye height | 334.6 mV | 362.1 mV | 284.9 mV | |
| AMI eye height | 346.2 mV | 402.8 mV | 291.0 mV | |
| AMI against transistors, eye height | 3.5% | 11.2% | 2.1% | at most 20% |
| Worst AMI sampling instant from the transistors' nearest sampling edge | 0.046 UI | 0.058 UI | 0.063 UI | |
| Long channel: transistor and AMI eye height | 262.0, 268.5 mV | 280.1, 292.9 mV | 205.2, 208.1 mV | |
| Long channel: AMI against transistors, eye height | 2.47% | 4.57% | 1.42% | at most 20% (project) |
| Long channel: worst AMI sampling instant from the transistors' nearest sampling edge | 0.057 UI | 0.037 UI | 0.060 UI | |

Every column is from the `lane` and `long_lane` benches of the CI run of 59aff30. The AMI eye is 11% high at ss over the 8 dB channel, where it was 6% before code 0 shorted stage 2's middle resistor. The likely cause is that the CML stages compress a little at the larger swing, which the model has no limiter for. This has not been shown by a separate run.

## Logic flow

The logic goes through the PDK's stock OpenROAD flow by one script, `benches/flow.py`, with `flow/config.mk` and `flow/constraints.sdc`. The routed design is then timed again at the slow and fast corners, one corner per OpenSTA session, with the flow's OpenRCX parasitics and a 5% on-chip-variation derate. `wck` and `rep_div` are timed at 1200 ps, because the bring-up search can run a ring at up to 6.6 GHz (the crossed corners' fastest ring at code 1023), and every clock-domain crossing has its own exception with its reason (`doc/flow.md`).

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.118 ns | 0.660 ns |
| Worst hold slack | 0.052 ns | 0.022 ns |

In the CI run of 59aff30 the flow took 1092 s of wall time and 28.5 CPU minutes on eight threads, on a machine shared with every other bench. The routed layout has 0 detailed-route violations and 9742 cells without fill and tap cells, 1237 µm² of cell area at 50% of the core. The burst detector registers its preamble search, so a burst's first word and `burst_valid` come one word-clock cycle later than before, and the setup slack at the slow corner rose from −60 ps (CI run of b500243) to +118 ps (`doc/failures/flow-setup-run-length-chain.md`). The timing of the logic is the one figure of this datasheet that comes from a layout, the routed logic with extracted parasitics.

![Routed logic](plots/routed_logic.png)

## Open items

Every item below stands in `signoff/pending`, which CI prints. Until none stands, no release is cut.

| Item | Reason |
|---|---|
| Planted fault CPU time | The planted faults cost 25.5 CPU minutes in the CI run of 59aff30 against 25, and the trained phase adds the edge-path fault (three `edge` runs, about 11.4 CPU minutes) and the vote-sign fault (a `logic` run, about 1.4), which no complete CI run has measured yet. The layout fault reruns the flow up to its first detailed-route pass, the cml2cmos fault the model bench at three corners, the edge-path fault the edge bench at three corners, the two logic faults the logic bench and the CTLE faults the ctle deck |
| Block measurement CPU time | 5.29, 5.21 and 5.41 CPU minutes a corner for the block measurements of the model bench in the CI run of b7bba31 (with the 16 offset seeds) against 4. The trim cells doubled the clock-path run's cost and the trim table adds 36 to 43 CPU s. One bias point shared by every deck moved the replica by 0.02% and was dropped. Larger time steps stopped the sampler deck or moved the pulse response, and are kept only for the cml2cmos offsets at 5 ps. The clock path runs on the demuxes' clock-pin loads |
| Flow CPU time | 31.4 CPU minutes on eight threads in the CI run of b7bba31 against 20, with 0 violations and 0.075 and 0.020 ns of setup and hold slack, with the phase loop in the logic. A lower placement density, the elastic buffer's words without reset, global placement without its routability mode and five cell types kept out of synthesis all left the detailed router's work unchanged or larger. Reusing pin access with the stage reports skipped saved about 6 CPU minutes, and sleeping OpenMP threads took global placement from 546 to 74 CPU s. Detailed routing is most of it |
| Offsets above the design targets | Sampler offset 4.9 to 7.7 mV sigma against 4 mV, cml2cmos offset 5.1 mV sigma against 2 mV, over the 16 mismatch seeds. The timing margin takes the worst seed of each (up to 12.9 and 10.8 mV) and still meets its row. The best of three trials on each cell, an 84-fin input pair with a 24-fin latch pair and resistor loads with a 256-fin pair, gave 3.73, 3.51 and 6.17 mV and 2.02, 2.26 and 2.03 mV at tt, ss and ff, at three or more times the input capacitance. Neither is in the cells, because the sampler misses 4 mV at ff and the front-end decks lose their operating point at ff with resistor loads |
| Energy aim | 0.433 pJ/bit at tt in the CI run of b7bba31 against the 0.38 aimed at before the edge path was added, within the specification's 1.6. No cut has been tried |
| Phase trim cell | The trim is monotonic at every corner and load, but its largest step exceeds 0.01 UI near code 31 and its range below code 16 falls short of 0.12 UI at ss (`doc/trim.md`). MOS-gate loads with switched source and drain gave even steps but put code 16 12.6 to 18.4 ps late |
| `ck90` spacing | The mean of `ck90` after `ck0` in the edge bench is 0.0176 UI short of half a UI at ss and 0.0237 UI long at ff, against 0.01 (0.0039 at tt), on the cells with the generator's chain loads (`signoff sim` of the edge bench at each corner; the CI run of 615f86b timed the bench out at tt and ss). The realignment stage's share of the ring's half period changes with the corner, and every edge that the ring cells make after it moves with it. An unstarved last stage on the `ck90` line removed the spread from ss to ff but put `ck90` 0.1 UI early |
| Bursts over mismatch | The mismatch bench's bursts lose bits and clock edges on seeds 4 and 10 at ff (7 bits and 7 edges on seed 10) and none at tt or ss, in the CI run of 615f86b. A slow seed's hold leaves less time before the next hold than the late branch needs to toggle ph0. The generator's chain loads cleared seeds 3 and 11. One-cell select pulses, a one-cell late select and a wider late branch all lost edges. A lighter hold pair kept every seed's edges at ff in a trial but moves the ring's frequency against code by up to 1.7% at ss and the trim at ff by 10 codes, so it is not in the cells yet |
| Ring path open in the preamble | 0.000 UI in the least open preamble UI at every corner against 0.25 UI. The hold must be about 0.55 UI wide to catch the edge after a 0.5 UI step, and the late select must last until the toggle is through, so the two fill the UI |
| CPU of the bursts | 1.72 CPU minutes a seed at ff against about one. The run must reach the third word clock rise, and the time step stays at its 2 ps maximum |
