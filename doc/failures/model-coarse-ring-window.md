# Coarse ring runs cut to 2.0 ns moved the slowest code

The ring curve takes its coarse points at codes 256, 512, 768 and 1023 from replica runs of 2.2 ns, counting the ck0 periods after 0.4 ns. The coarse runs were cut to 2.0 ns to save CPU time. In the model bench at tt (schematic, `python3 benches/model.py --corner tt`), code 256 then gave 1.8642 GHz against 1.8611 GHz from the 2.2 ns run, 0.17% higher, and codes 512 and 768 moved by 0.012% and 0.005%. Truncating the saved 2.2 ns waveforms of the earlier runs at 2.0 ns gave the same shift at tt and none at ss and ff.

At 1.86 GHz the window after 0.4 ns holds only three or four periods while the ring is still settling, so one period fewer changes the mean. The coarse runs stay at 2.2 ns. The runs near 4 GHz were cut from 2.6 ns to 2.4 ns instead, where the truncated waveforms moved no frequency by more than 0.004% and the divider's second edge still falls about 0.2 ns before the stop.
