# Setup slack lost in the burst detector's run length

The CI run of 5f7b7db, whose logic differs from the one before only by the two-bit `boost` register, routed the logic with no violation but missed setup at the slow corner by 39.7 ps (`flow_setup`), against +37 ps before. The worst paths ran in the word-clock domain from `burst_detect`'s `position` register through the aligned word's barrel shift and the run-length count into `last_run` (1203 ps of logic against a 1200 ps period with the derate). The register only moved placement and synthesis, and the path had too little slack to absorb it.

The run lengths of the aligned word were written as a chain of 15 increments, which synthesis built as a ripple of adders and full adders (about half of the failing path). They are now priority encoders: the run length is the position of the first bit that differs from the run's first bit, or 16. The two forms agree on every one of the 65536 words (checked exhaustively by a script), and the logic bench (22 cases) and the reset test pass with the new form.

That change did not recover the slack. In the CI run of b500243 the slow corner missed setup by 59.6 ps, and the worst path had moved to start at the search register (`search_from`), through the preamble search, the shift of the candidate word and its trailing run into `last_run` (43 cells). The burst detector's start-of-burst step was one long chain in one word-clock cycle.

The next attempt (18165ce) split it over two cycles. The search result (`found` and `start`) is registered, and the alignment runs one word later on the same three raw words, which are kept one cycle longer (`raw_oldest`). The end-of-burst test also compares the leading run with the bits still needed, computed from registers, in place of an adder after the shift. Every output of the detector comes one word later and is otherwise the same, so the detector's `burst_valid` now rises three word-clock cycles after the raw word that holds a burst's first bit, against two. The flow bench run on the logic of 18165ce (3 cores, routed layout with OpenRCX parasitics) met setup with 118.4 ps at the slow corner and 660.3 ps at the fast one, met hold with 52.2 ps and 22.4 ps, and left no routing violation. The worst setup path is now in the reference-clock domain, and the detector's worst, from `position` through the search into `start_held`, has 154 ps. No CI run has been made on this logic.
