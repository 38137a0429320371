# Block decks at a larger time step

Every block deck takes nearly all of its time points at its 2 ps maximum step, so the step sets the time points. The saved decks of a model bench run at tt on fbbc302 (schematic, `python3 benches/model.py --corner tt --cores 2`) were run again with a larger maximum step and read by the bench's own functions.

| Deck | Maximum step | Time points | CPU (s) | Result against 2 ps |
|---|---|---|---|---|
| cml2cmos offsets, 17 copies | 10 ps | 619 | 37 | trip points moved by up to 14 µV |
| cml2cmos offsets, 17 copies | 5 ps | 1,208 | 50 | trip points moved by up to 2 µV, sigma 5.07121 to 5.07118 mV |
| Sampler offsets, 17 copies | 10 ps | | | stopped at 30 ps with a time step too small at `xs1.sq` |
| Sampler offsets, 17 copies | 4 ps | | | stopped at 0.15 ns with a time step too small at `xs0.sqb` |
| Pulse run | 5 ps | 888 | 9 | `dp - dn` moved by up to 14.6 mV |
| Idle run | 20 ps | 23 | 7 | timing margin 0.236898 to 0.236857 UI |

The 2 ps cml2cmos deck took 99 CPU s. Its steering ramps are slow, so only that deck moved to 5 ps. The sampler's SR latch regenerates within a few picoseconds and stops the run at larger steps, and the pulse runs need 2 ps for their 25 ps edges. The idle run's wave is flat to 24 µV, but that small start-up step is part of what the pulse run subtracts, so the idle run keeps the pulse run's step. The ring and clock-path runs stay at 2 ps as well (see "Ring mismatch runs at a larger time step").
