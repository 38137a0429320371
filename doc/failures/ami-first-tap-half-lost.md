# AMI model lost part of the first impulse sample on a finer grid

The AMI model resamples the measured CTLE impulse to the tool's sample interval through its step response. Each sample of the impulse file carries its area over half a file step either side of its time, so a tool on the file's own grid gets the file's taps exactly. The first version took every tap as the difference of the step response half a tool sample after and half a tool sample before the tap's time. Tap 0 then began half a tool sample before time zero, and on a tool grid finer than the file's, the part of the first sample's area lying further back was dropped.

It came out when the expected taps of `tests/test_ami.py::test_finer_sampling_keeps_the_dc_gain` (the three-tap impulse of `tests/cases/ami_three_tap_impulse.txt` at half its step) were worked out by hand: the first version's taps sum to 0.55 against the file's 0.7. The lane samples at 64 points a UI (1.95 ps), coarser than the measured impulses' 1 ps grid, so no lane figure was affected.

Tap 0 now takes the whole step response up to half a tool sample, so the taps always sum to the file's DC gain.
