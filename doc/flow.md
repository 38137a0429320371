# Logic flow

The receiver logic (`rx_logic` and the modules below it in `rtl/`) is taken from SystemVerilog to a routed layout by the stock OpenROAD flow of the ASAP7 platform. It is the only layout of the project on this PDK. The flow is driven by `flow/config.mk` and `flow/constraints.sdc`. The routed design is then timed again at the slow and fast corners, one corner per OpenROAD session, with the 5% on-chip-variation derate applied.

## Running the flow

You run the flow with the `flow` bench:

```
python3 benches/flow.py --folder build/flow/run
make flow
```

`make flow` also writes the image below to `doc/plots/routed_logic.png`. The bench works in `orfs/` under its folder (or under `$SIGNOFF_DIR` in sign-off), empties it before each run and never writes into `$FLOW_HOME`. It needs `make`, `openroad`, `yosys` and `$FLOW_HOME`, and `klayout` for the plot. It runs the flow's tools on eight threads unless you give `--cores` (or set `NUM_CORES`), with `OMP_WAIT_POLICY=PASSIVE` so that idle threads sleep rather than spin while the transistor benches share the cores.

The flow stops at its final report, which writes `6_final.odb` and the OpenRCX parasitics. No row reads the GDS, so the bench has KLayout merge it only when you ask for the plot (`--plot`). After the flow the bench prints the wall and CPU time of every stage from the stage logs, and at the end `flow_cpu_s` and `cpu_minutes`, the CPU of the flow and both timing sessions with every child process included.

The bench reads each figure from a tool report or log. It exits non-zero when a tool is missing, the flow fails, a report is missing or a figure can't be parsed.

| Figure | Source |
|---|---|
| `route_violations` | Last `Number of violations` of the detailed-route log, which must also reach `Complete detail routing` |
| `setup_slack_ns`, `hold_slack_ns` | Worse of `report_worst_slack -max` (or `-min`) at the slow and fast corners, in the time unit of `report_units` |
| `derate_pct` | Smaller side of the `set_timing_derate` lines that OpenSTA writes back with `write_sdc` after loading the constraints |
| `cells`, `area_um2` | `report_cell_usage` less fill and tap cells, and `report_design_area`, at the slow corner |

The timing step loads `6_final.odb` with the parasitics that OpenRCX extracted in the flow (`6_final.spef`), reads `flow/constraints.sdc`, propagates the clocks and reports both slacks. The path reports are kept in `orfs/timing/slow/` and `orfs/timing/fast/`.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | The RTL uses SystemVerilog that Yosys's own reader does not take |
| `CORNER` | WC | Synthesis at the slow corner. The platform default is the fast one |
| `CORNERS` | slow fast | Repair sees both extremes (`WC_NLDM_LIB_FILES` and `BC_NLDM_LIB_FILES`) |
| `ASAP7_USE_VT` | RVT LVT | LVT cells are allowed on the long paths of the `wck` domain |
| `HOLD_SLACK_MARGIN` | 20 ps | Hold is repaired to 20 ps rather than to zero |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45%, 0.55 | Room for the repair buffers and the router. Global routing then uses under 30% of M2 and M3 |
| `DETAILED_ROUTE_ARGS` | `-or_seed 1 -no_pin_access -verbose 1 -drc_report_iter_step 5` | The detailed router uses the pin access that global routing computed, rather than computing it a second time |
| `SKIP_REPORT_METRICS` | 1 | The stage metric reports feed no row, because the bench times the routed design itself |
| `ABC_CLOCK_PERIOD_IN_PS` | 1200 | The fastest clock |
| `OR_SEED` | 1 | The router is the only seeded step |

Note that `DETAILED_ROUTE_ARGS` replaces every argument that the stock script would build, so `DETAILED_ROUTE_END_ITERATION` and the other detailed-route variables have no effect. An iteration limit must be written into `DETAILED_ROUTE_ARGS` (`-droute_end_iter`).

