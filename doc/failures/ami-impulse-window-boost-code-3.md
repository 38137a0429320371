# CTLE impulse too short at boost code 3

The views generator (`benches/ami_views.py`) measures the CTLE impulse of both stages at every boost code. With the 2 ns impulse of the earlier window change, boost code 3 at ss stopped it: "the step response still moves by 5.21% over the last fifth of the impulse, against 1%" (schematic, code 416). Stage 2's shelf at code 3 has its zero at 190 MHz, and the output step at ss still settles with a time constant of about 0.74 ns (15.35, 15.20, 15.12 and 15.08 mV at 3.0, 3.5, 4.0 and 4.5 ns after the step, against 15.04 mV).

Longer impulses alone did not pass. At 3 ns and 4 ns the tail figure read 16.3% and 4.2%, although the step response they gave agreed to 0.1% at 1, 2 and 3 ns. The last taps of the unregularised fit wander, and the tail figure takes the largest deviation over the last fifth.

Fix: the impulse is 4.5 ns long with 4.8 ns for each step to settle, and the ridge is 1e-5 of the mean diagonal instead of 1e-7. At ss the tail is then 0.42% at code 3 and 0.01% at code 0, with 0.01% rms misfit, and at tt 0.06% at code 3. The deconvolution of the 4.5 ns record takes about 8 s.
