# majolica-lock

majolica-lock is the 8 Gb/s burst-mode receive slice of a PON line terminal. It takes NRZ bursts from the optical module's burst-mode limiting amplifier over a DC-coupled host channel and returns 16-bit words at 500 MHz. Clock recovery is a half-rate muxed-oscillator CDR: every data transition realigns a 4 GHz ring within the same bit, so a burst needs no preamble for phase lock and no phase-detector loop. A replica of the loaded ring, free-running on the same current-DAC code, is what the frequency loop counts against the 500 MHz reference. The design is a pre-layout schematic on the ASAP7 predictive PDK at 0.7 V ±5% and 0 to 105 °C.

The technique follows the muxed oscillator of "A Study on a Burst-Mode Clock/Data Recovery Circuit Using a Muxed Oscillator" (doctoral thesis, Yonsei University, 2003; chapter 3), here made half-rate with a three-mode realignment stage.

## Block diagram

```
            bench                 |  receiver
                                  |
 limiting amp ── connector ── trace ──┼── rx_pad ── rx_term ── ctle ──┬─────────────── sampler A (ck0) ── demux A ──┐
 50 ohm/side     (C step)    RLGC     |                               │                sampler B (ck180) ─ demux B ─┼── qa, qb ──┐
                                      |                               └─ cml2cmos ── hpsg ── mo ── clkbuf ── ck0/ck180 │            │
 iref 320 uA ─────────────────────────┼── ibias ── ctle tail                ▲ hps, hps_late      └── div8 ── wck ───┴────────────┤
                                      |      └── idac ── vbn, vbp ── every starved cell, cml2cmos tail                          │
                                      |             ▲ code[9:0]                                                                 ▼
                                      |             └──────────────────────────────────────────── rx_logic (rtl/, 500 MHz) ── rx_word, burst_valid
 refclk 500 MHz ──────────────────────┼─────────────────────────────────────────────────────────────────────▲       ▲
                                      |   replica: idle hpsg ── mo ── clkbuf ── dummy samplers, demuxes ── div8 ── rep_div
```

| Block | Cell | Function |
|---|---|---|
| Pad | `rx_pad` | 200 fF of pad and ESD capacitance a side |
| Termination | `rx_term` | 2 × 50 Ω to a centre tap decoupled by 2 pF, no DC path |
| CTLE | `ctle` | Source-degenerated CML stage, SLVT input pair, 300 Ω loads |
| Bias | `ibias` | Mirrors the 320 µA reference into the CTLE tails and the DAC's reference |
| Current DAC | `idac` | 10-bit exponential DAC: a resistor string and a selector tree set the gate of a weak-inversion output device, about 0.07% of current a code above a base current mirrored from the reference; drives the `vbn` and `vbp` masters |
| CML to CMOS | `cml2cmos` | Symmetric OTA and inverters, tail slaved to `vbn` so it follows the DAC |
| Starved cell | `starved_inv` | The inverter of every clock-path cell, starved on `vbn` and `vbp` |
| Generator | `hpsg` | Chain of ring cells, `hps` = taps 1 ⊕ 3, `hps_late` = taps 3 ⊕ 5 |
| Muxed oscillator | `mo` | Four-stage pseudo-differential ring with the realignment stage and a reset |
| Clock buffer | `clkbuf` | Starved buffer from ph0/ph4 to `ck0` and `ck180` |
| Sampler | `sampler` | StrongARM latch with NAND SR latch, 28-fin input pair |
| Demux | `demux` | 8-bit shift register on `ck0` and an 8-bit word register on `wck` |
| Divider | `div8` | Johnson counter with reset, word clock and replica divider |

The top (`cells/lane.spice`) holds the lane and its replica. It is included by the benches and is not a cell of its own. The realignment stage holds its output in a regenerative latch while `hps` is high, takes the inverted output of the second stage after it while `hps_late` is high, and passes the previous stage otherwise, so the ring's next edge lands a fixed time after each transition whether the ring was early or late. The ring starts from its `rst` port, which pulls two lines of one pair low, and never needs an initial condition.

## Results

