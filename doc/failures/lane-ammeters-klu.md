# Supply ammeters stalled KLU in the lane deck

To split the lane's energy by block, every block group of the lane top was given its own supply net, fed from the lane's vdd through a zero-volt source. The lane deck at tt and code 460 (schematic, starting from the same initial conditions as the lane bench) then stalled with KLU. It ran the first nanosecond at the usual 2 ps step and about 3.5 Newton iterations a time point, but at 1.24 to 1.36 ns, when the first bits of burst 1 reach the samplers, the time step fell to femtoseconds and the run had not reached 2 ns after 10 CPU minutes. Without the ammeters the same deck reaches 3.5 ns in 56 s.

With one group on its ammeter at a time and the others on vdd, the front end, the clock path, the samplers and the demuxes ran normally, but the divider alone and the replica alone each stalled at the same place. With all eleven ammeters and the Sparse solver, the deck ran to 1.6 ns at the usual step (848 time points, as without the ammeters), and `.options abstol=1e-9` did not help KLU. The stall therefore comes from KLU's factorization with the extra branch equations and not from the currents' convergence.

The lane deck now runs on Sparse. Over the first 3.5 ns at tt and code 460, Sparse with the ammeters took the same 1833 time points as KLU without them, every saved node voltage stayed within 0.09 mV of the KLU run, and the supply energy differed by 2 parts per million. The phase-step, ring-mismatch and replica-match decks read no block current, so they take the lane top with the ammeters removed and every block back on vdd, exactly the netlist they ran before, and keep KLU.

## Group sources at the testbench

The ammeters were then taken out of the lane top. Every block group's supply net is now a port of the lane subcircuit, and the lane testbench feeds each port from its own source to ground (`Vdd_ring vdd_ring 0 {vdd}` and ten more), so no zero-volt source sits in series with another. The bench reads each group's current from its own source and takes the whole supply as the sum of the eleven, which ngspice forms after the run (`let ivdd`). The decks that read no block current tie every port back to vdd and keep exactly the netlist they ran before.

The first 3.5 ns of the tt lane deck at code 460 (the deck of the Sparse run in `build/cpu/lane_tt`, same initial conditions, run in `build/exp` of this branch, load average 2 to 5 on 8 cores) gave:

| Deck | Solver | Time points | Rejected | Newton iterations | CPU |
|---|---|---|---|---|---|
| Eleven group sources to ground | KLU | 1833 | 0 | 6869 | 58.6 s |
| Zero-volt ammeters in the lane top | Sparse | 1833 | 0 | 6861 | 69.0 s |
| Every block on vdd, no ammeters | KLU | 1833 | 0 | 6830 | 63.6 s |

KLU ran through 1.25 ns at the usual step with the group sources, so the stall came from the zero-volt sources in series between vdd and the group nets and not from the extra branch equations as such. Every saved node voltage of the group-source run stayed within 0.14 mV of the Sparse run with the ammeters, the charge drawn by the groups differed from that of the Sparse run's vdd by 0.3 parts per million, and each group's charge agreed with its ammeter's within 2.2 parts per million (the divider, the smallest group). The lane deck is back on KLU.

