# Edge path

The edge path gives the phase loop one edge bit for every pair of data bits. Sampler E, a third
instance of `sampler`, fires on `ck90`, half a UI after `ck0`, so it samples dp − dn at the
boundary between the bit of sampler A and the following bit of sampler B. Demux E, a third
`demux`, retimes its decisions on `ck0` as demux B does, and the logic receives the eight edge
bits `qe0` to `qe7` with every word. Where the two data bits differ, an edge bit equal to the later
bit means that the crossing came before `ck90` (clocks late), and one equal to the earlier bit
means that it came after (clocks early).

## Clock buffer

`clkbuf` has a third line for `ck90`. Its ports are `in inb inq inqb out outb outq vbn vbp vdd vss`,
and the lane connects them to ph0, ph4, ph2, ph6, `ck0`, `ck180` and `ck90`. The `ck90` line is
driven from ph6 and copies the `ck0` line: a ring cell as its first stage, the same second stage
with its own keeper, and a last stage into the clock pin of sampler E. A dummy complement line
from ph2 carries the other half of the keeper and a spare last stage, so ph2 and ph6 see the same
load as ph0 and ph4. The last stage of the `ck90` line (42 fins) sets the spacing of `ck90` after
`ck0`. Its size puts the spacing at tt about midway between those at ss and ff.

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
transistors, and the lane 1758.

## Edge bench

The `edge` bench (`benches/edge.py`) runs the edge path on transistors at each corner and compares
every edge bit with the side of `ck90` on which its crossing fell.

The testbench is a reduced lane built on every run from the lane top's own instance lines: the
cml2cmos, `hpsg`, `mo`, `clkbuf`, samplers A, B and E, demux E, `div8` and their wire loads.
Demuxes A and B become their clock-pin loads (`demux_clock`) on the same clock and word-clock nets,
because only demux E's words are read. The bias block and the DAC are the lane's. In place of the
CTLE, dp and dn are driven through 300 ohm between the levels that the lane's front end settles to
with the driver held at 0 and at 1, as in the phase-step sweep.

The code comes from the replica, as in the block measurements but with fewer runs: two replica
runs at codes 384 and 768, a third at the code where the line through them reaches 4 GHz, and the
code read off the line through the two measured codes nearest 4 GHz. The run then sends a lead-in
of 0.8 ns, the 8-bit preamble on the bit grid and 74 bits of single-bit runs with four runs of two
or three. Every crossing after the preamble is moved off the grid by a uniform draw of up to
±0.06 UI (seed 90). The ring realigns to each crossing, so the distance of a crossing from its
`ck90` edge follows the difference of two draws, and crossings fall on both sides of `ck90`.
Because `ck90` rises once every 2 UI, it meets every other boundary. The tail of 2.45 ns lets the
last edge bit reach the word outputs. The run lasts 13.5 ns.

Note that larger shifts are outside what the ring follows on runs of single bits. With draws of
up to ±0.1 UI the `ck90` edges of a trial at tt were 4 and 5 UI apart in places, so ring edges had
been lost, and at ±0.15 UI the edges were about 3 UI apart through most of the pattern.

Each crossing is found at dp − dn = 0. Each edge bit is mapped to its `ck90` edge as the lane maps
demux B's bits to `ck180` (on the word after `ck0` edge n, demux E holds the decisions of the eight
`ck90` edges before it), and the edge to the nearest bit boundary. A boundary is judged where its
two bits differ, both lie after the fourth bit, and its crossing lies more than 2 ps from the
`ck90` edge.

| Figure | Definition | Row |
|---|---|---|
| `edge_compared` | edge bits judged | at least 24 |
| `edge_disagreements` | judged edge bits that disagree with their crossing's side of `ck90` | 0 |
| `ck90_spacing_ui` | mean of each `ck90` rising edge after the `ck0` rising edge before it, over the pattern | |
| `ck90_spacing_error_ui` | distance of that mean from half a UI (125 ps UI) | at most 0.01 UI |
| `ck90_spacing_min_ui`, `ck90_spacing_max_ui` | least and greatest spacing over the pattern | |
| `edge_latest_read_later_ps` | latest crossing after `ck90` whose edge bit still read the later bit | |
| `edge_earliest_read_earlier_ps` | earliest crossing after `ck90` whose edge bit read the earlier bit | |
| `code` | DAC code of the run | |
| `cpu_minutes` | CPU of the bench and its ngspice runs | |

