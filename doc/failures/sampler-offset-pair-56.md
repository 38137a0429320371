# Sampler offset with a 56-fin input pair

A 56-fin input pair on the 20-fin tail runs at a lower current density than the 28-fin pair, so the integration phase has more gain and the NMOS latch pair's share falls along with the input pair's own. The shares and the deck are given in Sampler offset with a wider latch pair. Every figure below is from the sampler offset deck at tt over the 16 seeds, input common mode 0.509 V, and from the sampler bench at ss and ff (schematic).

| Cell | Sigma | Worst seed | Latch share |
|---|---|---|---|
| As drawn (pair 28, latch 8) | 6.17 mV | −9.89 mV | 5.20 mV |
| Pair 56, latch 8 | 4.32 mV | −6.89 mV | 3.80 mV |
| Pair 56, latch 24 | 4.08 mV | −6.89 mV | 2.82 mV |

| Cell | Delay for 10 mV, ss | Delay for 10 mV, ff | Input capacitance, ss and ff | Two samplers at 4 GHz, ss and ff |
|---|---|---|---|---|
| As drawn | 40.5 ps | 21.9 ps | 1.43, 2.08 fF | 13.7, 18.1 µW |
| Pair 56, latch 8 | 42.4 ps | 22.8 ps | 2.87, 4.17 fF | 18.1, 24.1 µW |
| Pair 56, latch 24 | 45.7 ps | 24.9 ps | 2.86, 4.20 fF | 21.1, 28.6 µW |

The larger pair lowered the latch share as expected, but 4.08 mV still misses the 4 mV sigma of the plan at tt, and the input capacitance doubles. The cells keep the 28-fin pair. The 84-fin pair that followed is in Sampler offset with an 84-fin input pair.
