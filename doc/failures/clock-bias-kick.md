# Bias line moved with data activity

With 200 fF of decoupling on each bias line, `vbn` rose by 2.6 mV during the 1010 preamble against its idle value (`realign.py --corner tt`, part 1 deck). That changes the starved current by a few percent, so every generator and ring delay depended on the recent data pattern, and the realigned ph0 edge spread over 21 ps in the PRBS7 burst. It would also move the loaded main ring away from the idle replica.

The decoupling is now 2 pF on `vbn` and on `vbp`, and the shift is below 0.5 mV. The spread of the realigned edge fell to 7.6 ps. The time constant with the 16-fin masters is a few nanoseconds, which is short against a frequency-count window.
