# Long lane stopped in the clock-path run on the stand-in CTLE

The long lane (`benches/lane.py --channel long`) was run at tt with the stand-in `ctle` and `ctle2` cells, whose boost pins do nothing, to see its AMI comparison at boost code 3 (run `/work/runs/ami/long_lane_tt`, schematic, ngspice). It stopped during the block measurements, before the lane's transient and the AMI comparison. The clock-path run through `channel_long` gave no rising crossing after a run of 7 bits, and the bench exited non-zero after 8.5 CPU minutes.

The stand-in stages give the same equalisation at every boost code, which is sized for the 8 dB channel. Over the 15.9 dB channel a single transition after a long run most likely stays on one side of zero at the CTLE output, so the clock path has no edge to time. The run was not repeated. The long lane's AMI figures need the two-stage CTLE cells with a working boost code.
