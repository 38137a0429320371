# Design checks

These are the recorded results of the design-review runs and the block benches. Every figure comes from the schematic in ngspice (transistors with 0.15 fF wire loads). Each line names the run that made it. Runs that are not written here were not made.

Most of these runs were made on the cells of the first lane, before the exponential and then the two-string DAC, the 280 fF CTLE degeneration capacitor and the clock-path changes, so their codes, boosts and clock-path figures differ from the present design's. The present figures are in `doc/datasheet.md`, from the sign-off run that it names.

## Ring against code (DR3)

`make ring-sweep` writes one file a corner: `doc/ring_sweep_tt.md`, `doc/ring_sweep_ss.md` and `doc/ring_sweep_ff.md`. The sweep runs the replica configuration with fixed 10 fF and 4 fF clock loads. The table below is from the sweep on the cells of the first lane (commit f5d8088), whose DAC was the full-scale binary DAC that came before the exponential one. The sweep has not been rerun on the present DAC.

| Corner | 4 GHz code | Step there | Monotonic over the codes swept |
|---|---|---|---|
| tt | 695 | 0.109% | yes |
| ss | 631 | 0.108% | yes |
| ff | 756 | 0.104% | yes |

On that DAC every corner puts 4 GHz between codes 500 and 1000 with a step below 0.2%, and with its lane loads of that time (two samplers, two demuxes and the divider) the replica needed code 669 at tt (lane bench, `make lane`).

The present DAC was measured in the replica's lane loads instead. `benches/ring_curve.py` wrote `tests/cases/ring_curve_tt.toml` from a transistor run at tt, on which 4 GHz is nearest code 460 with 0.066% to the next code. The model bench of the CI run of 8ab3221 measures the replica ring at each corner in its clock-pin loads.

| Corner | 4 GHz code | Step there | Run |
|---|---|---|---|
| tt | 460 | 0.066% | `benches/ring_curve.py` (schematic) |
| tt | 460 | 0.062% | `model` bench, CI run of 8ab3221 (schematic) |
| ss | 416 | 0.076% | `model` bench, CI run of 8ab3221 (schematic) |
| ff | 568 | 0.064% | `model` bench, CI run of 8ab3221 (schematic) |

The largest step over every code and mismatch seed is 0.074%, 0.084% and 0.075% at tt, ss and ff, with no backward step (`ring_mismatch` bench of the same run, DC sweep).

## Main ring against replica (DR2)

`make replica-match` at tt runs the whole lane with the line idle at logic 0, so the main ring free-runs in its lane loads beside the replica, and compares the average periods of the two `ck0` clocks over 8 ns after the first 2 ns, with no mismatch. The first run was made on the binary DAC with the replica's full dummy samplers and demuxes (commit 410d512). At code 672 both rings ran at 4.01606 GHz, a difference of 1.5e-6 percent, well inside the 0.05% line of the plan. The ss and ff runs were not made.

On the present DAC and the replica's clock-pin loads, `benches/replica_match.py --temp` ran both rings for 10 ns with the line idle at tt and code 460, once at 0 °C and once at 105 °C in place of the corner's 25 °C. The main-to-replica frequency ratio was 0.9999668 at 0 °C and 0.9999776 at 105 °C, so the replica runs 0.002 to 0.003% fast. The same runs with the full dummy loads gave 0.9999997 and 0.9999999. Both are well inside the 0.05% line, and the logic's corrected target removes the difference at bring-up.

## Clock path (DR1)

The lane bench at tt prints the delay from a crossing at the cml2cmos input (which is also the sampler input) to the next sampling edge. At code 669 the mean over the judged transitions of both bursts is 0.504 UI, with a spread of 0.134 UI peak to peak, and the worst sampling edge lies 0.069 UI from its burst's eye centre. The sampling clock is taken from ph0 and ph4, the phase pair that puts the edge nearest half a UI after the crossing. At ss (code 615) the mean is 0.484 UI with a 0.132 UI spread, and at ff (code 698) 0.526 UI with a 0.216 UI spread, where the worst edge lies 0.138 UI from the eye centre.

The only untracked parts are the cml2cmos and the sampler aperture. The cml2cmos delay is 13.4 ps at tt, 15.9 ps at ss and 11.8 ps at ff (its own bench, driven through 300 Ω a side with 30 ps edges, loaded by an hpsg), a spread of 0.032 UI, which is above the plan's 0.03 UI line before the sampler aperture is added. 

