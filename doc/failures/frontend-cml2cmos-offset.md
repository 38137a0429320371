# cml2cmos offset set by the mirrors

The 110-fin input pair gives 1.96 mV of offset sigma, as intended, in a 16-seed DC run at tt (threshold offsets of 15 mV over the root of the fin count, 110 uA on vbn, input common mode 0.5 V, trip point taken where the two mirror outputs cross). With every device mismatched the sigma was 5.0 mV, because the 8-fin PMOS loads and mirrors and the 8-fin NMOS mirrors each carry the pair's current at a similar gm/I with far fewer fins.

Widening those devices to 24 fins at that current only lowered the total to 4.5 mV, since the mirrors move into weak inversion where gm/I rises, and it slowed the ff delay from 26 ps to 33 ps.

The present sizing (256-fin tail at about 200 uA, 24-fin PMOS loads and mirrors, 16-fin NMOS mirrors) gives 1.84 mV for the pair alone over 16 seeds and 3.5 mV with every device mismatched over 64 seeds, at tt, ss and ff, with the differential output crossing as the trip point. The 2 mV target is met by the pair but not by the whole converter. Source degeneration of the mirrors or a resistor-loaded first stage are the next candidates.

The offset deck of the block measurements, a transient ramp through the CTLE into the cell, later gave 2.89 mV for the pair alone over seeds 1 to 16 and 3.66 mV with every device mismatched over seeds 1 to 64 at tt (note "cml2cmos with source-degenerated mirrors"). The DC figures above and the ramp figures were never run side by side on the same seeds, so the difference between them is not explained. The bench's figures are the ones the model and the datasheet use.
