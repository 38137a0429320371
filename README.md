# majolica-lock

majolica-lock is the 8 Gb/s burst-mode receive slice of a PON line terminal. It takes NRZ bursts from the optical module's burst-mode limiting amplifier over a DC-coupled host channel and returns 16-bit words at 500 MHz. Clock recovery is a half-rate muxed-oscillator CDR: every data transition realigns a 4 GHz ring, so the sampling phase follows each burst within a few transitions of its preamble, with no phase-detector loop. A replica of the loaded ring, free-running on the same current-DAC code, is what the frequency loop counts against the 500 MHz reference. A two-stage CTLE with a two-bit boost code serves the specification's 8 dB host channel and a long host channel of 16 dB at 4 GHz. The design is a pre-layout schematic on the ASAP7 predictive PDK at 0.7 V ±5% and 0 to 105 °C.

The technique follows the muxed oscillator of "A Study on a Burst-Mode Clock/Data Recovery Circuit Using a Muxed Oscillator" (doctoral thesis, Yonsei University, 2003; chapter 3), here made half-rate with a three-mode realignment stage.

## Block diagram

```
            bench                     |  receiver
                                      |
 limiting amp ── connector ── trace ──┼─ rx_pad/term ─ ctle ── ctle2 ─┬─────────────── sampler A (ck0) ──── demux A ──┐
 50 ohm/side     (C step)    RLGC     |                ▲ boost[1:0] ▲ │                sampler B (ck180) ── demux B ──┼── qa, qb, qe ──┐
                                      |                               │                sampler E (ck90) ─── demux E ──┤                │
                                      |                               └─ cml2cmos ── hpsg ── mo ── clkbuf ── ck0, ck180, ck90 │        │
 iref 320 uA ─────────────────────────┼── ibias ── ctle tails                ▲ trim[4:0]        └── div8 ── wck ──────┴────────────────┤
                                      |      └── idac ── vbn, vbp ── every starved cell, cml2cmos tail                                   │
                                      |             ▲ code[9:0]                                                                          ▼
                                      |             └───────────────────────────────────────────── rx_logic (rtl/, 500 MHz) ── rx_word, burst_valid
 refclk 500 MHz ──────────────────────┼──────────────────────────────────────────────────────────────────────────▲      ▲ trim[4:0] to hpsg
                                      |   replica: hpsg_drivers (idle) ── mo ── clkbuf ── sampler_clock, demux_clock ── div8 ── rep_div
```

| Block | Cell | Function |
|---|---|---|
| Pad | `rx_pad` | 200 fF of pad and ESD capacitance a side |
| Termination | `rx_term` | 2 × 50 Ω to a centre tap decoupled by 2 pF, no DC path |
| CTLE stage 1 | `ctle` | Source-degenerated CML stage, SLVT input pair, 300 Ω loads, zero at 0.95 GHz moved to 0.85 GHz by two switched segments |
| CTLE stage 2 | `ctle2` | The same pair and loads, a 2.2 GHz zero and a switched shelf of up to 4.5 dB with its zero at 570, 290 or 190 MHz for codes 1 to 3, and its middle resistor shorted at code 0 (`doc/ctle.md`) |
| Bias | `ibias` | Mirrors the 320 µA reference into the CTLE tails and the DAC's reference |
| Current DAC | `idac` | 10-bit exponential DAC: two tap strings in series and two selector trees set the gates of a weak-inversion reference device and output device, about 0.08% of current a code above a base current mirrored from the reference; drives the `vbn` and `vbp` masters |
| CML to CMOS | `cml2cmos` | Symmetric OTA and inverters, tail slaved to `vbn` so it follows the DAC |
| Starved cell | `starved_inv` | The inverter of every clock-path cell, starved on `vbn` and `vbp` |
| Generator | `hpsg` | Chain of ring cells behind a phase trim cell on each line, cells 2 to 4 loaded as ring stages 2 to 4, `hps` = taps 1 ⊕ 3, `hps_late` = taps 3 ⊕ 5 (`doc/realign_margin.md`) |
| Phase trim | `trim_cell` | The generator's first cell: a starved cell of eleven ring cells' current with 31 equal switched load units, grouped 1, 2, 4, 8 and 16 to `trim[4:0]`, so the code moves every ring edge (`doc/trim.md`) |
| Muxed oscillator | `mo` | Four-stage pseudo-differential ring with the realignment stage and a reset |
| Clock buffer | `clkbuf` | Starved buffer from ph0/ph4 to `ck0` and `ck180`, and from ph6 to `ck90` with a dummy complement line from ph2 (`doc/edge.md`) |
| Sampler | `sampler` | StrongARM latch with NAND SR latch, 28-fin input pair. Three instances: A on `ck0`, B on `ck180`, E (edge) on `ck90` |
| Demux | `demux` | 8-bit shift register on `ck0` and an 8-bit word register on `wck`, one for each sampler |
| Divider | `div8` | Johnson counter with reset, word clock and replica divider |
| Select drivers | `hpsg_drivers` | The generator's four output stages, held idle, driving the replica's select inputs |
| Sampler clock load | `sampler_clock` | The five clocked devices of a sampler, for the replica |
| Demux clock load | `demux_clock` | The two clock inverters of a demux, for the replica |

The top (`cells/lane.spice`) holds the lane and its replica. It is included by the benches and is not a cell of its own. Each block group has its own supply port, which the `lane` testbench feeds from its own source, so the bench can give the energy of every block. The realignment stage holds its output in a regenerative latch while `hps` is high, takes the inverted output of the second stage after it while `hps_late` is high, and passes the previous stage otherwise, so the ring's next edge lands a fixed time after each transition whether the ring was early or late. The ring starts from its `rst` port, which pulls two lines of one pair low, and never needs an initial condition.

