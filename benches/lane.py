#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benches.blocks  # noqa: E402
from benches import ami_model, aperture, bringup, ctle_impulse, model as model_bench, phase_loop  # noqa: E402
from benches.blocks import (BIAS_INSTANCES, BOOST_BITS, CLOCK_WIRE_CAP, HOST, MID_TRIM, TARGET_FREQUENCY,  # noqa: E402
                            TRIM_BITS, Front, bias_lines, clock_wires, initial_lines, reset_state, trim_lines)
from model import channel as channels  # noqa: E402
from model import link  # noqa: E402
from sim import measure, spice, stimulus  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402

UI = 125e-12
WORD_PERIOD = 16 * UI
CODE_BITS = 10
LEAD_IN = 1.0e-9
STEP = 0.5 * UI
FIRST_JUDGED = 4
PREAMBLE = 8
DECISION_DELAY = 100e-12
WORD_READ_DELAY = 300e-12
# A larger maximum step reads the rings slow (0.08% at 3 ps), and steps of 3 ps and 4 ps
# stop with a time step too small at iref_src within 2.3 ns.
MAX_STEP = "2p"
CORES = 2


# Supply port of each block group in cells/lane.spice, by the name of its energy figure
SUPPLY_PORTS = {
    "ctle1": "vdd_ctle1",
    "ctle2": "vdd_ctle2",
    "cml2cmos": "vdd_c2c",
    "generator": "vdd_generator",
    "ring": "vdd_ring",
    "clock_buffer": "vdd_clock",
    "samplers": "vdd_sampler",
    "demuxes": "vdd_demux",
    "divider": "vdd_divider",
    "replica": "vdd_replica",
    "bias": "vdd_bias",
}
BLOCK_SUM_TOLERANCE = 0.01
# An edge bit is judged only where its crossing lies more than this from sampler E's sampling instant
EDGE_GUARD = 2e-12


FRONT_INSTANCES = benches.blocks.FRONT_INSTANCES + ["xc2c dp dn d db vbn vdd 0 cml2cmos"]
LANE_NETS = {"c1p", "c1n", "dp", "dn", "d", "db", "nctle", "idac_in", "vbn", "vbp"}
LANE_INSTANCES = ("xpad.", "xterm.", "xctle.", "xctle2.", "xc2c.", "xbias.", "xdac.")


