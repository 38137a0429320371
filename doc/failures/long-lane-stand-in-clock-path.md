# Long lane stopped in the clock-path run

The long lane (`benches/lane.py --channel long`) was first run at tt with stand-in `ctle` and `ctle2` cells whose boost pins did nothing (schematic, ngspice). It stopped during the block measurements, before the lane's transient. The clock-path run through `channel_long` gave no rising crossing after a run of 7 bits, and the bench exited non-zero after 8.5 CPU minutes. The same failure came back with the two-stage CTLE at boost code 3, so the stand-in stages were not the cause.

The clock-path run stopped 1.0 ns after the last bit left the driver. That is enough for the 8 dB channel, whose flight time is 0.72 ns, but the long channel's is 1.43 ns, so the last crossings had not reached the CTLE output when the run ended. The pulse runs and the lane's tail had the same window.

Fix: every run through a channel now waits for the channel's flight time beyond the 8 dB channel's (`Front.extra_flight` in `benches/blocks.py`, 0.70 ns for the long channel), added to the clock-path run, the pulse window and the lane's tail. The 8 dB channel's decks are unchanged. The long lane at tt then ran through (0 wrong bits of 128, worst sampling edge 0.037 UI from the eye centre, schematic).
