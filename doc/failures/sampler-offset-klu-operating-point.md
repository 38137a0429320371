# Sampler offset deck without an operating point under KLU

With the planted cml2cmos fault in a copy of the cells that carry stage 2's code-0 short, `signoff sim signoff/lane.toml model --corner tt` stopped in the block measurements' sampler offset deck: KLU found no operating point ("Transient op failed, timestep too small", with singular-matrix warnings on the copies' input nodes), so the bench exited 1 and the fault could not be judged at tt. The deck holds only the 17 samplers on their ramp sources and clocks. The fault reaches it only through the ramp's common mode, which the cml2cmos offset run measures at dp - dn: 511.456 mV with the fault against 511.460 mV without it. The same deck 4 µV higher converged with KLU and gave the figures of every earlier run.

Fix: the sampler offset deck falls back to the Sparse solver when KLU finds no operating point, as the front-end pulse runs already did (`spice.run_or_sparse`). With the fault planted, the tt run then printed a timing margin of −0.006 UI against the row's 0.04 (0.258 UI without the fault), and the sampler offsets read the same as the unfaulted run's KLU deck (worst seed −9.89 mV, sigma 6.17 mV). Decks that converge with KLU are unchanged.
