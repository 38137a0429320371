# Capture takes more than two transitions

In `benches/realign.py --corner tt` part 2 (code 695, schematic), a burst placed 0.1 to 0.45 UI early or late against the free-running ring is compared transition by transition with the same burst placed in phase. The clock never gains or loses an edge and no pulse is narrower than 104 ps, but the realigned ph0 edge keeps part of the starting phase error. After the second transition it is still 8 ps off for 0.45 UI late and about 10 ps off for 0.25 and 0.45 UI early, and it comes within 2 ps by the third or fourth transition. In mode 2 the realignment stage toggles from the second stage after it, whose own edge still carries the ring's previous phase.

A burst that starts early can also lock with the opposite ring polarity to the in-phase burst, so its rising and falling realigned edges swap places. The bench compares against the in-phase burst only, so it reports those two cases as never captured (capture transition 11). That part of the figure is a limit of the bench, and the residual above is the real fault. Both stay open.
