# Select XOR stacks kept the last pulse

Each generator XOR had the gate that fires an edge at the rail end of its stack and the gate that is already on next to the output. The stack node was then tied to the output through a device passing the wrong level (a pmos passing a low, an nmos passing a high), and it kept a level that depended on how long ago the last pulse ended. In a clock-path run at ff (`clock_path_run` and `delay_table` of the block measurements, code 698, schematic) `hps` rose 117 ps after a crossing that followed a run and 102 to 113 ps after a crossing inside 1010. The XOR output alone moved by up to 8.5 ps of that and the tap buffers by 2 to 3 ps.

The same runs showed ck180 following its ring phase 5 ps later than ck0 at every corner. The clkbuf ck180 last stage went from 26 to 44 fins, and the two clocks now follow their phases within 0.3 ps at tt, ss and ff.

## Both XORs reordered

The stacks of the `hps` and `hps_late` XORs were reordered so that the gate that fires an edge sits next to the output and the gate already on sits next to the rail. The XNORs already had that order.

| Corner, code | Delay mean before | Delay spread before | Delay mean after | Delay spread after |
|---|---|---|---|---|
| tt, 669 | 0.537 UI | 0.112 UI | 0.504 UI | 0.064 UI |
| ss, 615 | 0.515 UI | 0.092 UI | 0.485 UI | 0.047 UI |
| ff, 698 | 0.550 UI | 0.113 UI | 0.530 UI | 0.105 UI |

These are delay-table figures (the mean of each run length and polarity) of the clock-path pattern, with the clkbuf change in the "after" columns. Runs improved at every corner. Inside the 1010 preamble at ff the edges after a falling crossing still came 11 to 12 ps early, because the XOR output is low for only about 40 ps between pulses there and does not return to the rail.

The replica's reset operating point at ff then failed at codes 1023, 682 and 511, with and without the clkbuf change, and at 341 in a separate run of the deck without it (gmin stepping, source stepping and the transient operating point all failed). With either XOR reordered alone it converged at 1023. The ff row above started from the reset state of the earlier cells. A lane cannot start without that operating point, so only the `hps_late` XOR keeps the new order.

## hps_late XOR reordered

`hps_late` rises and `hps` falls on the same tap, so the late branch of the realignment stage is only partly on at release after a run and fully on inside 1010. With the `hps_late` stacks reordered and the clkbuf change, the ff clock-path run (code 698, its own reset state at code 1023) gave a delay mean of 0.531 UI and a spread of 0.085 UI. The sampling edges of bits 4 to 64 of the pattern lay between 0.400 and 0.572 UI from the bit start, against 0.434 to 0.623 UI before.
