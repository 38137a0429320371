# Receiver logic

The logic in `rtl/` trains the DAC code of both rings, tracks supply and temperature drift on the replica, trains the sampling phase from the edge bits, and turns the demux words into aligned 16-bit words on the 500 MHz reference clock. It is synthesisable SystemVerilog, one module a file, and runs in three clock domains: the reference clock `refclk`, the main ring's word clock `wck` (ring / 8) and the replica's divided clock `rep_div`. Each domain releases the asynchronous reset `rst_n` through its own two-flop synchroniser.

| Module | Function |
|---|---|
| `rx_logic` | Top. Interleaves the demux words, holds the ring and data counters, and connects the blocks below |
| `fll` | Count windows, binary search, walk, target and step, tracking and retrim |
| `sequencer` | Bias, ring release, bring-up, time-outs, override and retrim commands |
| `phase_train` | Votes of the edge bits after one-bit runs, vote windows and the sampling-phase trim |
| `regs` | Register block |
| `burst_detect` | Finds the preamble, aligns each burst to a word boundary and tags every word valid or idle |
| `elastic` | Asynchronous FIFO from `wck` to `refclk` that recentres on idle words only |
| `prbs` | PRBS7 generator and self-synchronising checker |
| `gray_count`, `synchroniser`, `bus_synchroniser`, `reset_sync` | Gray event counter, two-flop synchroniser, synchroniser for buses that change rarely, reset synchroniser |

The ports of `rx_logic` and its register map are tables in the datasheet (`doc/datasheet.md`).

The raw word in the `wck` domain interleaves the two demuxes in time order (`raw[2k] = qa[k]`, `raw[2k+1] = qb[k]`) and is registered on `wck` before it reaches `burst_detect`. The edge word `qe` is registered on the same edge, so `qe[k]` stays beside the two bits it lies between.

## Burst detection

`burst_detect` looks for the first 1010 of a preamble in the three newest raw words. With no burst in progress it searches the middle word, moves the start back two or four bits to an earlier 1, so that a burst whose second, third or fourth bit was sampled wrong still aligns to its first bit, and registers where the burst starts. The alignment runs one word behind the search, on the same three words, which are kept one `wck` cycle longer for it. On the next edge it loads the first aligned word, asserts `word_valid` and `burst_valid`, and keeps the bit offset (`offset`) for the rest of the burst. A burst ends on the first word whose first bit is covered by a run of `end_run` identical bits, and that word is idle. In the cycle of the end the search starts at that word's first bit, so a burst that follows a short gap is found in the same word.

The search and the alignment take one `wck` cycle each, because together they missed setup at the slow corner (failure note "Setup slack lost in the burst detector's run length"). Every output of the detector therefore comes one word later than in a single-cycle detector, and is otherwise the same.

| From | To | Latency |
|---|---|---|
| Demux word holding a burst's first bit (`qa`, `qb`) | `raw` in `rx_logic` | 1 `wck` cycle |
| `raw` | Detector's `burst_valid`, `word_valid` and first aligned word | 3 `wck` cycles (2 before the search was registered) |
| Detector's `burst_valid` | `burst_valid` port | Two-flop synchroniser on `refclk` |

## Counting

A count window is 2048 `refclk` cycles (4.096 us). A ring at 4 GHz gives 2048 divided clocks a window, so one count is 0.049% and one count of a four-window sum is 0.012%. The main ring, the replica and the words that carry data are each counted by a free-running Gray counter (14 bits) in their own clock domain. The `fll` passes each Gray value through a two-flop synchroniser, decodes it only at the window boundary, and takes the difference from the value at the previous boundary. No counter is ever reset or sampled as a clock from the other domain. Windows follow each other without a gap, so a sum of consecutive windows carries a single count of quantisation error.

A window is flagged when the data counter moved during it, that is when any raw word carried a one. Every window that counts the main ring is then discarded and repeated, because a transition realigns the main ring and the count no longer shows its free-running frequency. Replica windows are never discarded.

