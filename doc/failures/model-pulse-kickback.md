# Sampler kickback in the pulse response

The first pulse-response bench clocked both samplers at 4 GHz as in the lane. Their kickback put about 28 mV peak to peak on dp − dn, and the part that depends on the decision landed at the bench clock's phase rather than at the bit centre, so the pulse minus the idle run carried a clock-locked error. The pulse bench now holds the sampler clocks low, so the samplers load the CTLE with their input capacitance alone. The lane comparison (eye height within 1.6% at every corner) shows that the kickback does not move the eye at the sampling instants.