def supply_ports(text):
    """Block group supply ports of the lane subcircuit, in port order."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt lane "))
    header = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    return [port for port in header if port.lower().startswith("vdd_")]


def merged_supplies(text):
    """Lane top text with every block group back on the lane's vdd.

    Decks that read no block current use it, so that they stay exactly the netlist they
    were before the lane top had a supply port for each group.
    """
    ports = supply_ports(text)
    missing = [port for port in SUPPLY_PORTS.values() if port not in ports]
    unknown = [port for port in ports if port not in SUPPLY_PORTS.values()]
    if missing or unknown:
        raise ValueError(f"lane top supply ports missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")

    # Drop the supply ports' comment paragraph
    merged, paragraph = [], []
    for line in text.splitlines() + [""]:
        paragraph.append(line)
        if line.strip():
            continue
        if not (paragraph[0].startswith("* block group supplies") and all(
                entry.startswith("*") or not entry.strip() for entry in paragraph)):
            merged += paragraph
        paragraph = []
    merged = merged[:-1]

    # Give the subcircuit one vdd port again
    start = next(index for index, line in enumerate(merged) if line.lower().startswith(".subckt lane "))
    end = start + 1
    while merged[end].startswith("+"):
        end += 1
    header = " ".join([merged[start]] + [line[1:].strip() for line in merged[start + 1:end]]).split()
    first = header.index(ports[0])
    header = header[:first] + ["vdd"] + [field for field in header[first:] if field not in ports]
    params = header.index("params:")
    rebuilt = [" ".join(header[:header.index("boost0")]), "+ " + " ".join(header[header.index("boost0"):params]),
               "+ " + " ".join(header[params:])]
    merged[start:end] = rebuilt

    # Put every block back on vdd
    for index, line in enumerate(merged):
        fields = line.split()
        if fields[:1] and fields[0][:1].lower() == "x":
            merged[index] = " ".join("vdd" if field in ports else field for field in fields)
    return "\n".join(merged) + "\n"


def lane_top(supplies=True):
    """Text of cells/lane.spice, with a supply port for each block group or one vdd for all."""
    text = (ROOT / "cells" / "lane.spice").read_text()
    return text if supplies else merged_supplies(text)


def front_point(header, cells, code, folder, driver, front=HOST, cell_of=None):
    """Operating point of the driver, channel, front end and bias alone, named as in the lane.

    cell_of maps an instance name (xctle) to the subcircuit that it takes in place of the drawn one.
    """
    def placed(instances):
        if not cell_of:
            return instances
        return [" ".join(line.split()[:-1] + [cell_of[line.split()[0]]])
                if line.split()[0] in cell_of else line for line in instances]

    lines = ["Front end operating point", header, cells]
    lines += bias_lines(code) + placed(BIAS_INSTANCES) + front.boost_lines()
    lines += ["Vterm vterm 0 {vdd}"] + driver + front.channel_lines() + placed(FRONT_INSTANCES)
    values = spice.operating_point("\n".join(lines) + "\n", folder, "front")
    named = {}
    for node, value in values.items():
        if node in LANE_NETS or node.startswith(LANE_INSTANCES):
            node = "xlane." + node
        named[node] = value
    return named


def lane_guess(replica, front):
    """Initial state of the lane from the reset state of the replica and the main clock path.

    The lane's own operating point does not converge with the samplers and the
    generator on live data lines, so the run starts from an initial condition
    built from two operating points that do: the front end with the bias and
    cml2cmos, and the rings under reset. The main clock path was solved there
    idling as the line does (d low and sampler decisions 0).
    """
    guess = dict(front)
    for node, value in replica.items():
        if node.startswith("xrep."):
            guess["xlane." + node] = value
        elif node == "div":
            guess["rep_div"] = value
    guess.update(benches.blocks.main_side_nodes(replica))
    return guess


def driver_lines(schedule):
    """Limiting amplifier driving the channel."""
    return stimulus.driver_lines("drv", "txp", "txn", "vterm", schedule)


def lane_deck(header, cells, code, schedule, stop, vdd, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST,
              trim=MID_TRIM, extra_vectors=()):
    """The whole lane behind the driver and channel, its phase trim held at a code.

    extra_vectors are saved and written after the supply currents, before ivdd.
    """
    ports = supply_ports(lane_top())
    if sorted(ports) != sorted(SUPPLY_PORTS.values()):
        raise ValueError(f"the lane top's supply ports {', '.join(ports)} are not the block groups' "
                         f"{', '.join(SUPPLY_PORTS.values())}")
    lines = [f"Lane at code {code}, {front.name} at boost code {front.boost}", header, cells,
             f".include {ROOT / 'cells' / 'lane.spice'}"]
    lines += bias_lines(code) + front.boost_lines() + trim_lines(trim)
    # Feed each group from ground. With zero-volt sources in series from vdd, KLU cut its
    # time step to femtoseconds at 1.25 ns at tt.
    lines += ["* block group supplies"] + [f"V{port[1:]} {port} 0 {{vdd}}" for port in ports]
    lines += ["* limiting amplifier, back-terminated to the receiver's supply",
              "Vterm vterm 0 {vdd}"]
    lines += driver_lines(schedule)
    lines += front.channel_lines() + [
        "xlane padp padn iref rst rstb " + " ".join(f"code{bit}" for bit in range(CODE_BITS))
        + " " + " ".join(f"boost{bit}" for bit in range(BOOST_BITS))
        + " " + " ".join(f"trim{bit}" for bit in range(TRIM_BITS)) + " wck " + " ".join(f"qa{bit}" for bit in range(8)) + " "
        + " ".join(f"qb{bit}" for bit in range(8)) + " " + " ".join(f"qe{bit}" for bit in range(8)) + " rep_div " + " ".join(ports) + " 0 lane "
        + clock_wires(clock_wire_cap),
        "* logic inputs",
    ]
    for name in ["wck", "rep_div"] + [f"qa{bit}" for bit in range(8)] + [f"qb{bit}" for bit in range(8)] + [f"qe{bit}" for bit in range(8)]:
        lines.append(f"Cload_{name} {name} 0 1f")
    currents = list(supply_vectors().values())
    saved = " ".join(list(lane_vectors().values()) + currents + list(extra_vectors))
    analysis = "\n".join([
        ".options klu",
        f".tran 1p {stop:.4g} 0 {MAX_STEP}",
        ".control",
        "save " + saved,
        "run",
        "rusage all",
        "let ivdd = " + " + ".join(currents),
        "wrdata lane.dat " + saved + " ivdd",
        ".endc",
        ".end",
    ])
    return "\n".join(lines) + "\n", analysis + "\n"


def lane_vectors():
    """Waveforms that the measurements read, by short name."""
    vectors = {
        "padp": "v(padp)", "padn": "v(padn)",
        "dp": "v(xlane.dp)", "dn": "v(xlane.dn)",
        "d": "v(xlane.d)", "db": "v(xlane.db)",
        "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)", "ck90": "v(xlane.ck90)",
        "sa": "v(xlane.sa)", "sb": "v(xlane.sb)", "se": "v(xlane.se)",
        "wck": "v(wck)",
    }
    for bit in range(8):
        vectors[f"qa{bit}"] = f"v(qa{bit})"
        vectors[f"qb{bit}"] = f"v(qb{bit})"
        vectors[f"qe{bit}"] = f"v(qe{bit})"
    return vectors


def supply_vectors():
    """Branch current of each block group's supply source, by block name."""
    return {block: f"i(v{port[1:]})" for block, port in SUPPLY_PORTS.items()}


def block_energies(t, supplies, total, vdd, start, stop):
    """Energy of each block group in pJ/bit over a window, and their sum, checked against the whole supply.

    supplies holds each group's current drawn from its source (positive when drawn), total the
    current that every source delivers, summed by ngspice, and the window runs from start to stop.
    """
    missing = [block for block in SUPPLY_PORTS if block not in supplies]
    unknown = [block for block in supplies if block not in SUPPLY_PORTS]
    if missing or unknown:
        raise ValueError(f"block currents missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")
    bits = (stop - start) / UI
    whole = 1e12 * measure.energy(t, total, vdd, start, stop) / bits
    figures = {}
    for block in SUPPLY_PORTS:
        figures[f"energy_{block}_pj_per_bit"] = 1e12 * measure.energy(t, supplies[block], vdd, start, stop) / bits
    blocks_sum = sum(figures.values())
    if not whole > 0:
        raise ValueError(f"the whole supply delivered {whole:.4g} pJ/bit, so no block share can be taken")
    if abs(blocks_sum - whole) > BLOCK_SUM_TOLERANCE * whole:
        raise ValueError(f"the blocks sum to {blocks_sum:.4g} pJ/bit against {whole:.4g} pJ/bit from the "
                         f"whole supply, more than {100 * BLOCK_SUM_TOLERANCE:g}% apart")
    figures["energy_blocks_pj_per_bit"] = blocks_sum
    return figures