The Gray buses into `frequency_loop` (`main_gray`, `replica_gray` and `data_gray`) are asynchronous to `refclk`. The flow must keep the skew between the bits of each bus below one `refclk` period with a maximum-delay constraint, or a synchroniser can catch two bits in transition.

## Bring-up

After reset the sequencer holds the rings in reset for 256 reference cycles with the bias on, then releases `ring_rst` and waits 64 cycles for the word clock to start. With the line idle, the `fll` then runs these steps on the main ring's count:

1. A binary search from code 512 down to bit 0. A bit is kept unless the window counts more than 2048.
2. A walk of one code a window towards a count of 2048, which stops at the first code on the other side, and keeps the code whose count is nearest.
3. Four windows each at the best code and at the codes one below and one above it, counting the main ring and the replica together. The code whose four-window main sum is nearest 8192 is kept, and the replica's target is stored as N_target = sum(N_replica) + 8192 − sum(N_main) at that code.
4. The DAC step in four-window counts is the larger of the two replica steps either side of the best code. Taking the larger keeps a backwards step (a code slower than its lower neighbour) out of the dead band. The result is limited to 2 to 255 counts.

`cal_done` is then asserted, burst detection is turned on and the loop tracks. The step is measured rather than taken from a register, because the DAC's step near the 4 GHz code moves with corner and mismatch and a fixed value would either widen the dead band or let the loop hunt. With the typical ring curve and the line idle, bring-up uses 24 windows after the first and asserts `cal_done` 103 us after reset (`python3 benches/bringup.py`, model).

## Tracking

The loop sums the replica count over four windows and compares the sum with N_target. When the sum leaves the target by more than half the step plus one count, the code moves by one, down when the replica is fast and up when it is slow. The dead band always holds a code, so the loop does not hunt between two. A move is blocked at either end of the code range, and the `code_limit` status bit shows it.

## Retrim

Writing 1 to `control.retrim` while the loop tracks starts a retrim from the present code and target. The main ring is counted at the present code and the code walks one step per valid window, as in step 2 of bring-up, so the ring stays within a step of its tracked frequency and bursts can still be received. Steps 3 and 4 then store a new target and step. Windows with data are discarded as at bring-up. If the retrim time-out passes first, the previous code, target and step are restored and `retrim_failed` is set. `cal_fail` is not raised. The binary search is used only at bring-up.

## Phase trim

`phase_train` trains `trim[4:0]`, which delays every ring edge from the data crossing, from the edge sampler's bits. It works on the raw words, before burst alignment, because only there does each edge bit sit between the two sampler bits it was taken between. The boundary between `raw[2k]` and `raw[2k+1]` carries a vote when the two bits differ and the bit before `raw[2k]` differs from it too, that is when the earlier bit is a run of exactly one bit. The bit before `raw[0]` is the previous word's `raw[15]`. The vote is late when `qe[k]` equals the later bit, because the crossing then came before `ck90`, and early when it equals the earlier bit. Boundaries after longer runs are left out, because the realignment delay and the channel's tail move their crossings with the run and would pull the trim towards the pattern.

The votes of each word are counted in the cycle after it, and a window closes on the word that brings its count to 256, so a window holds 256 to 263 votes. In the next cycle the trim steps down by one when late exceeds early by more than 32, up by one when early exceeds late by more than 32, and holds otherwise. It saturates at 0 and 31 and starts at 16 at reset, the code that keeps the untrained delay. The window and threshold are the parameters `WINDOW` and `THRESHOLD`. A higher code makes the clocks later, so late votes lower the trim.

Votes are counted whenever burst detection is enabled (after `cal_done`, or at once under the code override), not only while `burst_valid` is high. The idle line is held at 0 and gives no votes, and `burst_valid` rises three words after a burst's first raw word, which would drop the preamble's one-bit runs. During bring-up the ring is not yet at its frequency, so nothing is counted then.

`trim_control` holds the trim override, its value and the hold bit. Under the override the trim follows the value, and every change of the override bit or value restarts the window, so the next window is counted entirely at the new code. Under the hold the trim stays where it is. Votes are counted and published in both cases, which gives the crossing scan: for each code, set the override, wait until `trim_windows` has advanced by two, and read `late_votes` and `early_votes`. The balance (late − early) / (late + early) against code traces the distribution of the crossings around `ck90`.

