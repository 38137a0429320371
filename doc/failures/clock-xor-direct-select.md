# hpsg XOR driving the ring selects directly

In the first `benches/realign.py --corner tt` run (part 1, code 700), each XOR of the generator drove its select line in the ring directly. Each select line carries 80 fins of enable gates in the realignment stage, and the XOR has two four-fin devices in series on each side. The pulses never reached the rails. `hps` stayed between 0.45 and 0.65 V through the whole 1010 preamble, so the realignment stage held its value and the ring stopped for the length of the preamble (21 clock edges missing in the burst).

The XOR now drives a starved inverter and then a starved driver stage with 24-fin switches, so the select lines have ring-like edges. The path is still starved on `vbn` and `vbp`, so its delay stays a fixed fraction of the UI.