The replica is a second `mo` and `clkbuf` with its own `div8` where the word divider sits. Its ring frequency depends only on what loads its clock lines and select inputs, so it carries the main ring's loads there and nothing behind them. Copies of the generator's output drivers hold `hps` and `hps_late` low as an idle line does (`hpsg_drivers`). `ck0`, `ck180`, `ck90` and the divided clock drive exactly the devices that they drive in each sampler and demux (`sampler_clock`, `demux_clock`). The copies are transistors of the same type and fins, not capacitors, so the replica tracks the main ring over supply and temperature. In each `sampler_clock` the tail and three precharge drains share one node that falls and is precharged each cycle, so every gate carries its Miller charge, and the fourth precharge sits on `vdd` as the output that stays high does. The replica has 289 transistors and the lane 2112, of which 362 are the two phase trim cells and 352 the edge path (1406 before both, and 998 and 2154 with the full dummy samplers, demuxes and idle generator).

## Results

Every transistor figure below is from the schematic in ngspice (transistors, with 0.15 fF of wire load on every local net). Model figures come from the peak-distortion model in `model/link.py` on block measurements made on transistors at the same corner. Unless a row names another run, the figures are from the CI run of commit 615f86b (`.ci/run` on a clean clone beside a read-only copy of the shared folder, with an empty HOME: `make test` and then `signoff run -j 16 signoff/lane.toml`, every bench sharing the 8 cores). In that run the `edge` bench timed out at tt and ss after its 20 minutes, because its longer pattern shared the cores with every lane, so its rows at those corners and the edge-path fault had no value and the run ended SIGNOFF FAIL. Its time-out is now 60 minutes (`doc/failures/edge-bench-time-out-in-sign-off.md`), and its tt and ss figures here come from `signoff sim` of the bench on the same cells. The planted cml2cmos tail fault was not caught in that run, because the trained trim takes back part of the delay that it adds, and it stands on the pending list as a listed miss (`doc/failures/fault-cml2cmos-tail-masked-by-trim.md`). Every other row and fault of that run behaved as the pending list says. Every lane runs at the DAC code that the logic's bring-up finds on the model and at the phase trim that the logic's phase loop finds on the model's votes (Trained sampling phase, below). The datasheet (`doc/datasheet.md`) gives the same figures with the plots.

The 8 dB host channel runs at boost code 0 and the long host channel at boost code 3, and the lane takes its DAC code from the logic's bring-up on the model in both.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 4 GHz, connector included | 8.00 dB | 8.00 dB | 8.00 dB | 7.9 to 8.1 dB | `channel` bench |
| Differential return loss, 100 MHz to 4 GHz | 18.1 dB | 15.6 dB | 18.0 dB | at least 10 dB (12 dB stretch) | `input` bench |
| CTLE boost at 4 GHz over DC, both stages, code 0 | 10.62 dB | 10.22 dB | 8.96 dB | at least 5 dB at ss | `ctle` bench at ss; tt and ff from the same deck outside sign-off (`doc/ctle.md`) |
| DAC code found by the logic on the model | 462 | 419 | 565 | | `lane` bench, bring-up in Icarus |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | `lane` bench |
| Bits compared, at the sampler and again at the demux outputs | 127 | 128 | 127 | at least 120 | `lane` bench |
| Wrong bits after the second of each burst | 0 | 0 | 0 | 0 (stretch) | `lane` bench |
| Eye at the sampler inputs, inner, PRBS bits | 332 mV, 0.944 UI | 369 mV, 0.936 UI | 284 mV, 0.960 UI | 60 mV, 0.6 UI at ss | `lane` bench |
| Worst sampling edge from its burst's eye centre | 0.032 UI | 0.048 UI | 0.054 UI | at most 0.1 UI | `lane` bench |
| Sampling-edge spread, half the peak-to-peak distance of the judged edges, worst burst | 0.027 UI | 0.025 UI | 0.038 UI | 0.055 UI (budget) | `lane` bench |
| Sampling margin, transistors and model | 0.440, 0.448 UI | 0.420, 0.436 UI | 0.426, 0.433 UI | | `lane` bench |
| Model against transistors, eye height and sampling margin | 3.3%, 1.7% | 1.6%, 3.7% | 3.4%, 1.6% | at most 20% each | `lane` bench |
| AMI model against transistors, eye height | 4.4% | 9.1% | 2.4% | at most 20% | `lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.272 UI | 0.258 UI | 0.251 UI | at least 0.04 UI | `model` bench |
| Energy, both rings, both CTLE stages and every clock buffer | 0.433 pJ/bit | 0.385 pJ/bit | 0.494 pJ/bit | at most 1.6 pJ/bit at tt | `lane` bench, by block in the datasheet |
| Crossing spread at the cml2cmos output | 0.073 UI pp | 0.075 UI pp | 0.056 UI pp | | `lane` bench |
| Clock-path delay, crossing to sampling edge, mean and spread | 0.501, 0.082 UI | 0.517, 0.092 UI | 0.485, 0.081 UI | | `lane` bench |
| Main ring free-running in the gap between bursts | 3.9910 GHz | 3.9939 GHz | 3.9895 GHz | | `lane` bench |
| Pad-to-word latency, worst | 17.5 UI | 17.7 UI | 17.5 UI | | `lane` bench |
| IBIS C_comp at 4 GHz, each pad, and differential termination | 208.2 fF, 100 Ω | 238.2 fF, 115 Ω | 177.7 fF, 85 Ω | | `make ibis` on the two-stage front end of d8b6662 (`doc/ibis.md`) |
| Main ring's worst error from 4 GHz at the code found, 16 seeds | 0.083% | 0.041% | 0.035% | at most 0.4% | `ring_mismatch` bench |
| The same seed run on until its own period settles | -0.023% | 0.036% | -0.090% | | `ring_mismatch` bench |
| Main ring against replica at one code, sigma and worst of 16 seeds | 2.61%, 6.82% | 1.75%, 4.51% | 3.49%, 8.65% | | `ring_mismatch` bench |
| Largest DAC step over every code and seed, in ring frequency | 0.073% | 0.083% | 0.074% | at most 0.1% (project) | `ring_mismatch` bench, DC sweep |
| Backward DAC steps over every code and seed | 0 | 0 | 0 | 0 (project) | `ring_mismatch` bench, DC sweep |
| Codes between the code found and the nearer end, worst seed | 357 | 340 | 257 | at least 64 (project) | `ring_mismatch` bench |
| Seeds on which the bring-up failed | 0 | 0 | 0 | 0 (project) | `ring_mismatch` bench, RTL in Icarus |
| Sampler offset, sigma and worst of 16 seeds | 6.2, 9.9 mV | 4.9, 7.9 mV | 8.0, 12.9 mV | 4 mV sigma (design target) | `ring_mismatch` bench |
| cml2cmos offset, sigma and worst of 16 seeds | 5.1, 10.6 mV | 5.0, 10.6 mV | 5.1, 10.8 mV | 2 mV sigma (design target) | `ring_mismatch` bench |
| Logic bench | 28 cases, 0 failures, 2 calibration failures flagged | | | no failure | `logic` bench (model, RTL in Icarus) |
| Reset test | 0 unknown of 1102 output bits | | | none | `reset` bench (RTL in Icarus) |
| Logic flow: route violations, setup and hold slack at the slow and fast corners, derate | 0, 0.075 and 0.610 ns, 0.047 and 0.020 ns, 5% | | | none, 0 ns, 0 ns, at least 5% | `flow` bench (routed layout, OpenRCX parasitics, `doc/flow.md`) |

### Long host channel

The long host channel is the same trace at twice its length with the same connector. Its rows are the specification's rows for the 8 dB channel with the figures of the `long_lane` bench, which runs the block measurements through the long channel at boost code 3, the logic's bring-up on the model, the whole transistor lane over the long channel, the model and AMI comparisons, and the model's timing margin with the 16 offset seeds.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 4 GHz, connector included | 15.90 dB | 15.90 dB | 15.90 dB | 15.9 to 16.1 dB | `channel` bench (15.905 dB) |
| CTLE boost at 4 GHz over DC, both stages, code 3 | 13.91 dB | 12.75 dB | 12.65 dB | at least 12 dB at ss | `ctle` bench at ss; tt and ff from the same deck outside sign-off |
| DAC code found by the logic on the model | 462 | 419 | 565 | | `long_lane` bench |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | `long_lane` bench |
| Bits compared | 128 | 128 | 128 | at least 120 | `long_lane` bench |
| Eye at the sampler inputs, inner, PRBS bits | 262 mV, 0.944 UI | 280 mV, 0.964 UI | 208 mV, 0.968 UI | 60 mV, 0.6 UI at ss | `long_lane` bench |
| Worst sampling edge from its burst's eye centre | 0.051 UI | 0.029 UI | 0.040 UI | at most 0.1 UI | `long_lane` bench |
| Sampling-edge spread, half peak to peak, worst burst | 0.031 UI | 0.013 UI | 0.030 UI | 0.06 UI (budget; 0.12 UI peak to peak) | `long_lane` bench |
| Sampling margin, transistors and model | 0.423, 0.440 UI | 0.453, 0.416 UI | 0.444, 0.426 UI | | `long_lane` bench |
| Model against transistors, eye height and sampling margin | 0.3%, 4.0% | 1.8%, 8.0% | 1.7%, 4.2% | at most 20% each | `long_lane` bench |
| AMI model against transistors, eye height | 2.53% | 4.54% | 0.02% | at most 20% (project) | `long_lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.225 UI | 0.206 UI | 0.204 UI | at least 0.04 UI | `long_lane` bench (model, 16 seeds) |
| Energy | 0.435 pJ/bit | 0.388 pJ/bit | 0.496 pJ/bit | at most 1.6 pJ/bit at tt | `long_lane` bench |
| Crossing spread at the cml2cmos output | 0.064 UI pp | 0.043 UI pp | 0.041 UI pp | | `long_lane` bench |
| Clock-path delay, mean and spread | 0.516, 0.060 UI | 0.514, 0.029 UI | 0.485, 0.078 UI | | `long_lane` bench |