Every transistor figure below is from the schematic in ngspice (transistors, with 0.15 fF of wire load on every local net). Model figures come from the peak-distortion model in `model/link.py` on block measurements made on transistors at the same corner. The figures of the `lane`, `model`, `logic` and `reset` benches are from one run of `signoff run signoff/lane.toml` by `.ci/run` on a clean clone (2076 s of wall time on 8 cores), and each row names its bench.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Channel loss at 4 GHz, connector included | 8.00 dB | 8.00 dB | 8.00 dB | 7.9 to 8.1 dB | `channel` bench |
| Differential return loss, 100 MHz to 4 GHz | 18.2 dB | 15.6 dB | 18.0 dB | at least 10 dB (12 dB stretch) | `input` bench |
| CTLE boost at 4 GHz over DC | 7.2 dB | 6.6 dB | 6.2 dB | at least 5 dB at ss | `ctle` bench |
| DAC code found by the logic on the model | 669 | 615 | 698 | | `lane` bench, bring-up in Icarus |
| Wrong bits after the fourth of each burst | 0 | 0 | 0 | 0 | `lane` bench |
| Bits compared, at the sampler and again at the demux outputs | 127 | 127 | 126 | at least 120 | `lane` bench |
| Wrong bits after the second of each burst | 1 | 0 | 2 | 0 (stretch) | `lane` bench |
| Eye at the sampler inputs, inner, PRBS bits | 307 mV, 0.956 UI | 354 mV, 0.952 UI | 257 mV, 0.956 UI | 60 mV, 0.6 UI at ss | `lane` bench |
| Worst sampling edge from its burst's eye centre | 0.069 UI | 0.056 UI | 0.138 UI (not met) | at most 0.1 UI | `lane` bench |
| Sampling margin, transistors | 0.411 UI | 0.420 UI | 0.340 UI | | `lane` bench |
| Sampling margin, model | 0.379 UI | 0.405 UI | 0.379 UI | | `lane` bench |
| Model against transistors, eye height | 1.6% | 0.6% | 0.5% | at most 20% | `lane` bench |
| Model against transistors, sampling margin | 7.9% | 3.5% | 11.3% | at most 20% | `lane` bench |
| Timing margin after 24 identical bits, estimated 1e-12 | 0.185 UI | 0.206 UI | 0.193 UI | at least 0.04 UI | `model` bench |
| Energy, both rings and every clock buffer | 0.212 pJ/bit | 0.186 pJ/bit | 0.249 pJ/bit | at most 1.6 pJ/bit at tt | `lane` bench |
| Crossing spread at the cml2cmos output | 0.070 UI pp | 0.077 UI pp | 0.063 UI pp | 0.1 UI pp at ss (budget) | `lane` bench |
| Clock-path delay, crossing to sampling edge, mean and spread | 0.504, 0.134 UI | 0.484, 0.132 UI | 0.526, 0.216 UI | | `lane` bench |
| Pad-to-word latency, worst | 17.6 UI | 17.7 UI | 17.7 UI | | `lane` bench |
| Main ring minus replica, no mismatch | 1.5e-6% at code 672 | | | 0.05% (budget) | `make replica-match` |
| Logic bench | 22 cases, 0 failures, 2 calibration failures flagged | | | no failure | `logic` bench (model, RTL in Icarus) |
| Reset test | 0 unknown of 1088 output bits | | | none | `reset` bench (RTL in Icarus) |

The centring row is missed at ff and stands in `signoff/pending` with its figure. A lane run compares 128 bits. That proves no low error rate, and ngspice's devices are silent in transient, so the lane shows function and timing only.

The timing margin is a model estimate. It takes the worst of 16 mismatch seeds for the sampler and cml2cmos offsets, 0.4% of ring frequency error in the worse direction and 1 ps rms of random jitter at Q = 7.03 (an estimated error rate of 1e-12), added to the deterministic worst case. No noise source other than that jitter is assumed.

The sampling margin is defined once (`sim/measure.py`, `sampling_margin`): half the eye width at the sampler inputs minus the distance of the sample from the eye centre, worst over the bits after the fourth of each burst. The model and the transistors are measured with the same call, the model on its superposed waveform and oscillator-phase sample times, the transistors on the lane's waveform and clock edges.

### CPU time

From the same `.ci/run`, where every bench shared the 8 cores:

