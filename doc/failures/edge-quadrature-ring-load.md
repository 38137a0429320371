# Quadrature stages slowed the ring

The first `ck90` line took ph2 and ph6 into two ring cells of `clkbuf`, as ph0 and ph4 feed the `ck0` and `ck180` lines, and left the ring as it was. At code 460 the replica then ran at 3.71 GHz at tt against 4.00 GHz before (replica run of 3 ns, schematic). The block measurements found 4 GHz at code 571, and their clock-path run gave a mean delay from crossing to sampling edge of 0.358 UI at tt, against 0.489 UI in the last lane (model bench's clock-path run inside the lane bench at tt, schematic).

## Cause

Each quadrature stage adds a ring cell's gate load to stage 3 of its line. The ring's stage delay is its node capacitance over the DAC current, so the ring slowed by 7% at a code, and the logic found a code 111 steps higher. Every starved cell whose own nets did not gain the load, the generator's chain and the clock buffer among them, then ran about 9% faster in absolute time. The path from a crossing to its sampling edge is about two UI long, so the shorter path moved the sampling edge 0.13 UI early, beyond the 0.1 UI of the centring row.

## Fix

Stage 2 of each line drove a spare ring cell to balance it against the stages that drive realignment inputs. Removing both spare cells with the quadrature stages in place made the ring 4.9% faster than before (4.196 GHz at code 460). A spare inverter of three fins on ph5 and ph1 in their place brings the replica within 0.25% of its former frequency at the former codes (3.991, 3.992 and 4.003 GHz at 460, 416 and 568 at tt, ss and ff), and the lane's block measurements found code 462 at tt against 460.

| Stage-2 spare on ph5 and ph1 | Replica at code 460, tt |
|---|---|
| Ring cell (8-fin switches), quadrature stages added | 3.721 GHz |
| None | 4.196 GHz |
| 2-fin inverter | 4.013 GHz (with a 12-fin quadrature second stage) |
| 3-fin inverter | 3.991 GHz |
| 4-fin inverter | 3.953 GHz |