Over the long channel every row is met at every corner at the trained trim, and the sampling edges spread 0.026 to 0.063 UI peak to peak, within the 0.12 UI that the timing budget allows the long channel's CTLE (design review, P3). The crossing spread is smaller than over the 8 dB channel, because the boost code's low shelf cancels the skin-effect tail that the longer trace adds. The eye at ss over the long channel is below.

![Eye at the sampler inputs over the long host channel at ss](doc/plots/eye_long_ss.png)

The code between the two channels comes from the datasheet's table (Host channels and boost code), and `make lane-losses` ran the lane at tt over the trace scaled to 10 dB (code 2) and to 13 dB (code 3): no wrong bit, and the worst sampling edge 0.040 and 0.037 UI from the eye centre.

Over the 8 dB channel the sampling edges spread at most 0.038 UI about their mean (at ff), within the 0.055 UI that the timing budget books, and the worst lies 0.054 UI from the eye centre (at ff). With the middle resistor of stage 2 in place at code 0, the stage lost 2.3 dB at DC, dp - dn swung 203 mV at ff, and the edges spread 0.078 UI there with the worst 0.093 UI from the centre (CI run of b500243). Code 0 now shorts that resistor, which restores the eye at ff to 285 mV and takes the clock path's spread from crossing to sampling edge from 0.136 to 0.101 UI (`doc/ctle.md`). A lane run compares 125 to 128 bits. That proves no low error rate, and ngspice's devices are silent in transient, so the lane shows function and timing only.

The timing margin is a model estimate. It takes the worst of 16 mismatch seeds for the sampler and cml2cmos offsets, 0.4% of ring frequency error in the worse direction and 1 ps rms of random jitter at Q = 7.03 (an estimated error rate of 1e-12), added to the deterministic worst case. No noise source other than that jitter is assumed.

The sampling margin is defined once (`sim/measure.py`, `sampling_margin`): half the eye width at the sampler inputs minus the distance of the sample from the eye centre, worst over the bits after the fourth of each burst. The model and the transistors are measured with the same call, the model on its superposed waveform and oscillator-phase sample times, the transistors on the lane's waveform and clock edges.

### Trained sampling phase