`phase_train` runs on `wck`, and `trim` leaves the logic from its flops. The control bits cross from `refclk` and the trim, the vote counts and the window count cross back through a `bus_synchroniser` each. It takes a value only when two samples in a row agree, so bits of one change that land in different cycles are never taken mixed. The source must hold a value for three cycles of the capturing clock, which every window and every register write does. The registers show a window's result about four `refclk` cycles after it closes.

| From | To | Latency |
|---|---|---|
| Demux word (`qa`, `qb`, `qe`) | `raw` and the edge word | 1 `wck` cycle |
| Edge word | Word's late and total votes | 1 `wck` cycle |
| Last word of a window | Window closed | 1 `wck` cycle |
| Window closed | `trim` | 1 `wck` cycle |

## Code override

Setting `control.code_override` holds `code` at the `override_code` register, skips the search and turns burst detection on. If the rings are still held, they are released after the usual bias and ring waits. `cal_done` stays low while the override is held. Clearing the bit starts a fresh bring-up from the binary search and clears `cal_fail`.

## Failures

Bring-up raises `cal_fail` in two cases:

- The walk ends at code 0 or 1023 and the count there is still more than 4 (0.2%) from 2048.
- The bring-up time-out passes, counted in windows including discarded ones. A line that never goes idle ends this way.

`cal_fail` is held until reset, or until the override is cleared, which starts a new bring-up. A retrim whose walk ends at either end of the range with the count still off restores the previous state and sets `retrim_failed`, as on a time-out.

## Verification

### Logic bench

`python3 benches/logic.py` builds `rx_logic` with its testbench (`benches/logic_tb/rx_logic_tb.sv`) in Icarus and closes the loop around the ring model. Python writes the divided-clock period of each ring at every code from `model/ring.py`'s `RingCurve` (starting from `tests/cases/ring_curve_tt.toml`, the replica in its lane loads on transistors at tt, written by `make ring-curve`), and the testbench toggles `wck` and `rep_div` with the period of the present code, so a new code takes effect at the next edge. Both clocks stop while `ring_rst` is high. While burst data arrives, the main ring runs at the line's word rate, as it does when every transition realigns it. The bench also runs the data-path cases of `benches/logic_data.py`. Use `--plot doc/plots/training_trace.png` to update the trace below, which is always written to the run folder as well.

![Training trace](plots/training_trace.png)

The trace is from the run of the phase trim cases below. Its left panel is the `nominal` case's bring-up on the typical ring curve, and its right panel the trim of `trim_from_bottom` and `trim_from_top` on the model's votes at tt (model, RTL in Icarus).

The run below (`make logic` on the typical ring curve, model, RTL in Icarus) took 173 CPU seconds, data-path cases included. On that curve 4 GHz is nearest code 460, with 0.066% to the next code, which is 5.4 counts of a four-window sum. The drift and backwards-step cases scale with that step.

| Case | Stimulus | Result |
|---|---|---|
| `nominal` | Main ring equal to the replica | Code 460, the curve's nearest code to 4 GHz, target 8192, step 6 counts, code held while tracking |
| `main_slow` | Main ring 4.5% slower than the replica | Code 531, main ring −0.015% from 4 GHz (nearest code 531), target 8578, held |
| `main_fast` | Main ring 4.5% faster | Code 394, main ring +0.000% (nearest code 394), target 7839, held |
| `backwards_step` | Code 461 set half a step (0.033%) below code 460 | Code 460, the nearest. Step 14 counts, taken on the other side of the backwards step, and the code held |
| `burst_in_window` | A train of 60 bursts in a search window and another in a window of the four-window sums | 2 windows discarded and repeated, code 460 as without bursts, target 8192 against 8192 |
| `unreachable` | Both rings scaled so that code 1023 runs at 3.88 GHz | `cal_fail` after 12 windows at code 1023 |
| `bringup_timeout` | Bursts every 10 ns through bring-up, time-out 12 windows | `cal_fail` after 12 windows |
| `drift` | Both rings slowed by four steps (0.263%) over 96 windows and back | 7 code moves between 460 and 464, no return to a code within 8 windows, worst main-ring error 0.066% |
| `retrim_traffic` | Retrim with bursts every 10 ns, time-out 10 windows | Every retrim window discarded, code 460 and target 8192 restored, `retrim_failed` set, `cal_fail` low |
| `retrim_quiet` | Main ring alone 0.4% faster, then a retrim | Walk 460 down to 454 one code a window, code 454 (nearest), target 8192 to 8159 |
| `registers` | Writes, read-back and the override | Every writable register reads back, `end_run` of 3 reads 8, the override code drives `code` |

