# Edge path

The edge path gives the phase loop one edge bit for every pair of data bits. Sampler E, a third
instance of `sampler`, fires on `ck90`, half a UI after `ck0`, so it samples dp − dn at the
boundary between the bit of sampler A and the following bit of sampler B. Demux E, a third
`demux`, retimes its decisions on `ck0` as demux B does, and the logic receives the eight edge
bits `qe0` to `qe7` with every word. Where the two data bits differ, an edge bit equal to the later
bit means that the crossing came before sampler E's sampling instant (clocks late), and one equal to
the earlier bit means that it came after (clocks early). The sampling instant lies a few picoseconds
after `ck90` crosses half the supply (see Sampling instant).

## Clock buffer

`clkbuf` has a third line for `ck90`. Its ports are `in inb inq inqb out outb outq vbn vbp vdd vss`,
and the lane connects them to ph0, ph4, ph2, ph6, `ck0`, `ck180` and `ck90`. The `ck90` line is
driven from ph6 and copies the `ck0` line: a ring cell as its first stage, the same second stage
with its own keeper, and a last stage into the clock pin of sampler E. A dummy complement line
from ph2 carries the other half of the keeper and a spare last stage, so ph2 and ph6 see the same
load as ph0 and ph4. The last stage of the `ck90` line (46 fins) sets the spacing of `ck90` after
`ck0`. The spacing moves by about 0.043 UI from ss to ff whatever the size, and 46 fins put it
0.016 UI short of half a UI at ss, 0.007 UI long at tt and 0.027 UI long at ff (edge bench, schematic). That favours ss,
where the doubled wire loads leave the least centring margin at the trained trim.

The quadrature stages load stage 3 of the ring with one ring cell more, which on its own slowed
the ring by 7% at a code and shortened the clock path by 0.13 UI. The ring therefore gave up the
spare ring cell that balanced its stage 2 and keeps a three-fin spare inverter there, and the
replica at the former codes (460, 416 and 568) runs within 0.25% of 4 GHz at tt, ss and ff.

| Lane net | Driven by | Loads |
|---|---|---|
| `ck0` | `clkbuf` out, from ph4 | sampler A, demuxes A, B and E, `div8` |
| `ck180` | `clkbuf` outb, from ph0 | sampler B, `div8` |
| `ck90` | `clkbuf` outq, from ph6 | sampler E |
| `se` | sampler E | demux E |
| `qe0` to `qe7` | demux E | logic |

The replica carries the same loads on its own `ck90` (a `sampler_clock`) and a third
`demux_clock` on its `ck0`, so it still presents the main ring's clock pins. It has 289
transistors, and the lane 2120 with the phase trim cells.

## Edge bench

The `edge` bench (`benches/edge.py`) runs the edge path on transistors at each corner and compares
every edge bit with the side of sampler E's sampling instant on which its crossing fell.

The testbench is a reduced lane built on every run from the lane top's own instance lines: the
cml2cmos, `hpsg`, `mo`, `clkbuf`, samplers A, B and E, demux E, `div8` and their wire loads.
Demuxes A and B become their clock-pin loads (`demux_clock`) on the same clock and word-clock nets,
because only demux E's words are read. The bias block and the DAC are the lane's. In place of the
CTLE, dp and dn are driven through 300 ohm between the levels that the lane's front end settles to
with the driver held at 0 and at 1, as in the phase-step sweep.

The code comes from the replica, as in the block measurements but with fewer runs: two replica
runs at codes 384 and 768, a third at the code where the line through them reaches 4 GHz, and the
code read off the line through the two measured codes nearest 4 GHz. The run then sends a lead-in
of 0.8 ns, the 8-bit preamble on the bit grid and 90 bits of single-bit runs with five runs of two
or three. Every crossing after the preamble is moved off the grid by a uniform draw of up to
±0.06 UI (seed 90). The ring realigns to each crossing, so the distance of a crossing from its
`ck90` edge follows the difference of two draws, and crossings fall on both sides of `ck90`.
Because `ck90` rises once every 2 UI, it meets every other boundary. The tail of 2.45 ns lets the
last edge bit reach the word outputs. The run lasts 15.5 ns. The pattern had 74 bits after the
preamble until the generator's chain loads moved every ring edge 3.4 ps earlier at ff, when it
judged only 23 edge bits there (`doc/failures/edge-pattern-judged-bits-ff.md`).

