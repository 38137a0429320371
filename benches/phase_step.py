#!/usr/bin/env python3
"""Burst phase-step sweep"""

import argparse
import hashlib
import json
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, lane  # noqa: E402
from benches.blocks import BIAS_INSTANCES, Runner, bias_lines, initial_lines, reset_state  # noqa: E402
from sim import measure, spice, stimulus  # noqa: E402

UI = lane.UI
PS = 1e-12
CORNERS = ("tt", "ss", "ff")
# Burst 1's fifth bit must be sampled after the word divider's first edge, since the lane's word
# reading skips the first word
LEAD_IN = 0.8e-9
FIRST_PAYLOAD = 8
SECOND_PAYLOAD = 8
FIRST_JUDGED = lane.FIRST_JUDGED
CLOCK_SPACING = 2 * UI
# The last bit reaches the word outputs at most one word period after it is sampled
READ_MARGIN = 0.15e-9
TAIL = lane.WORD_PERIOD + lane.WORD_READ_DELAY + READ_MARGIN
# A step's first part ends after the ck0 edge that follows the last bit's sampling edge, which lies
# within 2 UI and the delay to dp after the last bit at the source
WORD_SEARCH = 2.5 * UI
SAVE_STATE = ["run", "set filetype=binary", "write state.raw"]
CPU_BUDGET = 90.0
MAX_STEP = lane.MAX_STEP
COARSE_STEPS = tuple(round(0.05 * index, 2) for index in range(21))
FINE_STEPS_PS = tuple(0.35 * UI / PS + 2.0 * index for index in range(19))
SOURCE_RESISTANCE = 300
KEEP = ("xc2c", "xgen", "xmo", "xck", "xsa", "xsb", "xse", "xdma", "xdmb", "xdme", "xdiv")
# Demux E's words are not read here, so it stays only as its clock-pin load on ck0 and wck
CLOCK_PIN_DEMUXES = ("xdme",)
LOGIC_PORTS = ["wck"] + [f"qa{bit}" for bit in range(8)] + [f"qb{bit}" for bit in range(8)]
PORTS = (["dp", "dn", "vbn", "vbp", "rst", "rstb"] + [f"trim{bit}" for bit in range(blocks.TRIM_BITS)]
         + LOGIC_PORTS)
VECTORS = {"dp": "v(dp)", "dn": "v(dn)", "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)",
           "sa": "v(xlane.sa)", "sb": "v(xlane.sb)", "wck": "v(wck)"}
VECTORS.update({f"q{side}{bit}": f"v(q{side}{bit})" for side in "ab" for bit in range(8)})


# Reduced lane from the lane top

def reduced_lane(text, keep=KEEP, ports=PORTS, clock_pins=CLOCK_PIN_DEMUXES):
    """The lane's clock path, samplers and word path as a subcircuit, without front end or replica.

    The demuxes named in clock_pins become their clock-pin loads on the same clock and word clock.
    """
    match = re.search(r"^\.subckt\s+lane\b.*?^\.ends\s+lane\b", text, re.M | re.S | re.I)
    if not match:
        raise ValueError("no lane subcircuit in the lane top")
    lines = match.group(0).splitlines()
    head = [lines[0]]
    index = 1
    while index < len(lines) and lines[index].startswith("+"):
        head.append(lines[index])
        index += 1
    params = re.search(r"params:(.*)", " ".join(head), re.I)
    if not params:
        raise ValueError("the lane subcircuit has no parameters")

    # Keep the clock path, samplers and word path
    kept, nets = {}, set()
    for line in lines[index:-1]:
        fields = line.split()
        if fields and fields[0].lower() in keep:
            if fields[0].lower() in clock_pins:
                line = clock_pin_line(line)
                fields = line.split()
            kept[fields[0].lower()] = line
            nets.update(field for field in fields[1:] if "=" not in field)
    missing = [name for name in keep if name not in kept]
    if missing:
        raise ValueError(f"the lane top has no instance {', '.join(missing)}")
    absent = [port for port in ports if port not in nets]
    if absent:
        raise ValueError(f"no kept instance reaches {', '.join(absent)}")

    # Keep their wire loads
    wires = [line for line in lines[index:-1]
             if line.split()[:1] and line.split()[0].lower().startswith("cw_") and line.split()[1] in nets]
    return "\n".join([f".subckt reduced_lane {' '.join(ports)} vdd vss params:{params.group(1)}",
                      *kept.values(), *wires, ".ends reduced_lane"]) + "\n"


def clock_pin_line(line):
    """A demux instance line of the lane top as its clock-pin load on the same clock and word clock."""
    fields = line.split()
    if len(fields) < 15 or fields[14].lower() != "demux":
        raise ValueError(f"not a demux instance: {line}")
    return " ".join([fields[0], fields[2], fields[3], fields[12], fields[13], "demux_clock", *fields[15:]])


def instance_line():
    return "xlane " + " ".join(PORTS) + " vdd 0 reduced_lane"


# Stimulus

def plan(step):
    """Two bursts from the end of the lead-in, the second shifted by step UI."""
    payload = stimulus.prbs7(FIRST_PAYLOAD + SECOND_PAYLOAD)
    first = list(stimulus.PREAMBLE) + payload[:FIRST_PAYLOAD]
    second = list(stimulus.PREAMBLE) + payload[FIRST_PAYLOAD:]
    start = LEAD_IN + (len(first) + stimulus.GAP_UI + step) * UI
    if start < LEAD_IN + len(first) * UI + stimulus.ramp():
        raise ValueError(f"a step of {step} UI leaves no gap between the bursts")
    return {"bursts": [{"start": LEAD_IN, "bits": first}, {"start": start, "bits": second}],
            "end": start + len(second) * UI, "ui": UI}


