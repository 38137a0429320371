# Supply ammeters stalled KLU in the lane deck

To split the lane's energy by block, every block group of the lane top was given its own supply net, fed from the lane's vdd through a zero-volt source. The lane deck at tt and code 460 (schematic, starting from the same initial conditions as the lane bench) then stalled with KLU. It ran the first nanosecond at the usual 2 ps step and about 3.5 Newton iterations a time point, but at 1.24 to 1.36 ns, when the first bits of burst 1 reach the samplers, the time step fell to femtoseconds and the run had not reached 2 ns after 10 CPU minutes. Without the ammeters the same deck reaches 3.5 ns in 56 s.

With one group on its ammeter at a time and the others on vdd, the front end, the clock path, the samplers and the demuxes ran normally, but the divider alone and the replica alone each stalled at the same place. With all eleven ammeters and the Sparse solver, the deck ran to 1.6 ns at the usual step (848 time points, as without the ammeters), and `.options abstol=1e-9` did not help KLU. The stall therefore comes from KLU's factorization with the extra branch equations and not from the currents' convergence.

The lane deck now runs on Sparse. Over the first 3.5 ns at tt and code 460, Sparse with the ammeters took the same 1833 time points as KLU without them, every saved node voltage stayed within 0.09 mV of the KLU run, and the supply energy differed by 2 parts per million. The phase-step, ring-mismatch and replica-match decks read no block current, so they take the lane top with the ammeters removed and every block back on vdd, exactly the netlist they ran before, and keep KLU.
