Design review
=============

This table keeps the faults found in the plan before design work (DR1 to DR10) and three cases from a second reading of the plan (C1 to C3). Each finding below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where the part is not built yet, the pending row named in the last column holds the finding until it is.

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
     - ``clock_path_delay_ui`` printed by the lane bench at every corner (0.504, 0.484 and 0.526 UI at tt, ss and ff). The ``centring`` row at every corner, missed at ff and held by pending row ``lane:spec:centring``.
   * - DR2
     - A replica that drives only its divider runs 1.7 to 4.5% away from the loaded main ring.
     - Blocks ring_frequency and timing_margin
     - The ``replica`` subcircuit in ``cells/lane.spice`` is a copy of the loaded main ring: an idle ``hpsg`` as its driver, ``mo``, ``clkbuf``, two dummy samplers, two dummy demuxes and its ``div8`` where the word divider sits.
     - ``make replica-match`` (main minus replica at one code, no mismatch). The mismatch run waits on pending rows ``lane:spec:ring_frequency`` and ``lane:spec:ring_seeds``.
   * - DR3
     - Stage delay of 62.5 ps gives a 2 GHz ring.
     - Blocks every lane row
     - Stage delay is 31.25 ps, eight phases a quarter UI apart. The DAC full scale targets the 4 GHz code between 500 and 1000.
     - ``make ring-sweep`` at tt, ss and ff.
   * - DR4
     - A ring edge that meets the start of the hold at a 0.5 UI burst step can be cut into a runt that two clock buffers resolve differently.
     - Likely to cost prbs_typical and prbs_corners
     - The hold is a regenerative cross-coupled latch. Both demuxes and the word divider are clocked from ``ck0`` and its complement from the same ``clkbuf``. Sampler B's output is retimed by ``ck0`` in the first flop of its demux.
     - The lane at exactly 0.5 UI (``prbs_typical``). ``make realign`` case 3 (narrowest clock pulse). The burst-step sweep waits on pending row ``phase_step_sweep``.
   * - DR5
     - A 10-bit burst-end rule seen through words of arbitrary alignment leaves burst_valid high across the gap.
     - Likely to cost logic_bench
     - Not built yet. burst_detect aligns each burst to a word boundary and tags each word. The elastic buffer recentres only on idle words.
     - Pending row ``logic``.
   * - DR6
     - A 160 UI run ends before burst 2's last word reaches the demux outputs, and a noiseless ring may never start.
     - Likely to cost prbs_bits
     - The lane run ends with a tail of 1.5 word periods plus 1.5 ns after the last bit. Both rings start in their reset state (see C1) and begin to run when ``rst`` is released at 0.1 ns.
     - ``bits_compared`` and ``pad_to_word_latency_ui`` printed by the lane bench.
   * - DR7
     - The crossing spread at the generator input moves each sampling edge, and a cml2cmos offset shifts rising against falling crossings.
     - Likely to cost centring and timing_margin
     - Crossing spread at the cml2cmos output is budgeted at 0.1 UI pp at ss. The CTLE boost is matched to the channel.
     - ``c2c_crossing_spread_ui`` printed by the lane bench at every corner. The offset part waits on pending rows ``lane:spec:ring_seeds`` and ``lane:spec:timing_margin``.
   * - DR8
     - A centre-tap divider cannot set the CTLE input common mode against a DC-coupled driver.
     - Likely to cost eye and boost at ss, or energy
     - The driver's back-termination goes to the receiver's supply, the centre tap is decoupled with no DC path, and the CTLE is built for 0.415 to 0.49 V.
     - ``input`` and ``ctle`` benches at every corner (the ``ctle`` bench prints ``tail_vds_mv``). The ±50 mV driver common-mode sweep waits on pending row ``common_mode_sweep``.
   * - DR9
     - The CPU estimate left out the mismatch run.
     - Costs the 30-minute CI aim
     - The code search uses short replica runs. The mismatch run is not built yet.
     - CI prints its wall time. The CPU time of a lane corner is recorded in the README.
   * - DR10
     - A 16-fin sampler input pair gives 5.3 mV sigma, not 4 mV.
     - Degrades margin
     - Sampler input pairs have at least 28 fins a side.
     - The sampler offset over seeds waits on pending row ``lane:spec:ring_seeds``.
   * - C1
     - At power-up both lines of each ring pair can sit at equal levels, a stable state that the realignment stage cannot leave. A lane started from an initial condition hides it.
     - Blocks every lane row on silicon
     - ``mo`` has a ``rst`` port that pulls two lines of one pair low, which no equal-level state satisfies. The lane and every ring bench release ``rst`` after the bias settles.
     - ``make realign`` start-up case at tt, ss and ff, with no initial condition. The lane starts from the reset state found by an operating point (see ``doc/failures/lane-operating-point.md``) and releases ``rst``.
   * - C2
     - The model's 24-bit margin sees only the nominal ring, whose frequency error is at most 0.2%, while a mismatch seed may be 0.4% off.
     - Overstates timing_margin
     - Not built yet. The model must apply 0.4%, the ``ring_frequency`` limit, in the worse direction.
     - Pending row ``model``.
   * - C3
     - The elastic buffer can drop the only idle word between two bursts and merge them.
     - Merges bursts
     - Not built yet. An idle word may be dropped only when the word next to it is also idle, and the buffer is sized for the longer wait.
     - Pending row ``logic``.
