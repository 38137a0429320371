# Channel: first RLGC sizing

The first trace values (33 nH of self inductance, 11.7 pF to ground and 1.3 pF of coupling capacitance for the whole trace, skin branches summing to 62 ohm a line) were checked with the channel model's own impedance and S21dd functions before any ngspice run. The trace came out at 89 ohm differential from 1 to 12 GHz and lost 6.8 dB at 4 GHz instead of 8 dB.

The inductance and capacitance had been sized for the odd mode without the coupling capacitance counted twice and without the low-frequency part of the dielectric branches, which adds about 3 pF, so the differential impedance was 11 % low. The skin branches had been set by hand, and their resistance fell 13 % below a sqrt(f) law at 12 GHz.

The self inductance was raised to 37.5 nH and the capacitances lowered to 10.4 pF and 1.15 pF. The skin branches were refitted to a sqrt(f) law from 0.2 to 12 GHz on corners a factor of 4 apart, and the last one was trimmed to 53.5 ohm. The channel now gives 8.00 dB at 4 GHz and 100 ohm from 1 to 12 GHz.
