# CTLE

The front end is two source-degenerated CML stages in series, `ctle` and `ctle2`, on the pads. Both stages take their split tails from the `nctle` line of `ibias` and share the two-bit boost code from the logic. Codes 1 to 3 switch capacitor segments to ground through NMOS switches, so they move the zeros and leave the DC gain and the bias alone. Code 0 shorts the middle resistor of stage 2's degeneration instead, which raises the DC gain by 2.4 to 3.0 dB and leaves the bias alone. Stage 1 keeps the single stage's input pair and its zero near 1 GHz for the loss at 4 GHz. Stage 2 carries the low zero, which cancels the skin-effect tail that moves the crossings after long runs. The crossing spread matters as much as the eye here, because the muxed oscillator turns every shift of a data crossing into the same shift of the sampling edge.

## Ports

Both cells have the same ports and the parameter `wire_cap` (0.15 fF).

| Port | Stage 1 (`ctle`) | Stage 2 (`ctle2`) |
|---|---|---|
| inp, inn | pads, 0.415 to 0.49 V common mode | stage 1 outputs (c1p, c1n) |
| outp, outn | stage 2 inputs | dp, dn: samplers and cml2cmos |
| nbias | `nctle` from `ibias` | `nctle` from `ibias` |
| boost0, boost1 | code bits, 0 or vdd | the same bits |
| vdd, vss | supply | supply |

The code is 2 × boost1 + boost0. Code 0 serves the 8 dB host channel and is the reset value, and code 3 serves the 16 dB long host channel. The codes between serve the traces between. At tt the sweep chose code 0 for 8 and 9 dB, code 2 for 10 and 11 dB and code 3 for 12 to 16 dB, and code 1 served no loss (see "CTLE boost code against channel loss").

## Stage 1

Stage 1 is the former single stage with boost segments added. The 160-fin SLVT pair at about 4 µA a fin keeps V_GS near 0.26 V at ss, so the 120-fin tails keep 154 mV of V_DS at ss with the pads at 415 mV. The 300 Ω loads and 600 Ω with 280 fF of degeneration put the zero at 0.95 GHz. The two segments are 20 fF and 40 fF from each source to ground behind 4-fin and 6-fin switches, which adds up to 30 fF across the pair at code 3 and moves the zero to 0.85 GHz. The switches are small because a switch's off-state drain capacitance also lands on the source, and a 4-fin switch is about 1.5 kΩ at tt, which still lets its segment act up to about 5 GHz.

Larger segments in stage 1 were tried and dropped. Stage 1 is close to its gain ceiling (gm times the load) at 4 GHz, so more capacitance raises the gain between 1 and 3 GHz and barely at 4 GHz, which over-equalizes the middle of the band and widens the crossing spread.

## Stage 2

Stage 2 uses the same pair and loads, so its output common mode matches the single stage's (454 mV at ss against 456 mV) and the samplers and the cml2cmos keep their operating points. Its input common mode is stage 1's output (456 mV at ss), 41 mV above the pads, so its tails have 114 fins instead of 120 for the same current, and they keep 192 mV of V_DS at ss.

The degeneration is 150 Ω from each source to a middle node and 300 Ω between the middle nodes. The segments (1.85 pF and 3.7 pF from each middle node to ground, behind 300-fin and 600-fin switches of about 20 Ω and 10 Ω at tt) shunt only the middle resistor. The code therefore sets a shelf of at most about 4.5 dB with its zero at 570, 290 or 190 MHz for codes 1, 2 and 3, and the gain above the shelf is bounded by the outer resistors. A capacitor of 120 fF across the sources adds a zero near 2.2 GHz at every code. It supplies the rise at 4 GHz that stage 1 cannot give, and without it the code-3 boost at ss stays near 10.2 dB (see the failure note "Long-channel boost from the low shelf alone").

At code 0 a 192-fin RVT switch shorts the middle resistor. Its gate is driven by a NOR gate of the two code bits inside the cell, so the code keeps its two bits and the logic is unchanged. The 8 dB trace needs no shelf, and with the middle resistor in place stage 2 lost 2.3 dB at DC. That left 203 mV at dp - dn at ff, and the cml2cmos, slower at the lower swing, spread the sampling edges 0.078 UI about their mean in the lane. With the short the code-0 DC gain rises by 2.4 to 3.0 dB and the boost falls by 2.0 to 2.6 dB, to 9.0 to 10.6 dB, because stage 1's zero and the 2.2 GHz zero stay in. Note that the switch is not small against 300 Ω: with 96 fins the DC gain at ff came out 0.5 dB lower. At codes 1 to 3 the switch is off, and the code-3 figures move by at most 0.001 dB.