def after_figure(figures, name, added):
    """The figures with the added ones placed right after the named one."""
    if name not in figures:
        raise KeyError(f"no figure {name} to place the others after")
    placed = {}
    for key, value in figures.items():
        placed[key] = value
        if key == name:
            placed.update(added)
    return placed


def level_at(t, v, times, vdd):
    """Logic level of v at the given times."""
    return (np.interp(times, t, v) > vdd / 2).astype(int)


def demux_bits(t, wave, vdd, edges_a, edges_b, streams="ab"):
    """Map every demux output bit to the sampling edge whose decision it should carry.

    The word register loads on the wck edge that follows ck0 edge n. Demux A
    then holds the decisions of ck0 edges n-8 to n-1 in q0 to q7, and demux B
    those of the eight ck180 edges before ck0 edge n.
    """
    word_edges = measure.edges(t, wave["wck"], vdd / 2, +1)
    presented = []
    for word_time in word_edges:
        read = word_time + WORD_READ_DELAY
        if read > t[-1]:
            break
        last_a = np.nonzero(edges_a < word_time)[0]
        if len(last_a) < 9:
            continue
        clock_edge = edges_a[last_a[-1]]
        last_b = np.nonzero(edges_b < clock_edge)[0]
        if len(last_b) < 8:
            continue
        for stream, newest in (("a", last_a[-1] - 1), ("b", last_b[-1])):
            if stream not in streams:
                continue
            for bit in range(8):
                value = int(np.interp(read, t, wave[f"q{stream}{bit}"]) > vdd / 2)
                presented.append((stream, newest - 7 + bit, value, word_time))
    return presented


def edge_bits(t, wave, vdd, edges_a, edges_e):
    """Map every demux E output bit to the ck90 edge whose decision it should carry.

    Demux E is retimed by ck0 as demux B is, so on the word that follows ck0 edge n it holds
    the decisions of the eight ck90 edges before that edge.
    """
    renamed = dict(wave, **{f"qb{bit}": wave[f"qe{bit}"] for bit in range(8)})
    return [(index, value, word_time) for _, index, value, word_time
            in demux_bits(t, renamed, vdd, edges_a, edges_e, streams="b")]


def spacing_after(edges_a, edges_e):
    """Time from the last ck0 rising edge before each ck90 rising edge, for those with one before them."""
    edges_a, edges_e = np.sort(edges_a), np.sort(edges_e)
    previous = np.searchsorted(edges_a, edges_e) - 1
    kept = previous >= 0
    return edges_e[kept], edges_e[kept] - edges_a[previous[kept]]


def edge_check(mapped, edges_e, starts, bits, slices, crossing_times, instant=0.0):
    """Edge bits compared with the side of their sampling instant on which their boundary's crossing fell.

    mapped holds (ck90 edge index, value) pairs, and the sampling instant lies instant after the ck90
    edge. A boundary is judged where the edge lies within half a UI of it, its two bits differ and both
    lie in one burst after its fourth bit, and its crossing is more than EDGE_GUARD from the instant.
    """
    compared = disagreements = 0
    for index, value in mapped:
        if not 0 <= index < len(edges_e):
            continue
        moment = edges_e[index]
        boundary = int(np.argmin(np.abs(starts - moment)))
        if abs(starts[boundary] - moment) > UI / 2:
            continue
        if not any(begin + FIRST_JUDGED < boundary < end for begin, end in slices):
            continue
        if bits[boundary] == bits[boundary - 1]:
            continue
        crossing = crossing_times[np.argmin(np.abs(crossing_times - starts[boundary]))]
        if abs(crossing - starts[boundary]) > UI / 2 or abs(crossing - moment - instant) <= EDGE_GUARD:
            continue
        expected = bits[boundary] if crossing < moment + instant else bits[boundary - 1]
        compared += 1
        disagreements += int(value != expected)
    return compared, disagreements


def burst_eyes(t, diff, starts, bits, slices, sample_times):
    """Eye of each burst's PRBS bits, and the centring and margin of its samples after the fourth bit."""
    eyes, heights, widths, centring, margins, spreads, means = [], [], [], [], [], [], []
    for burst_begin, burst_end in slices:
        prbs = slice(burst_begin + PREAMBLE, burst_end)
        eye = measure.inner_eye(t, diff, starts[prbs], bits[prbs], UI)
        eyes.append(eye)
        heights.append(eye["height"])
        widths.append(eye["width_ui"])

        # Judge only the samples of the bits after the fourth
        judged = starts[burst_begin + FIRST_JUDGED:burst_end]
        inside = (sample_times >= judged[0]) & (sample_times < judged[-1] + UI)
        distance, distances = measure.centring(sample_times[inside], judged, UI, eye["centre"])
        centring.append(distance)
        spreads.append(float(np.ptp(distances)) / 2)
        means.append(float(np.mean(distances)))
        margin, _ = measure.sampling_margin(sample_times[inside], judged, UI, eye)
        margins.append(margin)
    return eyes, {"eye_height_mv": 1e3 * min(heights), "eye_width_ui": min(widths),
                  "centring_ui": max(centring), "sampling_margin_ui": min(margins),
                  "sampling_edge_spread_ui": max(spreads), "sampling_edge_mean_ui": max(means, key=abs)}


