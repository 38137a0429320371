# CTLE code sweep run without pad and termination

The first two-stage runs of the code sweep built the front end from the lane's load lines after the single-stage instances and dropped those instances whole, so the pad capacitance and the termination went with the old CTLE. The pads then idled at 0.2 V and 0.7 V instead of the terminated ±0.25 V, the signal was twice as large, and the crossing spread over the 16 dB channel came out at 0.25 to 0.37 UI while a linear estimate from the ac response gave 0.02 to 0.04 UI.

The pad and termination are now named in the sweep's own instance list beside both stages. When a transient and the linear estimate disagree this much, check the idle pad voltages first.
