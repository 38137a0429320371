# Logic flow

The receiver logic (`rx_logic` and the modules below it in `rtl/`) is taken from SystemVerilog to a routed layout by the stock OpenROAD flow of the ASAP7 platform. It is the only layout of the project on this PDK. The flow is driven by `flow/config.mk` and `flow/constraints.sdc`. The routed design is then timed again at the slow and fast corners, one corner per OpenROAD session, with the 5% on-chip-variation derate applied.

## Running the flow

You run the flow with the `flow` bench:

```
python3 benches/flow.py --folder build/flow/run
make flow
```

`make flow` also writes the image below to `doc/plots/routed_logic.png`. The bench works in `orfs/` under its folder (or under `$SIGNOFF_DIR` in sign-off), empties it before each run and never writes into `$FLOW_HOME`. It needs `make`, `openroad`, `yosys`, `klayout` (the flow writes its GDS with it) and `$FLOW_HOME`. It runs the flow's tools on eight threads unless you give `--cores` (or set `NUM_CORES`).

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
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 55%, 0.65 | A first run at 45% used under 30% of M2 and M3 in global routing |
| `ABC_CLOCK_PERIOD_IN_PS` | 1200 | The fastest clock |
| `OR_SEED` | 1 | The router is the only seeded step |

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

The figures below come from one run of `python3 benches/flow.py --folder build/flow/run --cores 2` on two threads, with the settings and constraints as committed. They are from the routed layout, with OpenRCX parasitics extracted by the flow. A second run on eight threads (`--cores 8`, while six ngspice runs shared the machine) routed to the same result: the same violation count after each detailed-route iteration (1952, 191, 97, 1, 1, 0), the same cell count and area, and the same four slacks to the last printed digit. It took 2273 s wall and 5514 s CPU, with detailed routing at 22 min wall.

| Figure | Slow | Fast | Worst | Row |
|---|---|---|---|---|
| Detailed-route violations | | | 0 | `flow_violations`, at most 0 |
| Worst setup slack | 0.0261 ns | 0.5818 ns | 0.0261 ns | `flow_setup`, at least 0 |
| Worst hold slack | 0.0505 ns | 0.0211 ns | 0.0211 ns | `flow_hold`, at least 0 |
| Derate applied | 5% | 5% | 5% | `flow_derate`, at least 5 |

| Figure | Value |
|---|---|
| Cells, without fill and tap cells | 10064, of which 1085 LVT |
| Flip-flops | 1153 |
| Cell area | 1255 µm², 63% of the core |
| Run time | 2488 s wall, 4434 s CPU |
| Detailed routing | 27 min wall, 51 min CPU, 4.1 GB peak |

The worst setup path runs in the burst detector from `detector.search_from[2]` to `detector.last_run[4]` at the slow corner, through the preamble search and the run-length count. The worst hold path is a synchroniser's second stage in `frequency_loop` at the fast corner. Every other path of the `wck` domain has more slack.

Detailed routing takes most of the run time. Its first iteration leaves 1952 violations on this design, and five more iterations clear them.

## Routed logic

![Routed logic](plots/routed_logic.png)

The image shows the routing metals M2 to M7 of the final GDS from the run above, without the cells' own layers. `make flow` writes it with `flow/plot.py` in KLayout.

## Layout fault

`tests/faults/layout_route_iterations.patch` is a deliberate test bug. It adds `DETAILED_ROUTE_END_ITERATION = 1` to `flow/config.mk`, a setting that shortens trial runs. The detailed router then stops after its iterations 0 and 1 and leaves their violations in the layout. Sign-off plants it in a copy of the project and expects the `flow_violations` row to fail.

The patch was applied with `patch -p1` to a clone of the project and `signoff sim signoff/lane.toml flow` was run there on two cores. The bench completed and printed `route_violations = 191` against the row's 0, so `flow_violations` was missed. The other three rows were met (setup 0.0268 ns, hold 0.0211 ns, derate 5%). That run took 2190 s wall and 3889 s CPU.
