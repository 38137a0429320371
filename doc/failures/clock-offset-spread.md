# Realigned edge moves with the data pattern

The realigned ring edge does not land at a fixed offset from the transition. With 200 fF of bias decoupling, the ph0 edge after each transition spanned 21 ps over the PRBS7 burst of `benches/realign.py --corner tt` part 1 (code 700, schematic). Part of that was the bias line moving with activity (see the bias-kick note). With 2 pF the span is 7.6 ps at ph0 and 7.9 ps at ck0 (code 695, same run).

The rest is in the starved select path. `hps` rises about 7 ps later after two or more identical bits than within the 1010 pattern, and falls 4 to 7 ps later. The tap buffers add 1 to 5 ps of this and the XOR and its drivers the rest. Halving every starving device (with twice the DAC current, so the same cell currents) made it worse, at 16 to 22 ps on `hps`, and was reverted.

This note stays open. The next things to try are a select path with fewer stages, for example a mux-style XOR from the complementary taps, and a smaller swing on the virtual rails so that a cell keeps less memory of its last edge.