The ring realigns to every crossing, so the sampling edge follows each crossing by the clock path's delay. The phase loop sets that delay with the phase trim `trim[4:0]`, the first cell of both generator lines (`trim_cell`), which moves `ck0`, `ck180` and `ck90` together. Sampler E on `ck90` gives the logic one edge bit between each pair of data bits, and `phase_train` in the logic counts the votes after one-bit runs and steps the trim by one when late and early differ by more than 32 in 256 votes. Every lane bench runs its transistor lane at the trim that the logic's phase loop finds on the model's votes, as it runs at the DAC code that the logic's bring-up finds on the model's ring curve. The model's votes take each sampling edge plus the `ck90` spacing of the block measurements' clock-path run as the edge sample, the trim table measured at codes 0, 16 and 31 in the same block measurements, and 1 ps rms of seeded jitter.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Phase trim found by the logic on the model, 8 dB channel | 18 | 20 | 14 | 0 to 31 | `lane` bench, phase loop in Icarus |
| Phase trim, long channel | 17 | 16 | 11 | 0 to 31 | `long_lane` bench |
| Phase trim with doubled wire loads | 21 | 25 | 16 | 0 to 31 | `lane_doubled` bench at ss; tt and ff from `make lane-doubled-wires` on the cells before the generator's chain loads |
| Trim step and range below or above code 16, the model's trim table at the 4 GHz code | 0.0082, 0.115 UI | 0.0077, 0.105 UI | 0.0090, 0.130 UI | 0.01 UI, 0.12 UI | `model` bench (codes 0, 16 and 31 on transistors); every code in `doc/trim.md` |
| `ck90` after `ck0`, mean | 0.504 UI | 0.482 UI | 0.524 UI | 0.49 to 0.51 UI (project) | `edge` bench; tt and ss from `signoff sim` |
| Edge bits that disagree with their crossing, of those judged | 0 of 32 | 0 of 33 | 0 of 30 | 0, at least 24 judged (project) | `edge` bench; tt and ss from `signoff sim` |
| Sampler E's sampling instant after `ck90` | 5.32 ps | 7.26 ps | 3.73 ps |  | `edge` bench, aperture deck |
| Edge bits that disagree with their crossing in the lane | 0 of 27 | 0 of 28 | 0 of 29 |  | `lane` bench |

Over the long channel at ss the loop held its start code, 16, through all 24 windows although the model's votes balance on average at 8.2, because late and early stayed within 32 of each other in every window there. The lane met every row at that trim. The trim sweep over all 32 codes is in `doc/trim.md` (`make trim-sweep` on the cells of 69bc848, with the present trim cell but before the `ck90` line) and the edge path and its bench in `doc/edge.md`. The loop centres `ck90` on the crossings, so the sampling edges sit off the eye centre by the spacing's distance from half a UI, which is why the `ck90` line is sized to favour ss, where the doubled wire loads leave the least margin.

### Frequency over mismatch

The starving devices of the rings run in weak inversion, so the main ring and the replica differ by a few percent for a mismatch seed (1.7% to 3.2% sigma over the corners, and up to 8.1% for the worst of 16 seeds at ff, in the run above). The logic therefore counts the main ring's word clock at bring-up and keeps a replica target corrected by the main ring's error. The `ring_mismatch` bench checks this on transistors. It gives every transistor of the lane its own threshold draw of 15 mV / sqrt(nfin) for each of 16 fixed seeds and sweeps the DAC's current over every code. It then runs both rings with the line idle at the code where the drawn rings would reach 4 GHz on that seed's own DAC currents, predicts each ring's frequency against code from that run and the swept currents, brings the RTL up on those curves in Icarus, and runs both rings again at the code found. A refined code within one code of a run is read off the curve through the two runs, and the worst seed and every seed read within 0.02% of it are run, so the figure always comes from a run. The ring decks keep the rings, the bias and every clock-pin load, while the main side's demuxes are cut to their clock inverters and its generator to its select drivers, which moved neither ring by more than 0.001% on the drawn lane and on seed 1 at tt. Short ring runs are scaled by the settling of the rings as drawn over 8 ns, because the bias lines take a few nanoseconds to recover from the rings' start, and the worst seed at each corner also runs on in 2 ns windows until its own period changes by less than 0.005% a window, printed beside the scaled figure.

The DAC is exponential (`cells/idac.spice`, written by `cells/idac_gen.py`). The reference current runs down 31 coarse rungs and 32 fine rungs into a weak-inversion reference device. The upper five code bits pick a coarse tap for the output device's gate, the lower five pick a fine tap, counted down, for the reference device's gate, so the gate-to-gate voltage rises by one fine rung a code and each code multiplies the current by about the same factor. It is monotonic by construction: every rung carries the same current, the two trees of 62 switches carry none, and at a carry of the fine bits the gates move apart by a coarse rung less 31 fine rungs, which is kept above zero (31.15 against 31 fine rungs). The coarse rung is that short because a carry drops the reference's drain by 31 rungs below its gate and the string's top by as much, and the reference current and threshold move with them by 0.6 to 1 step (`doc/failures/dac-carry-steps.md`). The DAC first had one string of 1023 rungs and a 2046-switch tree, with the same transfer; that tree tripled the CPU time of every deck that holds the bias (`doc/failures/dac-tree-cpu.md`).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Temperature change allowed between retrims for 0.1% of drift, worst seed | 4.2 K | 8.2 K | 3.1 K | `ring_mismatch` bench |
| Main-to-replica ratio per kelvin, worst seed | 0.024% | 0.012% | 0.033% | `ring_mismatch` bench |
| Main ring's error against the curve it was predicted on, worst seed | 0.066% | 0.067% | 0.096% | `ring_mismatch` bench |
| CPU a seed, ring runs and bring-up, and bursts | 1.05, 1.69 min | 0.96, 1.62 min | 1.26, 1.79 min | `ring_mismatch` bench |

The temperature figures are estimates: the main ring differs from the replica by a threshold offset over n·kT/q, so the worst seed's difference at the corner divided by its absolute temperature gives the drift a kelvin. At tt and ff a retrim is needed after a few kelvin (datasheet, Temperature between retrims).

