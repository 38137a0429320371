Design review
=============

The first table keeps the faults found in the plan before design work (DR1 to DR10) and three cases from a second reading of the plan (C1 to C3). The second keeps the faults found in the first transistor lane (L1 to L6) and in the changed frequency acquisition (R1 to R4). The third keeps the faults found in the complete design (V1 to V7) and in the plan for the long host channel and the trained sampling phase (P1 to P4), and the faults found while the long host channel and the two-stage CTLE were built (H1 to H8). The fourth keeps the faults found in the review of the long host channel (W1 to W5). The rows T1 to T3 are faults found while the trained sampling phase was built, and the last table keeps the rows of the review of the trained phase and the plan for matching that the realignment over mismatch answers (Y1, Y5, X1). Each finding below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where the part is not built yet, the pending row named in the last column holds the finding until it is.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - About 30 to 60 ps of plain CMOS delay between the data crossing and the sampling edge does not follow the DAC code, which spreads the sampling phase by 0.2 to 0.34 UI over corners.
     - Blocks centring at ss and ff
     - Every CMOS cell of the clock path is a ``starved_inv`` or a starved gate on ``vbn`` and ``vbp``. The cml2cmos tail is a slave of ``vbn``, so it follows the DAC current.
     - ``clock_path_delay_ui`` printed by the lane bench at every corner (0.495, 0.470 and 0.514 UI at tt, ss and ff in the CI run of d1f2186). The ``centring`` row at every corner, met in that run (0.034, 0.054 and 0.047 UI).
   * - DR2
     - A replica that drives only its divider runs 1.7 to 4.5% away from the loaded main ring.
     - Blocks ring_frequency and timing_margin
     - The ``replica`` subcircuit in ``cells/lane.spice`` is a copy of the loaded main ring: its own ``mo``, ``clkbuf`` and ``div8`` where the word divider sits, the generator's select drivers (``hpsg_drivers``) and copies of the main ring's clock-pin loads (``sampler_clock``, ``demux_clock``), see V4.
     - ``make replica-match`` (main minus replica at one code, no mismatch). The ``ring_frequency`` and ``ring_seeds`` rows from the ``ring_mismatch`` bench: over 16 seeds the main ring lies within 0.030%, 0.043% and 0.040% of 4 GHz at the code found at tt, ss and ff (CI run of 8ab3221, schematic and RTL).
   * - DR3
     - Stage delay of 62.5 ps gives a 2 GHz ring.
     - Blocks every lane row
     - Stage delay is 31.25 ps, eight phases a quarter UI apart. The DAC full scale targets the 4 GHz code between 500 and 1000.
     - ``make ring-sweep`` at tt, ss and ff.
   * - DR4
     - A ring edge that meets the start of the hold at a 0.5 UI burst step can be cut into a runt that two clock buffers resolve differently.
     - Likely to cost prbs_typical and prbs_corners
     - The hold is a regenerative cross-coupled latch. Both demuxes and the word divider are clocked from ``ck0`` and its complement from the same ``clkbuf``. Sampler B's output is retimed by ``ck0`` in the first flop of its demux.
     - The lane at exactly 0.5 UI (``prbs_typical``). ``make realign`` case 3 (narrowest clock pulse). ``make phase-step-sweep``: a reduced lane from the cml2cmos to the demuxes with the step from 0 to 1 UI in 0.05 UI steps (``doc/phase_step.md``). On the present cells it ran whole at tt, ss and ff (63 runs at the codes the lanes found), with no wrong bit, no missing or extra edge and no clock pulse under 101 ps. The 2 ps steps from 0.35 to 0.65 UI ran at tt (38 runs, all pass); at ss and ff they wait on pending row ``phase_step_sweep``.
   * - DR5
     - A 10-bit burst-end rule seen through words of arbitrary alignment leaves burst_valid high across the gap.
     - Likely to cost logic_bench
     - ``burst_detect`` aligns each burst to a word boundary from its preamble and tags every word valid or idle. The elastic buffer carries the tag, never resets a pointer across the clock boundary, and recentres only by dropping or repeating an idle word.
     - Logic bench cases ``back_to_back`` (all 16 bit offsets, trailing runs of 0 and 6 zeros), ``walk`` (80 bursts stepped by 0.45 UI) and ``end_run_8``, ``end_run_10`` and ``end_run_15`` (``logic_bench`` row).
   * - DR6
     - A 160 UI run ends before burst 2's last word reaches the demux outputs, and a noiseless ring may never start.
     - Likely to cost prbs_bits
     - The lane run ends with a tail of 1.5 word periods plus 1.5 ns after the last bit. Both rings start in their reset state (see C1) and begin to run when ``rst`` is released at 0.1 ns.
     - ``bits_compared`` and ``pad_to_word_latency_ui`` printed by the lane bench.
   * - DR7
     - The crossing spread at the generator input moves each sampling edge, and a cml2cmos offset shifts rising against falling crossings.
     - Likely to cost centring and timing_margin
     - Crossing spread at the cml2cmos output is budgeted at 0.1 UI pp at ss. The CTLE boost is matched to the channel.
     - ``c2c_crossing_spread_ui`` printed by the lane bench at every corner. The ``model`` bench measures the cml2cmos and sampler offsets over 16 seeds at each corner and its ``timing_margin`` row uses the worst seed. The ``ring_mismatch`` bench prints both offsets for each seed and their sigma.
   * - DR8
     - A centre-tap divider cannot set the CTLE input common mode against a DC-coupled driver.
     - Likely to cost eye and boost at ss, or energy
     - The driver's back-termination goes to the receiver's supply, the centre tap is decoupled with no DC path, and the CTLE is built for 0.415 to 0.49 V.
     - ``input`` and ``ctle`` benches at every corner (the ``ctle`` bench prints ``tail_vds_mv``). ``make common-mode-sweep`` moves the driver's common mode by ±50 mV at tt, ss and ff (``doc/common_mode.md``). Every point holds its rows. The least boost is 5.96 dB at ss and −50 mV, where the tail's drain-source voltage falls to 114 mV.
   * - DR9
     - The CPU estimate left out the mismatch run.
     - Costs the 30-minute CI aim
     - The lane's code comes from the logic's bring-up on the ring curve that the block measurements give, so no transistor search runs. The mismatch run simulates both rings at one predicted code a seed, brings the logic up on curves scaled from that run and the DAC's DC sweep, and confirms the code found with a second run.
     - CI prints its wall time. The CPU time of every bench at each corner is recorded in the README.
   * - DR10
     - A 16-fin sampler input pair gives 5.3 mV sigma, not 4 mV.
     - Degrades margin
     - Sampler input pairs have at least 28 fins a side.
     - The ``model`` bench's 16-seed sampler offset at every corner, used by the ``timing_margin`` row, and the ``ring_mismatch`` bench's. Its sigma over the 16 seeds (6.2, 4.9 and 7.7 mV at tt, ss and ff in the mismatch bench of the CI run of d1f2186) is above the plan's 4 mV and stays on pending row ``offsets_above_plan``.
   * - C1
     - At power-up both lines of each ring pair can sit at equal levels, a stable state that the realignment stage cannot leave. A lane started from an initial condition hides it.
     - Blocks every lane row on silicon
     - ``mo`` has a ``rst`` port that pulls two lines of one pair low, which no equal-level state satisfies. The lane and every ring bench release ``rst`` after the bias settles.
     - ``make realign`` start-up case at tt, ss and ff, with no initial condition. The lane starts from the reset state found by an operating point (see ``doc/failures/lane-operating-point.md``) and releases ``rst``.
   * - C2
     - The model's 24-bit margin sees only the nominal ring, whose frequency error is at most 0.2%, while a mismatch seed may be 0.4% off.
     - Overstates timing_margin
     - The model applies 0.4%, the ``ring_frequency`` limit, in the worse direction of each edge.
     - ``timing_margin`` row of the ``model`` bench at every corner, and ``tests/test_link.py``.
   * - C3
     - The elastic buffer can drop the only idle word between two bursts and merge them.
     - Merges bursts
     - An idle word is dropped or repeated only when the word next to it is also idle. The buffer holds 16 words, so it can wait for such a pair.
     - Logic bench case ``fast_lone_idle`` (100 bursts, one idle word between bursts, word clock 0.4% fast).