def measure_lane(t, wave, current, schedule, vdd, instant=None):
    """Every lane figure from one transient run, the edge bits judged against ck90 plus instant if given."""
    figures = {}
    diff = wave["dp"] - wave["dn"]
    pad = wave["padp"] - wave["padn"]
    bursts = schedule["bursts"]

    # bit grid at the pads and at the sampler inputs
    sent_times = np.concatenate([burst["start"] + UI * np.arange(len(burst["bits"])) for burst in bursts])
    sent_bits = np.concatenate([np.asarray(burst["bits"]) for burst in bursts])
    pad_delay = measure.align_delay(t, pad, sent_times, sent_bits, UI)
    input_delay = measure.align_delay(t, diff, sent_times, sent_bits, UI)
    starts = sent_times + input_delay
    slices, begin = [], 0
    for burst in bursts:
        slices.append((begin, begin + len(burst["bits"])))
        begin += len(burst["bits"])

    # sampling edges and decisions
    edges_a = measure.edges(t, wave["ck0"], vdd / 2, +1)
    edges_b = measure.edges(t, wave["ck180"], vdd / 2, +1)
    edges_a = edges_a[edges_a + DECISION_DELAY < t[-1]]
    edges_b = edges_b[edges_b + DECISION_DELAY < t[-1]]
    decisions_a = level_at(t, wave["sa"], edges_a + DECISION_DELAY, vdd)
    decisions_b = level_at(t, wave["sb"], edges_b + DECISION_DELAY, vdd)
    sample_times = np.concatenate([edges_a, edges_b])
    decisions = np.concatenate([decisions_a, decisions_b])
    order = np.argsort(sample_times)
    sample_times, decisions = sample_times[order], decisions[order]
    judged = measure.judge(sample_times, decisions, starts, sent_bits, UI)

    # same bits again at the demux outputs
    wrong_at_demux = np.zeros(len(sent_bits), dtype=bool)
    shown_at_demux = np.zeros(len(sent_bits), dtype=bool)
    first_word = np.full(len(sent_bits), np.nan)
    for stream, edge_index, value, word_time in demux_bits(t, wave, vdd, edges_a, edges_b):
        edges = edges_a if stream == "a" else edges_b
        if edge_index < 0 or edge_index >= len(edges):
            continue
        bit = np.searchsorted(starts, edges[edge_index], side="right") - 1
        if bit < 0 or edges[edge_index] >= starts[bit] + UI:
            continue
        shown_at_demux[bit] = True
        if value != sent_bits[bit]:
            wrong_at_demux[bit] = True
        if np.isnan(first_word[bit]):
            first_word[bit] = word_time
    unshown = np.zeros(len(sent_bits), dtype=bool)
    for burst_begin, burst_end in slices:
        unshown[burst_begin + FIRST_JUDGED:burst_end] = ~shown_at_demux[burst_begin + FIRST_JUDGED:burst_end]
    errors = judged["error"] | wrong_at_demux | unshown
    after_fourth, _ = measure.prbs_errors_after(errors, slices, FIRST_JUDGED)
    at_samplers, _ = measure.prbs_errors_after(judged["error"], slices, FIRST_JUDGED)
    at_demuxes, _ = measure.prbs_errors_after(wrong_at_demux | unshown, slices, FIRST_JUDGED)
    after_second, _ = measure.prbs_errors_after(errors, slices, 2)
    figures["errors_after_fourth"] = after_fourth
    figures["errors_after_second"] = after_second
    figures["bits_compared"] = int(np.sum((judged["sampled"] == 1) & shown_at_demux))
    missing = np.nonzero(~shown_at_demux)[0]
    if len(missing):
        print(f"bits never shown at the demux outputs: {missing.tolist()}")

    # inner eye, centring and sampling margin, worst of the bursts
    eyes, worst = burst_eyes(t, diff, starts, sent_bits, slices, sample_times)
    figures.update(worst)

    # energy over both bursts and the gap
    window_start = bursts[0]["start"] + pad_delay
    window_stop = bursts[-1]["start"] + pad_delay + UI * len(bursts[-1]["bits"])
    joules = measure.energy(t, -current, vdd, window_start, window_stop)
    figures["energy_pj_per_bit"] = 1e12 * joules / ((window_stop - window_start) / UI)

    # crossing spread into the generator and pad-to-word latency
    data_in = wave["d"] - wave["db"]
    generator_delay = measure.align_delay(t, data_in, sent_times, sent_bits, UI)
    figures["c2c_crossing_spread_ui"] = measure.crossing_spread(
        t, data_in, sent_times + generator_delay, UI) / UI
    shown = ~np.isnan(first_word)
    if not np.any(shown):
        raise RuntimeError("no burst bit reached the demux outputs")
    word_times = np.unique(first_word[shown])
    word_first_bit = [int(np.min(np.nonzero(first_word == word)[0])) for word in word_times]
    latency = measure.latency(sent_times + pad_delay, word_times, word_first_bit)
    figures["pad_to_word_latency_ui"] = max(latency) / UI

    # clock-path delay from a crossing at the cml2cmos input to the next sampling edge
    crossing_times = measure.crossings(t, diff, 0.0)
    in_bursts = np.zeros(len(crossing_times), dtype=bool)
    for burst_begin, burst_end in slices:
        in_bursts |= (crossing_times > starts[burst_begin + FIRST_JUDGED] - UI / 2) & (
            crossing_times < starts[burst_end - 1] + UI / 2)
    following = np.searchsorted(sample_times, crossing_times[in_bursts])
    valid = following < len(sample_times)
    delays = (sample_times[following[valid]] - crossing_times[in_bursts][valid]) / UI
    figures["clock_path_delay_ui"] = float(np.mean(delays))
    figures["clock_path_spread_ui"] = float(np.ptp(delays))

    # ck90 after ck0 and the edge bits, over the judged bits
    edges_e = measure.edges(t, wave["ck90"], vdd / 2, +1)
    judged_window = np.zeros(len(edges_e), dtype=bool)
    for burst_begin, burst_end in slices:
        judged_window |= (edges_e > starts[burst_begin + FIRST_JUDGED]) & (edges_e < starts[burst_end - 1] + UI)
    _, spacings = spacing_after(edges_a, edges_e[judged_window])
    figures["ck90_spacing_ui"] = float(np.mean(spacings)) / UI
    figures["ck90_spacing_min_ui"] = float(np.min(spacings)) / UI
    figures["ck90_spacing_max_ui"] = float(np.max(spacings)) / UI
    if instant is not None:
        mapped = [(index, value) for index, value, _ in edge_bits(t, wave, vdd, edges_a, edges_e)]
        compared, disagreements = edge_check(mapped, edges_e, starts, sent_bits, slices, crossing_times, instant)
        figures["edge_bits_compared"] = compared
        figures["edge_bit_errors"] = disagreements

    # main ring free-running through each gap, from the first whole period after the last crossing
    figures["main_ring_gap_ghz"] = 1e-9 / gap_period(edges_a, crossing_times, starts, slices)
    figures["channel_delay_ui"] = pad_delay / UI
    return figures, {"starts": starts, "bits": sent_bits, "slices": slices, "eyes": eyes,
                     "samples": sample_times, "diff": diff, "energy_window": (window_start, window_stop),
                     "errors_at_samplers": at_samplers, "errors_at_demuxes": at_demuxes,
                     "edges_a": edges_a, "edges_b": edges_b}