The worst seed at tt reads 0.101% in this run against 0.044% in the CI run of b500243. It is seed 4 at code 415 in both, where its own run reads +0.101%. In the earlier run the two-point curve moved its bring-up on to code 413 (−0.034%), and here the curve through its runs at 414 and 471 kept it at 415, because its first ring runs came out about 0.07% faster on the present cells. The bench of 6d23d46, rerun at tt on this machine, still refines seed 4 to code 413 and reads 0.044%. Settled over its own windows the same seed reads −0.008%.

### Realignment over mismatch

The realignment needs the generator's pulses to fit the ring they steer. `hps` holds the realignment stage for two generator cells after each transition, so an early ring edge waits for its release, and `hps_late` then lets the stage's late branch toggle ph0 and take in a ring edge that comes late. After each release the late branch must carry ph0 past mid-rail before the next hold engages, which takes 37 to 48 ps at ff over the mismatch seeds. A generator cell that is slower than a ring cell widens the hold and shortens that time, and on the cells before this change the generator's cells (each driving two whole ring-cell inputs) took 37 to 39 ps at ff against the ring stages' 26 to 42 ps, so `hps` and `hps_late` were 80 and 92 ps wide as drawn and a slow seed stalled the ring. Generator cells 2, 3 and 4 now carry exactly the gate and drain loads of ring stages 2, 3 and 4 (MOS loads with their channels on the rails where the generator has fewer gates), so each delays as its ring stage within 0.8 ps at tt, ss and ff and `hps` lasts as long as an edge takes from ph0 to ph2 (`doc/realign_margin.md`).

The mismatch bench judges each seed's realignment on its bits. After a seed's bring-up it sends two bursts (the 1010 preamble with 4 and 6 PRBS7 bits, a 4 UI gap and a 0.5 UI phase step) through that seed's clock path from the cml2cmos to the demuxes, cut from the lane top as the phase-step sweep cuts it, with the seed's draws on every device and the CTLE replaced by the seed's own output levels behind 300 Ω. It counts the bits after the fourth of each burst that the demux outputs show wrongly or never show, the missing or extra `ck0` and `ck180` edges, the widths of `hps` and `hps_late`, and the least time in a preamble UI with both low.

The mismatch bench's bursts in the CI run of 615f86b (schematic, the generator's chain loads in the cells), and at ff before the chain loads (`signoff sim signoff/lane.toml ring_mismatch --corner ff` on the cells of 47aaab2):

| Figure, 16 seeds at each seed's code | tt | ss | ff | ff, cells before |
|---|---|---|---|---|
| Seeds with a wrong bit or a missing or extra clock edge | none | none | 4 and 10 | 3, 4, 10 and 11 |
| Bits after the fourth wrong or never read, worst seed | 0 of 18 | 0 of 18 | 7 of 18 (seed 10) | 12 of 18 (seed 4) |
| Missing or extra `ck0` and `ck180` edges, worst seed | 0 | 0 | 7 (seed 10) | 12 (seed 4) |
| Widest `hps`, widest `hps_late` | 83.2, 80.6 ps | 71.4, 74.7 ps | 92.6, 95.7 ps | 206.6, 216.5 ps |
| Ring path open, least preamble UI of any seed | 0.000 UI | 0.000 UI | 0.000 UI | 0.000 UI |
| Best seed's least open preamble UI | 0.000 UI | 0.027 UI | 0.008 UI | 0.000 UI |

Two seeds at ff still lose bits, because a slow seed's hold (92.6 ps at ff on seed 10, against 73 ps as drawn) leaves less time before the next hold than the late branch needs to toggle ph0. The margin bench (`make realign-margin`, with a longer preamble and payload) loses edges on seeds 10 and 11 at ff and on none at tt or ss. The plan's open time of a quarter of a UI in every preamble UI is not met at any corner (0 to 0.030 UI), because the hold must be about 0.55 UI wide to catch the ring edge that comes 62.5 ps early after the 0.5 UI step and the late select must last until the toggle is through, so the two fill the UI. A lighter hold pair in the realignment stage cut the toggle to 28.8 to 39.7 ps at ff and kept every seed's edges there in a trial, but it moves the ring's frequency against code by up to 1.7% at ss and the trained trim at ff by 10 codes, so it is not in the cells yet (failure note "Lighter hold pair in the realignment stage, kept out of the cells"). The three rows stand on the pending list with their attempts.

`make lane-mismatch` runs the whole transistor lane of the `lane` bench on mismatch seeds 1 to 8 at a corner, each with the mismatch bench's draws on every transistor, at the code that the bring-up found for that seed and at the corner's trained trim (`doc/lane_mismatch.md`, schematic). On the present cells it ran at every corner at the trims that the `lane` bench trained there on the same cells (18, 20 and 14), with the codes of the mismatch bench's runs on the cells before the chain loads, whose ring, clock buffer and select loads are the same.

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

At tt and ss every seed keeps every bit, where the design review's runs of the whole lane with the same draws lost 8 and 17 bits on two of four seeds at tt and one bit on one of two seeds at ss on the cells before (`doc/design_review.rst`, Y1). At ff seed 4 still loses 15 bits, because its ring loses `ck0` edges, where it lost 43 and seeds 3 and 8 lost 1 and 2 on the cells before (`make lane-mismatch CORNER=ff TRIM=11` on the cells of 8b2cfa4). Seed 8's one wrong bit there comes with its worst sampling edge 0.231 UI from the eye centre, so it is a sampling-phase error rather than a lost edge. The worst sampling edge of the seeds that keep their bits lies up to 0.132, 0.113 and 0.177 UI from the eye centre at tt, ss and ff, against 0.1 UI, because `ck90` lies 0.44 to 0.56 UI and `ck180` 0.90 to 1.08 UI after `ck0` over the seeds, and the loop centres `ck90` alone. Edges after rising and after falling transitions lie at most 0.021 UI apart, so the cml2cmos offset is a small part of that. The spacing of the sampling clocks over mismatch is the next part of the design (architecture, Matching).

### Replica loads

The replica's clock-pin loads were checked against the full dummy samplers, demuxes and idle generator that they replace. `benches/replica_match.py --temp` runs both rings for 10 ns with the line idle at tt and code 460, without mismatch, at a temperature in place of the corner's own (schematic, each pair of runs sharing the 8 cores with other benches at a load of about 9).

