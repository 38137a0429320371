#!/usr/bin/env python3
"""Ring mismatch bench"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, bringup, dac, lane, phase_step  # noqa: E402
from benches.blocks import bias_lines, initial_lines  # noqa: E402
from model.ring import RingCurve  # noqa: E402
from sim import measure, mismatch, spice, stimulus  # noqa: E402

CODES = 1 << blocks.CODE_BITS
TARGET = blocks.TARGET_FREQUENCY
UI = blocks.UI
SIGMA = blocks.SIGMA_ONE_FIN
ALPHA_CODES = (384, 640)
IN_USE = 64
REFINEMENTS = 1
# A refined code next to a measured one is read off the two-point curve and not run. The worst
# seed is always run, and so is every seed read off its curve within this margin of it, because
# such a reading has come within 0.011% of its run.
NEAR_CODES = 1
READ_MARGIN = 2e-4
STOP = blocks.REPLICA_STOP
SETTLE = blocks.REPLICA_SETTLE
SETTLED_STOP = 8e-9
SETTLED_WINDOW = 2e-9
SETTLED_TOLERANCE = 2e-4
# The worst seed runs on from its confirming run, one window at a time, until it settles
WORST_TOLERANCE = 5e-5
WORST_WINDOWS = 10
WORST_LEAD = 0.2e-9
KELVIN = 273.15
RETRIM_DRIFT_PCT = 0.1
CORES = 2
# Guard against a hung run only; every limit of the bench is a count
RUN_GUARD = 3600

LANE_PORTS = ("padp padn iref rst rstb " + " ".join(f"code{bit}" for bit in range(blocks.CODE_BITS))
              + " " + " ".join(f"boost{bit}" for bit in range(blocks.BOOST_BITS))
              + " " + " ".join(f"trim{bit}" for bit in range(blocks.TRIM_BITS)) + " wck " + " ".join(f"qa{bit}" for bit in range(8)) + " "
              + " ".join(f"qb{bit}" for bit in range(8)) + " " + " ".join(f"qe{bit}" for bit in range(8)) + " rep_div vdd 0")
LOADS = ["wck", "rep_div"] + [f"qa{bit}" for bit in range(8)] + [f"qb{bit}" for bit in range(8)] + [f"qe{bit}" for bit in range(8)]

# The channel is left out, because the line is idle and the driver's back-termination holds the pads
IDLE_PADS = [
    "* limiting amplifier holding logic 0",
    "Vterm vterm 0 {vdd}",
    f"Rdrvp vterm padp {stimulus.BACK_TERMINATION:g}",
    f"Rdrvn vterm padn {stimulus.BACK_TERMINATION:g}",
    f"Idrv padp 0 {stimulus.TAIL:g}",
] + blocks.HOST.boost_lines() + blocks.trim_lines()


# Netlist of one seed

def seed_netlist(cells, seed):
    """Subcircuit copies, the lane instance line and the cell of each front instance for one seed.

    Seed 0 is the lane as drawn. Every other seed gives each instance of the lane its own
    draws, except the DAC and the bias block, which take exactly the copies of the DC sweep.
    """
    cell_of = {"xlane.xpad": "rx_pad", "xlane.xterm": "rx_term", "xlane.xctle": "ctle", "xlane.xctle2": "ctle2",
               "xlane.xc2c": "cml2cmos", "xlane.xdac": "idac", "xlane.xbias": "ibias"}
    top = f"xlane {LANE_PORTS} lane"
    if seed == 0:
        return "", top, cell_of
    shared = {"idac": f"idac_m{seed}", "ibias": f"ibias_m{seed}"}
    text = cells + "\n" + lane.lane_top(supplies=False)
    copies = mismatch.instance_copies(text, [top], seed, SIGMA, shared)
    definitions = (blocks.mismatched(cells, "idac", seed) + blocks.mismatched(cells, "ibias", seed)
                   + copies.definitions)
    for path in cell_of:
        cell_of[path] = shared.get(cell_of[path]) or copies.names[path]
    return definitions, copies.instances[0], cell_of


def front_state(header, cells, definitions, cell_of, code, folder, pads=None, name="front"):
    """Operating point of the pads, front end and bias, named as in the lane."""
    lines = ["Front end and bias operating point", header, cells, definitions]
    lines += bias_lines(code) + (IDLE_PADS if pads is None else pads) + [
        f"xbias iref nctle idac_in vdd 0 {cell_of['xlane.xbias']}",
        "xdac " + " ".join(f"code{bit}" for bit in range(blocks.CODE_BITS))
        + f" idac_in vbn vbp vdd 0 {cell_of['xlane.xdac']}",
        f"xpad padp padn 0 {cell_of['xlane.xpad']}",
        f"xterm padp padn 0 {cell_of['xlane.xterm']}",
        f"xctle padp padn c1p c1n nctle boost0 boost1 vdd 0 {cell_of['xlane.xctle']}",
        f"xctle2 c1p c1n dp dn nctle boost0 boost1 vdd 0 {cell_of['xlane.xctle2']}",
        f"xc2c dp dn d db vbn vdd 0 {cell_of['xlane.xc2c']}",
    ]
    values = spice.operating_point("\n".join(lines) + "\n", folder, name, RUN_GUARD)
    named = {}
    for node, value in values.items():
        if node in lane.LANE_NETS or node.startswith(lane.LANE_INSTANCES):
            node = "xlane." + node
        named[node] = value
    return named


DEMUX = re.compile(r"^\.subckt\s+demux(?:_m\d+\w*)?\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
GENERATOR = re.compile(r"^\.subckt\s+(hpsg(?:_m\d+\w*)?)\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
SAMPLER_OUTPUTS = ["xlane.sa", "xlane.sb"]
SELECT_LINES = [f"{path}{net}" for path in ("xlane.", "xlane.xrep.")
                for net in ("hps", "hpsb", "hpl", "hplb")]


def idle_levels(state):
    """Net voltages of the main clock path's generator in the reset state, named inside the generator."""
    prefix = "xmain.xgen."
    levels = {node[len(prefix):]: value for node, value in state.items() if node.startswith(prefix)}
    if not levels:
        raise ValueError("the reset state holds no node of the main clock path's generator")
    return levels


