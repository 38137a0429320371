# Lane at a larger time step stopped at iref_src

The lane's transient at tt and code 669 (schematic) takes every time point at its 2 ps maximum step and rejects none, so the maximum step sets the number of time points. The first 4 ns of the lane deck were run with the maximum step raised. At 4 ps the run stopped at 0.29 ns with a time step too small at `iref_src`, both with Sparse and trapezoidal integration and with KLU and Gear. At 3 ps with KLU it stopped at 2.28 ns at the same node. The maximum step stays at 2 ps.

Almost all of the run's time goes to evaluating the BSIM-CMG devices. The whole lane at tt with KLU (`python3 benches/lane.py --corner tt --code 669`) spent 1132 s of its 1268 s of analysis loading the matrix, for 12,253 time points and 47,175 Newton iterations over 2,047 devices, and 69 s factoring and solving. On the 4 ns prefix, KLU cut the factor and solve time from 41 s to 11 s with the same time points, the same iteration count and waveforms within 0.04 mV, so the lane deck sets `.options klu`. Gear integration, `reltol=2e-3` and `bypass=1` at 2 ps changed the iteration count by less than 2% and were not kept.