First lane and frequency acquisition
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The starving devices run in weak inversion, so about 800 fins a ring give 1.45% sigma a ring and 2% sigma between the main ring and the replica, about 4.5% for the worst of 16 seeds.
     - Blocks ring_frequency
     - The FLL searches the code on the main ring's word clock at bring-up with the line idle, stores a replica target corrected by the main ring's error, and tracks the replica afterwards. A retrim repeats the trim.
     - Logic bench cases ``main_slow`` and ``main_fast`` (main ring 4.5% from the replica). The ``ring_mismatch`` bench at every corner over 16 seeds (``ring_frequency`` row): the main ring's worst error from 4 GHz at the code found is 0.028%, 0.043% and 0.031% at tt, ss and ff, with the main ring 2.5%, 1.7% and 3.2% sigma and up to 6.5%, 4.3% and 8.1% from the replica (sign-off run on a clone, schematic, RTL in Icarus).
   * - L2
     - One-fin DAC units in weak inversion leave steps of several LSB sigma at the carries, some backwards.
     - Blocks ring_frequency
     - The DAC has two tap strings in series above a weak-inversion reference device: a coarse tap of 31 rungs drives the output device's gate and a fine tap of 32 rungs, counted down, drives the reference device's gate, so each code adds one fine rung between the two gates and multiplies the current by about 1.0008 at tt. It is monotonic by construction: every rung carries the same current, the two trees of 62 switches carry none, and a carry moves the gates apart by a coarse rung of 31.15 fine rungs less 31. Both devices sit under low-threshold cascodes, and the short coarse rung takes back the rest of what a carry adds (``doc/failures/dac-carry-steps.md``). A first version with one string of 1023 rungs and a 2046-switch tree had the same transfer and tripled the CPU of every deck (``doc/failures/dac-tree-cpu.md``). The bias masters have 256 fins and the reference stack 64 fins, because smaller ones spread the DAC's range by more than it could absorb (``doc/failures/bias-reference-copy-spread.md``).
     - Logic bench case ``backwards_step``. The ``ring_mismatch`` bench's DC sweep of every code over 16 seeds at every corner, with the project's rows ``dac_step`` (largest step 0.074%, 0.084% and 0.075% of ring frequency at tt, ss and ff, limit 0.1%) and ``dac_monotonic`` (no backward step), from the sign-off run on a clone.
   * - L3
     - At ff the worst sampling edge lies 0.138 UI from its eye centre.
     - Misses centring at ff
     - Three attempts on the select path (``doc/failures/clock-xor-stack-memory.md``, ``clock-late-select-tap2.md``, ``clock-select-mid-size.md``). The ``hps_late`` XOR now has the gate that fires an edge next to its output, and the ``ck180`` buffer is matched to ``ck0``. The clock-path spread fell at every corner, but inside the 1010 preamble the ``hps`` XOR output does not return to the rail at ff, and ff stayed at 0.142 UI. The row was met at ff once the CTLE's degeneration capacitor went from 220 to 280 fF for the crossed corners, which matches the boost to the channel's loss and narrows the crossings.
     - The ``centring`` row at every corner (0.034, 0.054 and 0.047 UI at tt, ss and ff) and ``clock_path_delay_ui`` and ``clock_path_spread_ui`` printed by the lane (0.495, 0.470 and 0.514 UI mean, 0.087, 0.082 and 0.110 UI spread, sign-off run on a clone with the two-string DAC).
   * - L4
     - The lane costs 22 CPU minutes at tt, which with the model and mismatch benches pushes CI past 30 minutes.
     - Costs the CI aim
     - The lane deck uses the KLU solver, which cut the transient from 24.4 to 21.2 CPU minutes at tt with every figure unchanged. A larger maximum step aborted the run (``doc/failures/lane-larger-step.md``). The DAC's 2046-switch tree later tripled every deck's CPU; the two-string DAC brought the whole lane bench back to 25 to 27 CPU minutes a corner (``doc/failures/dac-tree-cpu.md``).
     - CI's wall time printed by ``.ci/run``. The CPU table in the README.
   * - L5
     - The ngspice runner, stimulus and measurements lived in ``model/``, and four unit benches kept their own edge helpers.
     - Hides the model, repeats code
     - The helpers are one package, ``sim/``, with unit tests, used by every bench. ``model/`` holds the channel, the ring curve and the link model.
     - ``tests/test_measure.py``, ``tests/test_stimulus.py`` and ``tests/test_bench_helpers.py``.
   * - L6
     - Capture takes three to four transitions, so burst 2's third bit is wrong at tt.
     - Misses the stretch row
     - Left open. The stretch row gates nothing. The select-path changes above did not change it.
     - ``prbs_second_stretch`` printed at every corner (0, 0 and 1 wrong bits after the second at tt, ss and ff). ``make realign`` part 2 was not rerun.
   * - R1
     - A tracking rule of one count finds no code for about a third of drift values, and a target taken at the main ring's own frequency adds half a step twice.
     - Blocks ring_frequency over temperature
     - The replica's target is corrected by the main ring's count over four windows, and tracking uses four-window sums with a dead band of half a step plus one count.
     - Logic bench case ``drift`` (no return to a code within 8 windows, worst main-ring error 0.087% against 0.1%).
   * - R2
     - A full-scale DAC has a step of 1/code, 0.2% at code 500.
     - Blocks the DAC row and tracking
     - The exponential DAC of L2. Its code 0 is a base current mirrored from the reference, and its 1023 steps span about 2.0 to 2.2 times that current, so 4 GHz falls mid-range at every corner and the largest step over every code and 16 seeds is 0.074%, 0.084% and 0.075% of ring frequency at tt, ss and ff.
     - The project's row ``dac_edge_codes``: over 16 seeds the code found lies at least 366, 341 and 249 codes from either end at tt, ss and ff (limit 64, ``ring_mismatch`` bench in the sign-off run on a clone). ``make dac-sweep``.
   * - R3
     - A retrim that repeats the binary search moves the live code far from the target, and with traffic it times out into a false ``cal_fail``.
     - Drops bursts, false cal_fail
     - A retrim walks one code per valid window from the present code and target. On a time-out it restores both and sets ``retrim_failed`` without raising ``cal_fail``.
     - Logic bench cases ``retrim_traffic`` and ``retrim_quiet``.
   * - R4
     - Five 2 ns runs a seed make the mismatch run cost about 43 minutes of CI, and DAC steps checked near the code found miss most of the DAC.
     - Costs the CI aim, leaves the DAC unchecked
     - The DAC's steps come from one DC sweep of every code a seed. The mismatch bench predicts each ring's frequency against code from one transient run and the swept currents, brings the logic up on those curves, and confirms the code with a second run, once more if the confirming run shows a nearer code.
     - ``cpu_minutes_per_seed`` printed by the ``ring_mismatch`` bench: 1.26, 1.22 and 1.48 CPU minutes a seed at tt, ss and ff in the CI run of 8ab3221, and 25.7, 24.9 and 30.4 for the whole bench (pending row ``ring_mismatch_cpu``). CI's wall time.

