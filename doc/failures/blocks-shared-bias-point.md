# One shared bias point for every block deck

The block decks were to share one operating point of the bias block, the DAC and the front end, solved once per bench run at code 512 with the driver idle and given to every deck as `.nodeset` cards. It was tried in the model bench at tt (schematic, `python3 benches/model.py --corner tt --cores 2` on fbbc302 and again with the shared point) and dropped, because no deck both kept its figures and got cheaper.

| Deck | Own operating point | From the shared point |
|---|---|---|
| Bias and DAC before each ring and clock-path run | 380 Newton iterations, 0.5 CPU s | 0.04 CPU s, but the replica at code 256 ran at 3.4847 GHz against 3.4854 GHz |
| cml2cmos offsets, 17 copies, 5 ps step | 50 CPU s | 294 CPU s |
| Idle run of the pulse response | 19.4 CPU s, 403 iterations of its 4,747 in the operating point | 18.5 CPU s, with 3.0 CPU s for the shared point itself |

The ring moved because the two operating points of the bias differed by 9 µV on `vbn`, 11 µV on `vbp` and up to 52 µV inside the DAC, all within ngspice's convergence tolerance. The starving devices run in weak inversion and the bias lines take nanoseconds to settle from their starting values, so a ring run of 2.2 ns follows the starting point, and the code found could move by one. The ring, clock-path and reset-state runs therefore solve their own bias from scratch as before, which reproduces the ring curve exactly.

The cml2cmos deck starts near the driver's mid-point with 0.7 mA of steering, far from the idle point given, and its gmin and source stepping took six times as long with the cards in place. The three pulse runs saved less than the shared point cost, and they moved the eye height from 320.044 to 320.043 mV. Each deck keeps its own operating point.