| Figure | 0 °C | 105 °C |
|---|---|---|
| Main-to-replica frequency ratio, full dummy loads | 0.9999997 | 0.9999999 |
| Main-to-replica frequency ratio, clock-pin loads | 0.9999668 | 0.9999776 |
| CPU of the run, full dummy loads | 11.2 min | 11.0 min |
| CPU of the run, clock-pin loads | 7.2 min | 7.1 min |

From 0 to 105 °C the ratio moves by 0.0011% with the clock-pin loads and by 0.00002% with the full dummies, so its drift over temperature is unchanged within 0.01%. The replica now runs 0.002 to 0.003% faster than the main ring, about a thirtieth of a DAC step. That systematic part is removed at bring-up by the corrected target, like the random part.

The `lane` bench at tt (`signoff sim signoff/lane.toml lane --corner tt`, schematic) was run once on the cells before the change and once after, each held to two cores of the loaded machine. Both found code 460 and had no wrong bit of 128. The main clock path is the same circuit in both runs and meets the replica only on the shared bias lines, so its figures move by little.

| Figure | Full dummy loads | Clock-pin loads |
|---|---|---|
| Worst sampling edge from its burst's eye centre | 0.033859 UI | 0.033957 UI |
| Sampling margin, transistors | 0.43614 UI | 0.43604 UI |
| Energy | 0.3028 pJ/bit | 0.29952 pJ/bit |
| Clock-path delay and spread | 0.49474, 0.0874 UI | 0.49473, 0.087585 UI |
| Crossing spread at the cml2cmos output | 0.076819 UI pp | 0.076804 UI pp |
| Model against transistors, eye height and sampling margin | 0.62887%, 2.2118% | 0.62748%, 2.2349% |
| AMI model against transistors, eye height | 0.88574% | 0.88434% |
| AMI model's clock offset | 0.054476 UI | 0.05447 UI |
| CPU of the bench | 32.9 min | 25.0 min |
| CPU of the block measurements | 12.0 min | 9.3 min |

The other figures printed the same in both runs, among them the eye of 321.99 mV and 0.94 UI, the ring at 3.9937 GHz in the gap and the latency of 17.586 UI. Energy falls by 1.1% because the replica's dummy latches and registers no longer switch. The bench's CPU falls by a quarter, 2.7 minutes of it in the block measurements, whose replica ring runs are lighter, and the rest in the transient.

The `ring_mismatch` figures in Frequency over mismatch are from the CI run named above, with the clock-pin loads. Every row holds, and the main-to-replica spread over the seeds is the same as with the full dummies within 0.05% (2.48%, 1.71% and 3.17% sigma at tt, ss and ff against 2.47%, 1.72% and 3.16%).

### Doubled wire loads

On this kit no analog block is drawn, so the stand-in for layout is 0.30 fF in place of 0.15 fF on every local net of the ring, the half-period generator and the samplers. The `lane_doubled` bench runs the whole lane with those loads at ss, with its own block measurements, bring-up and phase loop, and `make lane-doubled-wires` does the same at any corner. `make lane-doubled-untrained` holds the trim at 16, and `make wire-table` writes the comparison to `doc/wire_loads.md` (schematic, two-stage CTLE at boost code 0; the 0.15 fF lanes and the trained lane at ss are the CI run of b7bba31, the others the make targets on the same cells).

| Figure | tt | ss | ff |
|---|---|---|---|
| Code found, 0.15 fF and 0.30 fF | 462, 546 | 419, 555 | 565, 629 |
| Phase trim, 0.15 fF, 0.30 fF untrained and trained | 16, 16, 21 | 18, 16, 23 | 11, 16, 16 |
| Wrong bits after the fourth, 0.30 fF untrained and trained | 0 of 126, 0 of 128 | 0 of 127, 0 of 128 | 0 of 127, 0 of 127 |
| Worst sampling edge from the eye centre, 0.15 fF | 0.033 UI | 0.052 UI | 0.061 UI |
| The same, 0.30 fF at trim 16 | 0.069 UI | 0.068 UI | 0.054 UI |
| The same, 0.30 fF at the trained trim | 0.032 UI | 0.078 UI | 0.054 UI |
| Mean sampling edge from the eye centre, 0.30 fF untrained and trained | −0.046, +0.003 UI | −0.047, +0.017 UI | −0.008, −0.008 UI |
| Half spread of the sampling edges, 0.30 fF untrained and trained | 0.022, 0.026 UI | 0.026, 0.048 UI | 0.040, 0.040 UI |