Complete design, long host channel and trained phase
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The logic bench closed its loops around a ring curve typed in from the full-scale binary DAC (4 GHz near code 696, about 0.11% a step), which the design no longer has.
     - Leaves the logic's cases unproven on the product's DAC
     - ``benches/ring_curve.py`` (``make ring-curve``) runs the replica at 14 codes over the present DAC at tt on transistors and writes ``tests/cases/ring_curve_tt.toml``, which names its run. Every logic-bench case scales from that curve and its step, and the training trace is drawn from it.
     - The ``logic`` bench: 22 cases, 0 failures, on the curve with 4 GHz nearest code 460 and 0.066% a step. ``doc/plots/training_trace.png``.
   * - V2
     - CI took about 100 of its 120 minutes and 667 CPU minutes, so no new bench fits and a 2-core host cannot finish.
     - Stops all later work
     - Lighter replica (V4), cheaper lane transient, block measurements and mismatch bench, a faster flow and cheaper faults. Every bench prints its own ``cpu_minutes``.
     - CI prints the CPU minutes of every bench run at every corner, of the faults and of the whole sign-off, and its wall time: 276.6 CPU minutes and 2568 s in the CI run of 8ab3221, against 667 and 5733 s before. The README's CPU table gives both. Pending rows ``ci_time``, ``lane_cpu``, ``block_cpu``, ``ring_mismatch_cpu``, ``flow_cpu`` and ``fault_cpu`` while a target is missed.
   * - V3
     - The untracked clock-path spread passes the plan's 0.04 UI trigger for a trained phase, and with doubled wire loads the worst sampling edge at ss lies 0.108 UI from the eye centre.
     - Misses centring once layout adds wire load
     - Edge sampler, phase trim and phase loop (not built yet).
     - Pending rows ``doubled_prbs``, ``doubled_centring`` and ``doubled_wire_centring``.
   * - V4
     - The replica's full dummy samplers, demuxes and idle generator made up most of its 998 transistors, a third of every lane and mismatch run, though only the gates on its clock pins and its select drivers set its frequency.
     - Costs CI time
     - The replica carries copies of the main ring's clock-pin loads only (``sampler_clock``, five devices each, and ``demux_clock``, four) and copies of the generator's output drivers (``hpsg_drivers``, 16 devices), all the same devices as the loads they copy. The replica has 250 transistors and the lane 1406.
     - ``make replica-match`` with ``--temp`` at code 460, tt, no mismatch: the main-to-replica ratio moves 0.00002% from 0 to 105 °C with the full dummies and 0.0011% with the clock-pin loads, within 0.01%. The ``ring_mismatch`` bench's rows at every corner.
   * - V5
     - The README and datasheet named the CI run of d1f2186 although the final commit's CI ended SIGNOFF PASS, and the cml2cmos fault patch stated its effect at code 669.
     - Docs that no longer match the design
     - The README and datasheet take their figures from the CI run named in them. The patch's header states its effect at code 460 from model-bench runs at tt with and without it (clock-path delay 0.510 to 0.788 UI, timing margin 0.237 to -0.049 UI).
     - Reading of the README, the datasheet and the patch header against that run.
   * - V6
     - The mismatch bench scaled every short ring run by the as-drawn ring's settling, while a mismatched seed's own run still drifts.
     - Small against 0.4%, unproven per seed
     - The worst seed at each corner runs on in 2 ns windows until its own period changes by less than 0.005% a window (at most ten windows, else the bench fails), and the bench prints ``ring_frequency_settled_pct`` beside ``ring_frequency_scaled_pct``.
     - The ``ring_mismatch`` bench at every corner.
   * - V7
     - With a Python that lacks the packages of ``requirements.txt``, ``make test`` stopped at its first import.
     - A newcomer cannot run the tests
     - ``make setup``, a prerequisite of ``make test``, ``make lane`` and the other bench targets, installs missing apt tools and packages as ``.ci/run`` does.
     - ``make test PYTHON=venv/bin/python`` in a fresh virtual environment installed all seven packages and passed every test.
   * - P1
     - Binary-weighted switched loads on a ring-cell node cannot give 0.01 UI steps, because each segment's own net carries 0.15 fF of wire.
     - Costs centring wherever the trained phase is needed
     - ``trim_cell``, the generator's first cell on both lines: a starved cell of eleven ring cells' current with 31 equal units of about 1 fF, each a one-fin pass gate to an NMOS and PMOS gate pair on its own net with its own wire load, grouped 1, 2, 4, 8 and 16 to ``trim[4:0]`` (``doc/trim.md``). MOS-gate loads with switched source and drain were tried and put code 16 12.6 to 18.4 ps late (``doc/failures/trim-channel-switched-loads.md``).
     - ``make trim-sweep`` at tt, ss and ff with 0.15 and 0.30 fF over all 32 codes (``doc/trim.md``): no backward step anywhere, largest step and range given there. The steps exceed 0.01 UI near code 31 and the range below code 16 is short at ss, so pending row ``phase_trim_cell`` holds them. The model's trim table is measured at codes 0, 16 and 31 in every block measurement.
   * - P2
     - Nothing on transistors reads the edge path, so swapped inputs on sampler E or a wrong ``ck90`` pass every row.
     - Costs centring on the part
     - An ``edge`` bench on transistors that compares every edge bit with its crossing against sampler E's sampling instant (``ck90`` plus the sampler's aperture delay, measured in the same run) and prints the spacing of ``ck90`` after ``ck0``, and a planted fault that crosses sampler E's inputs (``doc/edge.md``).
     - Rows ``edge_disagreements``, ``edge_compared`` and ``ck90_spacing`` of the ``edge`` bench at every corner, and the fault ``circuit_edge_sampler_inputs``, caught at every corner. The spacing misses 0.01 UI at ss and ff and stands on the pending list (T1).
   * - P3
     - The timing budget of the long host channel did not add up.
     - Leaves the long-channel centring row without a budget
     - One row for half the peak-to-peak spread of the sampling edges, ``ck90`` at 0.01 UI, a margin, and a long-channel CTLE designed for at most 0.12 UI of sampling-edge spread. The two-stage CTLE (``doc/ctle.md``) at boost code 3 gives a crossing spread at the CTLE output of 0.052 to 0.060 UI over the long channel, below the single stage's 0.072 to 0.083 UI over the 8 dB channel (``make ctle-codes``, schematic).
     - The ``lane``, ``long_lane`` and ``lane_doubled`` benches print ``sampling_edge_spread_ui`` and the trim that the phase loop found on the model's votes, and run at that trim. The lanes print ``sampling_edge_spread_ui`` (half the peak-to-peak distance of the judged sampling edges from their mean) at every corner: 0.027, 0.021 and 0.034 UI at tt, ss and ff over the long channel in the CI run of b500243, that is 0.042 to 0.067 UI peak to peak against 0.12. The long-channel rows are met at every corner (README, Results).
   * - P4
     - The lane's CPU target counted the replica's saving but not what the edge path and the second CTLE stage add, nor the transient's own cost.
     - Costs the CI aim on a small host
     - The replica keeps only the clock-pin gates (V4), and the transient, the block measurements and the mismatch bench were made cheaper before the new parts are added.
     - CPU of every bench and of the whole sign-off, printed by CI, and the README's CPU table.
   * - H1
     - The clock-path run, the pulse runs and the lane's tail stopped a fixed time after the last bit left the driver, which the 8 dB channel's 0.72 ns flight time fits. Over the long channel (1.43 ns) the last crossings had not reached the CTLE output, and the long lane stopped in its block measurements.
     - Stops the long lane
     - Every run through a channel waits for that channel's flight time beyond the 8 dB channel's (0.70 ns for the long channel). The 8 dB channel's decks are unchanged (``doc/failures/long-lane-stand-in-clock-path.md``).
     - The ``long_lane`` bench at every corner.
   * - H2
     - Behind two CTLE stages (DC gain -3.0 to -4.6 dB) and the long channel's DC loss, the cml2cmos offset ramp spanned only -17 to +16 mV at ff, and seeds near -10.7 mV never tripped.
     - Stops the model's timing margin over the long channel
     - The steering is twice as wide over the same ramp time (``doc/failures/c2c-offset-ramp-two-stages.md``).
     - The ``model`` and ``long_lane`` benches at ff, 16 seeds.
   * - H3
     - Stage 2's shelf at boost code 3 settles with a time constant of about 0.74 ns at ss, so the 2 ns CTLE impulse of the AMI views and the lanes' AMI comparison failed its tail check at 5.2%.
     - Stops the AMI views and the long lane's AMI row
     - A 4.5 ns impulse with a ridge of 1e-5 (``doc/failures/ami-impulse-window-boost-code-3.md``).
     - ``make ami-views`` at every corner and code, and ``ami_eye_agreement_pct`` of the ``lane`` and ``long_lane`` benches.
   * - H4
     - With two stages the planted fault that drops stage 1's zero (280 fF typed as 28 fF) leaves the boost at the 8 dB code at 5.84 dB at ss, above the 5 dB of ``ctle_boost``, so that row no longer catches it.
     - A planted fault that no longer fails
     - The fault is now held to ``long_ctle_boost``, where it gives 7.00 dB against 12. The boost-path fault (stage 2's 2.2 GHz capacitor placed across the middle nodes) gives 10.14 dB there.
     - Both CTLE faults in CI.
   * - H5
     - The boost code moves the gain at 4 GHz by little (12.65 dB at code 0 and 12.75 dB at code 3 at ss), because it works below 1 GHz, and codes 0 and 3 set both bits alike. A slip in the code's wiring, such as the two bits crossed between the stages, therefore moves no ``ctle`` row and no lane in CI, which run at codes 0 and 3 only.
     - A code slip would reach a line card on a trace between the two channels
     - None in the circuit. The register's read-back and reset value are checked by the logic bench, and the lanes over the trace scaled to 10 and 13 dB (codes 2 and 3) are recorded by ``make lane-losses``.
     - The ``logic`` bench's ``registers`` case and ``make lane-losses``.
   * - H6
     - Over the 8 dB channel at ff the two stages leave the sampling edges spread 0.078 UI about their mean (half the peak-to-peak distance) and the worst edge 0.093 UI from the eye centre, against the 0.055 UI of the budget's spread row and the 0.1 UI of the centring row.
     - Thin centring margin at ff until the phase is trained
     - Stage 2's middle resistor is shorted at code 0 (W2 below).
     - The ``lane`` bench at ff.
   * - H7
     - The two-bit boost register moved the logic's synthesis and placement, and the burst detector's start-of-burst chain in the word-clock domain, which had 37 ps of setup margin, missed by 39.7 ps (CI run of 5f7b7db) and, with its run lengths rewritten as priority encoders, by 59.6 ps (CI run of b500243).
     - Fails ``flow_setup``
     - The preamble search is registered, so the start of a burst takes two word-clock cycles (W1 below).
     - The ``flow`` bench.
   * - H8
     - With boost code 0 the switched-off segments of stage 2 leave nodes held only by their capacitors, and with the cml2cmos fault planted the front-end pulse runs found no operating point with KLU at ss, so the fault was not counted as caught.
     - A planted fault that cannot be judged
     - Front-end pulse runs fall back to the Sparse solver when KLU finds no operating point (``doc/failures/front-end-klu-operating-point.md``).
     - ``signoff sim`` of the ``model`` bench at ss on a copy with the fault planted: timing margin 0.0030 UI against 0.04. CI has not been rerun with the fix.

Review of the long host channel
-------------------------------

The two-stage CTLE and the long host channel were read with the CI run of 6d23d46 beside them. The plan did not change. The covering runs below are the CI run of 59aff30 on a clean clone unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The logic met setup at the slow corner with 37 ps before the ``boost`` register was added and missed it by 59.6 ps after, while ``flow_setup`` stood on the pending list.
     - A met row left failing
     - The burst detector registers its preamble search and the candidate's start, and aligns the word one cycle later from a copy of the three raw words that the search saw. ``burst_valid`` comes one word-clock cycle later. The clock, the derate, the constraints and the corners are unchanged.
     - ``flow_setup`` and ``flow_hold`` in CI. The ``logic`` bench and the ``reset`` test. The flow bench on the logic of 18165ce on three threads gave 118.4 ps of setup slack at the slow corner and 22.4 ps of hold at the fast one.
   * - W2
     - Over the 8 dB channel at ff the sampling edges spread 0.078 UI about their mean against the 0.055 UI of the budget, with the worst edge 0.093 UI from the eye centre, because stage 2 lost 2.3 dB at DC at code 0.
     - Leaves the centring row without margin at ff
     - A 192-fin switch shorts stage 2's middle resistor at code 0, driven by a NOR of the two code bits inside the cell, which raises code 0's DC gain by 2.4 to 3.0 dB. Codes 1 to 3 are unchanged (``doc/ctle.md``).
     - ``sampling_edge_spread_ui`` of the ``lane`` and ``long_lane`` benches at tt, ss and ff.
   * - W3
     - The IBIS C_comp and termination still came from the single-stage front end.
     - A board view that no longer matched the part
     - ``make ibis`` on the two-stage front end. C_comp moved by less than 0.1 fF, and vdiff is referred to the pads by the two stages' gain at code 0 and the worst sampler offset of the two-stage mismatch run.
     - ``make ibis`` at tt, ss and ff on the cells of d8b6662 (``doc/ibis.md``).
   * - W4
     - Energy at tt rose from 0.303 to 0.409 pJ/bit with the second stage, and the lane printed only the total.
     - Leaves the energy budget unmanaged
     - Every block group of the lane top has its own supply port, fed from its own source in the ``lane`` testbench, and the bench prints each group's energy and fails when the groups miss the whole supply by more than 1%. No cut was tried. The 0.38 pJ/bit aim stands on the pending list as ``energy_aim``.
     - The ``lane`` bench at tt, and the datasheet's Energy by block table.
   * - W5
     - The whole sign-off cost 352 CPU minutes against the plan's 200, and each addition costs more.
     - Leaves little room on CI's host
     - The fixes add no bench. The group supplies keep the lane deck on KLU, because zero-volt ammeters in series stalled it and Sparse cost about 1.2 CPU minutes more a lane, and the README's CPU table holds every bench's cost.
     - CPU of every bench printed by CI.
   * - T1
     - The realignment stage's share of the ring's half period is 0.236, 0.209 and 0.192 at ss, tt and ff, so every edge that the ring cells make after it moves against ``ck0``, and ``ck90`` lies 0.043 UI further after ``ck0`` at ff than at ss whatever the size of its line.
     - Costs centring at the trained trim, because the loop centres ``ck90`` on the crossings
     - The ``ck90`` line's last stage is sized to favour ss, where the doubled wire loads leave the least margin (``doc/failures/edge-ck90-corner-spread.md``). A ``ck90`` line with an unstarved last stage held the spacing within 0.010 UI from ss to ff in a trial, but 0.1 UI early.
     - Row ``ck90_spacing`` of the ``edge`` bench, pending with its figures.
   * - T2
     - Sampler E decides 3.8 to 7.3 ps after ``ck90`` crosses half the supply, so the plan's rule read 3 to 8 edge bits a corner as wrong.
     - Would fail a correct edge path
     - The ``edge`` bench and the lane measure the sampler's aperture delay on the sampler cell with the run's own ``ck90`` edge and input slope, and judge each edge bit against ``ck90`` plus that delay, with the 2 ps guard.
     - Row ``edge_disagreements`` at every corner (0 disagreements); the planted fault gives 29 of 29.
   * - T3
     - With the trim cells and the ``ck90`` line, the typical replica's reset point spent 6.8 CPU minutes failing at code 1023 in every bench that starts from it.
     - Costs about 7 CPU minutes a lane, model and edge run
     - The typical guess tries code 682 first (``doc/failures/reset-state-code-1023.md``).
     - The model bench at tt printed the same figures at 5.1 CPU minutes against 11.1.

Review of the trained phase and the plan for matching
-----------------------------------------------------

The trained phase was read with a CI run of 47aaab2 beside it, and runs of the whole lane with the mismatch bench's draws put mismatch on the lane for the first time. The plan then gained Matching under Clock path. The rows below are those that the realignment over mismatch answers. The rows on the spacing of the sampling clocks (Y2, X3), the sign-off's cost (Y3, X5), the sweeps on the final cells (Y4), the dual-rate mode (X2) and the energy cuts (X4) wait for the parts that answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The whole lane with a mismatch seed's draws, at the seed's own code, lost 35 to 45 bits after the fourth on three of five seeds at ff, because ``hps`` and ``hps_late`` were wider than half a UI each and the realignment stage held through most of each preamble UI. The mismatch bench ran the rings on an idle line only, so no bench saw it.
     - Loses bursts on silicon
     - The mismatch bench sends two bursts with a 0.5 UI step through each seed's reduced lane at its own code, with rows on wrong bits, clock edges and the ring's open path. The generator's chain cells 2 to 4 carry the loads of ring stages 2 to 4, so that each generator cell delays as the ring stage it stands for within 0.8 ps at tt, ss and ff and no ``hps_late`` pulse merges. Seeds 4 and 10 still lose bits at ff, because a slow seed's hold leaves less time before the next hold than the late branch needs to toggle ph0. A lighter hold pair in the realignment stage kept every seed's edges at ff in a trial and is not yet in the cells.
     - Rows ``mismatch_burst_bits``, ``mismatch_burst_clock_edges`` and ``mismatch_burst_path_open`` of the ``ring_mismatch`` bench, pending with their attempts. ``make realign-margin`` (``doc/realign_margin.md``) and ``make lane-mismatch`` (``doc/lane_mismatch.md``) at tt, ss and ff.
   * - Y5
     - ``lane_doubled`` and ``edge`` listed every cell but ``trim_cell`` in their ``cell`` keys, and the README and datasheet gave no CI figure for the mismatch bench at ff or for the seven faults.
     - Docs and configuration out of step with the design
     - Both benches list ``trim_cell``. The README and the datasheet take their figures from a complete clean-clone CI run.
     - ``signoff/lane.toml``, and the docs read against the CI run that they name.
   * - X1
     - Starving devices eight times larger at the same current would share about 3 fF of drain with the 2.2 to 2.6 fF output, and every unscaled mirror on ``vbn`` and ``vbp`` would keep an eighth of its current.
     - Would stop the lane as first written
     - No starving device has been resized yet. The generator's delay match was made by loads alone, so no mirror changed. The benches that prove a resizing are in place: ``make realign-margin`` gives every generator cell's and ring stage's delay, the select pulses and the release-to-toggle time over the 16 seeds at each seed's code, and the mismatch bench's bursts judge every seed's realignment on its bits.
     - ``make realign-margin`` at tt, ss and ff, and the mismatch bench's burst rows.