The same run passed the 11 data-path cases of `benches/logic_data.py`, 22 cases in all. The bench prints `cases`, `failures` and `calibration_failures_flagged` (here 2, the `unreachable` and `bringup_timeout` cases). A failing case stays listed as a failure. The bench exits non-zero only when a simulation could not run.

The bench was run again on the logic of 18165ce, in which the burst detector aligns one word later (`python3 benches/logic.py --folder build/logic_run/bench`, RTL in Icarus). It passed all 22 cases with the figures of the table above, flagged 2 calibration failures and took 1.3 CPU minutes.

The drift case checks the main ring against 0.1%, the dead band and count errors of the plan's frequency budget. The drift in that case is thousands of times faster than any supply or temperature change, and the worst error it gives includes the lag of the four-window sum.

### Phase trim cases

Six cases of the logic bench close the phase loop around the model's votes. Each overrides the DAC code, so no bring-up runs, and sends bursts of the lane's pattern every 12 ns with between 0 and 15 idle bits ahead of each, so that at least 16 idle bits separate two bursts. The idle count changes once a pass over the pattern, and every second pass puts each pattern bit on the other sampler. For every boundary between an A bit and the B bit after it, the testbench takes the crossing's offset from the edge sample at the mid trim, subtracts the trim's delay change against code 16, adds Gaussian jitter of 1 ps rms from a fixed seed, and sets the edge bit to the later bit when the result is negative and to the earlier bit otherwise.

The offsets, the `ck90` spacing and the trim table come from `tests/cases/phase_offsets_tt.toml`, which `benches/phase_offsets.py` writes from the block measurements at tt (schematic, no offset seeds), the code from the bring-up (462) and `model/link.py`'s prediction of the lane's two bursts. `model/votes.py` takes each sampling edge plus the `ck90` spacing as the edge sample and the crossing of the sampler offset between the two bit centres as the crossing. The spacing (0.5013 UI) comes from the block measurements' clock-path run, and the trim table from its trim runs at codes 0, 16 and 31 and the parabola through them. Of the 126 boundaries of the two bursts, 39 are counted, with offsets from −4.6 to +6.4 ps (mean 0.95 ps), and the expected balance of the votes lies at trim 16.43. The generator took 4.1 CPU minutes, nearly all of it in the block measurements, on the cells of c610831.

The run below (`make logic` on the case file above, model votes, RTL in Icarus) passed every case. A vote window took about 26 bursts.

| Case | Stimulus | Result |
|---|---|---|
| `trim_from_bottom` | Trim forced to 0, released before the first burst, 24 windows | One code a window to 16 after 16 windows, then 16 and 17 |
| `trim_from_top` | The same from 31 | Down to 16 after 15 windows, then 16 and 17 |
| `trim_long_runs` | Runs of 2 to 5 bits whose crossings lie 20 ps before the edge sample, and 10 one-bit runs in the two bursts at ±4 ps | Late minus early of −10, 8 and −4 in three windows, trim held at 16 |
| `trim_hold_override` | Override to 4, then hold at 4, then release, bursts throughout | 3 windows at 4 under the override and 3 under the hold with late minus early of −258, then 16 after release |
| `crossing_scan` | Override at each code in turn, two whole windows read at each | Balance from −1.00 at code 0 to +0.95 at code 31, turning late between codes 16 and 17 (balance expected at 16.43), no fall beyond the count noise |
| `burst_while_training` | Trim released at 0, 12 windows of bursts | Trim 1 to 12 one code a window, 317 bursts checked by the PRBS checker, 0 errors |

