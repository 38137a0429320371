# Mismatch bench stopped on sampler A's start state

With the trim cells and the `ck90` line, the reset state came out with sampler A's SR latch holding 1. The latch holds either state while its clock is low, and the operating point picked the other one. The mismatch bench's ring runs start from that state with the line idle, and the first `ck0` edge cleared sampler A by 0.33 ns, but the bench checks that no sampler output leaves 0, because its demuxes are cut down to their clock pins on the premise that their flops hold 0. In the CI run of 0994821 it stopped at code 384 of the drawn lane at tt, ss and ff, and the seven rows of the mismatch bench were not measured.

A `.nodeset` of 0 on the main samplers' outputs in the reset state's deck made the typical operating point at code 682 fail, so the reset state was left as it is.

## Fix

The mismatch bench's ring runs start the main samplers' outputs at the idle line's decision (0, and vdd on the complements) as initial conditions, and leave the samplers' own nodes to the operating point. The ring run at code 384 of the drawn lane at tt then finished without a sampler leaving 0 (main ring 3.8018 GHz, replica 3.8024 GHz, schematic).

The next CI run (8b2cfa4) then stopped on seeds: with a seed's mismatch the operating point left sampler B's latch at 1 in spite of the initial condition on its output (seed 3 at tt, seed 4 at ss), and its first `ck180` edge cleared it by 0.44 ns. The check now judges the sampler outputs from the second rising edge of the main ring's `ck0`, by which time every sampler has decided once on the idle line. Before its first decision a latch only holds its start state. The ring frequencies are read after 0.4 ns as before. In the whole lane a start state of 1 would pass one bit through a demux's flops in the first 2 ns, which the cut-down deck leaves out. That difference has not been run against the whole lane.

The CI run of b7bba31 then stopped at ff on seeds 1 and 14: with the samplers' outputs held at the idle decision and their own nodes left to the operating point, ngspice found no first time point (node `xlane.xsa.sqb`). A ring run now falls back to the reset state's own guess when the held start fails, as the lane starts, and the check from the second `ck0` edge covers the latch's start state either way. At tt and ss every run of that CI run started with the held decisions.
