# Smaller middle stage in the select drivers

Inside 1010 the XOR output of the generator is low for only about 40 to 50 ps between pulses and does not reach the rail, so the next `hps` rises early. To let it settle faster, the middle stage of every select driver was halved (6-fin switches, 48-fin header and footer), which removes half of the XOR's gate load. This was tried together with the late select from tap 2.

In the ff clock-path run (code 698, schematic) the capture in the preamble got worse. Bit 4 had no sampling edge (bit 2 has none in every version, as the ring is still being captured there), and the delay-table entry for a rising crossing after a single bit was 129 ps, against 58 to 72 ps for every other entry. The middle stage now drives the 48 fins of the driver with a fanout of four, and its own edges were not looked at before the change was reverted.
