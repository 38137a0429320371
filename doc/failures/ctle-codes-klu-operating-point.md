# KLU operating point of the front end with both CTLE stages

With both stages and the boost switches off, the front-end transient at tt over the 8 dB trace stopped at its operating point under KLU (singular matrix at the stage 1 tail's drain, then "Transient op failed"), while the same deck with the Sparse solver converged. The same happened at ss over the 13 dB trace at code 3 during the code sweep.

The sweep now reruns a deck with Sparse when KLU finds no operating point and says so in its output. The lane decks start from node sets of their own and were not run here, so whether they meet the same failure is not known.
