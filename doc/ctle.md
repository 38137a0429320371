# CTLE

The front end is two source-degenerated CML stages in series, `ctle` and `ctle2`, on the pads. Both stages take their split tails from the `nctle` line of `ibias` and share the two-bit boost code from the logic. The code switches capacitor segments to ground through NMOS switches, so it moves the zeros and leaves the DC gain and the bias alone. Stage 1 keeps the single stage's input pair and its zero near 1 GHz for the loss at 4 GHz. Stage 2 carries the low zero, which cancels the skin-effect tail that moves the crossings after long runs. The crossing spread matters as much as the eye here, because the muxed oscillator turns every shift of a data crossing into the same shift of the sampling edge.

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

The second stage draws about 1.26 mA at tt (0.88 mW), the same as stage 1.

## Figures

### Testbench

The CTLE testbench drives the pads from the 50 Ω back-terminated driver and loads dp and dn with the two samplers and the cml2cmos. It reports the bias at code 0 and the gain at code 0 and code 3, where boost is the gain at 4 GHz less the gain at 10 MHz. Runs: `signoff sim signoff/lane.toml ctle --corner CORNER`, schematic, at each corner.

| Figure | ss | tt | ff | Limit |
|---|---|---|---|---|
| Boost, code 0 (dB) | 12.65 | 13.19 | 10.99 | at least 5 at ss |
| DC gain, code 0 (dB) | -3.02 | -4.08 | -4.62 | |
| Boost, code 3 (dB) | 12.75 | 13.91 | 12.65 | at least 12 at ss |
| DC gain, code 3 (dB) | -3.01 | -4.08 | -4.62 | |
| Stage 1 tail V_DS (mV) | 153.6 | 190.5 | 236.8 | |
| Stage 2 tail V_DS (mV) | 192.4 | 248.3 | 318.1 | |
| Stage 1 output common mode (mV) | 455.9 | 508.6 | 567.8 | |
| Output common mode (mV) | 454.2 | 510.9 | 569.8 | |

At code 0 the boost is larger than the single stage's (7.30 dB at ss) because stage 1 now drives only stage 2's pair and stage 2 adds its 2.2 GHz zero. The code changes the boost at 4 GHz by little, because it works below 1 GHz, where the skin-effect tail sits.

### Burst transients

`benches/ctle_codes.py` runs the driver, the channel, the pad, the termination and the CTLE in the lane's loads (two samplers with their clocks held low, the cml2cmos and two generator input cells) with the lane's two bursts of preamble and PRBS7. It measures the worst inner eye of the PRBS bits at dp - dn and the crossing spread (peak to peak of the zero crossings against the bit grid) at dp - dn and at the cml2cmos outputs d - db. The reference is the same run with the single stage of the previous design in place of both stages, over the 8 dB channel (schematic, 4.9 CPU minutes for the three corners, run before the single stage was replaced).

The two-stage figures come from the code sweep's run (`make ctle-codes`, schematic, 108.3 CPU minutes for the whole sweep), at code 0 over the 8 dB trace and code 3 over the 16 dB trace.

| Channel and front end | Corner | Spread at dp - dn (UI) | Spread at d - db (UI) | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|
| 8 dB, single stage (reference) | tt | 0.083 | 0.083 | 321 | 0.940 |
| 8 dB, single stage (reference) | ss | 0.082 | 0.084 | 374 | 0.940 |
| 8 dB, single stage (reference) | ff | 0.072 | 0.072 | 271 | 0.956 |
| 8 dB, two stages, code 0 | tt | 0.083 | 0.079 | 238 | 0.940 |
| 8 dB, two stages, code 0 | ss | 0.096 | 0.094 | 279 | 0.928 |
| 8 dB, two stages, code 0 | ff | 0.056 | 0.053 | 201 | 0.964 |
| 16 dB, two stages, code 3 | tt | 0.060 | 0.061 | 262 | 0.948 |
| 16 dB, two stages, code 3 | ss | 0.052 | 0.053 | 279 | 0.964 |
| 16 dB, two stages, code 3 | ff | 0.046 | 0.046 | 204 | 0.964 |

Over the 16 dB trace the crossing spread at code 3 is below the single stage's over the 8 dB trace at every corner, and the eye is far above 60 mV and 0.6 UI at ss. Over the 8 dB trace at code 0 the spread matches the reference at tt and is smaller at ff, but at ss it is 0.014 UI larger. The 2.2 GHz zero of stage 2 raises the code-0 boost at ss from 7.3 dB to 12.7 dB, which over-equalizes the 8 dB trace at the slow corner. The eye is lower than the reference by 83 to 95 mV, because stage 2's DC gain is -2.3 dB. The lanes at every corner over both channels, with the centring and the sampling-edge spread, are in the README's Results.

The input testbench's return loss with both stages in place was run outside sign-off from a copy of its deck with the new ports, at code 0 and code 3: 15.55 dB at ss, 18.12 dB at tt and 18.01 dB at ff, within 0.02 dB between the codes.

## Code table

The sweep over the trace scaled to 8 to 16 dB at 4 GHz at every code is in "CTLE boost code against channel loss", generated by `benches/ctle_codes.py`.
