# hpsg taps with unequal loads

In the second `benches/realign.py --corner tt` run (part 1), the XORs hung directly on the chain taps. Tap 3 fed four XOR gates and tap 5 fed no further cell, so cells 2 and 3 were slower than cells 4 and 5. At the first transition `hps` was 34 ps wide and `hps_late` 47 ps, with a 33 ps gap between the fall of `hps` and the rise of `hps_late`, during which the ring ran free.

Every tap now drives exactly two ring-cell inputs, as every ring phase does (the next cell and either a tap buffer or a spare cell). The XORs sit on buffered taps, and the buffers of taps 1 and 5 carry a spare cell so that all three buffers see the same load. The select drivers were also given eight times their switch fins in header and footer, because a 62.5 ps pulse through slow edges shrank by a pattern-dependent amount. After both changes the two pulses are 70 to 78 ps wide and overlap by about 5 ps.
