# Mismatch bursts on the phase-step sweep's plan cost three CPU minutes a seed

The mismatch bench's burst run was first built on the phase-step sweep's plan at a 0.5 UI step (8 preamble and 8 PRBS7 bits a burst, a 16 UI gap, 9.3 ns at most) with demux E kept whole, because its draws belong to the seed. At ff, seeds 1 and 3 (codes 635 and 463, the codes that the bench's bring-up found for them) each took 197 CPU seconds. The operating point of that deck found a singular matrix at an internal node of demux E (the drain of `xlane.xdme.nnwd1_sk`, on a word output that nothing else loads in the reduced lane) and needed source stepping. The time step then sits at the lane's 2 ps maximum throughout, and the device models' load takes 92% of the analysis time, so the cost follows the simulated time and the device count.

Demux E is now cut to its clock pins, with its clock inverters and the merged gates of its pass devices carrying the seed's draws, as the ring deck cuts the demuxes. The same two seeds then took 140 CPU seconds each, with the same verdicts and the widest `hps` and `hps_late` pulses within 0.001 ps. The plan was then shortened so that every judged bit lies in the two words after the divider's first (4 and 6 PRBS7 bits, a 4 UI gap), and the run stops at the third word clock rise instead of 2.5 ns after the last bit.

The runs were made with `benches/ring_mismatch.py`'s burst run alone at ff on the schematic, from the cells of commit 47aaab2.

With the shortened plan, the whole bench at ff (`signoff sim signoff/lane.toml ring_mismatch --corner ff`, same cells) spent 27.5 CPU minutes on the bursts of its 16 seeds, 1.72 a seed, and 50.7 CPU minutes in all against 24.6 before the bursts. That is still above the one CPU minute a seed aimed for. The run cannot stop before the third word clock rise plus the lane's 0.3 ns read delay (about 5.8 ns), and the seeds whose ring stopped ran the whole tail. Starting every seed from one lead-in run as drawn would save about an eighth more, and a 3 ps maximum step about a fifth, though in the phase-step sweep's trial at tt that step moved the sampling edges by 0.7 ps.
