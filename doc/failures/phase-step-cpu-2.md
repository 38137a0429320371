# Phase-step tail cut with stop and resume aborted at iref_src

A phase-step run ends with a fixed tail of 2.45 ns after burst 2, long enough for the last bit to reach the word outputs wherever the word clock falls. At tt with code 460 the word holding the last bit is read about 0.8 ns after burst 2 ends, so most of the tail is simulated for nothing.

The step's run was given ngspice breakpoints in its control block. The transient halted at the first point after burst 2's end plus 2.5 UI with wck low, resumed to halt at the next wck rise, and resumed again to halt 0.45 ns later (the word read delay and its margin), with each resume guarded so that a finished run is never started again. The steps started from the shared run, as the sweep does now.

The run was `python3 benches/phase_step.py --corner tt --code 460 --steps 0.0,0.5,0.95`, and the same with `--fine --steps 61.75,63.75,-61.75` (schematic, while another job loaded the machine). Steps 0.00 UI, +61.75 ps and -61.75 ps passed with every figure of their recorded whole runs, ending near 7.7 ns instead of 9.3 ns at 64 to 70 CPU s. Steps 0.50 UI, 0.95 UI and +63.75 ps stopped on the second resume with a time step too small at `iref_src` (2.5e-24 s, at the wck rise where the run had halted). The failure repeats at the same point on a rerun of the same deck, with the last halt changed to a wck fall (no `let` and no `$&` in the control block), and with the breakpoints deleted one by one instead of with `delete all`. So the resume itself fails and not the commands around it. The cause inside ngspice was not found. The node is the one at which a maximum time step above 2 ps fails in the lane.

Fix: no resume. The step is run in two parts instead. The first part stops 2.5 UI after burst 2 with every node kept, the time of the next wck rise is worked out from the ck0 edges and the ring's free-running period, and the second part starts from the first part's end and stops at that word's read.
