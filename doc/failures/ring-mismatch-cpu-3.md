# Ring mismatch bench on clock-pin loads

Every ring run of the mismatch bench was a 2.4 ns transient of the whole lane with the line idle, and 1,056 of its transistors are demuxes. With the line idle both samplers decide 0, so every flop holds 0 and a demux loads its clock pins only through its two clock inverters and the pass gates that they drive. The main generator idles too, and reaches the ring only through its select drivers and the gates that it hangs on the bias lines. The ring decks now cut the demuxes to those clock loads, merging the pass gates of each clock net on their static rail, and cut the generator to its select drivers with their inputs on the rails and its bias-line gates merged into one device a line. The bench fails if a sampler output or a select line leaves its rail in a run. The replica carries the same kind of clock-pin loads in its own cells.

| Deck (tt, schematic, load 9 to 11 on 8 cores) | Circuit equations | CPU a ring run | Main ring moved by | Replica moved by |
|---|---|---|---|---|
| Whole lane, as drawn at code 384 | 5,432 | 116 s | | |
| Demuxes cut, as drawn at code 384 | 3,144 | 62 s | −0.0005% | −0.0005% |
| Demuxes and generators cut, as drawn at code 384 | 2,184 | 45 s | −0.0005% | −0.0005% |
| Demuxes and generators cut, seed 1 at code 523 | 2,184 | 43 s | +0.0005% | −0.0007% |
| Replica on clock-pin loads, main side cut, as drawn at code 461 | 1,980 | | −0.0008% | −0.0007% |
| Replica on clock-pin loads, main side cut, seed 1 at code 523 | 1,980 | | +0.0003% | −0.0004% |

Each seed's first run is at the code where the drawn rings would reach 4 GHz on the seed's own DAC currents. A refined code within one code of a run is read off the curve through the two runs (see "Seed's own DAC code still left refined runs"). The worst seed, and every seed read off its curve within 0.02% of it, is then run at its code, and the worst seed runs on in 2 ns windows until its period changes by less than 0.005% a window.

With those changes `signoff sim signoff/lane.toml ring_mismatch` gave the following at each corner, on 2 cores while other runs loaded the machine. Every row was met.

| Corner | Load (1 min) | CPU a seed | CPU in all | Ring transients of the seeds | Seeds read off a curve and then run | Wall |
|---|---|---|---|---|---|---|
| tt | 9 to 10 | 1.68 min | 35.5 min | 33 | 1 | 1479 s |
| ss | 7 to 9 | 1.42 min | 31.0 min | 33 | 1 | 1165 s |
| ff | 6 to 7 | 1.88 min | 40.3 min | 36 | 4 | 1482 s |

At ff the worst seed read −0.033% off its curve and −0.040% in its run, and three more seeds read off their curves came within 0.02% of it, so four extra runs were made, and the worst seed took four settling windows instead of two. That left ff above the 1.75 CPU minutes a seed aimed at. The readings there were 0.005% to 0.007% from their runs, and 0.011% for the worst seed at ss, so the margin cannot be narrowed much. The bench outside the seeds costs 8 to 10 CPU minutes a corner (the rings as drawn 3.8, the offsets 3.1 to 3.4 and the settling of the worst seed 1.1 to 2.6), which keeps the whole bench above 28 CPU minutes at every corner.
