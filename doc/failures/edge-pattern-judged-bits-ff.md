# Edge bench judged 23 edge bits at ff after the generator's chain loads

With chain cells 2, 3 and 4 of the generator loaded as ring stages 2, 3 and 4 (`doc/realign_margin.md`), cells 2 and 3 together are 3.1 to 3.4 ps faster, so every ring edge comes that much earlier after the data crossing at a given trim. The edge bench runs at trim 16, and at ff its crossings then lay closer to `ck90`: 10 of the 33 edge bits at a boundary with a transition fell within the 2 ps guard, and only 23 were judged against the row's 24 (`signoff sim signoff/lane.toml edge --corner ff`, cells of e2cd653, schematic). Before the change the CI run of b7bba31 judged 28 there. At ss and tt the same run judged 28 and 27, and no edge bit disagreed at any corner.

## Fix

The pattern after the preamble gained one more group of a 2-bit run and 14 single bits (98 bits and 92 transitions in all, in place of 82 and 78, and a transient of 15.5 ns in place of 13.5 ns), so that the bench judges at least 24 edge bits at every corner with the clock path at any trim near its mid code. At ff it then judged 30 of 40, with no disagreement, and the bench cost 6.27 CPU minutes against 5.78 in the run above, both on a machine loaded by other runs. The guard, the dither and the rule for a disagreement are unchanged.