def gap_period(edges, crossing_times, starts, slices):
    """Mean period of a free-running clock between bursts, worst of the gaps.

    Edges count from 2.5 UI after the last crossing of a burst, when the realignment
    stage has been back in its free-running mode for a while, to half a UI before the
    next burst's first bit.
    """
    periods = []
    for (_, last), (following, _) in zip(slices[:-1], slices[1:]):
        before = crossing_times[crossing_times < starts[last - 1] + 1.5 * UI]
        if before.size == 0:
            raise RuntimeError("no crossing in the burst before a gap")
        inside = edges[(edges > before[-1] + 2.5 * UI) & (edges < starts[following] - UI / 2)]
        periods.append(measure.mean_period(inside, minimum=4))
    if not periods:
        raise RuntimeError("the lane run has no gap between bursts")
    return max(periods, key=lambda period: abs(period - 2 * UI))


def plot_eye(t, details, path):
    """Eye at the sampler inputs with the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    colours = ["tab:blue", "tab:orange"]
    for index, ((begin, end), eye) in enumerate(zip(details["slices"], details["eyes"])):
        for start in details["starts"][begin + 8:end]:
            window = (t >= start - 0.5 * UI) & (t <= start + 1.5 * UI)
            axis.plot((t[window] - start) / UI, 1e3 * details["diff"][window],
                      color=colours[index % 2], linewidth=0.4, alpha=0.5)
        axis.axvline(eye["centre"] / UI, color=colours[index % 2], linestyle="--", linewidth=1,
                     label=f"burst {index + 1} eye centre")
        first, last = details["starts"][begin + 4], details["starts"][end - 1] + UI
        samples = details["samples"][(details["samples"] >= first) & (details["samples"] < last)]
        bit_index = np.searchsorted(details["starts"], samples, side="right") - 1
        phases = (samples - details["starts"][bit_index]) / UI
        axis.plot(phases, np.full(len(phases), (-1) ** index * 20.0), "|", color=colours[index % 2],
                  markersize=8)
    axis.set_xlabel("time in UI from the bit start")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("Eye at the sampler inputs")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # keep the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)


def agreement_pct(model, transistor):
    """Distance of a model figure from the transistors' figure, in percent of the latter."""
    model, transistor = float(model), float(transistor)
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise ValueError(f"agreement needs finite figures, got model {model} and transistors {transistor}")
    if transistor <= 0:
        raise ValueError(f"the transistor figure is {transistor:.4g}, so no agreement can be taken from it")
    return 100 * abs(model - transistor) / transistor


def sent_grid(schedule):
    """Driver time and value of every bit of every burst."""
    bursts = schedule["bursts"]
    times = np.concatenate([burst["start"] + UI * np.arange(len(burst["bits"])) for burst in bursts])
    bits = np.concatenate([np.asarray(burst["bits"]) for burst in bursts])
    return times, bits