def source_lines(corners, low, high):
    """CTLE output stand-in: its levels at this corner behind its load resistance."""
    lines = ["* CTLE output stand-in, its own levels behind its load resistors"]
    for side, levels in (("p", (low["dp"], high["dp"])), ("n", (low["dn"], high["dn"]))):
        points = [(moment, levels[0] + (levels[1] - levels[0]) * level) for moment, level in corners]
        lines += [f"Vsrc{side} d{side}_src 0 pwl({stimulus.pwl_text(points)})",
                  f"Rsrc{side} d{side}_src d{side} {{{SOURCE_RESISTANCE}*res_scale}}"]
    return lines


STATIC_DRIVER = {bit: [f"Rdrvp vterm txp {stimulus.BACK_TERMINATION:g}",
                       f"Rdrvn vterm txn {stimulus.BACK_TERMINATION:g}",
                       f"Idrv {side} 0 {stimulus.TAIL:g}"]
                 for bit, side in ((0, "txp"), (1, "txn"))}


def ctle_levels(header, cells, code, folder):
    """dp and dn of the lane's front end with the driver held at 0 and at 1."""
    levels = {}
    for bit, driver in STATIC_DRIVER.items():
        point = lane.front_point(header, cells, code, pathlib.Path(folder) / f"level_{bit}",
                                 ["* limiting amplifier held at a logic level"] + driver)
        levels[bit] = {"dp": point["xlane.dp"], "dn": point["xlane.dn"]}
    if not levels[1]["dp"] - levels[1]["dn"] > 0 > levels[0]["dp"] - levels[0]["dn"]:
        raise RuntimeError(f"the CTLE's output does not follow the driver: {levels}")
    return levels


# Initial state

def idle_point(header, cells, code, levels, folder):
    """Bias and cml2cmos with the line idle, named as in the reduced lane."""
    lines = ["Reduced lane idle point", header, cells] + bias_lines(code) + BIAS_INSTANCES
    for side in "pn":
        lines += [f"Vsrc{side} d{side}_src 0 {levels[0]['d' + side]:.6f}",
                  f"Rsrc{side} d{side}_src d{side} {{{SOURCE_RESISTANCE}*res_scale}}"]
    lines.append("xc2c dp dn d db vbn vdd 0 cml2cmos")
    return idle_names(spice.operating_point("\n".join(lines) + "\n", folder, "idle"))


def idle_names(values):
    """Idle-point nodes renamed into the reduced lane."""
    return {("xlane." + node if node in ("d", "db") or node.startswith("xc2c.") else node): value
            for node, value in values.items()}


def start_guess(replica, idle, ports=PORTS, clock_pins=CLOCK_PIN_DEMUXES):
    """The main clock path's reset state on the reduced lane, then the idle bias and cml2cmos.

    A demux kept as its clock-pin load keeps only its clock nodes, and word outputs that are not
    ports of the reduced lane are left out.
    """
    guess = {}
    for node, value in blocks.main_side_nodes(replica).items():
        parts = node.lower().split(".")
        if re.fullmatch(r"q[abe]\d", node) and node not in ports:
            continue
        if len(parts) > 2 and parts[1] in clock_pins and parts[-1] not in blocks.CLOCK_PIN_NODES:
            continue
        guess[node] = value
    guess.update(idle)
    return guess


# Shared run up to the second burst

def shared_until():
    """End of the part that every step shares, a whole edge before the earliest second burst plan allows."""
    first = len(stimulus.PREAMBLE) + FIRST_PAYLOAD
    return LEAD_IN + (first + stimulus.GAP_UI - 1) * UI - stimulus.ramp()


def split_points(points, at):
    """PWL corners up to at, and those after it with the time shifted to start from at."""
    times = np.array([moment for moment, _ in points], dtype=float)
    if times.size == 0 or times[0] != 0 or np.any(np.diff(times) < 0):
        raise ValueError("PWL corners must start at 0 and never go back in time")
    if not at > 0:
        raise ValueError(f"split at {at} s is not after the first corner")
    level = float(np.interp(at, times, [value for _, value in points]))
    before = [point for point in points if point[0] < at] + [(at, level)]
    after = [(0.0, level)] + [(moment - at, value) for moment, value in points if moment > at]
    return before, after


def join_waves(shared, own, at):
    """The shared run's waveforms followed by one step's, whose time starts from at."""
    if abs(shared["x"][-1] - at) > 1e-15 or own["x"][0] != 0:
        raise ValueError(f"the shared run ends at {shared['x'][-1]} s and the step starts at "
                         f"{own['x'][0]} s, not at {at} and 0 s")
    later = own["x"] > 0
    return {name: np.concatenate([shared[name], own[name][later] + (at if name == "x" else 0)])
            for name in shared}


# One run

