# Clock path without word registers in the reset state

The clock path's own run was made lighter with `demux_front`, the demux without its word register, which loads no net of the clock path. The same subcircuit `clock_core` also solves the main clock path beside the replica in the reset state, for the runs that start the main side. With `demux_front` in that subcircuit the reset-state deck named a subcircuit it did not define, and the model bench at tt stopped at once with "the replica's operating point failed at every code tried" (`signoff sim signoff/lane.toml model --corner tt`, schematic).

The lane starts its demuxes' word registers from the reset state, so the reset state must keep the whole demux. `clock_core()` now gives the subcircuit with whole demuxes for the reset state and with `demux_front` for the clock-path run, and the clock-path run leaves the word registers' nodes out of its start. The rerun at tt printed the same timing margin (0.236895 UI), code 460 and ring curve as the clock path with whole demuxes, in 9.3 CPU minutes.
