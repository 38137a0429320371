# Ring mismatch runs from the settled rings as drawn

A trial bench started every seed's ring run from the settled rings as drawn, so that the run needs no start-up from the held reset. The runs lasted 1.28 to 1.43 ns, and their operating points took gmin stepping alone. On seed 1 at tt a ring run fell from 119 to 84 CPU s under the same load, and every row held at tt and ff.

The bench itself moved only from 4.04 to 3.65 CPU minutes a seed at tt and from 4.20 to 4.11 at ff, on a busy machine. The ring runs of the seeds were still the whole lane, two or three of them a seed, and the 8 ns run of the rings as drawn that gives the settled state had to finish before any seed could start. The ss corner was not finished.

The trial was dropped and is not in the bench. The cost a ring run is in the devices it evaluates at every time point, and the lighter ring deck of "Ring mismatch bench on clock-pin loads" reaches further without a change of start.
