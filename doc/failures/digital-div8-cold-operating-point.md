# Word divider: no operating point at 0 C under reset

The first demux testbench run at ff stopped before the transient started. ngspice found no operating point with rstb held low, and every node came out as NaN. The same deck converged at tt and ss. A div8 alone failed in the same way at 0 C with the ff or ss models and passed at 25 C, while a single reset flop passed at every corner.

With rstb low, several NAND stacks in the counter have both devices off, so their middle nodes are held only by leakage. At 0 C that leakage is so small that the default sparse solver meets a singular matrix and gmin and source stepping both fail. The circuit itself has a single, fully determined reset state.

The testbench now sets `.option rshunt=1e9`, which places 1 Gohm from every node to ground and lets the operating point converge at ff. The KLU solver (`.option klu`) also fixes the divider alone but not the whole testbench. You need the same option in any deck that starts a div8 or demux with reset held at a cold corner.