Note that larger shifts are outside what the ring follows on runs of single bits. With draws of
up to ±0.1 UI the `ck90` edges of a trial at tt were 4 and 5 UI apart in places, so ring edges had
been lost, and at ±0.15 UI the edges were about 3 UI apart through most of the pattern.

Each crossing is found at dp − dn = 0. Each edge bit is mapped to its `ck90` edge as the lane maps
demux B's bits to `ck180` (on the word after `ck0` edge n, demux E holds the decisions of the eight
`ck90` edges before it), and the edge to the nearest bit boundary. A boundary is judged where its
two bits differ, both lie after the fourth bit, and its crossing lies more than 2 ps from the
sampling instant, that is from the `ck90` edge plus the aperture measured in the same run.

## Sampling instant

A StrongARM latch does not read its input at the mid-rail crossing of its clock. Its tail device
turns on as the clock rises and the pair integrates the input for a short time after that, so the
decision follows the input as it stood some picoseconds after the clock crossed half the supply.
That delay is the sampler's aperture. Samplers A, B and E are one cell, and each clock line ends
in the same clock pin, so the three samplers lag their clocks alike. The lag therefore cancels when
the phase loop centres sampler E on the crossings, and the edge bench judges every edge bit
against `ck90` plus sampler E's aperture.

The bench measures the aperture after its transient, on a deck of the `sampler` cell alone at the
same corner:

- The clock pin is driven by the run's own `ck90` edge. Of the rising edges after the preamble, the
  one with the median 20-80% time is replayed from 60 ps before its mid-rail crossing to 100 ps
  after it, with only the PWL corners needed to stay within 2 mV of the waveform, because every
  corner is a breakpoint that cuts the time step.
- Each input is driven through 300 ohm (scaled with the corner) with 0.15 fF of wire, and each
  output carries a 2-fin inverter for the demux input and 0.15 fF of wire.
- dp − dn ramps from the earlier level to the later one at the mean slope of the run's crossings
  in that direction, about their mean common mode. The level is the median of |dp − dn| half a UI
  after the crossings. The SR latch starts holding the earlier level.
- The ramp's zero crossing is placed a time after the clock's mid-rail crossing. The first run
  checks that a crossing 24 ps before it reads as the later level and one 40 ps after it as the
  earlier level, and 10 runs of bisection then halve that 64 ps bracket to 0.06 ps.
- Each bracket end is the zero crossing of dp − dn at the sampler's own inputs, so the 300 ohm's
  delay is included. The aperture is the middle of the last bracket.

A rising and a falling ramp are bisected side by side in each run. An input offset would move
their apertures apart by equal amounts in opposite directions, so their mean is the sampling
instant. The drawn sampler is symmetric and the two agree to 0.001 ps. The 11 runs take about
2 CPU seconds. On the waveforms of the runs under Results, an SR latch that starts holding the later
level, or half the input slope, moved the instant by at most 0.07 ps at any corner, about one
bisection step.

The clock edges are not quite alike, because `ck0` also drives three demuxes and the divider. The
same deck, driven by the `ck0` and `ck180` edges of the same runs, puts the data samplers' instants
0.25 to 0.69 ps after sampler E's. Their mean lies 0.40 to 0.55 ps (at most 0.0044 UI) later than
sampler E's, less than half of a 0.01 UI trim step, so a phase loop that centres sampler E on the
crossings leaves samplers A and B that far past the centre.

| Clock | 20-80% edge, tt, ss, ff | Aperture, tt | ss | ff |
|---|---|---|---|---|
| `ck0` (sampler A) | 16.6, 16.6, 18.0 ps | 6.04 ps | 8.01 ps | 4.36 ps |
| `ck180` (sampler B) | 14.6, 15.0, 15.7 ps | 5.79 ps | 7.74 ps | 4.05 ps |
| `ck90` (sampler E) | 11.9, 12.1, 13.2 ps | 5.40 ps | 7.32 ps | 3.80 ps |

These come from the aperture deck on the waveforms of the runs under Results (schematic), with
each corner's input slopes.

