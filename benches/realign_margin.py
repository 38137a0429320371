#!/usr/bin/env python3
"""Realignment margin over mismatch"""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, lane, lane_mismatch, phase_step, realign  # noqa: E402
from benches.blocks import Runner, bias_lines, initial_lines  # noqa: E402
from sim import measure, mismatch, spice, stimulus  # noqa: E402

UI = blocks.UI
PS = 1e-12
SIGMA = blocks.SIGMA_ONE_FIN
CORES = 2
RUN_GUARD = 3600
LEAD_IN = 0.5e-9
FIRST_PAYLOAD = 16
SECOND_PAYLOAD = 8
STEP_UI = 0.5
TAIL = 0.3e-9
# The ring's path must stay open for this share of every UI of the preamble
OPEN_LIMIT_UI = 0.25
# The realigned edge after the step must land within this of burst 1's
CAPTURE_LIMIT_UI = 0.1
# Realigned edges are judged from this transition of each burst on
SETTLED_TRANSITION = 2
# Ring stages are timed in the gap, from this many UI after burst 1 to the start of burst 2
GAP_SETTLE_UI = 4
SOURCE_RESISTANCE = phase_step.SOURCE_RESISTANCE
DEMUXES = ("xdma", "xdmb", "xdme")
DEMUX = re.compile(r"^\.subckt\s+demux(?:_m\d+\w*)?\s.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
DRAWN_LINE = re.compile(r"^as drawn: .*\bcode (\d+) predicted nearest 4 GHz", re.M)

# Generator chain from the cml2cmos output, the trim cell first
CHAIN = ["d", "d1", "d2", "d3", "d4", "d5"]
# Ring stages, line a and line b, from input to output
RING_STAGES = {
    "realign": [("ph3", "ph0"), ("ph7", "ph4")],
    "stage 2": [("ph0", "ph5"), ("ph4", "ph1")],
    "stage 3": [("ph5", "ph2"), ("ph1", "ph6")],
    "stage 4": [("ph2", "ph7"), ("ph6", "ph3")],
}
VECTORS = {"dp": "v(dp)", "dn": "v(dn)", "hps": "v(xlane.hps)", "hpl": "v(xlane.hpl)",
           "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)", "d": "v(xlane.d)"}
VECTORS.update({f"ph{k}": f"v(xlane.ph{k})" for k in range(8)})
VECTORS.update({name: f"v(xlane.xgen.{name})" for name in CHAIN[1:]})


# Stimulus

def plan():
    """A burst, the lane's gap and a second burst shifted by STEP_UI."""
    payload = stimulus.prbs7(FIRST_PAYLOAD + SECOND_PAYLOAD)
    first = list(stimulus.PREAMBLE) + payload[:FIRST_PAYLOAD]
    second = list(stimulus.PREAMBLE) + payload[FIRST_PAYLOAD:]
    start = LEAD_IN + (len(first) + stimulus.GAP_UI + STEP_UI) * UI
    return {"bursts": [{"start": LEAD_IN, "bits": first}, {"start": start, "bits": second}],
            "end": start + len(second) * UI, "ui": UI}


# Netlist of one seed

def reduced_top():
    """The lane's clock path, samplers and word path, every demux whole."""
    return phase_step.reduced_lane(lane.lane_top(supplies=False), clock_pins=())


def top_line():
    return "xlane " + " ".join(phase_step.PORTS) + " vdd 0 reduced_lane"


def clock_pins(text):
    """Every demux of a netlist cut down to what its clock pins see, keeping its draws."""
    text, count = DEMUX.subn(lambda found: mismatch.clock_load(found.group(0), {"d": 0}, ["clk", "wck"]), text)
    if count == 0:
        raise ValueError("no demux in the netlist")
    return text


def seed_netlist(cells, seed):
    """Subcircuits, the reduced lane's instance line and the bias and cml2cmos cells of one seed.

    Seed 0 is the lane as drawn. Every other seed draws each device exactly as the lane does for
    the same instance path (xlane.xgen, xlane.xmo, ...), with the DAC and bias block's copies of
    the mismatch bench.
    """
    reduced = reduced_top()
    if seed == 0:
        return clock_pins(cells) + reduced, top_line(), {"idac": "idac", "ibias": "ibias", "c2c": "cml2cmos"}
    copies = mismatch.instance_copies(cells + "\n" + reduced, [top_line()], seed, SIGMA)
    definitions = (clock_pins(cells) + blocks.mismatched(cells, "idac", seed)
                   + blocks.mismatched(cells, "ibias", seed) + clock_pins(copies.definitions))
    names = {"idac": f"idac_m{seed}", "ibias": f"ibias_m{seed}", "c2c": copies.names["xlane.xc2c"]}
    return definitions, copies.instances[0], names


def bias_instances(names):
    return [f"xbias iref nctle idac_in vdd 0 {names['ibias']}",
            "xdac " + " ".join(f"code{bit}" for bit in range(blocks.CODE_BITS))
            + f" idac_in vbn vbp vdd 0 {names['idac']}"]


# Runs

def idle_point(header, definitions, names, code, levels, folder):
    """Bias and cml2cmos of one seed with the line idle, named as in the reduced lane."""
    lines = ["Realignment margin idle point", header, definitions] + bias_lines(code) + bias_instances(names)
    for side in "pn":
        lines += [f"Vsrc{side} d{side}_src 0 {levels[0]['d' + side]:.6f}",
                  f"Rsrc{side} d{side}_src d{side} {{{SOURCE_RESISTANCE}*res_scale}}"]
    lines.append(f"xc2c dp dn d db vbn vdd 0 {names['c2c']}")
    return phase_step.idle_names(spice.operating_point("\n".join(lines) + "\n", folder, "idle", RUN_GUARD))


def seed_run(header, cells, seed, code, levels, state, folder):
    """One seed's clock path through both bursts, its waveforms as read back."""
    folder = pathlib.Path(folder)
    definitions, top, names = seed_netlist(cells, seed)
    guess = phase_step.start_guess(state, idle_point(header, definitions, names, code, levels, folder),
                                   clock_pins=DEMUXES)
    schedule = plan()
    stop = schedule["end"] + TAIL
    lines = [f"Realignment margin, seed {seed}, code {code}", header, definitions]
    lines += bias_lines(code) + bias_instances(names)
    lines += phase_step.source_lines(stimulus.corner_points(schedule), levels[0], levels[1])
    lines += blocks.trim_lines() + [top]
    lines += [f"Cload_{name} {name} 0 1f" for name in phase_step.LOGIC_PORTS]
    analysis = [blocks.SOLVER, f".tran 1p {stop:.6g} 0 {blocks.MAX_STEP}", ".control",
                "save " + " ".join(VECTORS.values()), "run",
                "wrdata margin.dat " + " ".join(VECTORS.values()), ".endc", ".end"]
    spice.run("\n".join(lines) + "\n" + initial_lines(guess) + "\n".join(analysis) + "\n", folder, "margin",
              RUN_GUARD)
    return spice.read_wrdata(folder / "margin.dat", list(VECTORS))


# Measurements

def stage_delay(t, source, output, level, start, stop):
    """Mean delay of an inverting stage, each crossing of its input to the next opposite crossing of its output."""
    times, senses = measure.level_crossings(t, source, level)
    out_times, out_senses = measure.level_crossings(t, output, level)
    inside = (times >= start) & (times <= stop)
    delays = []
    for moment, sense in zip(times[inside], senses[inside]):
        later = out_times[(out_times > moment) & (out_senses == -sense)]
        following = times[times > moment]
        if later.size and (following.size == 0 or later[0] < following[0]):
            delays.append(later[0] - moment)
    if not delays:
        raise ValueError(f"no output crossing follows an input crossing between {start} and {stop} s")
    return float(np.mean(delays))


def preamble_windows(t, d, hps, level, start, count):
    """One UI window for each of the first count transitions of d after start, from the hold it starts.

    The line idles before start, so the first rise of hps after the first transition is that
    transition's own, and its delay places every window. The delay exceeds a UI.
    """
    crossings = measure.level_crossings(t, d, level)[0]
    crossings = crossings[crossings > start][:count]
    if crossings.size < count:
        raise ValueError(f"{crossings.size} transitions of d after {start} s, not {count}")
    rises = measure.edges(t, hps, level, +1)
    rises = rises[rises > crossings[0]]
    if rises.size == 0:
        raise ValueError(f"hps never rises after the transition at {crossings[0]} s")
    begin = crossings + (rises[0] - crossings[0])
    return np.column_stack([begin, begin + UI])


def count_error(edges, start, stop, spacing):
    """Rising clock edges between start and stop less one a period, both ends moved midway between edges."""
    edges = np.sort(np.asarray(edges, dtype=float))
    try:
        low, high = realign.quiet_window(edges, start, stop)
    except ValueError:
        # A ring that stopped leaves no edge after the window, so the window is counted as it is
        return measure.edge_count_error(edges, start, stop, spacing)
    return int(np.count_nonzero((edges > low) & (edges <= high))) - int(round((high - low) / spacing))


def realign_delays(t, d, ph0, level, start, stop):
    """Delay from each transition of d between start and stop to the next crossing of ph0, within a UI of their median."""
    transitions = measure.level_crossings(t, d, level)[0]
    transitions = transitions[(transitions > start) & (transitions <= stop)]
    delays = measure.delay_to_next(transitions, measure.level_crossings(t, ph0, level)[0])
    delays = delays[np.isfinite(delays)]
    if delays.size == 0:
        raise ValueError(f"no ph0 crossing follows a transition between {start} and {stop} s")
    return measure.wrap_phase(delays, np.median(delays), UI)


def figures_of(data, schedule, vdd):
    """Cell delays, select pulses, open time in each UI of both preambles, realigned edges and ck0 edge counts."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise ValueError(f"waveforms missing: {', '.join(missing)}")
    t = data["x"]
    level = vdd / 2
    starts, _, slices = phase_step.bursts_at_input(t, data, schedule)
    preamble = len(stimulus.PREAMBLE)
    figures = {}

    # Generator cells through both bursts
    for index in range(1, len(CHAIN)):
        figures[f"generator_cell{index}_ps"] = stage_delay(
            t, data[CHAIN[index - 1]], data[CHAIN[index]], level, starts[0], t[-1]) / PS

    # Ring stages free-running in the gap
    gap = (starts[slices[0][1] - 1] + GAP_SETTLE_UI * UI, starts[slices[1][0]])
    for name, pairs in RING_STAGES.items():
        figures[f"ring_{name.replace(' ', '')}_ps"] = float(np.mean(
            [stage_delay(t, data[a], data[b], level, *gap) for a, b in pairs])) / PS

    # Select pulses and open time in each preamble
    worst_open, means = [], []
    for index, (begin, end) in enumerate(slices):
        last = starts[end - 1] + UI
        for name in ("hps", "hpl"):
            widths = measure.pulses_starting_in(t, data[name], level, [(starts[begin], last + UI)])
            if widths.size == 0:
                raise ValueError(f"no whole {name} pulse in burst {index + 1}")
            figures[f"{name}_max_ps_{index + 1}"] = float(widths.max() / PS)
            figures[f"{name}_median_ps_{index + 1}"] = float(np.median(widths) / PS)
        windows = preamble_windows(t, data["d"], data["hps"], level, starts[begin] - UI / 2, preamble)
        opened = measure.open_times(t, [data["hps"], data["hpl"]], level, windows) / UI
        figures[f"open_min_ui_{index + 1}"] = float(opened.min())
        worst_open.append(opened.min())

        # Time from each release in the preamble to the ph0 toggle it starts
        releases = measure.edges(t, data["hps"], level, -1)
        releases = releases[(releases > windows[0, 0]) & (releases <= windows[-1, 1])]
        toggles = measure.delay_to_next(releases, measure.level_crossings(t, data["ph0"], level)[0])
        figures[f"toggle_ps_{index + 1}"] = float(np.nanmedian(toggles) / PS)

        # Place the realigned edges from the settled transition on
        delays = realign_delays(t, data["d"], data["ph0"], level, starts[begin + SETTLED_TRANSITION], last)
        means.append(float(np.mean(delays)))
        figures[f"realign_delay_ps_{index + 1}"] = means[-1] / PS
        figures[f"realign_spread_ps_{index + 1}"] = float(np.ptp(delays) / PS)

        # Count ck0 edges from the fifth bit, and find the narrowest ck0 pulse
        edges = measure.edges(t, data["ck0"], level, +1)
        figures[f"ck0_count_error_{index + 1}"] = count_error(
            edges, starts[begin + phase_step.FIRST_JUDGED], last, phase_step.CLOCK_SPACING)
        narrowest = []
        for polarity in (1, -1):
            pulse_starts, widths = measure.pulse_widths(t, data["ck0"], level, polarity)
            narrowest.append(widths[(pulse_starts > starts[begin]) & (pulse_starts <= last)])
        figures[f"narrowest_ck0_ps_{index + 1}"] = float(np.concatenate(narrowest).min() / PS)
    figures["open_min_ui"] = float(min(worst_open))
    figures["step_capture_ui"] = float(abs(means[1] - means[0]) / UI)
    return figures


def failed(figures):
    """Why a seed fails, the open time last."""
    reasons = []
    if figures["step_capture_ui"] > CAPTURE_LIMIT_UI:
        reasons.append(f"realigned edge {figures['step_capture_ui']:.3f} UI off after the step")
    for index in (1, 2):
        if figures[f"ck0_count_error_{index}"]:
            reasons.append(f"ck0 count off by {figures[f'ck0_count_error_{index}']:+d} in burst {index}")
        if figures[f"narrowest_ck0_ps_{index}"] < 0.3 * UI / PS:
            reasons.append(f"ck0 pulse of {figures[f'narrowest_ck0_ps_{index}']:.1f} ps in burst {index}")
    if figures["open_min_ui"] < OPEN_LIMIT_UI:
        reasons.append(f"ring path open {figures['open_min_ui']:.3f} UI")
    return reasons


def lost_clock(figures):
    """Whether a seed lost or gained ck0 edges, made a narrow ck0 pulse or missed the step."""
    return any("open" not in reason for reason in failed(figures))


def worst_of(results):
    """Worst figures over the mismatched seeds of {seed: figures}; seed 0, the lane as drawn, is left out."""
    seeds = [seed for seed in results if seed]
    if not seeds:
        raise ValueError("no mismatched seed among the results")
    bursts = (1, 2)
    return {
        "open_min_ui": min(results[seed]["open_min_ui"] for seed in seeds),
        "hps_max_ps": max(results[seed][f"hps_max_ps_{index}"] for index in bursts for seed in seeds),
        "hpl_max_ps": max(results[seed][f"hpl_max_ps_{index}"] for index in bursts for seed in seeds),
        "ck0_count_errors": sum(abs(results[seed][f"ck0_count_error_{index}"]) for index in bursts for seed in seeds),
        "narrowest_ck0_ps": min(results[seed][f"narrowest_ck0_ps_{index}"] for index in bursts for seed in seeds),
        "step_capture_ui": max(results[seed]["step_capture_ui"] for seed in seeds),
        "realign_spread_ps": max(results[seed][f"realign_spread_ps_{index}"] for index in bursts for seed in seeds),
        "failing_seeds": sum(bool(failed(results[seed])) for seed in seeds),
        "seeds_losing_clock": sum(lost_clock(results[seed]) for seed in seeds),
    }


# Codes

def drawn_code(text):
    """The drawn rings' code from a mismatch bench's output, or None where it names none."""
    drawn = DRAWN_LINE.findall(text)
    return int(drawn[-1]) if drawn else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--codes", required=True, help="the mismatch bench's output at this corner")
    parser.add_argument("--folder", help="run folder (default build/realign_margin/CORNER)")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--seeds", type=int, default=blocks.SEED_COUNT, help="seeds 1 to this count")
    parser.add_argument("--only", help="comma-separated seeds to run in place of 1 to --seeds")
    parser.add_argument("--drawn-code", type=int, help="code for the lane as drawn (default: the mismatch bench's)")
    parser.add_argument("--measure-only", action="store_true", help="measure the runs already in the folder")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "realign_margin" / args.corner)
    header, cells = spice.header(args.corner), spice.netlist()
    vdd = spice.all_corners()[args.corner]["vdd"]
    text = pathlib.Path(args.codes).read_text()
    seeds = [int(seed) for seed in args.only.split(",")] if args.only else list(blocks.seed_list(args.seeds))
    try:
        codes = lane_mismatch.codes_from_log(text, [seed for seed in seeds if seed], args.corner)
    except ValueError as error:
        sys.exit(f"realign_margin: {error}")
    drawn = args.drawn_code if args.drawn_code is not None else drawn_code(text)
    if drawn is not None:
        codes[0] = drawn
    seeds = [0] * (0 in codes and 0 not in seeds) + seeds
    absent = [seed for seed in seeds if seed not in codes]
    if absent:
        sys.exit(f"realign_margin: no code for seeds {absent} in {args.codes}")
    print(f"realign_margin: corner {args.corner}, {len(seeds)} runs, delvtrand of {1e3 * SIGMA:g} mV / sqrt(nfin), "
          f"runs in {folder}", flush=True)
    started = time.time()

    # Levels and reset state as drawn, then one run a seed
    runner = Runner(args.cores)
    results, failures = {}, []
    try:
        if args.measure_only:
            jobs = {seed: runner.submit(f"seed {seed}", spice.read_wrdata, folder / f"seed_{seed}" / "margin.dat",
                                        list(VECTORS)) for seed in seeds}
        else:
            levels = runner.call("start", phase_step.ctle_levels, header, cells, codes[seeds[0]], folder / "levels")
            state = runner.call("start", blocks.reset_state, header, cells, folder)
            jobs = {seed: runner.submit(f"seed {seed}", seed_run, header, cells, seed, codes[seed], levels, state,
                                        folder / f"seed_{seed}") for seed in seeds}
        for seed, job in jobs.items():
            try:
                figures = figures_of(job.result(), plan(), vdd)
            except Exception as error:
                failures.append(f"seed {seed}: {type(error).__name__}: {str(error).splitlines()[0]}")
                print(f"seed {seed}: FAILED: {failures[-1]}", flush=True)
                continue
            results[seed] = figures
            reasons = failed(figures)
            print(f"seed {seed}: code {codes[seed]}, {', '.join(reasons) or 'pass'}, "
                  f"{runner.cpu.get(f'seed {seed}', 0.0):.0f} CPU s", flush=True)
            for name, value in figures.items():
                print(f"seed_{seed}_{name} = {value:.4g}")
    finally:
        runner.close()

    # Worst of the seeds
    if any(results):
        print(f"realign_margin at {args.corner} (schematic), worst of {len([seed for seed in results if seed])} seeds:")
        for name, value in worst_of(results).items():
            print(f"{name} = {value:.4g}")
    cpu = sum(runner.cpu.values()) / 60
    print(f"realign_margin: {cpu:.1f} CPU minutes ({runner.cpu.get('start', 0.0) / 60:.1f} for the levels and "
          f"reset state), wall {time.time() - started:.0f} s")
    if failures:
        print("realign_margin: failed:\n  " + "\n  ".join(failures), file=sys.stderr)
    sys.exit(1 if failures or any(failed(figures) for figures in results.values()) else 0)


if __name__ == "__main__":
    main()