The same run passed the 22 earlier cases with the figures of the first table, 28 cases in all, flagged 2 calibration failures and took 1.39 CPU minutes (1.29 and 1.44 in runs on the case of the planned spacing and a linear trim), against 0.91 for the 22 cases on the logic of fa3003a, run on this machine the same hour. The six phase cases cost about 0.25 CPU minutes, and the rest comes from the phase loop's synchronisers and edge model, which every case now simulates (the drift case went from 18 to 21 CPU seconds, and the synchronisers account for about 3 of them).

### Phase training runner

`benches/phase_loop.py` holds the training call of the lane benches. `train_trim(offsets, trim_delays, folder, seed=1, start=16, windows=24)` runs `rx_logic` with its testbench as the phase cases do, with `offsets` a `model.votes.Boundaries` (for example `votes.from_prediction` of the model's lane prediction) and `trim_delays` the delay of each trim code in seconds. It returns the final trim and the trim after every window, starting value first, and raises when the windows do not close or the trim register disagrees with the last window. The full `rx_logic` is used rather than `phase_train` alone, because the code override skips bring-up and a run of 24 windows takes about one CPU second. From the command line:

```
python3 benches/phase_loop.py --start 0
```

### Reset test

`python3 benches/reset.py` asserts `rst_n` with all three clocks running and every input at a defined level. It checks every output bit of `rx_logic`, including `reg_rdata` at all 32 addresses, for X or Z once while reset is asserted and once 200 ns after its release, and prints `unknown_outputs` and `outputs_checked`. The run on the logic of 18165ce gave 0 unknown bits of 1092 checked (Icarus). With the phase loop and its `trim` port the test checks 1102 bits, and the run on the logic of f2d33f6 gave 0 unknown.

### Bring-up runner

`benches/bringup.py` runs the same testbench with the line idle until `cal_done` or `cal_fail`, and returns the code, target, step, both flags and the window trace. The lane bench calls its `bring_up(main_curve, replica_curve, folder)` with the ring curve measured on transistors at each corner. It raises when Icarus fails or when the run ends with neither flag. A run takes about 8 CPU seconds. From the command line:

```
python3 benches/bringup.py --curve tests/cases/ring_curve_tt.toml
```

### Planted faults

`tests/faults/logic_short_window.patch` is a deliberate test bug that makes every count window one reference cycle short, so each count reads about one low and the rings settle about 0.05% fast. Applied to a copy of the tree at 18165ce with `patch -p1` (after `git apply --check`), it made the logic bench report 5 failures of 22 cases: `main_slow`, `main_fast`, `backwards_step` and `retrim_quiet` settle one code or more off the nearest (for example code 532 at 0.049% from 4 GHz where code 531 reaches 0.015%), and `drift` reaches 0.115% against 0.1%. An earlier run on older logic reported 3 failures (`nominal`, `main_slow` and `drift`).

`tests/faults/logic_vote_sign.patch` is a deliberate test bug that swaps the sign of the phase vote. Applied to a copy of the tree at 9d4323f, it made the logic bench report 5 failures of 28 cases in 1.47 CPU minutes: the trim stays at 0 from the bottom, at 31 from the top and at 0 after the hold, it does not move while bursts arrive, and the crossing scan falls with code and is late from code 0.

### Detector against its single-cycle form

A scratch testbench in Icarus, not kept in the tree, ran the burst detector of 18165ce beside the one of b500243 on random trains of bursts with damaged preamble bits, long runs and random gaps, with the enable dropped now and then (16 runs of 12,500 words, `end_run` of 3 to 15). Every output of the new detector equalled the old one a word earlier, and a mutant with one comparison changed was caught. The same testbench gave the latencies in the table under Burst detection at all 16 bit offsets.

### Synthesis

`yosys -p "read_slang rtl/*.sv --top rx_logic; synth -top rx_logic"` accepts the whole logic without errors or warnings.
