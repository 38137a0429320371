# Narrower hold enables in the realignment stage

The hold enables of both lines of the realignment stage were halved (pmos 24 to 12 fins, nmos 16 to 8 fins) with the cross-coupled hold pair kept at 8 fins, to weaken the hold that the late branch leaves at each release. On the drawn lane at ff and code 564 (`python3 benches/realign_margin.py --corner ff --codes /work/runs/mm_before/ff.out --only 0,10,11`, schematic, run folder /work/runs/toggle/E/ff) the release-to-toggle time was 42.2 and 43.1 ps in bursts 1 and 2, against 41.8 and 42.4 ps on the cells as drawn, and the ring's stages summed to 125.2 ps as before. The run was stopped before seeds 10 and 11, since a toggle that does not move cannot save them.

The hold enables are off within a few picoseconds of the release, so they do not set the toggle. What the late branch waits for is the charge on ph0 and ph4, and the hold pair's drains and gates are part of it (see "Lighter hold pair in the realignment stage"). The enables were left at their drawn sizes.