| Bench | tt | ss | ff | What runs |
|---|---|---|---|---|
| `lane` | 27.8 min | 27.2 min | 28.6 min | block measurements without the offset seeds (about 9 min, 8 minutes of wall time on three cores), the logic's bring-up (seconds), the 23.6 ns transient (about 19 min with KLU) |
| `model` | 11.4 min | 11.2 min | 11.7 min | block measurements with 16 offset seeds (8 to 9 minutes of wall time on three cores), the model |
| `logic` | 3 min | | | 22 cases in Icarus, two at a time |
| `reset`, `input`, `ctle` | under 3 s each | | | |
| `channel` | 8 s | | | |

The planted faults took 361 s of wall time after the benches. The lane transient at tt took 24.4 CPU minutes before the lane deck moved to the KLU solver, with every figure unchanged (`doc/failures/lane-larger-step.md`). CPU times swing by up to 40% with the load of other runs on the machine.

## Using it

You need ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog (version 13 was used), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool.

| Command | What it does |
|---|---|
| `make test` | Builds the generated files, checks them, and runs the unit tests |
| `make lane` | Measures the blocks, brings the logic up on the model's ring curve, and runs the whole transistor lane at that code at typical (`CORNER=ss` or `ff` for the others), writing `doc/plots/eye_tt.png` |
| `make model` | Measures the blocks and runs the link model at one corner |
| `make logic` | Runs the logic bench and writes `doc/plots/training_trace.png` |
| `make reset` | Runs the reset test of the logic |
| `make bringup` | Brings the logic up on the typical ring curve of `tests/cases/ring_curve_tt.toml` |

CI (`.ci/run`) runs `make test` and then `signoff run signoff/lane.toml`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, which CI prints.

The lane takes its DAC code from the logic. The `lane` bench measures the replica's frequency at a few codes on transistors, and the RTL of `rtl/`, run in Icarus with both rings modelled from that curve, finds the code by its own bring-up. The transistor lane then runs at that code.

Other make targets record design checks: `make ring-sweep` (ring frequency against code at each corner, written to `doc/ring_sweep_*.md`), `make realign` (realignment, phase steps and start-up), `make replica-match` (main ring against replica at one code), `make lane-behavioural` (the lane on behavioural stand-ins, for debugging the benches only) and `make channel-plot`. Their results are kept in `doc/design_checks.md`, and the review findings in `doc/design_review.rst`. Design failures met on the way are in `doc/failures/`.

## Logic

The logic in `rtl/` is synthesisable SystemVerilog at 500 MHz (`doc/logic.md`). The frequency loop counts the main ring's word clock at bring-up with the line idle, finds the code by a binary search and one-code steps, stores the replica's target corrected by the main ring's error, and then tracks the replica with a dead band that always holds a code. Around it are the bring-up sequencer, the burst detector, the PRBS7 generator and checker, the register block and the elastic buffer. The ports and the register map are tables in `doc/datasheet.md`.

![Training trace](doc/plots/training_trace.png)

## Model

The link model in `model/link.py` is a peak-distortion analysis. It reads the pulse response at the sampler inputs (driver, channel, pads and CTLE on transistors), the replica's frequency against code, the clock-path delay against the run length before each transition, and the sampler and cml2cmos offsets, all from block benches at the same corner (`benches/blocks.py`). Each transition's ISI shift moves the oscillator phase directly, and a run of identical bits adds the frequency error times the run length. Any error rate it gives is an estimate.

![Bathtub at typical](doc/plots/bathtub_tt.png)

## Channel and stimulus

The channel is the project's own model, a coupled differential RLGC ladder of a 724 ps host trace with skin-effect and dielectric-loss branches and the module connector as a capacitive step. `model/channel.py` holds its values once, computes its S-parameters and writes `benches/channel.spice`. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

The bench driver is a CML stage of 50 Ω a side, back-terminated to the receiver's supply, with a 10 mA tail (500 mVppd into 100 Ω) and 25 ps edges (20 to 80%). Idle is logic 0. Each burst is 8 bits of 1010 preamble and 56 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), burst 2 follows a 16 UI gap shifted by a further 0.5 UI, and the PRBS continues across the bursts.

![Eye at the sampler inputs](doc/plots/eye_tt.png)
