# cml2cmos offset ramp too short behind two CTLE stages

The cml2cmos offsets are read from a slow up and down ramp of the driver's steering current through the channel, the pads and the CTLE. The steering was ±0.7 mA, which gave about ±31 mV at dp - dn behind the single CTLE stage (DC gain -1.1 dB at ss). With two stages the DC gain is -3.0 to -4.6 dB, and the long channel's trace adds its own DC loss, so over the long channel at ff the ramp spanned only -17.0 to +15.9 mV. Seeds 4 and 10, whose offsets lie near -10.7 mV, had not tripped on the falling ramp when the run ended, and the long lane at ff stopped in its block measurements with "no crossing of 0.0 V in direction -1" (`benches/lane.py --corner ff --channel long`, 16 seeds, schematic).

Fix: the steering is ±1.4 mA over the same ramp time, about ±33 mV at dp - dn in that case. The ramp is twice as steep, and the trip points still average the rising and the falling crossing, so the cell's own delay cancels as before.