The second stage draws about 1.26 mA at tt (0.88 mW), the same as stage 1. The NOR gate draws no static current.

## Figures

### Testbench

The CTLE testbench drives the pads from the 50 Ω back-terminated driver and loads dp and dn with the two samplers and the cml2cmos. It reports the bias at code 0 and the gain at code 0 and code 3, where boost is the gain at 4 GHz less the gain at 10 MHz. Runs: `signoff sim signoff/lane.toml ctle --corner CORNER`, schematic, at each corner.

| Figure | ss | tt | ff | Limit |
|---|---|---|---|---|
| Boost, code 0 (dB) | 10.22 | 10.62 | 8.96 | at least 5 at ss |
| DC gain, code 0 (dB) | -0.60 | -1.16 | -1.67 | |
| Boost, code 3 (dB) | 12.75 | 13.91 | 12.65 | at least 12 at ss |
| DC gain, code 3 (dB) | -3.01 | -4.08 | -4.62 | |
| Stage 1 tail V_DS (mV) | 153.6 | 190.5 | 236.8 | |
| Stage 2 tail V_DS (mV) | 192.4 | 248.3 | 318.1 | |
| Stage 1 output common mode (mV) | 455.9 | 508.6 | 567.8 | |
| Output common mode (mV) | 454.2 | 510.9 | 569.8 | |

At code 0 the boost is larger than the single stage's (7.30 dB at ss) because stage 1 now drives only stage 2's pair and stage 2 adds its 2.2 GHz zero. Before the code-0 short it was 12.65, 13.19 and 10.99 dB at ss, tt and ff, with DC gains of -3.02, -4.08 and -4.62 dB. The code changes the boost at 4 GHz by little, because it works below 1 GHz, where the skin-effect tail sits.

### Burst transients

`benches/ctle_codes.py` runs the driver, the channel, the pad, the termination and the CTLE in the lane's loads (two samplers with their clocks held low, the cml2cmos and two generator input cells) with the lane's two bursts of preamble and PRBS7. It measures the worst inner eye of the PRBS bits at dp - dn and the crossing spread (peak to peak of the zero crossings against the bit grid) at dp - dn and at the cml2cmos outputs d - db. The reference is the same run with the single stage of the previous design in place of both stages, over the 8 dB channel (schematic, 4.9 CPU minutes for the three corners, run before the single stage was replaced).

The code-3 figures over the 16 dB trace come from the code sweep's run (`make ctle-codes`, schematic, 108.3 CPU minutes for the whole sweep), made before the code-0 short, which is off at code 3. The code-0 figures over the 8 dB trace were run again with the short in place, through the sweep's own `evaluate` for those three entries only (schematic, 2.3 CPU minutes for the three corners). The sweep's code-0 figures without the short are given beside them.

| Channel and front end | Corner | Spread at dp - dn (UI) | Spread at d - db (UI) | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|
| 8 dB, single stage (reference) | tt | 0.083 | 0.083 | 321 | 0.940 |
| 8 dB, single stage (reference) | ss | 0.082 | 0.084 | 374 | 0.940 |
| 8 dB, single stage (reference) | ff | 0.072 | 0.072 | 271 | 0.956 |
| 8 dB, two stages, code 0 without the short | tt | 0.083 | 0.079 | 238 | 0.940 |
| 8 dB, two stages, code 0 without the short | ss | 0.096 | 0.094 | 279 | 0.928 |
| 8 dB, two stages, code 0 without the short | ff | 0.056 | 0.053 | 201 | 0.964 |
| 8 dB, two stages, code 0 | tt | 0.078 | 0.077 | 329 | 0.944 |
| 8 dB, two stages, code 0 | ss | 0.083 | 0.083 | 362 | 0.940 |
| 8 dB, two stages, code 0 | ff | 0.062 | 0.061 | 280 | 0.964 |
| 16 dB, two stages, code 3 | tt | 0.060 | 0.061 | 262 | 0.948 |
| 16 dB, two stages, code 3 | ss | 0.052 | 0.053 | 279 | 0.964 |
| 16 dB, two stages, code 3 | ff | 0.046 | 0.046 | 204 | 0.964 |

Over the 16 dB trace the crossing spread at code 3 is below the single stage's over the 8 dB trace at every corner, and the eye is far above 60 mV and 0.6 UI at ss. Over the 8 dB trace at code 0 the crossing spread at dp - dn is within 0.001 UI of the reference at ss and smaller at tt and ff. Without the short the 2.2 GHz zero of stage 2 raised the code-0 boost at ss to 12.7 dB and over-equalized the 8 dB trace at the slow corner (0.096 UI), and the eye was 83 to 95 mV below the reference. With the short the boost at ss is 10.2 dB, and the eye is 8 to 12 mV above the reference at tt and ff and 12 mV below it at ss. The lanes with the sampling-edge spread are under "Sampling-edge spread over both channels".

