# Edge bench timed out in the sign-off run

The clean-clone CI run of 615f86b stopped the `edge` bench at tt and ss after its 20 minutes, so the rows `edge_disagreements`, `edge_compared` and `ck90_spacing` had no value at those corners and the sign-off ended in an error. The bench's pattern had grown from 82 to 98 bits (failure note "Edge bench judged 23 edge bits at ff after the generator's chain loads"), and with `signoff run -j 16` it shared the 8 cores with the three lanes, the three long lanes, the doubled-wire lane, the three mismatch benches and the flow, at a load average of 34 to 38. The same bench on the same cells took 5.4 to 6.3 CPU minutes and 5.5 to 7 minutes of wall time at each corner when run one corner at a time beside other runs at a load average of about 10 (`signoff sim signoff/lane.toml edge`, schematic).

## Fix

The bench's time-out is now 60 minutes. At a load of 38 on 8 cores its 6 CPU minutes take about 30 minutes of wall time, so that leaves twice as much. Its rows, guard and pattern are unchanged.