def nearest_distance_ui(times, references):
    """Worst distance in UI from each time to the nearest reference time."""
    times = np.asarray(times, dtype=float)
    references = np.sort(np.asarray(references, dtype=float))
    if times.size == 0 or references.size == 0:
        raise ValueError("need at least one time and one reference time")
    right = np.clip(np.searchsorted(references, times), 1, max(references.size - 1, 1))
    left = right - 1
    distance = np.minimum(np.abs(times - references[left]), np.abs(times - references[right]))
    return float(distance.max()) / UI


def ami_figures(t, pad, schedule, details, parameters, library=ami_model.LIBRARY):
    """The AMI model run through pyibis-ami on the lane's pad wave, measured as the transistors are.

    The eye is the inner eye of each burst's PRBS bits, worst of the bursts, as for
    eye_height_mv. The clock offset is the worst distance from an AMI sampling instant to
    the transistors' nearest sampling edge over the judged bits.
    """
    step = UI / ami_model.SAMPLES_PER_BIT
    grid = step * np.arange(int(np.floor(t[-1] / step)) + 1)
    model = ami_model.load(library)
    ami_model.initialise(model, parameters, UI)
    output, instants = ami_model.get_wave(model, np.interp(grid, t, pad), UI)

    # Eye and centring on the AMI output's own bit grid
    sent_times, sent_bits = sent_grid(schedule)
    starts = sent_times + measure.align_delay(grid, output, sent_times, sent_bits, UI)
    _, worst = burst_eyes(grid, output, starts, sent_bits, details["slices"], instants)

    # AMI sampling instants against the transistor lane's, judged bits only
    judged = np.zeros(instants.size, dtype=bool)
    for begin, end in details["slices"]:
        judged |= (instants >= starts[begin + FIRST_JUDGED]) & (instants < starts[end - 1] + UI)
    return {"ami_eye_height_mv": worst["eye_height_mv"], "ami_centring_ui": worst["centring_ui"],
            "ami_clock_offset_ui": nearest_distance_ui(instants[judged], details["samples"])}


def ami_comparison(header, cells, code, blocks, corner, t, pad, schedule, details, folder,
                   clock_wire_cap=CLOCK_WIRE_CAP, trim_shift=0.0):
    """CTLE impulse at the lane's own corner, code and boost code, then the AMI model on the lane's pad wave."""
    folder = pathlib.Path(folder)
    boost = blocks.front.boost
    tau, impulse, _ = ctle_impulse.measure(header, cells, code, folder, clock_wire_cap, boost)
    path = folder / "ctle_impulse.txt"
    ctle_impulse.write_impulse(path, tau, impulse, [f"CTLE impulse from pad to output at {corner}, code {code}, "
                                                    f"boost code {boost} (schematic, ngspice)",
                                                    "time (s), impulse (1/s)"])
    frequency_error = float(blocks.ring.frequency(code)) / TARGET_FREQUENCY - 1
    delay = blocks.delay.mean() + trim_shift
    print(f"lane: AMI model with a clock-path delay of {delay / UI:.3f} UI and a ring "
          f"{100 * frequency_error:+.3f}% off 4 GHz", flush=True)
    parameters = {"corner": corner, "boost": boost, "ctle_impulse_file": str(path.resolve()),
                  "clock_delay": delay, "ring_frequency_error": frequency_error}
    return ami_figures(t, pad, schedule, details, parameters)



def code_from_bringup(header, cells, vdd, folder, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST, seeds=0):
    """Block measurements and the logic's bring-up on the model's ring curve."""
    # Measure the blocks as the model bench does
    # The lane has no mismatch and the model's lane prediction uses the offsets as drawn, so
    # the offset seeds are run only where the model's timing margin is wanted.
    print(f"lane: measuring the blocks for the model through {front.name} at boost code {front.boost}",
          flush=True)
    blocks = benches.blocks.measure(header, cells, vdd, folder / "blocks", cores=CORES, seeds=seeds,
                                    clock_wire_cap=clock_wire_cap, front=front)
    print(f"lane: block measurements done after {cpu_minutes():.1f} CPU minutes", flush=True)

    # Bring up the logic on the model's ring curve
    print("lane: bringing up the logic on the model's ring curve", flush=True)
    result = bringup.bring_up(blocks.ring, blocks.ring, folder / "bringup")
    if result["cal_fail"]:
        raise RuntimeError(f"the logic's bring-up raised cal_fail (code register {result['code']}), "
                           "so the lane has no code to run at")
    code = result["code"]
    if code is None or not result["cal_done"]:
        raise RuntimeError(f"the logic's bring-up gave no code (cal_done {result['cal_done']})")
    if not 0 <= code < 1 << CODE_BITS:
        raise RuntimeError(f"the logic's bring-up gave code {code}, outside the DAC's range")
    print(f"lane: bring-up took {len(result['windows'])} count windows, replica target {result['target']}",
          flush=True)
    return blocks, code


def trim_from_training(blocks, schedule, code, folder):
    """Phase trim from the logic's phase loop on the model's votes, as the part trains it."""
    print(f"lane: training the phase trim on the model's votes (ck90 {blocks.spacing / UI:.4f} UI after ck0, "
          f"{blocks.trim.step_ui():.4f} UI a trim step)", flush=True)
    trim, trace, point = phase_loop.trim_on_model(blocks, schedule, code, folder / "phase_loop")
    print("lane: trim by vote window " + " ".join(map(str, trace)), flush=True)
    print(f"lane: the phase loop left the trim at {trim}; the model's votes balance at {point:.2f}", flush=True)
    return trim, {"trim_balance": point, "trim_shift_ui": blocks.trim.delay(trim) / UI}