| Figure | Definition | Row |
|---|---|---|
| `edge_compared` | edge bits judged | at least 24 |
| `edge_disagreements` | judged edge bits that disagree with their crossing's side of the sampling instant | 0 |
| `edge_within_guard` | boundaries not judged because the crossing lies within 2 ps of the sampling instant | |
| `edge_early_crossings`, `edge_late_crossings` | judged crossings before and after the sampling instant | |
| `edge_latest_read_later_ps` | latest judged crossing after `ck90` whose edge bit read the later bit | |
| `edge_earliest_read_earlier_ps` | earliest judged crossing after `ck90` whose edge bit read the earlier bit | |
| `sampler_aperture_ps` | sampling instant after the mid-rail crossing of `ck90`, mean of the two ramps | |
| `sampler_aperture_rising_ps`, `sampler_aperture_falling_ps` | the same for a rising and a falling dp − dn | |
| `ck90_rise_ps` | 20-80% time of the replayed `ck90` edge | |
| `input_slope_rising_mv_per_ps`, `input_slope_falling_mv_per_ps` | mean slope of dp − dn at the crossings after the preamble | |
| `ck90_spacing_ui` | mean of each `ck90` rising edge after the `ck0` rising edge before it, over the pattern | |
| `ck90_spacing_error_ui` | distance of that mean from half a UI (125 ps UI) | at most 0.01 UI |
| `ck90_spacing_min_ui`, `ck90_spacing_max_ui` | least and greatest spacing over the pattern | |
| `code` | DAC code of the run | |
| `aperture_cpu_seconds` | CPU of the aperture deck's runs | |
| `transient_cpu_minutes`, `cpu_minutes` | CPU of the reduced lane's transient, and of the bench and its ngspice runs | |

Run it at one corner with `signoff sim signoff/lane.toml edge --corner tt`, or directly with
`python3 benches/edge.py --corner tt --folder build/edge/tt`. The bench prints every judged
boundary with its crossing's distance from `ck90` and from the sampling instant as it goes.

The planted fault `tests/faults/circuit_edge_sampler_inputs.patch` crosses sampler E's inputs in
the lane top. It is caught by the `edge_disagreements` row. The aperture deck takes the `sampler`
cell itself, so the fault does not move the sampling instant.

## Results

The figures come from the `edge` bench in the CI run of b7bba31 (schematic, the `ck90` line's last stage at 46 fins, every bench of the sign-off sharing the 8 cores).

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Code | 462 | 419 | 565 |  |
| Sampling instant after `ck90`, rising and falling ramp | 5.283, 5.283 ps | 7.238, 7.238 ps | 3.784, 3.784 ps |  |
| Replayed `ck90` edge, 20-80% | 11.3 ps | 11.7 ps | 12.2 ps |  |
| Slope of dp − dn, rising and falling | 8.82, 8.78 mV/ps | 9.27, 9.18 mV/ps | 7.93, 7.90 mV/ps |  |
| Edge bits judged | 27 | 31 | 28 | at least 24 |
| Disagreements | 0 | 0 | 0 | 0 |
| Within 2 ps of the sampling instant, not judged | 7 | 6 | 5 |  |
| Crossings before and after the sampling instant | 25, 2 | 26, 5 | 28, 0 |  |
| `ck90` after `ck0`, mean | 0.5065 UI | 0.4837 UI | 0.5269 UI |  |
| Distance from half a UI | 0.0065 UI | 0.0163 UI | 0.0269 UI | at most 0.01 UI |
| `ck90` after `ck0`, least and greatest | 0.488, 0.525 UI | 0.450, 0.495 UI | 0.509, 0.552 UI |  |
| CPU, aperture deck | 1.88 s | 2.15 s | 1.93 s |  |
| CPU minutes, transient and whole bench | 3.49, 4.21 | 3.26, 4.01 | 3.54, 4.30 |  |

Every edge bit agrees with its crossing at every corner. The runs on the cells of bedf8df (42 fins, outside CI), judged against `ck90` itself as the bench did before the sampling instant was measured, gave 7, 8 and 3 disagreements of 31, 30 and 28, each with its crossing 2.1 to 6.6 ps after `ck90` and the edge bit reading the later bit (failure note "Edge bits disagree within a few picoseconds of ck90"). The spacing row is met at tt only. From ss to ff it rises by 0.043 UI, because the realignment stage takes a different share of the ring's half period at each corner (failure notes "ck90 spacing moves with the corner" and "ck90 line with an unstarved last stage"), and it stands on the pending list.

In the runs on the cells of bedf8df the deck's instant lay 0.4 to 0.7 ps after the decision instant that the transient itself showed at
tt and ss. Judged against `ck90` alone, the latest crossing that read as the later bit and the
earliest that read as the earlier bit lie 4.78 and 5.02 ps after `ck90` at tt, and 6.61 and 6.80 ps
at ss. At ff they lie 3.07 and 5.40 ps after it, around the deck's 3.80 ps. The difference is well
inside the 2 ps guard. The deck differs from the reduced lane in the other loads on dp and dn and in
the shape of the input edge (a straight ramp at the mean slope), and the difference has not been
traced further.

Note that at ff every judged crossing lies before the sampling instant, because `ck90` follows
`ck0` by 0.527 UI there, so the ff run judges only edge bits that should read the later bit.

With the planted fault applied to a scratch copy of 34b3a03, the same bench counted 29
disagreements of 29 judged edge bits at tt and at ff (`python3 benches/edge.py --corner tt|ff` on
the copy, schematic), with the same sampling instants and spacings as the runs without the fault.

In the same CI run the lanes judged their own edge bits against the same sampling instant: 0 of 29, 0 of 28 and 0 of 31 disagreed at tt, ss and ff over the 8 dB channel, and `ck90` followed `ck0` by 0.504, 0.485 and 0.518 UI on average there (`lane` bench, schematic). The faults stage of that run applies the planted fault to a copy and reruns this bench at every corner.

## Bench CPU

The bench's CPU splits as follows at tt (`python3 benches/edge.py --corner tt` on bedf8df before
the aperture deck was added and with the 74-bit pattern, one core busy throughout, each part from the times of its logs).

