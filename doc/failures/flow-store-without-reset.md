# Flow: elastic buffer words without reset

The elastic buffer's 16 words of 17 bits were each reset, so every bit was placed as a DFFASRHQNx1 with a reset pin on the write domain's reset net and a tie cell on its set pin. The words need no reset, because the reader starts only on words already written, so the write was moved to a process of its own without reset, to give the router fewer pins and tie cells.

The reset test printed no unknown output (1088 bits checked) and the logic bench passed all 22 cases. In the flow, synthesis mapped the 272 bits to DFFHQx4 rather than to the smaller DFFHQNx1 and an inverter, so the logic grew from 8245 to 8289 cells at the same area, clock-tree synthesis took 350 CPU s in place of 50, and the first detailed-route pass left 2101 violations against 1872 (runs `/work/runs/flowinv/nores` and `/work/runs/flowinv/base` side by side on three threads each). The change was dropped before the later passes. Keeping DFFHQx4 out of synthesis would need a flow setting of its own, and the first pass's violations are spread over many cell types (see the note "Flow: 20 CPU minutes not reached"), so it was not tried.