Run it at one corner with `signoff sim signoff/lane.toml edge --corner tt`, or directly with
`python3 benches/edge.py --corner tt --folder build/edge/tt`. The bench prints every judged
boundary with its crossing's distance from `ck90` as it goes.

The planted fault `tests/faults/circuit_edge_sampler_inputs.patch` crosses sampler E's inputs in
the lane top. It is caught by the `edge_disagreements` row.

## Results

The figures come from `signoff sim signoff/lane.toml edge --corner tt|ss|ff` on the cells and bench
of a427cb3 (schematic, outside CI, three runs sharing the machine with other work).

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Code | 460 | 418 | 562 | |
| Edge bits judged | 31 | 30 | 28 | at least 24 |
| Disagreements | 7 | 8 | 3 | 0 |
| Within 2 ps of `ck90`, not judged | 5 | 4 | 5 | |
| Crossings before and after `ck90` | 15, 16 | 6, 24 | 24, 4 | |
| Decision instant after `ck90`, between | 4.8 and 5.0 ps | 6.6 and 6.8 ps | 3.1 and 5.4 ps | |
| `ck90` after `ck0`, mean | 0.4984 UI | 0.4834 UI | 0.5207 UI | |
| Distance from half a UI | 0.0016 UI | 0.0166 UI | 0.0207 UI | at most 0.01 UI |
| `ck90` after `ck0`, least and greatest | 0.489, 0.521 UI | 0.464, 0.504 UI | 0.496, 0.558 UI | |
| CPU minutes, transient and whole bench | 2.23, 2.92 | 2.09, 2.76 | 2.23, 2.89 | |

Every disagreement has its crossing 2 to 7 ps after `ck90` with the edge bit reading the later bit,
so sampler E decides some picoseconds after `ck90` crosses half the supply (failure note "Edge bits
disagree within a few picoseconds of ck90"). The spacing is met at tt only. From ss to ff it spreads
by 0.037 UI, because the realignment stage takes a different share of the ring's half period at
each corner (failure note "ck90 spacing moves with the corner"). Both rows stand on the pending
list.

With the planted fault applied to a copy of a427cb3, the same run at tt counted 24 disagreements
of 31 judged edge bits. The seven that agreed are those whose crossing lay within the sampler's
decision lag.

In the lane bench at tt on the cells of 1e575a2 (the same edge path with a 46-fin last stage on
`ck90`, schematic), `ck90` followed `ck0` by 0.5048 UI on average (0.498 to 0.515 UI), and 4 of 21
judged edge bits disagreed, each with its crossing 2.1 to 4.6 ps after `ck90` (the run's waveforms
measured again after its edge bits were judged only within half a UI of their boundary; the run
itself printed 8 of 25, four of them from `ck90` edges in the gap between the bursts). The model bench's
clock-path run printed 0.4902 UI at code 462 on the cells of a427cb3.

## Lane and mismatch figures

The lane prints `ck90_spacing_ui` with its least and greatest values over the judged bits of
both bursts (`ck90_spacing_min_ui`, `ck90_spacing_max_ui`), and `edge_bit_errors` out of
`edge_bits_compared` with the same judgement as the edge bench. The block measurements print the
spacing of their clock-path run as `ck90_spacing_ui` in the model bench. That run carries the
`ck90` line with sampler E and demux E as their clock-pin loads, and at tt it took 71.4 CPU s
against 70.3 s before the edge path, over the same 4806 time points (the deck of the run at code
462 and the former deck at code 460, run side by side, schematic). The mismatch bench prints
the least, greatest and sigma of the spacing over its seeds (`ck90_spacing_min_ui`,
`ck90_spacing_max_ui`, `ck90_spacing_sigma_ui`), from each seed's first ring run with the line idle. That run already saves `ck0`, so it only
saves `ck90` as well. On seed 1 at code 462 at tt the spacing was 0.5105 UI with the line idle.