Skipping the metric reports leaves every stage's database unchanged. Up to and including global routing, the stage databases of a run with and without the reports had the same SHA-1 (runs `/work/runs/flow/A` and `/work/runs/flow/C`).

## Constraints

The SDC is in ps and fF, as the ASAP7 Liberty files are.

| Clock | Port | Period | Basis |
|---|---|---|---|
| `refclk` | `refclk` | 2000 ps | 500 MHz reference |
| `wck` | `wck` | 1200 ps | Main ring / 8 |
| `rep_div` | `rep_div` | 1200 ps | Replica ring / 8 |

`wck` is nominally 500 MHz, but the bring-up search can set any code of the DAC. The fastest ring in the crossed-corner runs (`make crossed-corners`, schematic) is 6.595 GHz at code 1023, so `wck` and `rep_div` can reach 824 MHz. Both are timed at 1200 ps (833 MHz) for this reason.

| Ports | Clock | Input or output delay (max, min) |
|---|---|---|
| `qa`, `qb` | `wck` | 300 ps, 20 ps. The demux loads its word on the same `wck` edge, so the word changes one clock-to-q after it. Both are budgets, since the demux's clock-to-q into the logic is not measured |
| `reg_addr`, `reg_wdata`, `reg_write` | `refclk` | 400 ps, 0 |
| `reg_rdata`, `rx_word`, `rx_valid`, `burst_valid`, `cal_fail`, `cal_done` | `refclk` | 400 ps, 0 |
| `code`, `ring_rst`, `bias_en` | `refclk` | 400 ps, 0. They go to the DAC and the ring resets, which follow them over many cycles |

The inputs are driven by a `BUFx2` and every output carries 2 fF. The derate is `set_timing_derate -early 0.95` and `-late 1.05` on cell and net delays of clock and data paths alike.

### Clock-domain crossings

Every crossing between the three clocks has an exception. A crossing without one would be timed as a synchronous path between the nearest edges of the two clocks, which can be 400 ps apart, so it shows in the path reports as a short budget and is not hidden.

| From | To | Exception | Reason |
|---|---|---|---|
| `wck` Gray counts (`main_counter`, `data_counter`) | First synchroniser stage in `frequency_loop` | Max delay 1200 ps without clock latency, no hold check | Only the skew between the bits of a Gray bus matters. It must stay below one period of the faster clock so that a synchroniser never catches two bits in transition |
| `rep_div` Gray count (`replica_counter`) | First synchroniser stage in `frequency_loop` | Same | Same |
| Elastic buffer's write pointer (`write_gray`) | `elastic_buffer.gray_meta` | Same | Same |
| Elastic buffer's store | Every `refclk` register | Same | A word is written on the same `wck` edge as its pointer and is read only after the pointer has passed two `refclk` flops, so its bits get the pointer's bound |
| `detector.burst_valid` | `burst_valid_synchroniser` first stage | Same | Single-bit synchroniser. The bound keeps the wire short |
| `bring_up.detect_enable` | `enable_synchroniser` first stage | Same | Same |
| `registers.end_run` | `end_run_synchroniser` first stage | False path | `end_run` is written only while no burst arrives, and its bits cross one by one |
| `rst_n` | Reset synchronisers | False path | Reset is asserted asynchronously and released through two flops in each domain |

## Results

With the phase loop (`phase_train`, its two bus synchronisers, the trim registers and the `qe` and `trim` ports), `python3 benches/flow.py --cores 4 --folder build/flow_run` on the logic of f2d33f6, on four threads with no other run on the machine, gave the figures below. They are from the routed layout with the OpenRCX parasitics extracted by the flow.

| Figure | Slow | Fast | Worst | Row |
|---|---|---|---|---|
| Detailed-route violations | | | 0 | `flow_violations`, at most 0 |
| Worst setup slack | 0.0748 ns | 0.6101 ns | 0.0748 ns | `flow_setup`, at least 0 |
| Worst hold slack | 0.0469 ns | 0.0204 ns | 0.0204 ns | `flow_hold`, at least 0 |
| Derate applied | 5% | 5% | 5% | `flow_derate`, at least 5 |