The input testbench's return loss with both stages in place was run outside sign-off from a copy of its deck with the new ports, at code 0 and code 3: 15.55 dB at ss, 18.12 dB at tt and 18.01 dB at ff, within 0.02 dB between the codes. With the code-0 short, `signoff sim signoff/lane.toml input --corner CORNER` gives 15.55, 18.12 and 18.02 dB at ss, tt and ff (schematic).

### Sampling-edge spread over both channels

The lanes below ran on the cells of commit 2102ca2, each in its own folder (`python3 benches/lane.py --corner CORNER --folder FOLDER`, with `--channel long` for the 16 dB channel, schematic, one lane with its block measurements and bring-up per run). The spread is half the peak-to-peak distance of the judged sampling edges in the worst burst (`sampling_edge_spread_ui`), and the worst edge is its distance from its burst's eye centre (`centring_ui`). The timing budget books 0.055 UI of spread over the 8 dB channel and 0.06 UI over the long channel.

| Channel | Corner | Spread (UI) | Worst edge (UI) | Eye (mV, UI) | Wrong bits after the fourth | Energy (pJ/bit) | CPU minutes |
|---|---|---|---|---|---|---|---|
| 8 dB, code 0 | tt | 0.024 | 0.038 | 335, 0.948 | 0 | 0.409 | 9.8 |
| 8 dB, code 0 | ss | 0.023 | 0.060 | 362, 0.936 | 0 | 0.365 | 9.6 |
| 8 dB, code 0 | ff | 0.046 | 0.047 | 285, 0.964 | 0 | 0.464 | 10.6 |
| 16 dB, code 3 | tt | 0.027 | 0.037 | 262, 0.944 | 0 | 0.411 | 11.4 |
| 16 dB, code 3 | ss | 0.021 | 0.038 | 280, 0.964 | 0 | 0.368 | 11.3 |
| 16 dB, code 3 | ff | 0.034 | 0.063 | 205, 0.968 | 0 | 0.468 | 12.3 |

Without the short the 8 dB lane at ff spread its sampling edges 0.078 UI and put the worst 0.093 UI from the eye centre, with 203 mV of eye (CI run of b500243). The short restores the eye at dp - dn to 285 mV at ff, above the single stage's 275 mV, and the clock path's spread from crossing to sampling edge falls from 0.136 to 0.101 UI there. The long-channel lanes repeat that CI run's figures to the printed digits, because the switch is off at code 3.

Every other lane row holds at every corner. Over the 8 dB channel the figures are below, and no bit is wrong after the second of a burst at any corner, where the CI run had one at ff. Over the long channel the model's timing margin after 24 identical bits is 0.223, 0.204 and 0.190 UI at tt, ss and ff and the AMI eye agreement 2.5%, 4.6% and 1.4%. The AMI model's eye at ss over the 8 dB channel is 11.2% above the transistors' (403 against 362 mV), where it was 5.7%. The likely cause is that the CML stages compress a little more at the larger swing, which the model, having no limiter, leaves out.

| Figure | 8 dB, tt | 8 dB, ss | 8 dB, ff |
|---|---|---|---|
| Sampling margin, transistors and model (UI) | 0.436, 0.448 | 0.412, 0.420 | 0.435, 0.431 |
| Model against transistors, eye height and margin | 2.5%, 2.7% | 0.3%, 2.1% | 3.1%, 0.8% |
| AMI model against transistors, eye height | 3.5% | 11.2% | 2.1% |
| Crossing spread at the cml2cmos output (UI pp) | 0.071 | 0.078 | 0.055 |
| Clock-path delay, mean and spread (UI) | 0.489, 0.080 | 0.463, 0.083 | 0.509, 0.101 |

The `model` bench over the 8 dB channel (`python3 benches/model.py --corner CORNER --cores 1`, schematic blocks, 16 offset seeds) gives a timing margin after 24 identical bits of 0.258, 0.226 and 0.255 UI at tt, ss and ff (3.4, 3.0 and 3.6 CPU minutes), against 0.249, 0.217 and 0.248 UI in the CI run of b500243.

## Code table

The sweep over the trace scaled to 8 to 16 dB at 4 GHz at every code is in "CTLE boost code against channel loss", generated by `benches/ctle_codes.py`. The table predates the code-0 short. Its columns for codes 1 to 3 hold, because the switch is off there, but its code-0 column does not. Only the code-0 entries over the 8 dB trace were run again (see "Burst transients"), so you should rerun `make ctle-codes` before you move the boundary between code 0 and code 2.