| Part | CPU |
|---|---|
| Reset state: the replica under reset at tt from scratch as Newton's start, then at the corner | 11.4 s |
| Code search, three replica runs of 2.2 ns | 24.1 s |
| Front-end levels and the idle point | 1.4 s |
| Transient of the reduced lane, 13.5 ns, 7251 time points | 135.1 s |
| Whole bench | 2.96 minutes |

The aperture deck adds about 2 CPU seconds. With the deck, the three corners took 2.62, 2.58 and
2.75 CPU minutes (Results), and the same tt transient took 117.0 s against 135.1 s on the same 7251
time points and 28334 iterations, so the machine's load moves the figure by more than the deck adds.

No part was cut, because each cut that was examined changes a figure or the state that the run
starts from:

- The transient must run to the word that holds the last judged edge bit, which can be read up to
  2.45 ns after the last bit, depending on the word clock's phase against the pattern. That phase
  is not known before the run, and a run stopped on the word clock's own rise saves nothing in the
  worst phase. A run split at the end of the pattern and restarted from its node voltages, as the
  phase-step sweep does, also moves clock edges by up to 0.1 ps, which can change a spacing figure
  in its last digit.
- The lead-in sets the ring's phase when the preamble arrives, so a shorter one changes every
  crossing's distance from `ck90`.
- Shorter or fewer replica runs change the frequencies that the code is read from, and so can
  change the code.
- The reset state's start at tt decides which state the unreset latches of the clock path settle
  to, and the run starts from that state.

## Lane and mismatch figures

The lane prints `ck90_spacing_ui` with its least and greatest values over the judged bits of
both bursts (`ck90_spacing_min_ui`, `ck90_spacing_max_ui`), and `edge_bit_errors` out of
`edge_bits_compared` with the same judgement as the edge bench. It measures the sampling instant
on the same aperture deck after its transient, with its own `ck90` edge and the slopes of dp − dn
over its bursts after the fourth bit, and prints the same aperture figures. If that deck fails, the
lane prints no edge-bit figures and exits with an error. The block measurements print the
spacing of their clock-path run as `ck90_spacing_ui` in the model bench. That run carries the
`ck90` line with sampler E and demux E as their clock-pin loads, and at tt it took 71.4 CPU s
against 70.3 s before the edge path, over the same 4806 time points (the deck of the run at code
462 and the former deck at code 460, run side by side, schematic). The mismatch bench prints
the least, greatest and sigma of the spacing over its seeds (`ck90_spacing_min_ui`,
`ck90_spacing_max_ui`, `ck90_spacing_sigma_ui`), from each seed's first ring run with the line idle. That run already saves `ck0`, so it only
saves `ck90` as well. On seed 1 at code 462 at tt the spacing was 0.5105 UI with the line idle.
