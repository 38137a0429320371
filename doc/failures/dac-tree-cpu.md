# The DAC's selector tree tripled the CPU of every deck

The exponential DAC first picked one of 1023 taps through a binary tree of 2046 pass gates. The tree sits in every deck that holds the bias, so every replica, clock-path, pulse and lane transient carried it. The lane's block measurements rose from about 9 to 34 to 42 CPU minutes a corner, and the sign-off run on a clean clone did not finish within CI's two hours. A replica deck at tt, code 417 (from that run, schematic) took 134 CPU s as drawn and 58 CPU s with the tree replaced by one resistor onto the tap (ngspice alone, one thread, no other load).

Fix: the two-string DAC of `cells/idac_gen.py`. A coarse tap of a 31-rung string drives the output device's gate and a fine tap of a 32-rung string below it drives the reference device's gate, so the gate-to-gate voltage steps by one unit rung a code with two trees of 62 switches. The DC sweep of every code fell from about 100 to 5 to 8 CPU s a seed.
