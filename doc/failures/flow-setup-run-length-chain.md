# Setup slack lost in the burst detector's run length

The CI run of 5f7b7db, whose logic differs from the one before only by the two-bit `boost` register, routed the logic with no violation but missed setup at the slow corner by 39.7 ps (`flow_setup`), against +37 ps before. The worst paths ran in the word-clock domain from `burst_detect`'s `position` register through the aligned word's barrel shift and the run-length count into `last_run` (1203 ps of logic against a 1200 ps period with the derate). The register only moved placement and synthesis, and the path had too little slack to absorb it.

The run lengths of the aligned word were written as a chain of 15 increments, which synthesis built as a ripple of adders and full adders (about half of the failing path). They are now priority encoders: the run length is the position of the first bit that differs from the run's first bit, or 16. The two forms agree on every one of the 65536 words (checked exhaustively by a script), and the logic bench (22 cases) and the reset test pass with the new form.

That change did not recover the slack. In the CI run of b500243 the slow corner missed setup by 59.6 ps, and the worst path had moved to start at the search register (`search_from`), through the preamble search, the shift of the candidate word and its trailing run into `last_run` (43 cells). The burst detector's start-of-burst step is one long chain in one word-clock cycle. The next attempt is to split it across two cycles or to compute the candidate's run lengths from the span at every position in parallel. Until then `flow_setup` stands on the pending list.
