# Realigned edge moves with the data pattern

The realigned ring edge does not land at a fixed offset from the transition. With 200 fF of bias decoupling, the ph0 edge after each transition spanned 21 ps over the PRBS7 burst of `benches/realign.py --corner tt` part 1 (code 700, schematic). Part of that was the bias line moving with activity (see the bias-kick note). With 2 pF the span is 7.6 ps at ph0 and 7.9 ps at ck0 (code 695, same run).

The rest is in the starved select path. `hps` rises about 7 ps later after two or more identical bits than within the 1010 pattern, and falls 4 to 7 ps later. The tap buffers add 1 to 5 ps of this and the XOR and its drivers the rest. Halving every starving device (with twice the DAC current, so the same cell currents) made it worse, at 16 to 22 ps on `hps`, and was reverted.

Three changes were tried next, each in its own note: reordered XOR stacks with a matched ck180 buffer, a late select from tap 2, and a smaller select middle stage. The `hps_late` XOR stacks and the ck180 buffer were kept. The lane runs below are schematic (`benches/lane.py`, each at the code from the logic's bring-up).

| Corner | Code | Centring | Clock-path delay | Clock-path spread | Errors after the fourth bit |
|---|---|---|---|---|---|
| tt | 669 | 0.054 UI (0.069 before) | 0.487 UI (0.504) | 0.092 UI (0.134) | 0 of 128 bits |
| ss | 615 | 0.066 UI (0.056) | 0.464 UI (0.484) | 0.086 UI (0.132) | 0 of 127 bits |
| ff | 698 | 0.142 UI (0.138) | 0.509 UI (0.526) | 0.192 UI (0.216) | 0 of 126 bits |

The spread fell at every corner, but centring at ff is still missed. The clock moved earlier, and the worst edges at ff are now the early ones inside 1010. There the `hps` XOR output is low for only about 40 to 50 ps between pulses and does not return to the rail, so in the ff clock-path run `hps` rises 8 to 14 ps early after a falling crossing (102 to 108 ps after it, against 116.5 ps after a run), and the realigned edge and the clock buffer follow. Reordering the `hps` XOR stacks as well did not help in the clock-path runs (delay spread 0.064, 0.047 and 0.105 UI at tt, ss and ff, against 0.059, 0.045 and 0.085 UI in the lane's block measurements with only the `hps_late` stacks reordered), and the replica's reset operating point at ff then failed at every code the benches try.

This note stays open. What is left to try is a select XOR whose output settles within 40 ps (stronger stacks with tap buffers and chain loads resized together), or a shorter hold so that the next hold begins well after the realigned edge has settled.

With the CTLE's degeneration capacitor at 280 fF (raised for the crossed corners, `frontend-ctle-boost-low-passives.md`) the lane at ff gave 0.047 UI of centring, against 0.142 UI with 220 fF, and 0.034 and 0.054 UI at tt and ss (`signoff run` lane bench, schematic). The boost now matches the channel's loss, and the crossings that drive the generator carry less of the data pattern. The select path's own memory inside 1010 remains, with a clock-path spread of 0.106 UI at ff.
