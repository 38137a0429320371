# majolica-lock

majolica-lock is the 8 Gb/s burst-mode receive slice of a PON line terminal. It takes NRZ bursts from the optical module's burst-mode limiting amplifier over a DC-coupled host channel and returns 16-bit words at 500 MHz. Clock recovery is a half-rate muxed-oscillator CDR: every data transition realigns a 4 GHz ring within the same bit, so a burst needs no preamble for phase lock and no phase-detector loop. A replica of the loaded ring, free-running on the same current-DAC code, is what the frequency loop counts against the 500 MHz reference. The design is a pre-layout schematic on the ASAP7 predictive PDK at 0.7 V ±5% and 0 to 105 °C.

The technique follows the muxed oscillator of "A Study on a Burst-Mode Clock/Data Recovery Circuit Using a Muxed Oscillator" (doctoral thesis, Yonsei University, 2003; chapter 3), here made half-rate with a three-mode realignment stage.

## Block diagram

```
            bench                 |  receiver
                                  |
 limiting amp ── connector ── trace ──┼── rx_pad ── rx_term ── ctle ──┬─────────────── sampler A (ck0) ── demux A ──┐
 50 ohm/side     (C step)    RLGC     |                               │                sampler B (ck180) ─ demux B ─┼── 16-bit word
                                      |                               └─ cml2cmos ── hpsg ── mo ── clkbuf ── ck0/ck180 │
 iref 20 uA ──────────────────────────┼── ibias ── ctle tail                ▲ hps, hps_late      └── div8 ── wck ───┘
                                      |      └── idac ── vbn, vbp ── every starved cell, cml2cmos tail
 code[9:0] ───────────────────────────┼──────────┘
                                      |   replica: idle hpsg ── mo ── clkbuf ── dummy samplers, demuxes ── div8 ── rep_div
```

| Block | Cell | Function |
|---|---|---|
| Pad | `rx_pad` | 200 fF of pad and ESD capacitance a side |
| Termination | `rx_term` | 2 × 50 Ω to a centre tap decoupled by 2 pF, no DC path |
| CTLE | `ctle` | Source-degenerated CML stage, SLVT input pair, 300 Ω loads |
| Bias | `ibias` | Mirrors the 20 µA reference into the CTLE tails and the DAC input |
| Current DAC | `idac` | 10-bit binary DAC, 17.9 nA a code, drives the `vbn` and `vbp` masters |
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

Every figure below is from the schematic in ngspice (transistors, with 0.15 fF of wire load on every local net), at the typical corner unless noted. The run that made each figure is named beside it.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Channel loss at 4 GHz, connector included | 8.00 dB at every corner | 7.9 to 8.1 dB | `channel` bench |
| Differential return loss, 100 MHz to 4 GHz | 18.2 dB (ss 15.6, ff 18.0) | at least 10 dB (12 dB stretch) | `input` bench |
| CTLE boost at 4 GHz over DC | 7.2 dB (ss 6.6, ff 6.2) | at least 5 dB at ss | `ctle` bench |
| DAC code for 4 GHz | 669 (ss 615, ff 698) | 500 to 1000 | `lane` bench, code search |
| Wrong bits after the fourth of each burst | 0 (ss 0, ff 0) | 0 | `lane` bench at codes 669, 615, 698 |
| Bits compared, at the sampler and again at the demux outputs | 127 of 128 (ss 127, ff 126) | at least 120 | `lane` bench |
| Wrong bits after the second of each burst | 1, burst 2's third bit is not sampled (ss 0, ff 2) | 0 (stretch) | `lane` bench |
| Eye at the sampler inputs, inner, PRBS bits | 307 mV, 0.956 UI (ss 354 mV, 0.952 UI; ff 257 mV, 0.956 UI) | 60 mV, 0.6 UI at ss | `lane` bench |
| Worst sampling edge from its burst's eye centre | 0.069 UI (ss 0.056, ff 0.138, not met) | at most 0.1 UI | `lane` bench |
| Energy, both rings and every clock buffer | 0.212 pJ/bit (ss 0.186, ff 0.249) | at most 1.6 pJ/bit at tt | `lane` bench |
| Crossing spread at the cml2cmos output | 0.070 UI pp (ss 0.077, ff 0.063) | 0.1 UI pp at ss (budget) | `lane` bench |
| Pad-to-word latency, worst | 17.6 UI (ss 17.7, ff 17.7) | | `lane` bench |
| Main ring minus replica, no mismatch | 1.5e-6% at code 672 | 0.05% (budget) | `make replica-match` |

Each corner's `lane` figures come from one transient run of 23.6 ns, which took about 22 minutes on one core at tt, after a code search of three rounds of three 2.6 ns replica runs (about 4 minutes with three cores). The centring row is missed at ff and stands in `signoff/pending` with its figure.

A lane run compares 128 bits. That proves no low error rate, and ngspice's devices are silent in transient, so the lane shows function and timing only.

## Using it

You need ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Two commands set everything up:

| Command | What it does |
|---|---|
| `make lane` | Finds the DAC code and runs the whole transistor lane at typical (`CORNER=ss` or `ff` for the others), writing `doc/plots/eye_tt.png` |
| `make test` | Builds the generated files, checks them, and runs the unit tests |

CI (`.ci/run`) runs `make test` and then `signoff run signoff/lane.toml`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything failing is listed in `signoff/pending`, which CI prints.

Until the logic's frequency loop exists, the lane bench finds the DAC code by a bracketing search over short transistor runs of the replica and its divider against the 2 ns reference period, three codes at a time. `signoff/pending` lists this under `fll_code`.

Other make targets record design checks: `make ring-sweep` (ring frequency against code at each corner, written to `doc/ring_sweep_*.md`), `make realign` (realignment, phase steps and start-up), `make replica-match` (main ring against replica at one code), `make lane-behavioural` (the lane on behavioural stand-ins, for debugging the benches only) and `make channel-plot`. Their results are kept in `doc/design_checks.md`, and the review findings in `doc/design_review.rst`. Design failures met on the way are in `doc/failures/`.

## Channel and stimulus

The channel is the project's own model, a coupled differential RLGC ladder of a 724 ps host trace with skin-effect and dielectric-loss branches and the module connector as a capacitive step. `model/channel.py` holds its values once, computes its S-parameters and writes `benches/channel.spice`. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

The bench driver is a CML stage of 50 Ω a side, back-terminated to the receiver's supply, with a 10 mA tail (500 mVppd into 100 Ω) and 25 ps edges (20 to 80%). Idle is logic 0. Each burst is 8 bits of 1010 preamble and 56 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), burst 2 follows a 16 UI gap shifted by a further 0.5 UI, and the PRBS continues across the bursts.

![Eye at the sampler inputs](doc/plots/eye_tt.png)