| Figure | Value |
|---|---|
| Cells, without fill and tap cells | 11453 |
| Cell area | 1469 µm², 51% of the core |
| Detailed-route violations after each pass | 2387, 148, 92, 0 |
| Run time | 681 s wall, 30.3 CPU minutes (1820 CPU s) |

The worst setup path at the slow corner now runs in the `wck` domain from `phase_loop.closed_late[0]` through the early count, the balance and the step into `phase_loop.trim[4]`. The worst hold path is the second stage of `trim_status_synchroniser` at the fast corner, 0.5 ps below the worst `frequency_loop` synchroniser stage of the same run.

The figures below come from the flow bench run on the logic of 18165ce, in which the burst detector's preamble search is registered, `python3 benches/flow.py --cores 3 --folder build/flow_18165ce` on three threads with the settings and constraints as committed. Two other benches running ngspice shared the machine's 8 cores. The figures are from the routed layout with the OpenRCX parasitics extracted by the flow, and no schematic is involved.

| Figure | Slow | Fast | Worst | Row |
|---|---|---|---|---|
| Detailed-route violations | | | 0 | `flow_violations`, at most 0 |
| Worst setup slack | 0.1184 ns | 0.6603 ns | 0.1184 ns | `flow_setup`, at least 0 |
| Worst hold slack | 0.0522 ns | 0.0224 ns | 0.0224 ns | `flow_hold`, at least 0 |
| Derate applied | 5% | 5% | 5% | `flow_derate`, at least 5 |

| Figure | Value |
|---|---|
| Cells, without fill and tap cells | 9742 |
| Cell area | 1237 µm², 50% of the core |
| Detailed-route violations after each pass | 1917, 163, 87, 0 |
| Run time | 845 s wall, 30.2 CPU minutes (1811 CPU s) |

The worst setup path at the slow corner now runs in the `refclk` domain, from `frequency_loop.main_centre[0]` to `frequency_loop.target[15]`. The worst `wck` path runs from `detector.position[3]` through the preamble search into `detector.start_held[2]` with 154 ps of slack. The worst hold path is still a synchroniser's second stage in `frequency_loop` at the fast corner. Of the run time, detailed routing took 514 s wall and 1328 CPU s, and global routing 79 s and 202 CPU s.

### Run C

The figures below come from run C, before the `boost` register and the registered preamble search, `python3 benches/flow.py --folder /work/runs/flow/C/run --cores 1` on one thread, with the settings and constraints as committed, while other simulations kept the machine's load near 9 on 8 cores. They are from the routed layout, with OpenRCX parasitics extracted by the flow.

| Figure | Slow | Fast | Worst | Row |
|---|---|---|---|---|
| Detailed-route violations | | | 0 | `flow_violations`, at most 0 |
| Worst setup slack | 0.0370 ns | 0.5823 ns | 0.0370 ns | `flow_setup`, at least 0 |
| Worst hold slack | 0.0510 ns | 0.0204 ns | 0.0204 ns | `flow_hold`, at least 0 |
| Derate applied | 5% | 5% | 5% | `flow_derate`, at least 5 |

| Figure | Value |
|---|---|
| Cells, without fill and tap cells | 10074 |
| Cell area | 1257 µm², 51% of the core |
| Detailed-route violations after each pass | 1872, 161, 39, 0 |
| Run time | 4499 s wall, 73.1 CPU minutes |

Against the earlier settings (55% and 0.65, run on two threads in the CI run of 13a709f), the floorplan moved these printed figures: worst setup slack from 0.0261 to 0.0370 ns, worst hold slack from 0.0211 to 0.0204 ns, cells from 10064 to 10074, cell area from 1255 to 1257 µm² and utilisation from 63% to 51%. The violation count and the derate did not move. The worst setup path still runs in the burst detector at the slow corner, now from `detector.search_from[2]` to `detector.last_run[0]`, and the worst hold path is still a synchroniser's second stage in `frequency_loop` at the fast corner.

