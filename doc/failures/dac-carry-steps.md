# Carries of the two-string DAC came out wide

In the two-string DAC a carry of the five fine bits moves the reference device's gate from the bottom fine tap to the top one, so its drain drops 31 unit rungs below its gate. Every run below is the DAC's DC sweep (`benches/dac.py`, schematic), steps in ring frequency with the ring exponent of 0.782 at tt.

1. One reference device under its own fine tap: every 32nd step was 0.143% to 0.148% against 0.064% for the others at tt, seed 0, and the worst over 16 seeds was 0.162% (limit 0.1%). Drain-induced barrier lowering raised the reference's threshold by about 1.2 steps at each carry.
2. Reference and output devices cascoded by low-threshold devices on the same gate: the carries fell to 0.115% to 0.125%, worst 0.137% over 16 seeds. An operating point at codes 30 to 34 showed the rest: the string's top moves by 0.9 mV at a carry, and the 9 kohm output of the bias mirror's pmos moved the reference current by 0.033%.
3. Cascode on the bias mirror's output. A resistor below the pmos diode for the cascode's gate put the copy stack of the nmos mirror into triode (current 237 uA for 310); a low-threshold cascode on the mirror's own gate needed the same cascode on the diode, or the mirror gave 256 uA. With both, a 512-fin mirror and 16-fin switches, the worst step over 16 seeds at tt was 0.0964%, but carries (0.078% to 0.086%) still exceeded the other steps. In the sign-off run of that design (signoff run on a clone, schematic) the replica's transient at ff, code 1023, stopped at 0.597 ns on "timestep too small" in the lane and model benches alike; the same deck ran with the earlier mirror, with a 1.9 ps step limit or with Gear integration, and failed at 0.507 ns with a 2.1 ps limit. The cascoded mirror was taken out rather than leave the benches that close to ngspice's step control.
4. The earlier mirror, the coarse rung shortened to 31.15 unit rungs, which takes back 0.85 of the 0.6 to 1 step that a carry adds, and the unit rung lowered from 0.0875 to 0.08 ohm for margin: worst step over seeds 0 to 6 of 0.069% at tt, 0.085% at ss and 0.066% at ff, carries 0.043% or more, monotonic at every seed; the ff replica deck above ran through. A carry step stays positive while the coarse rung exceeds 31 unit rungs, since the reference's threshold and the mirror's current can only rise as the drain and the string's top drop.
