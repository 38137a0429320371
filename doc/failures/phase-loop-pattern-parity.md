# Phase cases saw half the boundaries

The testbench first advanced the idle bits ahead of each burst by 5, as for its own bursts. With a pattern of two bursts, the first burst then always started after an even count and the second after an odd one, so every pattern bit always fell on the same sampler and the edge sampler saw only half of the boundaries. The long-runs case, whose one-bit runs were a little early and a little late in turn, read 40 more early votes than late in its first window and stepped the trim to 17.

The idle count now changes once a pass over the pattern, so every second pass puts each bit on the other sampler. The long-runs pattern also balances its one-bit runs on even and odd bits separately. The case then reads −10, 8 and −4 and holds the trim at 16.
