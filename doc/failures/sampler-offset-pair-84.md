# Sampler offset with an 84-fin input pair

An 84-fin input pair with a 24-fin NMOS latch pair on the 20-fin tail meets the 4 mV sigma of the plan at tt and ss, but not at ff, and it triples the sampler's input capacitance. The shares behind it are in Sampler offset with a wider latch pair. Offsets are from the sampler offset deck of the block measurements over the 16 seeds, at the cml2cmos input common mode of each corner (0.509, 0.456 and 0.568 V at tt, ss and ff). Costs are from the sampler bench. Every figure is from the schematic.

| Cell | Corner | Sigma | Worst seed | Pair share | Latch share |
|---|---|---|---|---|---|
| As drawn (pair 28, latch 8) | tt | 6.17 mV | −9.89 mV | 3.61 mV | 5.20 mV |
| As drawn | ff | 7.66 mV | −11.89 mV | 3.61 mV | 7.10 mV |
| Pair 84, latch 24 | tt | 3.73 mV | −5.89 mV | | 2.87 mV |
| Pair 84, latch 24 | ss | 3.51 mV | −5.89 mV | | |
| Pair 84, latch 24 | ff | 6.17 mV | −9.90 mV | 2.06 mV | 5.20 mV |
| Pair 84, latch 48 | tt | 8.05 mV | +14.06 mV | | |

Over seeds 1 to 64 at tt the 84-fin pair gives 3.60 mV with a worst seed of −10.89 mV. The same 64-seed run of the drawn sampler stopped, because one seed's offset lies outside the ±16 mV ramp.

| Cell | Delay for 10 mV, ss | Delay for 10 mV, ff | Input capacitance, ss and ff | Two samplers at 4 GHz, ss and ff |
|---|---|---|---|---|
| As drawn | 40.5 ps | 21.9 ps | 1.43, 2.08 fF | 13.7, 18.1 µW |
| Pair 84, latch 24 | 48.0 ps | 26.2 ps | 4.30, 6.25 fF | 25.4, 34.6 µW |

At ff the integration phase has so little gain that the 24-fin latch pair's threshold difference reaches the input almost in full (gain 1.02), so the latch pair still gives 5.20 mV there. A 48-fin latch pair was worse, 8.05 mV at tt, and at ff one seed's offset fell outside the ±16 mV ramp, which stopped the deck. The front end's pulse response at the sampler inputs (driver, channel and CTLE at DAC code 512, the samplers' clocks held low as in the block measurements) kept its peak-distortion eye at 365 mV at ss and 271 mV at ff with this sampler, so the extra load costs the CTLE little while the samplers are idle.

The cell is not in the cells, because ff misses the target and the 10 mV delay at ss rises from 40.5 to 48.0 ps, past the 45 ps that the latch was sized for (the bench's limit is 60 ps). A latch that keeps its gain at ff, for example a sampler whose integration node is discharged further before the latch pair turns on, is the next candidate. Any change here needs the lane, mismatch and model runs at tt, ss and ff before it can go in.
