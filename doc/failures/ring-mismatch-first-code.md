# Seed's own DAC code still left refined runs

The mismatch bench first ran every seed's rings at the code where the drawn rings reach 4 GHz. The bring-up then moved each seed by tens of codes, so the predicted curve was extrapolated far, and 8 to 11 of the 16 seeds needed a third ring run on a refined curve. The first run was moved to the code where the drawn rings would reach 4 GHz on the seed's own DAC currents, taken from the seed's DC sweep, so that the code found lies nearer the run.

On two seeds at tt (schematic, `benches/ring_mismatch.py --seeds 2`, demuxes already cut to their clock loads) the first runs were at codes 487 and 499 instead of 461, but the bring-up still found codes 524 and 521. The rings' own mismatch moves the main ring by about 2%, which is 20 to 40 codes, and the drawn slope missed the seeds' slopes (0.835 and 0.795 against 0.817) by enough to leave the predictions 0.052% and 0.038% from the runs. Both seeds needed the third run, and the bench cost 3.77 CPU minutes a seed under a load of about 10.

| Seed | First code | Code found | Refined code | Prediction at the code found | Refined curve against the run |
|---|---|---|---|---|---|
| 1 | 487 | 524 | 523 | −0.052% | +0.006% |
| 2 | 499 | 521 | 522 | +0.038% | −0.004% |

The first run stays at the seed's own DAC code, because over the 16 seeds at tt it left 3 refined seeds instead of 8. The third run is saved in another way. A refined code within one code of a run is read off the curve through the two runs, and the worst seed, with every seed read off its curve within 0.02% of it, is then run at its code, so the ring_frequency figure always comes from a run. In the 16-seed runs, seed 16 at tt was read off its curve at 4.00052 GHz and then run at 4.00053 GHz, and seed 4 at ss at 4.00130 GHz and then run at 4.00173 GHz (0.011% apart, its curve ran from the first run one code away to a run 51 codes away).