## Run time

The table gives the CPU of each stage of run C as the bench prints it. Every OpenROAD stage spends about 20 CPU seconds reading the slow and fast Liberty files of both threshold voltages before it starts, which is most of the cost of the short stages.

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| Synthesis (`1_1` to `1_synth`) | 76 | 67 |
| Floorplan, tap cells and power grid (`2_1` to `2_4`) | 123 | 118 |
| Placement (`3_1` to `3_5`) | 197 | 191 |
| Clock-tree synthesis | 93 | 91 |
| Pin access, global routing and repair | 690 | 677 |
| Detailed routing | 3127 | 3059 |
| Fill cells, final report and OpenRCX | 105 | 105 |
| Timing at slow and fast, and the bench itself | 88 | 77 |
| Whole bench | 4499 | 4385 |

The trial runs behind these settings all ran under `/work/runs/flow/` on one thread each.

| Run | Settings | What ran |
|---|---|---|
| A | 45%, 0.55, stock detailed route, metric reports on | Synthesis to global routing, stopped in the second pin access |
| A2 | Global route of run A, `-no_pin_access` | Detailed routing, stopped in pass 1 |
| B, B2 | 40%, 0.50, as A and A2 | B to global routing, B2 stopped at 30% of pass 0 |
| C | As committed | The whole bench |
| F | As committed, with the layout fault capped after pass 1 | The whole bench |

The stock flow computes pin access twice, once before global routing and again at the start of detailed routing. In run C, pin access before global routing took 446 s of wall time on one thread, and detailed routing now starts from it (`-no_pin_access`). The stage metric reports were skipped as well. Between runs A and C, which differ only in the metric reports, synthesis to clock-tree synthesis fell from 601 to 488 CPU seconds and global routing from 756 to 677.

The first two detailed-route passes set the cost of the flow. On this design the first pass leaves about 1900 violations whether the core is 45% or 55% used, so a lower density does not shorten detailed routing (see the failure note "Flow: lower density for fewer detailed-route passes"). In run C the first pass cost 20.3 CPU minutes and the second 22.6, and detailed routing as a whole 51 CPU minutes on one thread, about what it cost at 55% with its pin access included. The bench as a whole came to 73.1 CPU minutes against 79 before, which is far from the 20 aimed at (failure note "Flow: 20 CPU minutes not reached").

## Routed logic

![Routed logic](plots/routed_logic.png)

The image shows the routing metals M2 to M7 of the final GDS of the flow bench run on the logic of 18165ce (three threads, with the registered preamble search), without the cells' own layers. It was written with `make gds` in that run's work folder and `flow/plot.py` in KLayout, as `make flow` does.

## Layout fault

`tests/faults/layout_route_iterations.patch` is a deliberate test bug. It adds `-droute_end_iter 0` to `DETAILED_ROUTE_ARGS` in `flow/config.mk`, a setting that shortens trial runs. The detailed router then stops after its first pass and leaves that pass's violations in the layout. Sign-off plants it in a copy of the project and expects the `flow_violations` row to fail.

The patch was applied with `patch -p1` to a copy of the project at 2a7dbbf, and `python3 benches/flow.py --folder /work/runs/flowinv/fault/run --cores 2` was run there (run `flowinv/fault`), beside the unchanged flow on three threads (run `flowinv/base`) and other simulations, at a load of 6 to 9 on 8 cores. The bench completed and printed `route_violations = 1872` against the row's 0, so `flow_violations` was missed. The other three rows were met (setup 0.0328 ns, hold 0.0195 ns, derate 5%). The faulted run took 30.6 CPU minutes and 1231 s of wall time, against 49.6 CPU minutes for the whole flow beside it.

The fault first capped the router after its second pass (`-droute_end_iter 1`, 161 violations). That kept the two expensive passes and cost 64.7 CPU minutes on one thread (run F), no less than the whole flow, so the cap was moved to the first pass.
