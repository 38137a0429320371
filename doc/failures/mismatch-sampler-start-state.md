# Mismatch bench stopped on sampler A's start state

With the trim cells and the `ck90` line, the reset state came out with sampler A's SR latch holding 1. The latch holds either state while its clock is low, and the operating point picked the other one. The mismatch bench's ring runs start from that state with the line idle, and the first `ck0` edge cleared sampler A by 0.33 ns, but the bench checks that no sampler output leaves 0, because its demuxes are cut down to their clock pins on the premise that their flops hold 0. In the CI run of 0994821 it stopped at code 384 of the drawn lane at tt, ss and ff, and the seven rows of the mismatch bench were not measured.

A `.nodeset` of 0 on the main samplers' outputs in the reset state's deck made the typical operating point at code 682 fail, so the reset state was left as it is.

## Fix

The mismatch bench's ring runs start the main samplers' outputs at the idle line's decision (0, and vdd on the complements) as initial conditions, and leave the samplers' own nodes to the operating point. The ring run at code 384 of the drawn lane at tt then finished without a sampler leaving 0 (main ring 3.8018 GHz, replica 3.8024 GHz, schematic). The lane and the other benches still start from the reset state, in which sampler A's first decision clears it.