def model_figures(prediction):
    """The model's eye height and sampling margin, checked before they are compared."""
    for key in ("eye_height_v", "margin_ui"):
        if key not in prediction or not np.isfinite(prediction[key]):
            raise RuntimeError(f"the model's prediction has no finite {key}")
    return {"model_eye_height_mv": 1e3 * prediction["eye_height_v"],
            "model_margin_ui": prediction["margin_ui"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int,
                        help="run the lane at this code, skipping the blocks, the bring-up and the model")
    parser.add_argument("--channel", choices=list(channels.CHANNELS), default="host",
                        help="host channel: the specification's (host) or the long one")
    parser.add_argument("--loss", type=float,
                        help="run over the same trace scaled to this loss at 4 GHz in place of --channel")
    parser.add_argument("--boost", type=int, help="boost code in place of the datasheet's code for the channel")
    parser.add_argument("--step", type=float, default=0.5, help="burst 2 phase step in UI")
    parser.add_argument("--plot", help="write the eye plot here as well")
    parser.add_argument("--clock-wire-cap", type=float, default=CLOCK_WIRE_CAP * 1e15,
                        help="wire load on every local net of the ring, generator and samplers, in fF")
    parser.add_argument("--trim", type=int,
                        help=f"phase trim code, 0 to {(1 << TRIM_BITS) - 1}, in place of the phase loop's "
                             f"(with --code the default is {MID_TRIM}, the untrained phase)")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by behavioural stand-ins (debug only)")
    args = parser.parse_args()
    if args.trim is not None and not 0 <= args.trim < 1 << TRIM_BITS:
        parser.error(f"trim code {args.trim} is outside 0 to {(1 << TRIM_BITS) - 1}")

    try:
        front = Front(channels.length_for_loss(args.loss) if args.loss is not None else args.channel, args.boost)
    except ValueError as error:
        parser.error(str(error))
    bench = "long_lane" if front.channel == "long" else "lane"
    if args.clock_wire_cap * 1e-15 != CLOCK_WIRE_CAP:
        bench += "_doubled" if abs(args.clock_wire_cap * 1e-15 - 2 * CLOCK_WIRE_CAP) < 1e-18 else "_wires"
    folder = pathlib.Path(args.folder or ROOT / "build" / bench / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = spice.CELLS if args.behavioural == "all" else [
        name for name in args.behavioural.split(",") if name]
    header, cells = spice.signoff_inputs(args.corner, behavioural)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.all_corners()[args.corner]["vdd"]))
    clock_wire_cap = args.clock_wire_cap * 1e-15
    print(f"lane: corner {args.corner}, vdd {vdd} V, runs in {folder}", flush=True)
    loss = channels.loss_db([channels.LOSS_FREQUENCY], front.channel)[0]
    print(f"lane: {front.name}, {loss:.3f} dB at 4 GHz, at boost code {front.boost}"
          + (" (given on the command line)" if args.boost is not None else " (the datasheet's code)"), flush=True)
    if clock_wire_cap != CLOCK_WIRE_CAP:
        print(f"lane: wire load of {args.clock_wire_cap:g} fF on the ring, generator and samplers",
              flush=True)
    schedule = stimulus.schedule(lead_in=LEAD_IN, step=args.step)

    # Stop before the transistor runs when the AMI comparison could not be made after them
    if args.code is None and not ami_model.LIBRARY.is_file():
        raise SystemExit(f"lane: no AMI model at {ami_model.LIBRARY}; build it with `make ami` first")

    # Find the code and predict the lane on the model
    model = {}
    if args.code is None:
        blocks, code = code_from_bringup(header, cells, vdd, folder, clock_wire_cap, front,
                                         seeds=benches.blocks.SEED_COUNT if bench == "long_lane" else 0)
        print(f"code = {code}", flush=True)
        print("lane: the code came from the logic's bring-up on the model's ring curve", flush=True)
        if args.trim is None:
            trim, trim_figures = trim_from_training(blocks, schedule, code, folder)
        else:
            trim, trim_figures = args.trim, {}
            print("lane: phase trim given on the command line", flush=True)
        print(f"trim = {trim}", flush=True)
        trim_shift = blocks.trim.delay(trim)
        model = model_figures(link.predict_lane(blocks, schedule, code, trim_shift=trim_shift))
        model.update(trim_figures)
        print(f"lane: model predicts an eye of {model['model_eye_height_mv']:.1f} mV "
              f"and a sampling margin of {model['model_margin_ui']:.3f} UI", flush=True)
        if bench == "long_lane":
            margin = timing_margin(blocks, trim_shift)
            model.update(margin)
            print(f"lane: model's timing margin after {link.RUN_BITS} identical bits "
                  f"{margin['timing_margin_ui']:.3f} UI (estimate at {link.ERROR_RATE:g})", flush=True)
    else:
        code = args.code
        if not 0 <= code < 1 << CODE_BITS:
            parser.error(f"code {code} is outside 0 to {(1 << CODE_BITS) - 1}")
        trim = MID_TRIM if args.trim is None else args.trim
        print(f"code = {code}", flush=True)
        print(f"trim = {trim}", flush=True)
        print("lane: code given on the command line, so the block measurements, the bring-up, "
              "the phase loop and the model comparison are skipped", flush=True)

    # Run the whole lane at that code
    state = reset_state(header, cells, folder, clock_wire_cap)
    stop = schedule["end"] + schedule_tail(front)
    print(f"lane: transient to {stop * 1e9:.2f} ns", flush=True)
    body, analysis = lane_deck(header, cells, code, schedule, stop, vdd, clock_wire_cap, front, trim)
    guess = lane_guess(state, front_point(header, cells, code, folder, driver_lines(schedule), front))
    before = cpu_minutes()
    spice.run(body + initial_lines(guess) + analysis, folder, "lane")
    transient_cpu = cpu_minutes() - before
    print(f"lane: transient done after {cpu_minutes():.1f} CPU minutes, {transient_cpu:.1f} of them "
          "in the transient", flush=True)

    # Measure the transistor lane
    vectors = lane_vectors()
    names = list(vectors) + [f"supply_{block}" for block in SUPPLY_PORTS] + ["ivdd"]
    data = spice.read_wrdata(folder / "lane.dat", names)
    t = data["x"]
    wave = {name: data[name] for name in vectors}
    failures = []
    try:
        found = lane_aperture(header, cells, t, wave, schedule, vdd, folder / "aperture")
    except Exception as error:  # noqa: BLE001
        failures.append(f"no sampling instant for the edge bits: {error}")
        found = {}
    figures, details = measure_lane(t, wave, data["ivdd"], schedule, vdd,
                                    found["sampler_aperture_ps"] * 1e-12 if found else None)
    figures.update(found)
    plot_eye(t, details, folder / "eye.png")
    if args.plot:
        plot_eye(t, details, args.plot)

    # Split the energy by block
    supplies = {block: data[f"supply_{block}"] for block in SUPPLY_PORTS}
    try:
        by_block = block_energies(t, {block: -current for block, current in supplies.items()}, -data["ivdd"], vdd,
                                  *details["energy_window"])
    except ValueError as error:
        failures.append(f"no energy table by block: {error}")
        by_block = {}
    figures = after_figure(figures, "energy_pj_per_bit", by_block)

    # Compare the AMI model with the transistors
    if model:
        print("lane: running the AMI model on the lane's pad wave", flush=True)
        before = cpu_minutes()
        try:
            ami = ami_comparison(header, cells, code, blocks, args.corner, t, wave["padp"] - wave["padn"],
                                 schedule, details, folder / "ami", clock_wire_cap, trim_shift)
            ami["ami_eye_agreement_pct"] = agreement_pct(ami["ami_eye_height_mv"], figures["eye_height_mv"])
            ami["ami_cpu_minutes"] = cpu_minutes() - before
            figures.update(ami)
        except Exception as error:  # noqa: BLE001
            failures.append(f"the AMI model could not be compared with the transistors: {error}")
    else:
        print("lane: code given on the command line, so the AMI comparison is skipped", flush=True)

    # Compare the model with the transistors
    if model:
        figures.update(model)
        try:
            figures["eye_height_agreement_pct"] = agreement_pct(model["model_eye_height_mv"],
                                                                figures["eye_height_mv"])
            figures["margin_agreement_pct"] = agreement_pct(model["model_margin_ui"],
                                                            figures["sampling_margin_ui"])
        except ValueError as error:
            failures.append(f"the model could not be compared with the transistors: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total_cpu = cpu_minutes()
    print(f"transient_cpu_minutes = {transient_cpu:.3g}")
    print(f"cpu_minutes = {total_cpu:.3g}")
    print(f"lane_cpu_minutes = {total_cpu:.3g}")
    if failures:
        sys.exit("lane: " + "; ".join(failures))


def lane_aperture(header, cells, t, wave, schedule, vdd, folder):
    """Sampler E's aperture from its deck, with this run's ck90 edge and dp - dn slopes in the bursts."""
    bursts = schedule["bursts"]
    start = bursts[0]["start"] + FIRST_JUDGED * UI
    crossings = measure.crossings(t, wave["dp"] - wave["dn"], 0.0)
    crossings = crossings[(crossings > start) & (crossings < schedule["end"] + UI)]
    return aperture.from_run(header, cells, t, wave, crossings, (start, schedule["end"]), vdd, UI, folder)


def schedule_tail(front=HOST):
    """Time after the last bit for it to cross the channel and reach the words.

    In the worst word phase the last bit is the first of its word, so it is read one
    pad-to-word latency (17.7 UI at most) and the read delay after it reaches the pads,
    5.8 UI after it leaves the driver, about 3.1 ns after the end of the burst. The tail
    gives a word and 1.5 ns, which leaves about 0.4 ns in that phase, and a longer channel
    adds its extra flight time.
    """
    return WORD_PERIOD + 1.5e-9 + front.extra_flight


def timing_margin(blocks, trim_shift=0.0):
    """The model's timing margin as the model bench gives it, from the worst offset seeds, at a trim."""
    figures, _, _ = model_bench.figures_of(blocks, trim_shift)
    return {name: figures[name] for name in ("timing_margin_ui", "timing_margin_slow_ui",
                                             "timing_margin_fast_ui", "crossing_spread_rising_ui",
                                             "crossing_spread_falling_ui", "clock_path_spread_ui")}


if __name__ == "__main__":
    main()
