# Smaller middle stage in the select drivers

Inside 1010 the XOR output of the generator is low for only about 40 to 50 ps between pulses and does not reach the rail, so the next `hps` rises early. To let it settle faster, the middle stage of every select driver was halved (6-fin switches, 48-fin header and footer), which removes half of the XOR's gate load. This was tried together with the late select from tap 2.

In the ff clock-path run (code 698, schematic) the ring lost sampling edges in the preamble (no clock edge in bits 2 and 4) and the first entry of the delay table was 129 ps. The middle stage then drives the 48 fins of the driver with a fanout of four, so its own edge is slow and the select pulses lose their shape. The change was reverted.