def cut_loads(text, levels, vdd):
    """The main side's demuxes cut to their clock pins and its generator to its select drivers, as they idle."""
    text, demuxes = DEMUX.subn(lambda found: mismatch.clock_load(found.group(0), {"d": 0}, ["clk", "wck"]), text)
    library = mismatch.subcircuits(text)
    text, generators = GENERATOR.subn(lambda found: mismatch.idle_drivers(
        library, found.group(1).lower(), levels, r"_(mid|drv)", {"vbn", "vbp"}, vdd), text)
    if demuxes == 0 or generators == 0:
        raise ValueError(f"the ring deck's netlist holds {demuxes} demuxes and {generators} generators")
    return text


def rings_deck(header, cells, definitions, top, code, levels, vdd, stop=STOP, bench=None, keep=True):
    """Both rings in their lane loads with the line idle."""
    lines = [
        f"Main ring and replica at code {code}", header,
        "* The main side's demuxes are cut down to their clock inverters and the gates that they drive,",
        "* and its generator to its select drivers with their inputs on the rails and its bias-line gates",
        "* merged. With the line idle both samplers decide 0 and the generator idles, so the flops hold 0",
        "* and nothing left out switches or draws current. On the drawn lane and on seed 1 both rings",
        "* moved by at most 0.001% against the whole lane, and the bench fails if a sampler output or",
        "* a select line leaves its rail.",
        cut_loads(cells + "\n" + definitions, levels, vdd),
        lane.lane_top(supplies=False),
    ]
    lines += (bias_lines(code) if bench is None else bench) + IDLE_PADS + [top]
    lines += [f"Cload_{name} {name} 0 1f" for name in LOADS]
    vectors = " ".join(f"v({node})" for node in ["xlane.ck0", "xlane.xrep.ck0"] + SAMPLER_OUTPUTS + SELECT_LINES
                       + ["xlane.ck90"])
    # Save every node only where the state at the end is kept
    analysis = [blocks.SOLVER, f".tran 1p {stop:.4g} 0 {blocks.MAX_STEP}", ".control"]
    analysis += ["run", f"wrdata rings.dat {vectors}"]
    if keep:
        analysis += ["set filetype=binary", "write state.raw"]
    else:
        analysis.insert(3, f"save {vectors}")
    analysis += [".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(analysis) + "\n"


def read_rings(folder, vdd, keep=True):
    """Both ring waveforms and the state at the end of a ring run; a sampler that left 0 fails."""
    folder = pathlib.Path(folder)
    data = spice.read_wrdata(folder / "rings.dat", ["main", "replica"] + SAMPLER_OUTPUTS + SELECT_LINES + ["ck90"])

    # Judge the samplers from the second ck0 edge, when each has decided once on the idle line.
    # Before its first decision a latch holds whatever its start state gives it.
    rising = measure.edges(data["x"], data["main"], vdd / 2, +1)
    decided = data["x"] >= (rising[1] if rising.size > 1 else 0.0)
    for node in SAMPLER_OUTPUTS:
        if np.max(np.abs(data[node][decided])) > vdd / 4:
            raise RuntimeError(f"{node} left logic 0 in {folder}, so the demux clock loads do not hold")
    for node in SELECT_LINES:
        if np.ptp(data[node]) > vdd / 4:
            raise RuntimeError(f"{node} left its rail in {folder}, so the generator did not idle")
    if not keep:
        return data, None
    state = spice.read_state(folder / "state.raw")
    (folder / "state.raw").unlink()
    return data, state


def ring_frequency(t, v, vdd, settle=SETTLE):
    """Mean frequency of the rising edges after settling."""
    rising = measure.edges(t, v, vdd / 2, +1)
    return 1 / measure.mean_period(rising[rising > settle], minimum=3)


def period_drift(t, v, vdd, settle=SETTLE):
    """Mean period of the second half of the edges against the first, less one."""
    rising = measure.edges(t, v, vdd / 2, +1)
    rising = rising[rising > settle]
    half = rising.size // 2
    if half < 2:
        raise ValueError(f"{rising.size} edges after settling, too few for a drift")
    return measure.mean_period(rising[half:]) / measure.mean_period(rising[:half + 1]) - 1


def quadrature_spacing(t, ck0, ck90, vdd, settle=SETTLE):
    """Mean time from each ck0 rising edge to the next ck90 rising edge after settling."""
    first = measure.edges(t, ck0, vdd / 2, +1)
    later = measure.edges(t, ck90, vdd / 2, +1)
    later = later[later > settle]
    previous = np.searchsorted(first, later) - 1
    if np.count_nonzero(previous >= 0) < 3:
        raise ValueError("fewer than three ck90 edges after a ck0 edge once settled")
    return float(np.mean(later[previous >= 0] - first[previous[previous >= 0]]))


def idle_decisions(guess, vdd):
    """The starting guess with the main samplers' latches holding the idle line's decision.

    The reset state solves each SR latch with its clock low, when it holds either state, and with
    the trim cells and the ck90 line it came out with sampler A at 1, which the first ck0 edge then
    cleared. The samplers' own nodes are left to the operating point.
    """
    kept = {node: value for node, value in guess.items()
            if not node.lower().startswith(tuple(f"xlane.x{name}." for name in ("sa", "sb", "se")))}
    for node in ("xlane.sa", "xlane.sb", "xlane.se"):
        kept[node] = 0.0
        kept[node + "b"] = vdd
    return kept


def run_from(body, analysis, guess, folder, vdd):
    """A ring run from the guess with the idle decisions, or from the guess as it is if that fails.

    At ff two seeds stopped at the first time point with the samplers' outputs held and their own
    nodes left to the operating point, and those runs start from the reset state as the lane does.
    """
    try:
        spice.run(body + initial_lines(idle_decisions(guess, vdd)) + analysis, folder, "rings", RUN_GUARD)
    except spice.SpiceError:
        print(f"ring run in {folder}: no start with the idle decisions held, so it starts from the reset state",
              flush=True)
        spice.run(body + initial_lines(guess) + analysis, folder, "rings", RUN_GUARD)


def rings_run(header, cells, code, folder, vdd, seed, state):
    """Main ring and replica frequencies of one seed at one code, the main ring's period drift and ck90 after ck0."""
    folder = pathlib.Path(folder)
    definitions, top, cell_of = seed_netlist(cells, seed)
    front = front_state(header, cells, definitions, cell_of, code, folder)
    if front["xlane.d"] > vdd / 4 or front["xlane.db"] < 3 * vdd / 4:
        raise RuntimeError(f"the idle line leaves d at {front['xlane.d']:.3f} V and db at "
                           f"{front['xlane.db']:.3f} V, not as the generator idles in the reset state")
    guess = lane.lane_guess(state, front)
    body, analysis = rings_deck(header, cells, definitions, top, code, idle_levels(state), vdd)
    run_from(body, analysis, guess, folder, vdd)
    data, end = read_rings(folder, vdd)
    t = data["x"]
    return (ring_frequency(t, data["main"], vdd), ring_frequency(t, data["replica"], vdd),
            period_drift(t, data["main"], vdd), end, quadrature_spacing(t, data["main"], data["ck90"], vdd))


def window_run(header, cells, code, folder, vdd, seed, start, state):
    """Both rings run on for one window from a saved state, with reset released."""
    folder = pathlib.Path(folder)
    definitions, top, _ = seed_netlist(cells, seed)
    bench = spice.settled_lines(bias_lines(code), WORST_LEAD)
    body, analysis = rings_deck(header, cells, definitions, top, code, idle_levels(state), vdd,
                                WORST_LEAD + SETTLED_WINDOW, bench)
    spice.run(body + spice.state_lines(start) + analysis, folder, "rings", RUN_GUARD)
    data, end = read_rings(folder, vdd)
    t = data["x"]
    return (ring_frequency(t, data["main"], vdd, WORST_LEAD),
            ring_frequency(t, data["replica"], vdd, WORST_LEAD), end)


def settling(header, cells, code, folder, vdd, state):
    """Settled frequency of the main ring as drawn against its frequency in a short run.

    When the rings start, the charge on the starving gates changes and kicks both bias lines by a
    fraction of a millivolt, which the weak-inversion masters restore through 2 pF over about
    10 ns. A short run therefore reads both rings fast (0.38 % at tt), and every short run is
    scaled by this one factor, taken at the corner's nominal code as drawn.
    """
    folder = pathlib.Path(folder)
    definitions, top, cell_of = seed_netlist(cells, 0)
    front = front_state(header, cells, definitions, cell_of, code, folder)
    guess = lane.lane_guess(state, front)
    body, analysis = rings_deck(header, cells, definitions, top, code, idle_levels(state), vdd, SETTLED_STOP,
                                keep=False)
    run_from(body, analysis, guess, folder, vdd)
    data, _ = read_rings(folder, vdd, keep=False)
    t = data["x"]

    # Check the last two windows agree
    rising = measure.edges(t, data["main"], vdd / 2, +1)
    late = SETTLED_STOP - SETTLED_WINDOW
    early = late - SETTLED_WINDOW
    last = measure.mean_period(rising[rising >= late], minimum=3)
    before = measure.mean_period(rising[(rising >= early) & (rising < late)], minimum=3)
    drift = last / before - 1
    if abs(drift) > SETTLED_TOLERANCE:
        raise RuntimeError(f"the rings as drawn are still drifting {100 * drift:+.4f}% a window "
                           f"after {SETTLED_STOP * 1e9:.0f} ns at code {code}")
    short = t <= STOP
    fast = ring_frequency(t[short], data["main"][short], vdd)
    return (1 / last) / fast, 1 / last, drift


def bringup_run(main, replica, folder, vvp):
    """The logic's bring-up on two ring tables, one frequency a code."""
    codes = np.arange(CODES)
    return bringup.bring_up(RingCurve(codes, main), RingCurve(codes, replica), folder, vvp=vvp)


# Bursts through each seed's clock path

BURST_VECTORS = dict(phase_step.VECTORS, hps="v(xlane.hps)", hpl="v(xlane.hpl)")
# Both bursts' judged bits lie in the two words after the word divider's first, which the lane's
# reading skips, so the run stops at the third word clock rise. Burst 1's fifth bit is sampled after
# the first rise, and burst 2's last bit more than a UI before the edge that ends the third word.
BURST_LEAD_IN = phase_step.LEAD_IN
FIRST_PAYLOAD = 4
SECOND_PAYLOAD = 6
BURST_GAP = 4
BURST_STEP = 0.5
BURST_TAIL = phase_step.TAIL
WORD_SEARCH = phase_step.WORD_SEARCH
WORD_MARGIN = phase_step.READ_MARGIN
PREAMBLE_BITS = len(stimulus.PREAMBLE)
# The sequence from the all-ones state starts with six zeros, so the short payloads start further on
PRBS_STATE = 0x1F
# The ring runs at the seed's own code, within a fraction of a percent of 4 GHz, so eight nominal
# periods place the next word clock rise well inside the read margin
NOMINAL_PERIOD = phase_step.CLOCK_SPACING


def burst_plan(lead_in=BURST_LEAD_IN, payloads=(FIRST_PAYLOAD, SECOND_PAYLOAD), gap=BURST_GAP, step=BURST_STEP):
    """Two bursts of preamble and PRBS7 bits, the second after the gap and a phase step in UI."""
    bits = stimulus.prbs7(sum(payloads), PRBS_STATE)
    first = list(stimulus.PREAMBLE) + bits[:payloads[0]]
    second = list(stimulus.PREAMBLE) + bits[payloads[0]:]
    start = lead_in + (len(first) + gap + step) * UI
    if start < lead_in + len(first) * UI + stimulus.ramp():
        raise ValueError(f"a gap of {gap} UI and a step of {step} UI leave no idle time between the bursts")
    return {"bursts": [{"start": lead_in, "bits": first}, {"start": start, "bits": second}],
            "end": start + len(second) * UI, "ui": UI}


def burst_lane(definitions, top):
    """The seed's reduced lane, cut from its own copy of the lane top, and demux E's clock-pin copy.

    Demux E is cut to its clock pins as the ring deck cuts the demuxes, so its clock inverters
    keep the seed's draws. Only its clock nodes switch, since its words are not read.
    """
    name = mismatch.instance_cell(top)
    text = blocks.subckt_text(definitions, name)
    text = re.sub(rf"^(\.(?:subckt|ends)\s+){re.escape(name)}\b", r"\g<1>lane", text, flags=re.M | re.I)
    demux = next((line for line in text.splitlines() if line.split()[:1] == ["xdme"]), None)
    if demux is None:
        raise ValueError(f"{name} has no demux E")
    copy = mismatch.instance_cell(demux)
    clock = mismatch.clock_load(blocks.subckt_text(definitions, copy), {"d": 0}, ["clk", "wck"])
    # Sign-off's netlist gives a subcircuit's parameters without "params:"
    header = clock.splitlines()[0].split()
    parameters = [word for word in header[2:] if "=" in word or word.lower() == "params:"]
    clock = clock.replace(clock.splitlines()[0], " ".join([f".subckt {copy}_clock clk wck vdd vss"] + parameters), 1)
    clock = re.sub(rf"^\.ends\s+{re.escape(copy)}\b", f".ends {copy}_clock", clock, flags=re.M | re.I)
    text = text.replace(demux, demux.replace(f" {copy}", " demux"))
    reduced = phase_step.reduced_lane(text + "\n")
    return clock + reduced.replace(" demux_clock ", f" {copy}_clock ")


def burst_bias(cell_of):
    return [f"xbias iref nctle idac_in vdd 0 {cell_of['xlane.xbias']}",
            "xdac " + " ".join(f"code{bit}" for bit in range(blocks.CODE_BITS))
            + f" idac_in vbn vbp vdd 0 {cell_of['xlane.xdac']}"]


def burst_levels(header, cells, definitions, cell_of, code, folder):
    """dp and dn of the seed's own front end with the driver held at 0 and at 1."""
    levels = {}
    for bit, side in ((0, "padp"), (1, "padn")):
        pads = [line if not line.startswith("Idrv ") else f"Idrv {side} 0 {stimulus.TAIL:g}" for line in IDLE_PADS]
        point = front_state(header, cells, definitions, cell_of, code, folder, pads, f"level_{bit}")
        levels[bit] = {"dp": point["xlane.dp"], "dn": point["xlane.dn"]}
    if not levels[1]["dp"] - levels[1]["dn"] > 0 > levels[0]["dp"] - levels[0]["dn"]:
        raise RuntimeError(f"the seed's CTLE output does not follow the driver: {levels}")
    return levels


def burst_idle(header, cells, definitions, cell_of, code, levels, folder):
    """The seed's bias and cml2cmos with the line idle, named as in the reduced lane."""
    lines = ["Reduced lane idle point", header, cells, definitions] + bias_lines(code) + burst_bias(cell_of)
    for side in "pn":
        lines += [f"Vsrc{side} d{side}_src 0 {levels[0]['d' + side]:.6f}",
                  f"Rsrc{side} d{side}_src d{side} {{{phase_step.SOURCE_RESISTANCE}*res_scale}}"]
    lines.append(f"xc2c dp dn d db vbn vdd 0 {cell_of['xlane.xc2c']}")
    values = spice.operating_point("\n".join(lines) + "\n", folder, "idle", RUN_GUARD)
    return phase_step.idle_names(values)


def burst_deck(header, cells, definitions, reduced, cell_of, code, sources, bench, stop, control):
    lines = [f"Reduced lane of one mismatch seed at code {code}", header, cells, definitions, reduced]
    lines += bench + burst_bias(cell_of) + sources + blocks.trim_lines()
    lines += [phase_step.instance_line(), "* logic inputs"]
    lines += [f"Cload_{name} {name} 0 1f" for name in phase_step.LOGIC_PORTS]
    analysis = [blocks.SOLVER, f".tran 1p {stop:.12g} 0 {blocks.MAX_STEP}", ".control", *control, "rusage all",
                "wrdata reduced.dat " + " ".join(BURST_VECTORS.values()), ".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(analysis) + "\n"


def burst_start(body, analysis, guess, folder, vdd):
    """The first part of a burst run from the reset-state guess, or with the idle decisions held."""
    for attempt, start in enumerate((guess, idle_decisions(guess, vdd))):
        try:
            spice.run(body + initial_lines(start) + analysis, folder, "reduced", RUN_GUARD)
            return
        except spice.SpiceError:
            log = pathlib.Path(folder) / "reduced.log"
            if attempt or not log.exists() or spice.start_failure(log.read_text(errors="replace")) is None:
                raise
        print(f"burst run in {folder}: no start from the reset state, so the idle decisions are held", flush=True)


def burst_waves(folder, search):
    data = spice.read_wrdata(pathlib.Path(folder) / "reduced.dat", list(BURST_VECTORS))
    tail = pathlib.Path(folder) / "tail" / "reduced.dat"
    if tail.exists():
        data = phase_step.join_waves(data, spice.read_wrdata(tail, list(BURST_VECTORS)), search)
    return data["x"], {name: data[name] for name in BURST_VECTORS}


def burst_run(header, cells, code, folder, vdd, seed, state):
    """Two bursts through one seed's clock path at its code, measured at the demux outputs."""
    folder = pathlib.Path(folder)
    definitions, top, cell_of = seed_netlist(cells, seed)
    reduced = burst_lane(definitions, top)
    levels = burst_levels(header, cells, definitions, cell_of, code, folder)
    idle = burst_idle(header, cells, definitions, cell_of, code, levels, folder)
    guess = phase_step.start_guess(state, idle)
    schedule = burst_plan()
    corners = stimulus.corner_points(schedule)
    search = schedule["end"] + WORD_SEARCH
    stop = schedule["end"] + BURST_TAIL

    # Run past burst 2, keeping every node at the end
    before, after = phase_step.split_points(corners, search)
    sources = phase_step.source_lines(before, levels[0], levels[1])
    body, analysis = burst_deck(header, cells, definitions, reduced, cell_of, code, sources, bias_lines(code),
                                search, phase_step.SAVE_STATE)
    burst_start(body, analysis, guess, folder, vdd)
    middle = phase_step.last_state(folder)
    t, wave = burst_waves(folder, search)

    # Run on to the read of the word holding the last bit
    try:
        end = min(phase_step.next_word_rise(t, wave, search, NOMINAL_PERIOD, vdd)
                  + lane.WORD_READ_DELAY + WORD_MARGIN, stop)
    except ValueError as error:
        print(f"burst run in {folder}: {error}, so the whole tail is run", flush=True)
        end = stop
    bench = spice.settled_lines(bias_lines(code), search)
    sources = phase_step.source_lines(after, levels[0], levels[1])
    body, analysis = burst_deck(header, cells, definitions, reduced, cell_of, code, sources, bench, end - search,
                                ["save " + " ".join(BURST_VECTORS.values()), "run"])
    spice.run(body + spice.state_lines(middle) + analysis, folder / "tail", "reduced", RUN_GUARD)
    t, wave = burst_waves(folder, search)
    if end < stop:
        starts, _, _ = phase_step.bursts_at_input(t, wave, schedule)
        if not phase_step.word_read_in_time(t, wave, starts[-1] + UI, vdd):
            raise RuntimeError(f"the burst run stopped at {t[-1]} s, before the word holding the last bit was read")
    return burst_figures(t, wave, schedule, vdd)


def burst_figures(t, wave, schedule, vdd):
    """Wrong bits, clock edge errors, select pulse widths and the ring's open path in the preamble."""
    missing = [name for name in BURST_VECTORS if name not in wave]
    if missing:
        raise ValueError(f"burst waveforms missing: {', '.join(missing)}")
    figures = phase_step.measure_run(t, wave, schedule, vdd)
    starts, _, slices = phase_step.bursts_at_input(t, wave, schedule)
    clock = [measure.edges(t, wave[name], vdd / 2, +1) for name in ("ck0", "ck180")]
    spans = [(starts[begin], starts[end - 1] + 3 * UI) for begin, end in slices]
    opening = preamble_open(t, wave["hps"], wave["hpl"], vdd / 2, starts, slices, UI)
    return {"wrong_bits": figures["errors_after_fourth"], "bits_compared": figures["bits_compared"],
            "clock_edge_errors": clock_edge_errors(*clock, starts, slices),
            "hps_width": widest(t, wave["hps"], vdd / 2, spans), "hps_late_width": widest(t, wave["hpl"], vdd / 2, spans),
            "path_open": float(np.min(opening))}


def clock_edge_errors(ck0, ck180, starts, slices):
    """Missing or extra ring edges over the bursts.

    Each burst counts the larger of its edge count errors, summed over ck0 and ck180 from its
    fifth bit, and the places where one clock rises twice without the other between them, from
    the end of the burst before. One lost edge thus counts once.
    """
    total = 0
    previous = starts[slices[0][0]] - UI
    for (begin, end), *counts in zip(slices, phase_step.count_errors(ck0, starts, slices),
                                     phase_step.count_errors(ck180, starts, slices)):
        breaks = phase_step.alternation_breaks(ck0, ck180, previous, starts[end - 1] + UI)
        total += max(sum(abs(count) for count in counts), breaks)
        previous = starts[end - 1] + UI
    return total


def widest(t, v, level, spans):
    """Widest pulse above level that starts inside any of the spans."""
    widths = measure.pulses_starting_in(t, v, level, spans)
    if not widths.size:
        raise ValueError("no whole pulse inside the bursts")
    return float(widths.max())


def preamble_open(t, hps, hps_late, level, starts, slices, ui, preamble=PREAMBLE_BITS):
    """Time in each preamble UI during which hps and hps_late both lie below level.

    Each burst's UIs are counted from the first hps rise after its first bit at dp - dn, so
    every window holds one UI of the pulses that its bit launched.
    """
    rises = measure.edges(t, hps, level, +1)
    times = []
    for begin, end in slices:
        if end - begin < preamble:
            raise ValueError(f"a burst of {end - begin} bits holds no whole preamble")
        later = rises[(rises > starts[begin]) & (rises < starts[begin] + 2 * ui)]
        if later.size == 0:
            raise ValueError(f"hps does not rise within 2 UI of the burst's first bit at {starts[begin]} s")
        delay = later[0] - starts[begin]
        for bit in range(begin, begin + preamble):
            times.append(measure.open_time(t, [hps, hps_late], level, starts[bit] + delay, starts[bit] + delay + ui))
    return np.array(times)


def burst_summary(results):
    """Burst figures over the seeds, each the worst seed's."""
    if not results:
        raise ValueError("no seed results")
    try:
        bursts = [result["burst"] for result in results]
    except KeyError:
        raise ValueError("a seed result holds no burst figures") from None
    return {
        "burst_wrong_bits": max(burst["wrong_bits"] for burst in bursts),
        "burst_clock_edge_errors": max(burst["clock_edge_errors"] for burst in bursts),
        "burst_failing_seeds": sum(1 for burst in bursts if burst["wrong_bits"] or burst["clock_edge_errors"]),
        "burst_bits_compared": min(burst["bits_compared"] for burst in bursts),
        "burst_hps_width_ps": max(burst["hps_width"] for burst in bursts) / 1e-12,
        "burst_hps_late_width_ps": max(burst["hps_late_width"] for burst in bursts) / 1e-12,
        "burst_path_open_ui": min(burst["path_open"] for burst in bursts) / UI,
    }


# Curves and DAC figures

def dac_current(sweep):
    """Bias current at every code, the geometric mean of the header and footer currents."""
    try:
        codes = np.asarray(sweep["codes"])
        header = np.asarray(sweep["header_current"], dtype=float)
        footer = np.asarray(sweep["footer_current"], dtype=float)
    except (KeyError, TypeError) as error:
        raise ValueError(f"DAC sweep without codes and currents: {error}") from None
    if codes.shape != (CODES,) or np.any(codes != np.arange(CODES)):
        raise ValueError(f"the DAC sweep must give codes 0 to {CODES - 1} in order")
    if header.shape != (CODES,) or footer.shape != (CODES,):
        raise ValueError("the DAC sweep must give one header and one footer current a code")
    for name, values in (("header", header), ("footer", footer)):
        if not np.all(np.isfinite(values)) or not (np.all(values > 0) or np.all(values < 0)):
            raise ValueError(f"the {name} current is not finite and of one sign at every code")
    return np.sqrt(np.abs(header) * np.abs(footer))


def slope(frequencies, currents):
    """d ln f / d ln I from two points."""
    (f_a, f_b), (i_a, i_b) = frequencies, currents
    if min(f_a, f_b, i_a, i_b) <= 0 or not np.all(np.isfinite([f_a, f_b, i_a, i_b])):
        raise ValueError("frequencies and currents must be positive and finite")
    if i_a == i_b:
        raise ValueError("two equal currents give no slope")
    return float(np.log(f_b / f_a) / np.log(i_b / i_a))


def predicted(frequency, current, code, alpha):
    """Frequency at every code from one measured code and the power law in the DAC current."""
    current = np.asarray(current, dtype=float)
    return frequency * (current / current[code]) ** alpha


def nearest_code(table, target=TARGET):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


def refined(points, current, alpha, anchor):
    """Curve through the anchor's measurement, with the slope of two measured points when they differ."""
    other = [code for code in points if code != anchor]
    local = alpha
    if other and current[other[0]] != current[anchor]:
        guess = slope((points[other[0]], points[anchor]), (current[other[0]], current[anchor]))
        if np.isfinite(guess) and guess > 0:
            local = guess
    return predicted(points[anchor], current, anchor, local), local


def near_enough(measured, code):
    """Whether a code lies within NEAR_CODES of a measured code on a curve of two measured points."""
    return len(measured) >= 2 and min(abs(other - code) for other in measured) <= NEAR_CODES


def unconfirmed_rival(results):
    """The seed to run next so that the worst error comes from a run, or None.

    That is the worst seed when it was read off its curve, else the worst of the seeds read off
    their curves that come within READ_MARGIN of it.
    """
    ranked = sorted(results, key=lambda result: abs(result["main"] / TARGET - 1), reverse=True)
    if ranked[0]["end"] is None:
        return ranked[0]
    limit = abs(ranked[0]["main"] / TARGET - 1) - READ_MARGIN
    rivals = [result for result in ranked[1:] if result["end"] is None and abs(result["main"] / TARGET - 1) > limit]
    return rivals[0] if rivals else None


def step_pct(current, alpha):
    """Ring frequency step from each code to the next, in percent."""
    current = np.asarray(current, dtype=float)
    return 100 * ((current[1:] / current[:-1]) ** alpha - 1)


def in_use_step(steps, code, span=IN_USE):
    """Largest step between codes within span of the code."""
    steps = np.asarray(steps)
    low, high = max(code - span, 0), min(code + span, steps.size)
    return float(np.max(np.abs(steps[low:high])))


def backward_steps(current):
    return int(np.sum(np.diff(np.asarray(current, dtype=float)) < 0))


def edge_distance(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return min(code, CODES - 1 - code)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise ValueError("no values")
    return max(values, key=abs)


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two values")
    return float(np.std(values, ddof=1))


def temperature(header):
    """Absolute temperature of the corner header, in kelvin."""
    found = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header, re.M | re.I)
    if not found:
        raise ValueError("the header sets no .temp")
    return float(found.group(1)) + KELVIN


def summary(seeds, temperature_k):
    """Bench figures over the seed results."""
    errors = [100 * (seed["main"] / TARGET - 1) for seed in seeds]
    ratios = [100 * (seed["c0_main"] / seed["c0_replica"] - 1) for seed in seeds]
    drift = max(abs(100 * (seed["main"] / seed["replica"] - 1)) for seed in seeds) / temperature_k
    if drift <= 0:
        raise ValueError("the rings match exactly at every seed, so no drift per kelvin can be taken")
    steps = [step_pct(seed["current"], seed["alpha"]) for seed in seeds]
    return {
        "frequency_error_pct": abs(worst(errors)),
        "main_replica_sigma_pct": sigma(ratios),
        "main_replica_worst_pct": worst(ratios),
        "dac_step_max_pct": max(float(np.max(np.abs(step))) for step in steps),
        "dac_step_in_use_pct": max(in_use_step(step, seed["code"]) for step, seed in zip(steps, seeds)),
        "dac_backward_steps": sum(backward_steps(seed["current"]) for seed in seeds),
        "dac_edge_codes": min(edge_distance(seed["code"]) for seed in seeds),
        "calibration_failures": sum(seed["cal_fail"] or not seed["cal_done"] for seed in seeds),
        "prediction_error_pct": abs(worst([seed["prediction_pct"] for seed in seeds])),
        "ratio_per_kelvin_pct": drift,
        "retrim_temperature_k": RETRIM_DRIFT_PCT / drift,
        "ck90_spacing_min_ui": min(seed["spacing"] for seed in seeds) / UI,
        "ck90_spacing_max_ui": max(seed["spacing"] for seed in seeds) / UI,
        "ck90_spacing_sigma_ui": sigma([seed["spacing"] for seed in seeds]) / UI,
    }


# One seed

def first_code(current, drawn):
    """Code nearest 4 GHz for the drawn rings on a seed's own DAC currents."""
    anchor, frequency = drawn["anchor"]
    current = np.asarray(current, dtype=float)
    return nearest_code(frequency * (current / drawn["current"][anchor]) ** drawn["alpha_main"])


def seed_run(runner, header, cells, folder, vdd, seed, drawn, state, vvp):
    """DC sweep, the first run, the predicted curves, the bring-up and the confirming run of one seed."""
    folder = pathlib.Path(folder) / f"seed_{seed}"

    def rings(code):
        return runner.submit("seed", rings_run, header, cells, code, folder / f"code_{code}", vdd, seed, state)

    # Start where the drawn rings would reach 4 GHz on this seed's DAC
    current = dac_current(runner.call("seed", dac.sweep, header, cells, folder, vdd, seed, priority=1))
    code0 = first_code(current, drawn)
    first = rings(code0)
    factor = drawn["settling"].result()
    ends, spacings = {}, {}

    def scaled(code, job):
        main, replica, drift, end, spacing = job.result()
        ends[code] = end
        spacings[code] = spacing
        return factor * main, factor * replica, drift

    measured = {code0: scaled(code0, first)}
    read = dict(measured)
    print(f"seed {seed}: at code {code0} main {measured[code0][0] / 1e9:.5f} GHz, "
          f"replica {measured[code0][1] / 1e9:.5f} GHz, period drift {100 * measured[code0][2]:+.3f}%",
          flush=True)

    # Predict both rings from the first run
    main = predicted(measured[code0][0], current, code0, drawn["alpha_main"])
    replica = predicted(measured[code0][1], current, code0, drawn["alpha_replica"])
    refinements = 0
    while True:
        result = runner.call("seed", bringup_run, main, replica, folder / f"bringup_{refinements}", vvp)
        code = result["code"]
        if not 0 <= code < CODES:
            raise RuntimeError(f"seed {seed}: the bring-up left code {code}, outside the DAC")
        print(f"seed {seed}: bring-up gives code {code}, target {result['target']}, "
              f"cal_done {int(result['cal_done'])}, cal_fail {int(result['cal_fail'])}", flush=True)

        # Confirm at the code found, or read it off the refined curve next to a measured code
        if refinements and code not in measured and near_enough(measured, code):
            read[code] = (main[code], replica[code], None)
            error = 100 * (main[code] / TARGET - 1)
            print(f"seed {seed}: at code {code} main {main[code] / 1e9:.5f} GHz ({error:+.3f}%) on the "
                  f"curve through codes {sorted(measured)}, not run", flush=True)
            break
        if code not in measured:
            measured[code] = read[code] = scaled(code, rings(code))
        error = 100 * (measured[code][0] / TARGET - 1)
        prediction = 100 * (main[code] / measured[code][0] - 1)
        print(f"seed {seed}: at code {code} main {measured[code][0] / 1e9:.5f} GHz ({error:+.3f}%), "
              f"predicted {main[code] / 1e9:.5f} GHz ({prediction:+.3f}%), "
              f"period drift {100 * measured[code][2]:+.3f}%", flush=True)

        # Refine once when another code lies nearer 4 GHz
        refined_main, local = refined({key: value[0] for key, value in measured.items()}, current,
                                      drawn["alpha_main"], code)
        better = nearest_code(refined_main)
        if better == code or refinements == REFINEMENTS:
            break
        print(f"seed {seed}: code {better} lies nearer 4 GHz on the two measured points "
              f"(slope {local:.3f}); bringing up again", flush=True)
        refinements += 1
        main = refined_main
        replica, _ = refined({key: value[1] for key, value in measured.items()}, current,
                             drawn["alpha_replica"], code)

    return {"seed": seed, "code": code, "main": read[code][0], "replica": read[code][1],
            "c0_main": measured[code0][0], "c0_replica": measured[code0][1], "current": current,
            "alpha": drawn["alpha_main"], "cal_fail": result["cal_fail"], "cal_done": result["cal_done"],
            "prediction_pct": prediction, "refinements": refinements, "runs": len(measured),
            "end": ends.get(code), "factor": factor, "spacing": spacings[code0]}


def seed_with_bursts(runner, header, cells, folder, vdd, seed, drawn, state, vvp):
    """One seed's code, then its bursts at that code."""
    result = seed_run(runner, header, cells, folder, vdd, seed, drawn, state, vvp)
    code = result["code"]
    burst = runner.call("burst", burst_run, header, cells, code, pathlib.Path(folder) / f"seed_{seed}" / "burst",
                        vdd, seed, state)
    result["burst"] = burst
    print(f"seed {seed}: bursts at code {code}: {burst['wrong_bits']} bits wrong or never read, "
          f"{burst['bits_compared']} read and compared, {burst['clock_edge_errors']} clock edges missing or extra, "
          f"hps {burst['hps_width'] / 1e-12:.1f} ps "
          f"and hps_late {burst['hps_late_width'] / 1e-12:.1f} ps at the widest, ring path open at least "
          f"{burst['path_open'] / UI:.3f} UI in every preamble UI", flush=True)
    return result


def as_drawn(runner, header, cells, folder, vdd, state):
    """Slope of each ring against the DAC current, the code nearest 4 GHz and the settled bias, as drawn."""
    folder = pathlib.Path(folder) / "drawn"
    sweep = runner.submit("drawn", dac.sweep, header, cells, folder, vdd, 0)
    jobs = [runner.submit("drawn", rings_run, header, cells, code, folder / f"code_{code}", vdd, 0, state)
            for code in ALPHA_CODES]
    current = dac_current(sweep.result())
    runs = [job.result() for job in jobs]
    for code, (main, replica, *_) in zip(ALPHA_CODES, runs):
        print(f"as drawn: code {code} main {main / 1e9:.5f} GHz, replica {replica / 1e9:.5f} GHz "
              "in a short run", flush=True)
    currents = [current[code] for code in ALPHA_CODES]
    alpha_main = slope([run[0] for run in runs], currents)
    alpha_replica = slope([run[1] for run in runs], currents)
    code = nearest_code(predicted(runs[0][0], current, ALPHA_CODES[0], alpha_main))
    print(f"as drawn: slope d ln f / d ln I {alpha_main:.4f} main, {alpha_replica:.4f} replica; "
          f"code {code} predicted nearest 4 GHz", flush=True)

    return {"code": code, "alpha_main": alpha_main, "alpha_replica": alpha_replica,
            "anchor": (ALPHA_CODES[0], runs[0][0]), "current": current}


def settled(runner, header, cells, folder, vdd, code, state):
    factor, frequency, drift = runner.call("drawn", settling, header, cells, code,
                                           pathlib.Path(folder) / "drawn" / "settled", vdd, state, priority=-1)
    print(f"as drawn: after {SETTLED_STOP * 1e9:.0f} ns at code {code} the main ring runs at "
          f"{frequency / 1e9:.5f} GHz ({100 * drift:+.4f}% period drift over the last window), "
          f"{100 * (factor - 1):+.3f}% from its short run; every short run is scaled by that", flush=True)
    return factor


def period_change(earlier, later):
    """Period of the later window against the earlier one, less one, from their frequencies."""
    if min(earlier, later) <= 0:
        raise ValueError("frequencies must be positive")
    return earlier / later - 1


def confirm_worst(runner, header, cells, folder, vdd, results, state):
    """Run seeds read off their curves until the worst error comes from a run, and return that seed."""
    for _ in range(len(results)):
        result = unconfirmed_rival(results)
        if result is None:
            break
        seed, code = result["seed"], result["code"]
        main, replica, drift, end, _ = runner.call("seed", rings_run, header, cells, code,
                                                pathlib.Path(folder) / f"seed_{seed}" / f"code_{code}", vdd, seed, state)
        print(f"seed {seed}: at code {code} main {result['factor'] * main / 1e9:.5f} GHz "
              f"({100 * (result['factor'] * main / TARGET - 1):+.3f}%) in its run, against "
              f"{result['main'] / 1e9:.5f} GHz read off its curve", flush=True)
        result.update(main=result["factor"] * main, replica=result["factor"] * replica, end=end,
                      runs=result["runs"] + 1)
    return max(results, key=lambda result: abs(result["main"] / TARGET - 1))


def settle_worst(runner, header, cells, folder, vdd, result, state):
    """Run the worst seed on from its confirming run until its period drift is under the tolerance."""
    seed, code = result["seed"], result["code"]
    folder = pathlib.Path(folder) / f"seed_{seed}" / f"code_{code}" / "settling"
    before, start = result["main"] / result["factor"], result["end"]
    for window in range(1, WORST_WINDOWS + 1):
        main, replica, start = runner.call("worst", window_run, header, cells, code, folder / f"window_{window}",
                                           vdd, seed, start, state)
        drift = period_change(before, main)
        print(f"seed {seed}: settling window {window} at code {code}: main {main / 1e9:.5f} GHz, "
              f"replica {replica / 1e9:.5f} GHz, period drift {100 * drift:+.4f}%", flush=True)
        if abs(drift) < WORST_TOLERANCE:
            return main, replica, window
        before = main
    raise RuntimeError(f"seed {seed} at code {code} still drifts {100 * drift:+.4f}% a window after "
                       f"{WORST_WINDOWS} windows")


def offsets(runner, header, cells, folder, vdd, code, seeds):
    folder = pathlib.Path(folder) / "offsets"
    _, c2c, common_mode = runner.call("offsets", blocks.c2c_offset_run, header, cells, code,
                                      folder / "c2c", seeds)
    _, sampler = runner.call("offsets", blocks.sampler_offset_run, header, cells, common_mode,
                             folder / "sampler", vdd, seeds)
    for seed, (one, other) in zip(seeds, zip(sampler, c2c)):
        print(f"seed {seed}: sampler offset {1e3 * one:+.2f} mV, cml2cmos offset {1e3 * other:+.2f} mV")
    return {"sampler_offset_sigma_mv": 1e3 * sigma(sampler),
            "sampler_offset_worst_mv": 1e3 * worst(sampler),
            "c2c_offset_sigma_mv": 1e3 * sigma(c2c),
            "c2c_offset_worst_mv": 1e3 * worst(c2c)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--seeds", type=int, default=blocks.SEED_COUNT, help="seeds 1 to this count")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "ring_mismatch" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.signoff_inputs(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.all_corners()[args.corner]["vdd"])
    seeds = blocks.seed_list(args.seeds)
    kelvin = temperature(header)
    print(f"ring_mismatch: corner {args.corner}, vdd {vdd} V, {kelvin:.2f} K, {len(seeds)} seeds, "
          f"runs in {folder}", flush=True)
    print(f"ring_mismatch: delvtrand of {1e3 * SIGMA:g} mV / sqrt(nfin) on every transistor, "
          "drawn for each instance", flush=True)
    started = time.time()

    runner = blocks.Runner(args.cores)
    results, failures = [], []
    try:
        # Reset state, the logic and the rings as drawn
        state = runner.call("drawn", blocks.reset_state, header, cells, folder / "drawn")
        vvp = bringup.compile_logic(folder / "logic")
        drawn = as_drawn(runner, header, cells, folder, vdd, state)

        # Every seed and the offsets
        with concurrent.futures.ThreadPoolExecutor(len(seeds) + 2) as pool:
            drawn["settling"] = pool.submit(settled, runner, header, cells, folder, vdd, drawn["code"], state)
            offset_job = pool.submit(offsets, runner, header, cells, folder, vdd, drawn["code"], seeds)
            jobs = {seed: pool.submit(seed_with_bursts, runner, header, cells, folder, vdd, seed, drawn, state, vvp)
                    for seed in seeds}
            for seed, job in jobs.items():
                try:
                    results.append(job.result())
                except Exception as error:
                    failures.append(f"seed {seed}: {error}")
                    print(f"seed {seed}: FAILED: {error}", flush=True)
            try:
                offset_figures = offset_job.result()
            except Exception as error:
                failures.append(f"offsets: {error}")

        # Settle the worst seed on its own
        if results and not failures:
            try:
                worst_seed = confirm_worst(runner, header, cells, folder, vdd, results, state)
                print(f"ring_mismatch: seed {worst_seed['seed']} has the worst error at code "
                      f"{worst_seed['code']}; running it on until it settles", flush=True)
                settled_main, _, windows = settle_worst(runner, header, cells, folder, vdd, worst_seed, state)
            except Exception as error:
                failures.append(f"worst seed: {error}")
    finally:
        runner.close()
    if failures:
        print("ring_mismatch: failed:\n  " + "\n  ".join(failures), file=sys.stderr)
        sys.exit(1)

    # Figures over the seeds
    figures = {"seeds": len(results), "sigma_one_fin_mv": 1e3 * SIGMA}
    figures.update(summary(results, kelvin))
    figures.update(offset_figures)
    figures.update(burst_summary(results))
    figures["ring_frequency_scaled_pct"] = 100 * (worst_seed["main"] / TARGET - 1)
    figures["ring_frequency_settled_pct"] = 100 * (settled_main / TARGET - 1)
    seed_cpu = runner.cpu.get("seed", 0.0) / 60
    figures["cpu_minutes_per_seed"] = seed_cpu / len(results)
    figures["burst_cpu_minutes_per_seed"] = runner.cpu.get("burst", 0.0) / 60 / len(results)
    figures["cpu_minutes"] = lane.cpu_minutes()
    refined_seeds = [result["seed"] for result in results if result["refinements"]]
    curve_seeds = [result["seed"] for result in results if result["end"] is None]
    print(f"ring_mismatch: {len(curve_seeds)} seeds have their code found read off a curve through two "
          f"runs a code away ({', '.join(map(str, curve_seeds)) or 'none'}), every other seed was run there")
    print(f"ring_mismatch: the bring-up was repeated on refined curves for {len(refined_seeds)} of "
          f"{len(results)} seeds ({', '.join(map(str, refined_seeds)) or 'none'})")
    print(f"ring_mismatch: seed {worst_seed['seed']} at code {worst_seed['code']} reads "
          f"{figures['ring_frequency_scaled_pct']:+.4f}% scaled and {figures['ring_frequency_settled_pct']:+.4f}% "
          f"after {windows} more windows of its own")
    print(f"ring_mismatch: {sum(result['runs'] for result in results)} ring transients over the seeds; "
          f"CPU minutes as drawn {runner.cpu.get('drawn', 0.0) / 60:.2f}, "
          f"offsets {runner.cpu.get('offsets', 0.0) / 60:.2f}, "
          f"worst seed's settling {runner.cpu.get('worst', 0.0) / 60:.2f}, "
          f"bursts {runner.cpu.get('burst', 0.0) / 60:.2f}; wall {time.time() - started:.0f} s")
    print(f"ring_mismatch bench at {args.corner} (schematic):")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
