# Design checks

These are the recorded results of the design-review runs and the block benches. Every figure comes from the schematic in ngspice (transistors with 0.15 fF wire loads). Each line names the run that made it. Runs that are not written here were not made.

Most of these runs were made on the cells of the first lane, before the exponential and then the two-string DAC, the 280 fF CTLE degeneration capacitor and the clock-path changes, so their codes, boosts and clock-path figures differ from the present design's. The present figures are in `doc/datasheet.md`, from the sign-off run that it names.

## Ring against code (DR3)

`make ring-sweep` writes one file a corner: `doc/ring_sweep_tt.md`, `doc/ring_sweep_ss.md` and `doc/ring_sweep_ff.md`. The sweep runs the replica configuration with fixed 10 fF and 4 fF clock loads.

| Corner | 4 GHz code | Step there | Monotonic over the codes swept |
|---|---|---|---|
| tt | 695 | 0.109% | yes |
| ss | 631 | 0.108% | yes |
| ff | 756 | 0.104% | yes |

Every corner puts 4 GHz between codes 500 and 1000 with a step below 0.2%. With its real lane loads (two samplers, two demuxes and the divider) the replica needs code 669 at tt (lane bench, `make lane`).

## Main ring against replica (DR2)

`make replica-match` at tt runs the whole lane with the line idle at logic 0, so the main ring free-runs in its lane loads beside the replica, and compares the average periods of the two `ck0` clocks over 8 ns after the first 2 ns, with no mismatch. At code 672 both ran at 4.01606 GHz, a difference of 1.5e-6 percent, well inside the 0.05% line of the plan. The ss and ff runs are not made yet.

## Clock path (DR1)

The lane bench at tt prints the delay from a crossing at the cml2cmos input (which is also the sampler input) to the next sampling edge. At code 669 the mean over the judged transitions of both bursts is 0.504 UI, with a spread of 0.134 UI peak to peak, and the worst sampling edge lies 0.069 UI from its burst's eye centre. The sampling clock is taken from ph0 and ph4, the phase pair that puts the edge nearest half a UI after the crossing. At ss (code 615) the mean is 0.484 UI with a 0.132 UI spread, and at ff (code 698) 0.526 UI with a 0.216 UI spread, where the worst edge lies 0.138 UI from the eye centre.

The only untracked parts are the cml2cmos and the sampler aperture. The cml2cmos delay is 13.4 ps at tt, 15.9 ps at ss and 11.8 ps at ff (its own bench, driven through 300 Ω a side with 30 ps edges, loaded by an hpsg), a spread of 0.032 UI, which is above the plan's 0.03 UI line before the sampler aperture is added. 

## Realignment (`make realign`, tt at code 695 unless noted)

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
