# Replica started with uic ran 19% slow

A replica run started with `uic` from the bias block's operating point gave a divided period of 2372 ps at code 707, where the same code had given 2000 ps from a full operating point. With every node at ground under `uic`, the charge drawn through the gate capacitance of about 800 starving fins moved `vbp` from 0.378 V to 0.394 V, and the 2 pF decoupling with a 16-fin master at 12 µA takes several nanoseconds to recover. Setting every node, device internals included, with `uic` did not remove it.

The replica now runs from its own operating point (found first with source stepping, then passed as `.nodeset`), and the lane from held initial conditions (see `lane-operating-point.md`).
