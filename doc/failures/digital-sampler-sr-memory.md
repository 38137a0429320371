# Sampler: SR latch gave the StrongARM a memory

The first sampler netlist put the StrongARM outputs (outn, outp) on the upper NMOS of each NAND stack in the SR latch. In the scratch run of the sampler pair at tt with a 0.55 V input common mode, every 10 mV decision that followed a 200 mV decision of the other sign came out wrong. The same run at 0.45 V was correct.

The gate load of the upper NMOS depends on whether the lower device, driven by the stored bit, is on. The two latch nodes were therefore loaded unequally according to the last decision, which acts as an offset of more than 10 mV toward that decision. At 0.55 V the pair discharges faster, the latch has less integration time, and the imbalance wins.

The fix moves each StrongARM output to the grounded NMOS of its NAND stack, where the channel is tied to ground whenever the output is precharged high. After the change the same run resolves 2 mV at every corner and both common modes, and 0.5 mV at 0.55 V.