The rows `doubled_prbs` and `doubled_centring` are met at ss at the trained trim (0 wrong bits of 128, 0.078 UI against 0.1 in the CI run of b7bba31, and 0.057 UI at trim 25 with the generator's chain loads in the CI run of 615f86b). The heavier loads make the clock path about 0.05 UI shorter at trim 16, so the sampling edges move early, and the phase loop takes them back to within 0.017 UI of the eye centre on average. What is left at ss is the spacing of `ck90` after `ck0` (0.484 UI there), which the loop cannot see, and a half spread of 0.048 UI at trim 23 against 0.026 UI at trim 16 in the same lane, which has not been traced. At trim 16 the lane with doubled loads also met the centring row on these cells (0.068 UI at ss), because the trim cell's code 16 lies 3.5 to 5 ps later at ss than the ring cell that it replaced (`doc/trim.md`). With the ring cell, the lane of 9c7d446 read 0.115 UI at ss.

### Other corners and sweeps

The crossed corners, the common-mode sweep and the phase-step sweep below were made with the single CTLE stage that came before the two-stage CTLE, and have not been rerun with it. `make ibis` was rerun on the two-stage front end with code 0's short (`doc/ibis.md`), and C_comp moved by less than 0.1 fF. The CTLE's input stage is that single stage with two small switched segments added, so the input's return loss and capacitance are those of the single stage within 0.02 dB (`doc/ctle.md`), but the boost, the eye and the clock path are not.

The crossed corners (slow transistors cold, fast transistors hot at the low supply, and the passives at +15% with fast and −15% with slow transistors) are run by `make crossed-corners` (`doc/crossed_corners.md`, schematic, outside CI). With the cells as they stand every block holds its rows at all four: CTLE boost at least 5.28 dB, return loss at least 15.46 dB, 4 GHz at least 303 codes from either end of the DAC with its largest step near there 0.047% to 0.096%, every realignment and start-up row met. What failed on the way: the CTLE's boost at slow transistors with low passives (4.42 dB, mended by the 280 fF degeneration capacitor, `doc/failures/frontend-ctle-boost-low-passives.md`), the earlier binary DAC's step near 4 GHz at every crossing (0.100% to 0.115%, replaced), and two bench faults (operating points that failed from scratch at single codes, and a burst window that ended between the two clocks' crossings), mended in `benches/ring_sweep.py`, `benches/realign.py` and `sim/spice.py`. The page's tt, ss and ff columns were rerun on the present cells too, and every row holds there (4 GHz at codes 398, 337 and 554 from the ring sweep, largest DAC step near it 0.074%, 0.061% and 0.072%).

`make common-mode-sweep` moves the driver's common mode by ±50 mV at tt, ss and ff (`doc/common_mode.md`), and every point holds its rows. `make phase-step-sweep` steps burst 2 from 0 to 1 UI in 0.05 UI on a reduced lane (`doc/phase_step.md`, schematic): on the cells of 8ab3221, at the codes the lanes found, all 63 runs at tt, ss and ff pass, with no edge count error, no clock out of turn and no wrong bit after the fourth (24 bits a run, which proves no error rate). The 2 ps steps from 0.35 to 0.65 UI, late and early, ran at tt, ss and ff (38 runs each, all pass). Every step starts from one shared run of the lead-in, burst 1 and the gap at its corner and cost 50 to 88 CPU seconds, with 61 to 127 CPU seconds a corner for the shared run.

### CPU time

Every bench run prints its own CPU minutes (`cpu_minutes`, the run and every process it waited for), and CI prints them all after the sign-off with the whole sign-off's CPU and wall time. The table compares the clean-clone CI run of 47aaab2 (before the bursts and the generator's chain loads, as the design review recorded it) with the clean-clone CI run of 615f86b on this machine, every run sharing the 8 cores among its benches. CPU times swing by up to 40% with the load of other runs on the machine, and the run of 615f86b ran at a load average of 34 to 38 for most of its first hour.

| Bench | 47aaab2, all corners | 615f86b, tt, ss, ff | What runs now |
|---|---|---|---|
| `lane` | 43 min | 17.6, 17.1, 17.9 min | block measurements without the offset seeds, the logic's bring-up and phase loop, the 22.56 ns transient with KLU, the AMI model |
| `long_lane` | 51 min | 20.4, 19.7, 20.7 min | the same through the long channel with the 16 offset seeds for the timing margin |
| `lane_doubled` | 14 min at ss | 16.5 min at ss | the lane with 0.30 fF on the ring, generator and samplers |
| `model` | 15 min | 7.33, 7.68, 7.54 min | block measurements with 16 offset seeds and the trim table, the phase loop, the model |
| `edge` | 11 min | timed out at tt and ss, 5.3 min at ff | code from three replica runs, a 15.5 ns reduced lane of 98 bits, the aperture deck |
| `ring_mismatch` | 62 min | 51.0, 46.8, 55.6 min | rings as drawn, then for each of 16 seeds a DC sweep of every code, one or two ring runs, the bring-up and two bursts through its reduced lane, and the offsets over the seeds |
| `flow` | 33 min, once | 38 min, once | the logic from SystemVerilog to a routed layout on eight threads and its timing at the slow and fast corners |
| `logic`, `reset`, `channel`, `input`, `ctle` | 1.4 min in all | 1.9 min in all | |
| Planted faults | 49 min (layout 18.5, cml2cmos 15.8, edge 11.6, logic 2.6) | 38.3 min printed (layout 16.4, cml2cmos 8.6 with tt stopped, edge 10.9, logic 2.5) | each fault reruns its row's bench at every corner |
| Whole sign-off | 280 min, 2591 s of wall time | 396.0 min, 4172 s of wall time (4243 s for all of `.ci/run`) | |

What grew is the mismatch bench, by 91 CPU minutes over the three corners, of which the bursts are 1.62 to 1.79 CPU minutes a seed (82 minutes in all) against the aim of about one (`doc/failures/bench-mismatch-burst-cost.md`). The edge bench's pattern grew from 82 to 98 bits, which costs it about a tenth more. The lanes, long lanes and flow cost 15 to 25% more than in the run of 47aaab2 with the same transistor count, within the swing that the machine's load gives, since the generator's chain loads changed the lane by 8 transistors fewer. The whole sign-off now needs about 200 minutes on a two-core host, so cutting it is the next part of the work. `signoff/pending` holds each cost that misses its aim: the flow, the block measurements, the planted faults and the bursts.

## Using it

You need ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog (version 13 was used), g++ for the AMI model, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME` for the logic's flow, Python 3.11 with the packages in `requirements.txt` (pyibis-ami among them), and `signoff`, the project's sign-off tool.

On a fresh machine, `make test` and `make lane` set the project up before they run. `make setup` installs Icarus Verilog and g++ with apt-get when either is missing, and the packages of `requirements.txt` with pip when `PYTHON` (python3 unless given) lacks any of them. On a machine that has everything it installs nothing, and the check takes under half a CPU second. Any other Python can be named, for example `make test PYTHON=venv/bin/python`. Run that way with a new virtual environment that held none of the packages, `make test` installed them with pip and passed all 510 unit tests.

| Command | What it does |
|---|---|
| `make setup` | Installs the tools and Python packages that are missing, and is run first by `make test`, `make lane`, `make model`, `make logic`, `make reset`, `make bringup` and `make ring-curve` |
| `make test` | Builds the AMI model and the generated files, checks them, and runs the unit tests |
| `make lane` | Builds the AMI model when it is missing, measures the blocks, brings the logic up on the model's ring curve, and runs the whole transistor lane at that code at typical (`CORNER=ss` or `ff` for the others), writing `doc/plots/eye_tt.png` |
| `make long-lane` | The same over the long host channel at its boost code (`CORNER=` as for `make lane`), writing `doc/plots/eye_long_tt.png` |
| `make lane-losses` | Runs the lane at tt over the trace scaled to 10 dB and to 13 dB at 4 GHz (`LOSSES=` for others), each at the datasheet's boost code |
| `make ctle-codes` | Sweeps every boost code over the trace scaled to 8 to 16 dB at tt, checks the chosen codes at ss and ff, and writes `doc/ctle_codes.md` |
| `make model` | Measures the blocks and runs the link model at one corner over the 8 dB channel (`benches/model.py --channel long` runs it over the long one) |
| `make logic` | Runs the logic bench and writes `doc/plots/training_trace.png` |
| `make reset` | Runs the reset test of the logic |
| `make bringup` | Brings the logic up on the typical ring curve of `tests/cases/ring_curve_tt.toml` |
| `make ring-curve` | Runs the replica in its lane loads at codes over the whole DAC at tt on transistors and writes `tests/cases/ring_curve_tt.toml`, the curve of the logic bench and `make bringup` |
| `make ami` | Builds the AMI model `views/majolica_lock_rx_x86_64.so` with g++ |
| `make ami-views` | Reruns the CTLE impulse and clock-path runs at tt, ss and ff and writes `views/majolica_lock_rx_ctle.hpp` and `views/majolica_lock_rx.ami` |
| `make ibis` | Reruns the pad, termination and CTLE input sweeps at tt, ss and ff and writes `views/majolica_lock_rx.ibs` |

The boost code of the CTLE comes from the datasheet's table for the channel, code 0 for the 8 dB channel and code 3 for the long one.

CI (`.ci/run`) runs `make test` and then `signoff run -j N signoff/lane.toml` with N twice the machine's cores, so that the flow, the longest run and the last in the limits' order, starts with the first benches. `signoff` is the project's sign-off tool, and the project needs it: only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, which CI prints. After the sign-off CI prints the CPU minutes of every bench run at every corner, faults included, from the `cpu_minutes` line that each run prints (`sim/cpu_table.py`), then the whole sign-off's CPU minutes and its wall time.

The lane takes its DAC code from the logic. The `lane` bench measures the replica's frequency at a few codes on transistors, and the RTL of `rtl/`, run in Icarus with both rings modelled from that curve, finds the code by its own bring-up. The transistor lane then runs at that code.

Other make targets record design checks: `make ring-mismatch` (the mismatch bench at one corner), `make dac-sweep` (the DAC's DC sweep over the seeds), `make lane-doubled-wires` and `make wire-table`, `make crossed-corners`, `make common-mode-sweep`, `make phase-step-sweep`, `make trim-sweep` (the phase trim's 32 codes at one corner and wire load, written to `doc/trim.md` once all six have run), `make ring-sweep` (ring frequency against code at each corner with fixed clock loads, written to `doc/ring_sweep_*.md`, whose pages still hold the full-scale binary DAC that came before the present one), `make realign` (realignment, phase steps and start-up), `make realign-margin` (the select pulses, the ring's open time and the realignment over the 16 mismatch seeds at each seed's code, `doc/realign_margin.md`), `make lane-mismatch` (the whole lane on mismatch seeds 1 to 8 at a corner, each at its bring-up code from a `make ring-mismatch` log, `doc/lane_mismatch.md`), `make replica-match` (main ring against replica at one code), `make lane-behavioural` (the lane on behavioural stand-ins, for debugging the benches only), `make channel-plot`, `make block-diagram` and `make bathtub RUN=folder` (the bathtub from one model bench run). Their results are kept in `doc/design_checks.md`, and the review findings in `doc/design_review.rst`. Design failures met on the way are in `doc/failures/`.

## Logic

The logic in `rtl/` is synthesisable SystemVerilog at 500 MHz (`doc/logic.md`). The frequency loop counts the main ring's word clock at bring-up with the line idle, finds the code by a binary search and one-code steps, stores the replica's target corrected by the main ring's error, and then tracks the replica with a dead band that always holds a code. Beside it the phase loop counts the edge sampler's votes after one-bit runs and steps the sampling-phase trim by one code every 256 votes when late and early differ by more than 32. Around them are the bring-up sequencer, the burst detector, the PRBS7 generator and checker, the register block and the elastic buffer. The ports and the register map are tables in `doc/datasheet.md`.

![Training trace](doc/plots/training_trace.png)

The trace shows the bring-up on the typical ring curve and the phase trim trained from either end of its range on the model's votes at tt (`logic` bench, model, RTL in Icarus, `doc/logic.md`).

## Model

The link model in `model/link.py` is a peak-distortion analysis. It reads the pulse response at the sampler inputs (driver, channel, pads and CTLE on transistors), the replica's frequency against code, the clock-path delay against the run length before each transition, and the sampler and cml2cmos offsets, all from block benches at the same corner (`benches/blocks.py`). Each transition's ISI shift moves the oscillator phase directly, and a run of identical bits adds the frequency error times the run length. Any error rate it gives is an estimate.

![Bathtub at typical](doc/plots/bathtub_tt.png)

## Channel and stimulus

The channel is the project's own model, a coupled differential RLGC ladder of a 724 ps host trace with skin-effect and dielectric-loss branches and the module connector as a capacitive step, 8.00 dB at 4 GHz. The long host channel is the same connector and the same trace section repeated twice as often, 15.905 dB at 4 GHz with a flight time of 1428 ps. `model/channel.py` holds the values once, computes the S-parameters and writes both subcircuits to `benches/channel.spice`, and it can write the trace scaled to any whole number of sections for the losses between. The unit tests check both channels' pulse responses in ngspice against an inverse FFT of their S21 from an ac run. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

The bench driver is a CML stage of 50 Ω a side, back-terminated to the receiver's supply, with a 10 mA tail (500 mVppd into 100 Ω) and 25 ps edges (20 to 80%). Idle is logic 0. Each burst is 8 bits of 1010 preamble and 56 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), burst 2 follows a 16 UI gap shifted by a further 0.5 UI, and the PRBS continues across the bursts.

![Eye at the sampler inputs](doc/plots/eye_tt.png)
