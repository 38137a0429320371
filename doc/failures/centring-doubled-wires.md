# Sampling edges early with doubled wire loads

With 0.30 fF on every local net of the ring, the generator and the samplers, the lane carried its bits at every corner, but the worst sampling edge lay 0.082, 0.108 and 0.081 UI from the eye centre at tt, ss and ff (`make lane-doubled-wires`, schematic, page "Doubled wire loads"). The clock-path delay fell by 0.054, 0.056 and 0.045 UI against the standard 0.15 fF. The clock buffer has its second stage at four times its switch (96-fin header and footer).

## Cause

The logic calibrates the ring, so its stage delay stays an eighth of the period with either load. To get there with the doubled load it finds a code 130 steps higher at ss (416 against 546), which raises the current of every starved cell on `vbn` and `vbp` by about 6%. Every cell whose own nets did not get the doubled load then speeds up in UI. The largest of them is `clkbuf`, because the wire loads of the clock buffer stay at 0.15 fF in the doubled run.

The table splits the path from a crossing of dp − dn to the next sampling edge. Each figure is the mean over the 17 crossings after lock in the blocks' clock-path run at ss (pattern of runs 1 to 7, schematic, 4.2 and 4.5 CPU minutes).

| Segment | 0.15 fF, code 416 (ps) | 0.30 fF, code 546 (ps) | Move (UI) |
|---|---|---|---|
| cml2cmos, dp − dn to d − db | 17.65 | 17.11 | −0.004 |
| First chain cell and tap buffer | 56.65 | 55.53 | −0.009 |
| Tap 1 to the rise of `hps` (XOR and select driver) | 50.00 | 53.58 | +0.029 |
| Width of `hps` | 69.09 | 68.04 | −0.008 |
| Fall of `hps` to the ring phase crossing (realignment stage) | 37.16 | 33.95 | −0.026 |
| Ring phase to `ck0` and `ck180` (`clkbuf`) | 78.54 | 73.93 | −0.037 |
| Crossing to the next sampling edge | 59.76 | 52.63 | −0.057 |

Taps 1 to 3 of the generator's chain take 68.4 and 67.5 ps, so the chain tracks the ring. The XOR and the select drivers are slower on their doubled internal nets, but the realignment stage follows the fall of `hps` sooner by almost as much, so the generator and the stage together move by only −0.7 ps. The clock buffer (−4.6 ps) and the cml2cmos and tap buffers (−1.7 ps) make up the rest. The sampler's aperture does not enter the figure, because the centring row takes the 50% crossing of `ck0` and `ck180` against the eye at the sampler inputs. The eye centre stayed at 0.498 and 0.494 UI (bursts 1 and 2) at ss with either load.

The signed distance of the sampling edges from the eye centre (negative is early) shows the direction at each corner. The standard figures come from the lane runs of the last sign-off run. The waveforms of the doubled runs were not kept, so their sign follows from the shorter clock path (the worst standard edge moved by the change of the clock-path delay gives −0.088, −0.110 and −0.092 UI).

| Corner | 0.15 fF, range (mean) | 0.30 fF, worst |
|---|---|---|
| tt | −0.034 to +0.019 UI (−0.002) | 0.082 UI, early |
| ss | −0.054 to +0.001 UI (−0.027) | 0.108 UI, early |
| ff | −0.047 to +0.047 UI (+0.017) | 0.081 UI, early |

## Trial

A copy of `clkbuf` with the second stage's header and footer at 3.5 times its switch (84 fins) on both lines puts both sampling edges about 0.03 UI later. The trim splits the centring error between the two loads. The lane runs below are schematic (`benches/lane.py --code`, about 128 bits compared in each) and keep the codes that the logic's bring-up found for the previous buffer.

| Corner | Load | Code | Centring (UI) | Signed range (UI) | Clock-path delay (UI) | Errors after the fourth bit | CPU minutes |
|---|---|---|---|---|---|---|---|
| ss | 0.15 fF | 416 | 0.031 | −0.031 to +0.031 | 0.498 | 0 of 128 | 22.0 |
| ss | 0.30 fF | 546 | 0.083 | −0.083 to −0.024 | 0.442 | 0 of 127 | 21.9 |
| tt | 0.15 fF | 460 | 0.054 | −0.012 to +0.054 | 0.525 | 0 of 128 | 24.1 |
| tt | 0.30 fF | 541 | 0.056 | −0.056 to −0.002 | 0.473 | 0 of 128 | 24.1 |
| ff | 0.15 fF | 568 | 0.086 | −0.035 to +0.086 | 0.541 | 0 of 128 | 24.9 |
| ff | 0.30 fF | 629 | 0.065 | −0.065 to +0.035 | 0.498 | 0 of 128 | 24.2 |

Every run meets the centring row of 0.1 UI, but ff with the standard load now has the least room, with its edges late. There the clock-path spread grew from 0.110 to 0.130 UI and the worst edge moved by 0.039 UI, more than the trim.

Note that the smaller second stage also slows the ring at a given code. The ck0 period in the lead-in went from 249.84 to 250.06 ps at tt, from 249.83 to 250.03 ps at ss and from 249.76 to 249.91 ps at ff, and the ring slows more in the gap after a burst (3.994 to 3.981 GHz at ff, 3.994 to 3.984 GHz at tt, lane figure main_ring_gap_ghz). A run with its own bring-up will find a slightly higher code, and the gap frequency must be checked there against the 0.4% that the model assumes. The trim does not remove the sensitivity to the wire load, which stays near 0.055 UI at ss. It only centres the two cases.

The cells keep the 96-fin stage for now. Before the trim is taken, the lane must run with its own bring-up at every corner, with the model and mismatch benches, the doubled-wire lanes and the sweeps built on the lane (phase step, crossed corners, the AMI clock delay).