def deck(header, cells, code, sources, bench, stop, control):
    lines = [f"Reduced lane at code {code}", header, cells, reduced_lane(lane.lane_top(supplies=False))]
    lines += bench + BIAS_INSTANCES + sources + blocks.trim_lines()
    lines += [instance_line(), "* logic inputs"]
    lines += [f"Cload_{name} {name} 0 1f" for name in LOGIC_PORTS]
    analysis = [
        ".options klu",
        f".tran 1p {stop:.12g} 0 {MAX_STEP}",
        ".control",
        *control,
        "rusage all",
        "wrdata reduced.dat " + " ".join(VECTORS.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "\n".join(analysis) + "\n"


def next_word_rise(t, wave, after, period, vdd):
    """The first wck rise after after, from the ck0 edges before it and the ring's free-running period.

    The word clock rises once every eight ck0 edges, each time the same delay after the last of them.
    """
    clock = measure.edges(t, wave["ck0"], vdd / 2, +1)
    clock = clock[clock <= after]
    words = measure.edges(t, wave["wck"], vdd / 2, +1)
    words = words[words <= after]
    if words.size < 2:
        raise ValueError(f"fewer than two wck rises before {after} s")
    between = np.count_nonzero((clock > words[-2]) & (clock < words[-1]))
    if between != 8:
        raise ValueError(f"{between} ck0 edges between the last two wck rises, not 8")
    leading = clock[clock < words[-1]][-1]
    since = np.count_nonzero(clock > leading)
    if since > 8:
        raise ValueError(f"wck has not risen in the {since} ck0 edges before {after} s")
    return clock[-1] + (8 - since) * period + (words[-1] - leading)


def word_read_in_time(t, wave, last_bit_end, vdd):
    """Whether a word clock edge after a ck0 edge that follows last_bit_end is read before the run ends."""
    clock = measure.edges(t, wave["ck0"], vdd / 2, +1)
    later = clock[clock > last_bit_end]
    if later.size == 0:
        return False
    words = measure.edges(t, wave["wck"], vdd / 2, +1)
    return bool(np.any((words > later[0]) & (words + lane.WORD_READ_DELAY <= t[-1])))


def run_shared(header, cells, code, levels, guess, folder):
    """The lead-in, burst 1 and the gap up to the second burst, once for every step."""
    at = shared_until()
    before, _ = split_points(stimulus.corner_points(plan(0.0)), at)
    body, analysis = deck(header, cells, code, source_lines(before, levels[0], levels[1]), bias_lines(code), at,
                          SAVE_STATE)
    spice.run(body + initial_lines(guess) + analysis, folder, "reduced", timeout=3600)
    return last_state(folder)


def last_state(folder):
    state = spice.read_state(pathlib.Path(folder) / "state.raw")
    (pathlib.Path(folder) / "state.raw").unlink()
    return state


def run_step(header, cells, code, step, levels, state, shared_folder, folder, vdd):
    """One two-burst run at one step from the shared run's end, in two parts, measured."""
    schedule = plan(step)
    at = shared_until()
    search = schedule["end"] + WORD_SEARCH
    stop = schedule["end"] + TAIL
    corners = stimulus.corner_points(schedule)
    before, after = split_points(corners, at)
    if before != split_points(stimulus.corner_points(plan(0.0)), at)[0]:
        raise ValueError(f"a step of {step} UI moves the second burst into the shared run")
    bench = spice.settled_lines(bias_lines(code), at)
    folder = pathlib.Path(folder)

    # Run through burst 2, keeping every node at the end
    body, analysis = deck(header, cells, code, source_lines(after, levels[0], levels[1]), bench, search - at,
                          SAVE_STATE)
    spice.run(body + spice.state_lines(state) + analysis, folder, "reduced", timeout=3600)
    middle = last_state(folder)
    t, wave = step_waves(shared_folder, folder, schedule)

    # Run on to the read of the word holding the last bit
    gap = (t > schedule["bursts"][0]["start"] + (len(schedule["bursts"][0]["bits"]) + 4) * UI) & (t <= at)
    period = measure.mean_period(measure.edges(t[gap], wave["ck0"][gap], vdd / 2, +1))
    end = min(next_word_rise(t, wave, search, period, vdd) + lane.WORD_READ_DELAY + READ_MARGIN, stop)
    _, tail = split_points(corners, search)
    body, analysis = deck(header, cells, code, source_lines(tail, levels[0], levels[1]), bench, end - search,
                          ["save " + " ".join(VECTORS.values()), "run"])
    spice.run(body + spice.state_lines(middle) + analysis, folder / "tail", "reduced", timeout=3600)
    t, wave = step_waves(shared_folder, folder, schedule)

    # Check that a run cut short has read the word holding the last bit
    if end < stop:
        starts, _, _ = bursts_at_input(t, wave, schedule)
        if not word_read_in_time(t, wave, starts[-1] + UI, vdd):
            raise ValueError(f"the run stopped at {t[-1]} s, before the word holding the last bit was read")
    return measure_run(t, wave, schedule, vdd)


def step_waves(shared_folder, folder, schedule):
    """Time and waveforms of one step, the shared run's joined in front and its tail behind."""
    shared = spice.read_wrdata(pathlib.Path(shared_folder) / "reduced.dat", list(VECTORS))
    own = spice.read_wrdata(pathlib.Path(folder) / "reduced.dat", list(VECTORS))
    data = join_waves(shared, own, shared_until())
    tail = pathlib.Path(folder) / "tail" / "reduced.dat"
    if tail.exists():
        data = join_waves(data, spice.read_wrdata(tail, list(VECTORS)), schedule["end"] + WORD_SEARCH)
    return data["x"], {name: data[name] for name in VECTORS}


# Measurements

def bursts_at_input(t, wave, schedule):
    """Bit starts at dp - dn, the bits sent and each burst's slice."""
    sent_times = np.concatenate([burst["start"] + UI * np.arange(len(burst["bits"]))
                                 for burst in schedule["bursts"]])
    sent_bits = np.concatenate([np.asarray(burst["bits"]) for burst in schedule["bursts"]])
    delay = measure.align_delay(t, wave["dp"] - wave["dn"], sent_times, sent_bits, UI)
    slices, begin = [], 0
    for burst in schedule["bursts"]:
        slices.append((begin, begin + len(burst["bits"])))
        begin += len(burst["bits"])
    return sent_times + delay, sent_bits, slices


def demux_errors(t, wave, vdd, starts, bits, edges_a, edges_b):
    """Bits wrong at the samplers or the demux outputs, and bits never shown at the demux outputs."""
    ends = t[-1] - lane.DECISION_DELAY
    edges_a, edges_b = edges_a[edges_a < ends], edges_b[edges_b < ends]
    decisions = np.concatenate([lane.level_at(t, wave["sa"], edges_a + lane.DECISION_DELAY, vdd),
                                lane.level_at(t, wave["sb"], edges_b + lane.DECISION_DELAY, vdd)])
    sample_times = np.concatenate([edges_a, edges_b])
    order = np.argsort(sample_times)
    judged = measure.judge(sample_times[order], decisions[order], starts, bits, UI)

    # Check each demux bit
    wrong = judged["error"].copy()
    shown = np.zeros(len(bits), dtype=bool)
    for stream, edge_index, value, _ in lane.demux_bits(t, wave, vdd, edges_a, edges_b):
        edges = edges_a if stream == "a" else edges_b
        if not 0 <= edge_index < len(edges):
            continue
        bit = np.searchsorted(starts, edges[edge_index], side="right") - 1
        if bit < 0 or edges[edge_index] >= starts[bit] + UI:
            continue
        shown[bit] = True
        wrong[bit] |= value != bits[bit]
    return wrong, shown, judged, sample_times[order]


def count_errors(edges, starts, slices):
    """Clock edges from each burst's fifth bit to its end, less one a clock period."""
    return [measure.edge_count_error(edges, starts[begin + FIRST_JUDGED], starts[end - 1] + UI,
                                     CLOCK_SPACING)
            for begin, end in slices]


def alternation_breaks(first, second, start, stop):
    """Places between start and stop where one clock rises twice without the other rising between."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if not start < stop:
        raise ValueError(f"window {start} to {stop} s must be increasing")
    times = np.concatenate([first, second])
    owner = np.concatenate([np.zeros(first.size, dtype=int), np.ones(second.size, dtype=int)])
    inside = (times > start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two clock edges between {start} and {stop} s")
    owner = owner[inside][np.argsort(times[inside], kind="stable")]
    return int(np.count_nonzero(owner[1:] == owner[:-1]))


def narrowest(t, waves, level, start, stop):
    """Narrowest pulse above or below level starting between start and stop on each clock, and the worst."""
    widths = {}
    for name, wave in waves.items():
        found = []
        for polarity in (1, -1):
            starts, width = measure.pulse_widths(t, wave, level, polarity)
            found.append(width[(starts > start) & (starts <= stop)])
        found = np.concatenate(found)
        if found.size == 0:
            raise ValueError(f"no whole {name} pulse between {start} and {stop} s")
        widths[name] = float(found.min())
    return widths, min(widths.values())


def measure_run(t, wave, schedule, vdd):
    """Edge counts, narrowest clock pulse, demux errors and centring of one run."""
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise ValueError(f"waveforms missing: {', '.join(missing)}")
    starts, bits, slices = bursts_at_input(t, wave, schedule)
    if starts[-1] + UI > t[-1]:
        raise ValueError("the run ends before the last bit")
    figures = {}

    # Count ring edges and their turns in each burst
    clock = {name: measure.edges(t, wave[name], vdd / 2, +1) for name in ("ck0", "ck180")}
    for name, edges in clock.items():
        for index, error in enumerate(count_errors(edges, starts, slices)):
            figures[f"{name}_count_error_{index + 1}"] = error
    previous_end = starts[0] - UI
    for index, (begin, end) in enumerate(slices):
        figures[f"alternation_breaks_{index + 1}"] = alternation_breaks(
            clock["ck0"], clock["ck180"], previous_end, starts[end - 1] + UI)
        previous_end = starts[end - 1] + UI

    # Find the narrowest clock pulses in each burst
    previous_end = starts[0]
    for index, (begin, end) in enumerate(slices):
        widths, _ = narrowest(t, {name: wave[name] for name in clock}, vdd / 2, previous_end, starts[end - 1] + UI)
        for name, width in widths.items():
            figures[f"narrowest_{name}_ps_{index + 1}"] = width / PS
        previous_end = starts[end - 1] + UI

    # Read the bits after the fourth at the demux outputs
    wrong, shown, judged, samples = demux_errors(t, wave, vdd, starts, bits, clock["ck0"], clock["ck180"])
    for begin, end in slices:
        wrong[begin + FIRST_JUDGED:end] |= ~shown[begin + FIRST_JUDGED:end]
    total, per_burst = measure.prbs_errors_after(wrong, slices, FIRST_JUDGED)
    for index, count in enumerate(per_burst):
        figures[f"errors_after_fourth_{index + 1}"] = count
    figures["errors_after_fourth"] = total
    figures["bits_compared"] = int(sum(np.count_nonzero((judged["sampled"][begin + FIRST_JUDGED:end] == 1)
                                                        & shown[begin + FIRST_JUDGED:end])
                                       for begin, end in slices))

    # Place the sampling edges in each burst's eye
    _, worst_eye = lane.burst_eyes(t, wave["dp"] - wave["dn"], starts, bits, slices, samples)
    figures["centring_ui"] = worst_eye["centring_ui"]
    return figures


def failed(figures):
    """Why a run's figures fail, or an empty list."""
    reasons = []
    if figures["errors_after_fourth"]:
        reasons.append(f"{figures['errors_after_fourth']} bits wrong")
    for index in (1, 2):
        if figures[f"alternation_breaks_{index}"]:
            reasons.append(f"ck0 and ck180 out of turn in burst {index}")
        for name in ("ck0", "ck180"):
            if figures[f"{name}_count_error_{index}"]:
                reasons.append(f"{name} edge count off in burst {index}")
    return reasons


# Results page

def netlist_digest(cells):
    """Digest of the cells and the reduced lane, so that a run on other loads is marked as such."""
    top = lane.lane_top(supplies=False)
    text = cells + top + reduced_lane(top)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def step_label(step, fine):
    return f"{step:+.2f} ps" if fine else f"{step:.2f} UI"


def corner_table(result):
    lines = ["| Step | Edge count error, ck0 / ck180, burst 1 | Same, burst 2 | Clocks out of turn, burst 1 / 2 "
             "| Narrowest ck0 / ck180, burst 1 (ps) | Same, burst 2 | Errors after the fourth bit, burst 1 / 2 "
             "| Bits compared | Worst edge from eye centre (UI) | CPU (s) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in result["runs"]:
        label = step_label(row["step"], result.get("fine", False))
        if "error" in row:
            lines.append(f"| {label} | | | | | | | | | {row.get('cpu_seconds', 0):.0f} | run failed: {row['error']} |")
            continue
        figures = row["figures"]
        verdict = "; ".join(row["reasons"]) if row["reasons"] else "pass"
        lines.append(
            f"| {label} | {figures['ck0_count_error_1']:+d} / {figures['ck180_count_error_1']:+d} "
            f"| {figures['ck0_count_error_2']:+d} / {figures['ck180_count_error_2']:+d} "
            f"| {figures['alternation_breaks_1']} / {figures['alternation_breaks_2']} "
            f"| {figures['narrowest_ck0_ps_1']:.1f} / {figures['narrowest_ck180_ps_1']:.1f} "
            f"| {figures['narrowest_ck0_ps_2']:.1f} / {figures['narrowest_ck180_ps_2']:.1f} "
            f"| {figures['errors_after_fourth_1']} / {figures['errors_after_fourth_2']} "
            f"| {figures['bits_compared']} | {figures['centring_ui']:.3f} "
            f"| {row['cpu_seconds']:.0f} | {verdict} |")
    return "\n".join(lines)


def corner_section(name, result, digest):
    title = f"{name[:-5]}, fine steps" if name.endswith("_fine") else name
    levels = result["levels"]
    runs = result["runs"]
    if levels is None:
        error = runs[0]["error"] if runs else "no step was given"
        return f"### {title}\n\nCode {result['code']} ({result['code_source']}). The corner failed before " \
               f"its runs ({error}), so no step ran.\n"
    passed = sum(1 for row in runs if "figures" in row and not row["reasons"])
    over = sum(1 for row in runs if row.get("cpu_seconds", 0) > CPU_BUDGET)
    text = [f"### {title}", "",
            f"Code {result['code']} ({result['code_source']}). The CTLE stand-in swings dp from "
            f"{1e3 * levels['0']['dp']:.0f} to {1e3 * levels['1']['dp']:.0f} mV and dn from "
            f"{1e3 * levels['0']['dn']:.0f} to {1e3 * levels['1']['dn']:.0f} mV. "
            f"{len(runs)} of the {result.get('planned', len(runs))} steps ran and {passed} runs pass. "
            f"The runs took {result['cpu_seconds'] / 60:.1f} CPU minutes, and {over} of them took more than "
            f"{CPU_BUDGET:.0f} CPU seconds."]
    if "shared_cpu_seconds" in result:
        own = result["cpu_seconds"] - result["shared_cpu_seconds"]
        text[-1] += (f" Of that time the shared run took {result['shared_cpu_seconds']:.0f} CPU seconds and the "
                     f"steps {own / 60:.1f} CPU minutes, {own / max(len(runs), 1):.0f} seconds a step.")
    else:
        text[-1] += " Each of these runs was made whole, from the reset to its end, before the steps shared a run."
    if result["digest"] != digest:
        text += ["", "These runs were made on other cells than the present ones, so this corner must be run again."]
    return "\n".join(text + ["", corner_table(result), ""])


def write_doc(path, results, digest):
    sections = []
    for name in list(CORNERS) + [f"{corner}_fine" for corner in CORNERS]:
        if name in results:
            sections.append(corner_section(name, results[name], digest))
        elif name in CORNERS:
            sections.append(f"### {name}\n\nNot run.\n")
    if not any(f"{corner}_fine" in results for corner in CORNERS):
        sections.append("### Fine steps\n\nNot run at any corner.\n")
    judged = (len(stimulus.PREAMBLE) + FIRST_PAYLOAD - FIRST_JUDGED
              + len(stimulus.PREAMBLE) + SECOND_PAYLOAD - FIRST_JUDGED)
    words = (len(stimulus.PREAMBLE) + SECOND_PAYLOAD) // 16
    text = f"""# Burst phase-step sweep

This page is generated by `benches/phase_step.py` (`make phase-step-sweep CORNER=tt|ss|ff|all`) from
its latest run at each corner. Do not edit it by hand. Every figure is from the schematic in ngspice.

The muxed oscillator holds its realignment stage in a regenerative latch while `hps` is high. When a
burst arrives half a UI out of phase with the free-running ring, the ring's own edge can reach that
stage just as the hold engages. The latch must then resolve one whole edge. A runt that the two
clock buffers resolve differently would make one demux take an extra clock, and the two streams
would slip against each other for the rest of the burst. This sweep moves the second burst's phase
over a whole UI to find any step at which that happens.

## Testbench

The testbench is a reduced lane: the lane top's cml2cmos, hpsg, mo, clkbuf, samplers A, B and E,
demuxes A and B and the word div8, with their wire loads, taken from the lane top on every run.
Demux E is kept as its clock-pin load (`demux_clock`) on `ck0` and `wck`, so every clock line carries
the lane's load although no edge bit is read. In a trial at tt with code 460 and a step of 0.5 UI,
these loads moved the narrowest clock pulses by 0.2 to 0.6 ps and the worst edge from 0.0248 to
0.0257 UI from the eye centre, on the same time points, and the run took 1.39 CPU minutes against
1.41 without them (schematic). The bias
block and the DAC are the lane's, at the corner's code, and the ring starts from reset as in the
lane. The driver, channel, pads, termination, CTLE and replica are left out. In place of the CTLE,
dp and dn are each driven through {SOURCE_RESISTANCE} ohm (the CTLE's load resistors, scaled with the
corner) between the levels that the lane's front end settles to with the driver held at 0 and at 1.
The source edges are {stimulus.EDGE / PS:.0f} ps (20 to 80%). The stand-in has no inter-symbol
interference, so this testbench judges the clock path's response to a phase step and not the eye.

| Segment | Length |
|---|---|
| Lead-in, reset released at 0.1 ns | {LEAD_IN / 1e-9:.1f} ns |
| Burst 1 | 8 preamble bits and {FIRST_PAYLOAD} PRBS7 bits |
| Idle gap | {stimulus.GAP_UI} UI plus the step |
| Burst 2 | 8 preamble bits and {SECOND_PAYLOAD} PRBS7 bits ({words} whole word) |
| Tail, for the last bit to reach the word outputs | to {(lane.WORD_READ_DELAY + READ_MARGIN) / 1e-9:.2f} ns after the first wck rise from {WORD_SEARCH / UI:.1f} UI after burst 2, {TAIL / 1e-9:.2f} ns at most |

Burst 2 continues burst 1's PRBS7 sequence. The coarse sweep steps burst 2 from 0 to 1 UI in
0.05 UI. The fine sweep (`--fine`) steps it from 0.35 to 0.65 UI in 2 ps, late and early.

Every step has the same lead-in, burst 1 and gap up to {shared_until() / 1e-9:.3f} ns, a whole edge
before the earliest second burst that a step of -1 UI would give. That part is simulated once for
each corner and sweep, and every node voltage at its end is kept. Each step then starts from those
voltages, held as initial conditions for its operating point, with the stand-in's sources shifted to
the same moment and the reset held released. The device models' internal nodes take no initial
condition and are solved again in that operating point. The step's waveforms are joined behind the
shared run's before they are measured, so every figure covers both bursts as a single run would.

A step is run in two parts. The first ends {WORD_SEARCH / UI:.1f} UI after burst 2's last bit at the
source, by which time the ck0 edge that follows the last bit's sampling edge has passed, since that
edge lies within the last bit at dp - dn and ck0 rises every 2 UI. The word clock rises once every
eight ck0 edges, so its next rise is worked out from the ck0 edges so far and the ring's period in
the idle gap of the shared run. The second part starts from the first part's last node voltages, in
the same way, and ends {(lane.WORD_READ_DELAY + READ_MARGIN) / 1e-9:.2f} ns after that rise, so the
word holding the last bit is read inside the run. If a step ends before the whole tail and no wck
rise after a ck0 edge that follows the last bit at dp - dn is read inside the run, the step stops
with an error.

The runs use the lane's 2 ps maximum time step and cost 16 to 20 CPU seconds a simulated
nanosecond. The shared run is 4.6 ns. A step's own two parts are about 3.1 ns and take 35% of the
Newton iterations of a whole 9.3 ns run (about 6,200 against 17,800 at tt). The run was shortened to
the figures above (from 11.2 ns with 24 PRBS7 bits in burst 2). A 4 ps maximum step stops with a
time step too small at the reset release, and a 3 ps step saves a fifth of the time but moved the
sampling edges by 0.7 ps in a trial at tt, so the 2 ps step was kept.

In a trial on the schematic (`--steps 0,0.5,0.95` and `--fine --steps 61.75,63.75,-61.75` at tt with
code 460, two coarse and two fine steps at ss with code 416 and at ff with code 568), the steps run
from the shared run gave the verdicts and whole-number figures of their whole runs, with the clock
edges within 0.1 ps and the narrowest pulses within 0.2 ps. The largest moves (0.18 ps at ff and
+61.75 ps, where burst 2 arrives close to the ring's own edge) were the same to 0.001 ps in a whole
run whose stand-in had one extra corner at the end of the shared run. That corner only cuts the time
step there, so the moves come from the time grid and not from the restart.

## Figures

| Figure | Definition | Pass |
|---|---|---|
| Edge count error | ck0 or ck180 rising edges from a burst's fifth bit to the end of its last bit, less one for every 2 UI | 0 |
| Clocks out of turn | places where ck0 or ck180 rises twice without the other rising in between, from the end of the previous burst (one UI before the first bit for burst 1) to the end of the burst | 0 |
| Narrowest ck0 / ck180 | narrowest pulse above or below vdd/2 that starts between the end of the previous burst (the first bit for burst 1) and the end of the burst | logged |
| Errors after the fourth bit | bits after the fourth of each burst that are wrong at the samplers or at the demux outputs, or never reach the demux outputs | 0 |
| Worst edge from eye centre | worst distance of a sampling edge from its burst's inner-eye centre at dp - dn, bits after the fourth | logged |
| CPU | ngspice CPU seconds of the step's own two parts, without the shared run | logged |

Each run compares {judged} bits at most, so the sweep proves no error rate.

## Running the sweep

| Command | Runs |
|---|---|
| `make phase-step-sweep CORNER=all` | every corner, each at the code that the logic's bring-up finds on the model's ring curve, as the lane does |
| `make phase-step-sweep CORNER=tt CODE=669` | one corner at a given code |
| `make phase-step-sweep CORNER=tt FINE=1` | the fine steps |
| `python3 benches/phase_step.py --corner tt --remeasure` | the measurements again on the recorded waveforms, without simulating |

Each run is recorded in `build/phase_step/CORNER` as it finishes, and this page is rewritten after
every run, so a sweep that is stopped keeps the steps that ran. A corner run on other cells than the
present ones is marked as such.

## Results

{chr(10).join(sections)}"""
    path.write_text(text)


# Sweep

def find_code(header, cells, vdd, folder, cores):
    """The code the logic finds on the model at this corner, as the lane finds it."""
    # The lane measures its blocks on three cores, so hold it to this sweep's count.
    lane.CORES = cores
    _, code = lane.code_from_bringup(header, cells, vdd, folder)
    return code


def sweep_corner(corner, code, steps, fine, folder, cores, record):
    """Every step at one corner, each run recorded as it finishes."""
    header, cells = spice.header(corner), spice.netlist()
    vdd = spice.all_corners()[corner]["vdd"]
    folder = pathlib.Path(folder)
    source = "given on the command line"
    if code is None:
        print(f"phase step: {corner}: finding the code with the logic's bring-up", flush=True)
        code = find_code(header, cells, vdd, folder / "code", cores)
        source = "found by the logic's bring-up on the model's ring curve"
    print(f"phase step: {corner}: code {code}", flush=True)

    # Prepare levels and start state
    levels = ctle_levels(header, cells, code, folder / "levels")
    replica = reset_state(header, cells, folder)
    guess = start_guess(replica, idle_point(header, cells, code, levels, folder / "idle"))

    # Run the shared part, then every step from its end
    runner = Runner(cores)
    rows = []
    result = {"corner": corner, "code": code, "code_source": source, "fine": fine, "planned": len(steps),
              "levels": {str(bit): value for bit, value in levels.items()},
              "digest": netlist_digest(cells), "shared_until": shared_until(), "runs": rows, "cpu_seconds": 0.0}
    try:
        print(f"phase step: {corner}: shared run to {shared_until() / 1e-9:.3f} ns", flush=True)
        state = runner.call("shared", run_shared, header, cells, code, levels, guess, folder / "shared")
        result["shared_cpu_seconds"] = runner.cpu.get("shared", 0.0)
        print(f"phase step: {corner}: shared run done, {result['shared_cpu_seconds']:.0f} CPU s", flush=True)
        print(f"{corner}_shared_cpu_seconds = {result['shared_cpu_seconds']:.4g}")
        jobs = []
        for step in steps:
            tag = step_tag(step, fine)
            jobs.append((step, tag, runner.submit(tag, run_step, header, cells, code, step_in_ui(step, fine),
                                                  levels, state, folder / "shared", folder / tag, vdd)))
        for step, tag, job in jobs:
            row = {"step": step}
            try:
                row["figures"] = job.result()
                row["reasons"] = failed(row["figures"])
            except Exception as error:
                text = str(error).splitlines()[0] if str(error) else ""
                row["error"] = f"{type(error).__name__}: {text}"
            row["cpu_seconds"] = runner.cpu.get(tag, 0.0)
            rows.append(row)
            shown = row.get("error") or ", ".join(row["reasons"]) or "pass"
            print(f"phase step: {corner} {step_label(step, fine)}: {shown}, "
                  f"{row['cpu_seconds']:.0f} CPU s", flush=True)
            for name, value in row.get("figures", {}).items():
                print(f"{corner}_{tag}_{name} = {value:.4g}")
            result["cpu_seconds"] = result["shared_cpu_seconds"] + sum(row["cpu_seconds"] for row in rows)
            record(result)
    finally:
        runner.close()
    return result


def step_tag(step, fine):
    return f"step_{step_label(step, fine).replace(' ', '')}"


def step_in_ui(step, fine):
    return step * PS / UI if fine else step


def remeasure(folder):
    """Measure a corner's recorded waveforms again, keeping each run's CPU time."""
    result = json.loads((folder / "results.json").read_text())
    vdd = spice.all_corners()[result["corner"]]["vdd"]
    for row in result["runs"]:
        step_folder = folder / step_tag(row["step"], result["fine"])
        if not (step_folder / "reduced.dat").exists():
            continue
        row.pop("error", None)
        try:
            if "shared_until" in result:
                if result["shared_until"] != shared_until():
                    raise ValueError(f"the shared run ended at {result['shared_until']} s, not at {shared_until()} s")
                t, wave = step_waves(folder / "shared", step_folder, plan(step_in_ui(row["step"], result["fine"])))
            else:
                data = spice.read_wrdata(step_folder / "reduced.dat", list(VECTORS))
                t, wave = data["x"], {name: data[name] for name in VECTORS}
            row["figures"] = measure_run(t, wave, plan(step_in_ui(row["step"], result["fine"])), vdd)
            row["reasons"] = failed(row["figures"])
        except Exception as error:
            row.pop("figures", None)
            row["error"] = f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"
        print(f"phase step: {folder.name} {step_label(row['step'], result['fine'])} measured again: "
              f"{row.get('error') or ', '.join(row['reasons']) or 'pass'}", flush=True)
    return result


def parse_codes(text, corners):
    """Codes by corner from "669" (one corner) or "tt=669,ss=615"."""
    if not text:
        return {}
    if text.isdigit():
        if len(corners) != 1:
            raise ValueError("a bare code needs a single corner; give corner=code pairs")
        codes = {corners[0]: int(text)}
    else:
        codes = {}
        for item in text.split(","):
            corner, _, value = item.partition("=")
            if corner not in CORNERS or not value.isdigit():
                raise ValueError(f"code {item!r} is not corner=code")
            codes[corner] = int(value)
    for corner, code in codes.items():
        if not 0 <= code < 1 << lane.CODE_BITS:
            raise ValueError(f"code {code} at {corner} is outside the DAC's range")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS + ("all",))
    parser.add_argument("--code", default="", help='DAC code, "669" for one corner or "tt=669,ss=615,ff=698"; '
                                                   "found by the logic's bring-up where none is given")
    parser.add_argument("--fine", action="store_true", help="0.35 to 0.65 UI in 2 ps, late and early")
    parser.add_argument("--steps", help="comma-separated steps to run instead (UI, or ps with --fine)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "phase_step"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "phase_step.md"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--page-only", action="store_true", help="rewrite the page from the recorded results")
    parser.add_argument("--remeasure", action="store_true",
                        help="measure the recorded waveforms of the corners again, then rewrite the page")
    args = parser.parse_args()

    corners = list(CORNERS) if args.corner == "all" else [args.corner]
    try:
        codes = parse_codes(args.code, corners)
    except ValueError as error:
        parser.error(str(error))
    if args.cores < 1:
        parser.error("at least one core")
    if args.steps:
        steps = tuple(float(value) for value in args.steps.split(","))
    elif args.fine:
        steps = FINE_STEPS_PS + tuple(-value for value in FINE_STEPS_PS)
    else:
        steps = COARSE_STEPS
    folder = pathlib.Path(args.folder)
    started = time.time()

    def write_page():
        results = {path.parent.name: json.loads(path.read_text()) for path in sorted(folder.glob("*/results.json"))}
        write_doc(pathlib.Path(args.doc), results, netlist_digest(spice.netlist()))

    def record(result):
        name = f"{result['corner']}_fine" if result["fine"] else result["corner"]
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "results.json").write_text(json.dumps(result, indent=1))
        write_page()

    # Measure recorded runs again
    if args.remeasure:
        for corner in corners:
            name = f"{corner}_fine" if args.fine else corner
            record(remeasure(folder / name))

    # Sweep each corner, recording every run
    failures = 0
    for corner in [] if args.page_only or args.remeasure else corners:
        name = f"{corner}_fine" if args.fine else corner
        (folder / name / "results.json").unlink(missing_ok=True)
        try:
            result = sweep_corner(corner, codes.get(corner), steps, args.fine, folder / name, args.cores, record)
        except Exception as error:
            print(f"phase step: {corner} failed before its runs: {error}", flush=True)
            given = corner in codes
            result = {"corner": corner, "code": codes.get(corner, "none"),
                      "code_source": "given on the command line" if given else "not found",
                      "fine": args.fine, "planned": len(steps), "levels": None, "digest": "", "cpu_seconds": 0.0,
                      "runs": [{"step": step, "error": f"{type(error).__name__}: {error}"} for step in steps]}
            record(result)
        bad = sum(1 for row in result["runs"] if "error" in row or row["reasons"])
        failures += bad
        print(f"{name}_runs = {len(result['runs'])}")
        print(f"{name}_runs_failed = {bad}")
        print(f"{name}_cpu_minutes = {result['cpu_seconds'] / 60:.2f}")

    write_page()
    print(f"phase step: results written to {args.doc}, {time.time() - started:.0f} s", flush=True)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