## Realignment (`make realign`, tt at code 695 unless noted)

These runs were made on the cells of the first lane (commit f5d8088) with the binary DAC, whose 4 GHz code at tt was 695. The present DAC puts 4 GHz at code 460 at tt, and `make realign` has not been rerun on it. The lane bench and the burst phase-step sweep cover realignment on the present cells.

| Case | Result |
|---|---|
| Preamble then PRBS7, 33 transitions | No clock edge lost or added. The realigned edge spreads by 7.6 ps at ph0 (tt), 7.9 ps (ss, code 631) and 12.2 ps (ff, code 756) |
| Data 0.1, 0.25 and 0.45 UI early and late | No edge-count error, narrowest ck0 pulse 104.6 ps. The edge is within 2 ps of its locked place by the third or fourth transition, not the second |
| 0.5 UI step after 16 UI of idle | Narrowest pulse 112.0 ps on ck0 and 105.1 ps on ck180, 31 edges on each clock in burst 2 |
| Start-up from `rst`, no initial condition | First ph0 edge about 98 ps after release at tt, ss and ff, then 3.999, 4.002 and 4.002 GHz |

The pattern-dependent spread comes from the starved select path (`hps` rises about 7 ps later after a run of identical bits than inside 1010). It is open and noted in `doc/failures/clock-offset-spread.md`. In lock the four stage delays are 40, 32, 25 and 28 ps, not 31.25 ps each.

## Front end

`input` and `ctle` are sign-off benches (`signoff sim signoff/lane.toml input --corner tt`, likewise `ctle`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Return loss, 100 MHz to 4 GHz (dB) | 18.16 | 15.57 | 18.04 |
| CTLE boost at 4 GHz over DC (dB) | 7.23 | 6.57 | 6.21 |
| CTLE DC gain (dB) | −1.78 | −1.01 | −2.15 |
| CTLE output common mode (mV) | 506 | 454 | 565 |
| CTLE tail drain-source voltage (mV) | 190 | 153 | 236 |

These figures are of the single CTLE stage that came first. The two-stage CTLE that replaced it has the same input stage, and its own figures are below (`ctle` bench at ss in the CI run of b500243, tt and ff from the same deck outside sign-off, schematic, `doc/ctle.md`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Return loss, 100 MHz to 4 GHz (dB) | 18.12 | 15.55 | 18.02 |
| Boost at 4 GHz over DC, both stages, codes 0 and 3 (dB) | 13.19, 13.91 | 12.65, 12.75 | 10.99, 12.65 |
| DC gain, both stages (dB) | −4.08 | −3.02 | −4.62 |
| Output common mode, stage 1 and stage 2 (mV) | 509, 511 | 456, 454 | 568, 570 |
| Tail drain-source voltage, stage 1 and stage 2 (mV) | 191, 248 | 154, 192 | 237, 318 |

## Host channels and boost codes

`make ctle-codes` runs the front end over the trace scaled to 8 to 16 dB at every boost code at tt and checks the chosen codes at ss and ff (`doc/ctle_codes.md`, schematic). `make lane-losses` runs the whole lane at tt at 10 and 13 dB, each at its code: no wrong bit of 126 and 128, worst sampling edge 0.040 and 0.037 UI from the eye centre (datasheet, Host channels and boost code).

## Samplers, demuxes and divider

From `benches/sampler_bench.py` and `benches/demux_bench.py` at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| Wrong decisions on ±10 mV after 200 mV of the other sign, 0.45 and 0.55 V common mode | 0 | 0 | 0 |
| Sampler clock to q at 10 mV (ps) | 29.0 | 40.5 | 21.9 |
| Word errors, ten words | 0 | 0 | 0 |
| Word register setup and hold slack (ps) | 109.5 / 133.3 | 102.9 / 138.2 | 113.2 / 130.8 |

## Matching

The first lane's starving devices totalled about 800 fins against the plan's 4,000 and ran near subthreshold, so the main ring could not be held to the replica by sizing. The plan now trims on the main ring at bring-up and tracks on the replica. The `ring_mismatch` bench is a sign-off bench with 16 fixed seeds at each corner, and its rows (`ring_frequency`, `ring_seeds` and the DAC rows) are met in the CI run of d1f2186. Its sampler offset (4.9 to 7.7 mV sigma) and cml2cmos offset (5.1 mV sigma) stay above the plan's 4 mV and 2 mV, on pending row `offsets_above_plan`.
