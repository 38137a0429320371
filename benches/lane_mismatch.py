#!/usr/bin/env python3
"""Lane over mismatch seeds"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, lane  # noqa: E402
from benches.blocks import CLOCK_WIRE_CAP, HOST, initial_lines  # noqa: E402
from sim import measure, mismatch, spice, stimulus  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402

UI = lane.UI
SIGMA = blocks.SIGMA_ONE_FIN
FIRST_JUDGED = lane.FIRST_JUDGED
PREAMBLE = len(stimulus.PREAMBLE)
CORES = 2
DEFAULT_SEEDS = "1-8"
SELECT_VECTORS = {"hps": "v(xlane.hps)", "hps_late": "v(xlane.hpl)"}
CORNER_ORDER = ("tt", "ss", "ff")

BRINGUP = re.compile(r"seed (\d+): bring-up gives code (\d+), target (\d+), cal_done ([01]), cal_fail ([01])")
HEADER = re.compile(r"ring_mismatch: corner (\S+), ")


# Seeds and codes

def seed_numbers(text):
    """Seeds from a list such as "1-8" or "1 3 5" (commas allowed), each a whole number of at least 1."""
    seeds = []
    for item in re.split(r"[,\s]+", str(text).strip()):
        if not item:
            continue
        found = re.fullmatch(r"(\d+)(?:-(\d+))?", item)
        if not found:
            raise ValueError(f"seed list item {item!r} is neither a seed nor a range")
        first = int(found.group(1))
        last = int(found.group(2)) if found.group(2) else first
        if first < 1 or last < first:
            raise ValueError(f"seed range {item!r} must run upwards from 1 or more")
        seeds += range(first, last + 1)
    if not seeds:
        raise ValueError("no seed given")
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"seed list {text!r} names a seed twice")
    return seeds


def codes_from_log(text, seeds, corner):
    """Code that the mismatch bench's bring-up settled on for each seed, from its log.

    A seed's code is its last bring-up line, which the bench must have gone on to run or read at
    that code with no bring-up after it. A bring-up line that does not parse fails the whole log.
    """
    corners = set(HEADER.findall(text))
    if corners != {corner}:
        raise ValueError(f"the mismatch log is of corner {', '.join(sorted(corners)) or 'none'}, not {corner}")

    # Read every bring-up line
    last, failed = {}, {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if "bring-up gives code" in line:
            found = BRINGUP.fullmatch(line.strip())
            if not found:
                raise ValueError(f"line {index + 1} of the mismatch log does not parse: {line.strip()!r}")
            seed, code, _, done, fail = (int(value) for value in found.groups())
            last[seed] = (index, code, done, fail)
        found = re.match(r"seed (\d+): FAILED", line)
        if found:
            failed[int(found.group(1))] = line.strip()

    # Check that each seed finished at its last code
    codes = {}
    for seed in seeds:
        if seed in failed:
            raise ValueError(f"the mismatch log reports seed {seed} failed: {failed[seed]}")
        if seed not in last:
            raise ValueError(f"the mismatch log holds no bring-up of seed {seed}")
        index, code, done, fail = last[seed]
        if fail or not done:
            raise ValueError(f"seed {seed}'s bring-up ended with cal_done {done} and cal_fail {fail}")
        after = [line for line in lines[index + 1:] if line.startswith(f"seed {seed}: ")]
        if not any(line.startswith(f"seed {seed}: at code {code} main") for line in after) or any(
                "bringing up again" in line for line in after):
            raise ValueError(f"the mismatch log does not settle seed {seed} at code {code}, "
                             "so its bring-up had not finished")
        if code >= 1 << lane.CODE_BITS:
            raise ValueError(f"seed {seed}'s code {code} lies outside the DAC")
        codes[seed] = code
    return codes


# Netlist of one seed

def seed_netlist(cells, seed, instance):
    """Copies of every cell under the lane instance line for one seed, as the mismatch bench draws them.

    The DAC and the bias block take the mismatch bench's shared copies. Returns the definitions,
    the instance line on the copies and the cell of each front and bias instance by its name.
    """
    shared = {"idac": f"idac_m{seed}", "ibias": f"ibias_m{seed}"}
    copies = mismatch.instance_copies(cells + "\n" + lane.lane_top(), [instance], seed, SIGMA, shared)
    definitions = (blocks.mismatched(cells, "idac", seed) + blocks.mismatched(cells, "ibias", seed)
                   + copies.definitions)
    cell_of = {"xdac": shared["idac"], "xbias": shared["ibias"]}
    for name in ("xpad", "xterm", "xctle", "xctle2", "xc2c"):
        cell_of[name] = copies.names[f"xlane.{name}"]
    return definitions, copies.instances[0], cell_of


def seeded_body(body, cells, seed):
    """The lane deck's body with the seed's copies in place of the drawn lane."""
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xlane ")]
    include = [index for index, line in enumerate(lines) if line.startswith(".include") and "lane.spice" in line]
    if len(found) != 1 or len(include) != 1:
        raise ValueError(f"the lane deck holds {len(found)} lane instances and {len(include)} lane includes")
    definitions, instance, cell_of = seed_netlist(cells, seed, lines[found[0]])
    lines[found[0]] = instance
    lines[include[0] + 1:include[0] + 1] = [f"* mismatch seed {seed}, {1e3 * SIGMA:g} mV / sqrt(nfin)",
                                             definitions.rstrip("\n")]
    return "\n".join(lines) + "\n", definitions, cell_of


# Measurements

def judged_span(times, starts, slices, first=FIRST_JUDGED):
    """Times that lie in a burst's bits after its first ones."""
    inside = np.zeros(len(times), dtype=bool)
    for begin, end in slices:
        inside |= (times > starts[begin + first]) & (times < starts[end - 1] + UI)
    return inside


def transition_split(samples, starts, bits, slices, centres, first=FIRST_JUDGED):
    """Mean distance in UI of the sampling edges from their burst's eye centre, after rising and after falling transitions.

    Each edge in a bit after the first ones of its burst is classed by the last transition at or
    before the start of its bit within the burst.
    """
    samples, starts, bits = np.asarray(samples, float), np.asarray(starts, float), np.asarray(bits, int)
    if len(centres) != len(slices):
        raise ValueError(f"{len(centres)} eye centres for {len(slices)} bursts")
    rising, falling = [], []
    for (begin, end), centre in zip(slices, centres):
        if not 0 <= centre < UI:
            raise ValueError(f"eye centre {centre!r} s lies outside a UI")
        judged = (samples >= starts[begin + first]) & (samples < starts[end - 1] + UI)
        for sample in samples[judged]:
            bit = int(np.searchsorted(starts, sample, side="right")) - 1
            boundary = bit
            while boundary > begin and bits[boundary] == bits[boundary - 1]:
                boundary -= 1
            if boundary == begin:
                continue
            distance = (sample - starts[bit] - centre) / UI
            (rising if bits[boundary] else falling).append(distance)
    if not rising or not falling:
        raise ValueError(f"{len(rising)} edges after rising and {len(falling)} after falling transitions, "
                         "need both")
    return float(np.mean(rising)), float(np.mean(falling))


def preamble_windows(t, wave, schedule):
    """One UI from each preamble bit start after the first at the generator's input, every burst.

    The first bit leaves the idle line, so no select pulse comes before it.
    """
    sent_times, sent_bits = lane.sent_grid(schedule)
    delay = measure.align_delay(t, wave["d"] - wave["db"], sent_times, sent_bits, UI)
    windows, begin = [], 0
    for burst in schedule["bursts"]:
        for bit in range(1, PREAMBLE):
            start = sent_times[begin + bit] + delay
            windows.append((start, start + UI))
        begin += len(burst["bits"])
    return windows


def select_pulses(t, v, vdd, windows):
    """Widths of the pulses above vdd/2 that start in the windows."""
    widths = measure.pulses_starting_in(t, v, vdd / 2, windows)
    if not widths.size:
        raise ValueError("no select pulse starts in the preamble")
    return widths


def seed_figures(t, wave, current, schedule, vdd):
    """The lane's figures of one seed run, and the failures of those that could not be taken."""
    figures, details = lane.measure_lane(t, wave, current, schedule, vdd)
    starts, bits, slices = details["starts"], details["bits"], details["slices"]
    result = {
        "errors_at_samplers": details["errors_at_samplers"],
        "errors_at_demuxes": details["errors_at_demuxes"],
        "errors_after_fourth": figures["errors_after_fourth"],
        "bits_compared": figures["bits_compared"],
        "centring_ui": figures["centring_ui"],
        "spread_ui": figures["sampling_edge_spread_ui"],
        "ck90_after_ck0_ui": figures["ck90_spacing_ui"],
    }
    failures = []

    # ck180 after ck0
    edges_b = details["edges_b"][judged_span(details["edges_b"], starts, slices)]
    _, spacings = lane.spacing_after(details["edges_a"], edges_b)
    if len(spacings) == 0:
        failures.append("no ck180 edge after a ck0 edge in the judged bits")
    else:
        result["ck180_after_ck0_ui"] = float(np.mean(spacings)) / UI

    # Keep the other figures when one group cannot be taken, because the run behind them is long

    # Edges after rising and falling transitions
    try:
        rising, falling = transition_split(details["samples"], starts, bits, slices,
                                           [eye["centre"] for eye in details["eyes"]])
        result.update(after_rising_ui=rising, after_falling_ui=falling, rise_fall_split_ui=rising - falling)
    except Exception as error:  # noqa: BLE001
        failures.append(f"no rising and falling split: {error}")

    # Select pulses and the ring's open time in the preamble
    try:
        windows = preamble_windows(t, wave, schedule)
        for name in SELECT_VECTORS:
            widths = select_pulses(t, wave[name], vdd, windows)
            result[f"{name}_ps"] = 1e12 * float(np.mean(widths))
            result[f"{name}_widest_ps"] = 1e12 * float(np.max(widths))
        result["open_ui"] = float(np.min(measure.open_times(t, [wave["hps"], wave["hps_late"]], vdd / 2, windows))) / UI
    except Exception as error:  # noqa: BLE001
        failures.append(f"no select pulse figures: {error}")
    return result, failures


# One seed

def seed_lane(header, cells, vdd, seed, code, trim, state, schedule, folder):
    """The whole lane on one seed's draws at its code and the trim, and its figures."""
    started = cpu_minutes()
    folder = pathlib.Path(folder)
    stop = schedule["end"] + lane.schedule_tail(HOST)
    body, analysis = lane.lane_deck(header, cells, code, schedule, stop, vdd, CLOCK_WIRE_CAP, HOST, trim,
                                    extra_vectors=list(SELECT_VECTORS.values()))
    body, definitions, cell_of = seeded_body(body, cells, seed)

    # Start from the seed's own front end and bias
    front = lane.front_point(header, cells + "\n" + definitions, code, folder, lane.driver_lines(schedule),
                             HOST, cell_of)
    guess = lane.lane_guess(state, front)
    spice.run(body + initial_lines(guess) + analysis, folder, "lane")

    # Measure
    vectors = lane.lane_vectors()
    names = (list(vectors) + [f"supply_{block}" for block in lane.SUPPLY_PORTS] + list(SELECT_VECTORS)
             + ["ivdd"])
    data = spice.read_wrdata(folder / "lane.dat", names)
    wave = {name: data[name] for name in list(vectors) + list(SELECT_VECTORS)}
    figures, failures = seed_figures(data["x"], wave, data["ivdd"], schedule, vdd)
    figures = {"code": code, "trim": trim, **figures, "cpu_minutes": cpu_minutes() - started}
    return figures, failures


# Tables

COLUMNS = {
    "code": ("Code", "{:d}"),
    "trim": ("Trim", "{:d}"),
    "errors_at_samplers": ("Wrong at samplers", "{:d}"),
    "errors_at_demuxes": ("Wrong at demuxes", "{:d}"),
    "errors_after_fourth": ("Wrong in all", "{:d}"),
    "bits_compared": ("Bits compared", "{:d}"),
    "centring_ui": ("Centring (UI)", "{:.3f}"),
    "spread_ui": ("Spread (UI)", "{:.3f}"),
    "ck90_after_ck0_ui": ("ck90 after ck0 (UI)", "{:.3f}"),
    "ck180_after_ck0_ui": ("ck180 after ck0 (UI)", "{:.3f}"),
    "after_rising_ui": ("After rising (UI)", "{:+.3f}"),
    "after_falling_ui": ("After falling (UI)", "{:+.3f}"),
    "rise_fall_split_ui": ("Split (UI)", "{:+.3f}"),
    "hps_ps": ("hps (ps)", "{:.1f}"),
    "hps_widest_ps": ("hps widest (ps)", "{:.1f}"),
    "hps_late_ps": ("hps_late (ps)", "{:.1f}"),
    "hps_late_widest_ps": ("hps_late widest (ps)", "{:.1f}"),
    "open_ui": ("Open (UI)", "{:.3f}"),
    "cpu_minutes": ("CPU (min)", "{:.1f}"),
}

# How the worst seed of each figure is picked: largest, smallest, farthest from a value
WORST = {
    "errors_at_samplers": ("max", None),
    "errors_at_demuxes": ("max", None),
    "errors_after_fourth": ("max", None),
    "bits_compared": ("min", None),
    "centring_ui": ("max", None),
    "spread_ui": ("max", None),
    "ck90_after_ck0_ui": ("from", 0.5),
    "ck180_after_ck0_ui": ("from", 1.0),
    "after_rising_ui": ("from", 0.0),
    "after_falling_ui": ("from", 0.0),
    "rise_fall_split_ui": ("from", 0.0),
    "hps_ps": ("max", None),
    "hps_widest_ps": ("max", None),
    "hps_late_ps": ("max", None),
    "hps_late_widest_ps": ("max", None),
    "open_ui": ("min", None),
    "cpu_minutes": ("max", None),
}


def worst_seeds(results):
    """Worst value of each figure that some seed has, and every seed that has it, in seed order."""
    worst = {}
    for name, (rule, reference) in WORST.items():
        values = sorted((seed, figures[name]) for seed, figures in results.items() if name in figures)
        if not values:
            continue
        if rule == "max":
            badness = [value for _, value in values]
        elif rule == "min":
            badness = [-value for _, value in values]
        else:
            badness = [abs(value - reference) for _, value in values]
        top = max(badness)
        seeds = [seed for (seed, _), bad in zip(values, badness) if bad == top]
        worst[name] = (seeds, dict(values)[seeds[0]])
    return worst


def cell(name, value):
    return "n/a" if value is None else COLUMNS[name][1].format(value)


def seed_table(results, failures):
    """Markdown table with a row for each seed, failed seeds included."""
    lines = ["| Seed | " + " | ".join(label for label, _ in COLUMNS.values()) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for seed in sorted(set(results) | set(failures)):
        figures = results.get(seed, {})
        lines.append(f"| {seed} | " + " | ".join(cell(name, figures.get(name)) for name in COLUMNS) + " |")
    return lines


def worst_table(worst):
    lines = ["| Figure | Worst | Seeds |", "|---|---|---|"]
    for name, (seeds, value) in worst.items():
        lines.append(f"| {COLUMNS[name][0]} | {cell(name, value)} | {', '.join(map(str, seeds))} |")
    return lines


# Page

TITLE = "# Lane over mismatch seeds"


def cells_commit():
    """Short hash of the last commit that changed cells/, marked when cells/ has uncommitted changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "cells")
    if not commit:
        raise RuntimeError("git gives no commit for cells/")
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--", "cells") else "")


def page_intro():
    return [
        TITLE,
        "",
        "This page is generated by `benches/lane_mismatch.py` through `make lane-mismatch CORNER=<corner>`. "
        "Each corner's run replaces its own section and leaves the others as they were.",
        "",
        "The whole transistor lane of the `lane` bench (the same deck, bursts, 8 dB host channel and "
        "measurements) is run with one mismatch seed's draws on every transistor, "
        f"`delvtrand` of {1e3 * SIGMA:g} mV / sqrt(nfin). The draws are exactly those of the mismatch bench "
        "for the same seed. Each seed runs at the code that the logic's bring-up found for it in the "
        "mismatch bench, read from that bench's log, and at the corner's phase trim, which the phase loop "
        "trains once on the lane as drawn unless a trim is given. Every figure comes from the schematic "
        "in ngspice.",
        "",
        "## Figures",
        "",
        "| Figure | Meaning |",
        "|---|---|",
        "| Wrong at samplers | PRBS and preamble bits after the fourth of each burst that samplers A and B "
        "decided wrongly, or that got no single sampling edge |",
        "| Wrong at demuxes | Bits after the fourth that the demux outputs showed wrongly or never showed |",
        "| Wrong in all | Bits after the fourth wrong at either, the `lane` bench's `errors_after_fourth` |",
        "| Bits compared | Bits with one sampling edge that the demux outputs showed |",
        "| Centring | Worst distance of a sampling edge from its burst's eye centre |",
        "| Spread | Half the peak-to-peak of those distances, worst burst |",
        "| ck90 after ck0, ck180 after ck0 | Mean time from the last `ck0` rising edge, over the judged bits |",
        "| After rising, after falling | Mean distance of the sampling edges from the eye centre, by the last "
        "transition before their bit |",
        "| Split | After rising less after falling |",
        "| hps, hps_late | Mean width above vdd/2 on `xlane.hps` and `xlane.hpl` of the pulses that start in "
        "preamble bits 2 to 8 |",
        "| hps widest, hps_late widest | Widest of those pulses, where two pulses that merge count as one |",
        "| Open | Least time in one UI of preamble bits 2 to 8 with `hps` and `hps_late` both below vdd/2, "
        "when the ring's own path is open |",
        "| CPU | CPU minutes of the seed's front-end operating point, lane transient and measurements |",
        "",
        "The realignment needs the open time to be at least a quarter of a UI in every preamble UI.",
        "",
    ]


def corner_section(corner, results, failures, worst, notes):
    lines = [f"## Corner {corner}", ""] + notes + [""]
    lines += seed_table(results, failures) + [""]
    for seed, reason in sorted(failures.items()):
        lines.append(f"Seed {seed} failed: {reason}")
        lines.append("")
    if worst:
        lines += ["The worst seed of each figure:", ""] + worst_table(worst) + [""]
    return lines


def write_page(path, corner, section):
    """Page with this corner's section replaced and the other corners' sections kept."""
    path = pathlib.Path(path)
    sections = {}
    if path.exists():
        current = None
        for line in path.read_text().splitlines():
            found = re.fullmatch(r"## Corner (\S+)", line)
            if found:
                current = found.group(1)
                sections[current] = []
            if current is not None:
                sections[current].append(line)
    sections[corner] = section
    order = [name for name in CORNER_ORDER if name in sections] + sorted(set(sections) - set(CORNER_ORDER))
    lines = page_intro()
    for name in order:
        lines += sections[name]
        while lines and not lines[-1].strip():
            lines.pop()
        lines.append("")
    path.write_text("\n".join(lines))


# Run

def trained_trim(header, cells, vdd, folder, schedule):
    """The corner's trim, trained on the lane as drawn as the lane bench trains it."""
    measured, code = lane.code_from_bringup(header, cells, vdd, folder, CLOCK_WIRE_CAP, HOST)
    trim, _ = lane.trim_from_training(measured, schedule, code, folder)
    return trim, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--log", required=True, help="mismatch bench log with each seed's bring-up")
    parser.add_argument("--seeds", default=DEFAULT_SEEDS, help="seeds, such as 1-8 or 1,3,5")
    parser.add_argument("--trim", type=int, help="phase trim code in place of the trained one")
    parser.add_argument("--cores", type=int, default=CORES, help="seeds run at once")
    parser.add_argument("--doc", help="write this corner's section of the page here")
    parser.add_argument("--trim-note", help="where a given trim comes from, for the page")
    parser.add_argument("--log-note", help="which cells the mismatch bench's log ran on, for the page")
    parser.add_argument("--command", default="make lane-mismatch", help="command named on the page")
    args = parser.parse_args()
    try:
        seeds = seed_numbers(args.seeds)
    except ValueError as error:
        parser.error(str(error))
    if args.trim is not None and not 0 <= args.trim < 1 << lane.TRIM_BITS:
        parser.error(f"trim code {args.trim} is outside 0 to {(1 << lane.TRIM_BITS) - 1}")

    # Codes from the mismatch bench
    log = pathlib.Path(args.log)
    if not log.is_file():
        sys.exit(f"lane_mismatch: no mismatch bench log at {log}; run `make ring-mismatch CORNER={args.corner}` "
                 "or give MISMATCH_LOG")
    try:
        codes = codes_from_log(log.read_text(errors="replace"), seeds, args.corner)
    except ValueError as error:
        sys.exit(f"lane_mismatch: {log}: {error}")

    folder = pathlib.Path(args.folder or ROOT / "build" / "lane_mismatch" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.signoff_inputs(args.corner)
    vdd = float(spice.all_corners()[args.corner]["vdd"])
    schedule = stimulus.schedule(lead_in=lane.LEAD_IN)
    commit = cells_commit()
    started = time.time()
    print(f"lane_mismatch: corner {args.corner}, vdd {vdd} V, cells of {commit}, seeds "
          f"{' '.join(map(str, seeds))}, {args.cores} at once, runs in {folder}", flush=True)
    print(f"lane_mismatch: delvtrand of {1e3 * SIGMA:g} mV / sqrt(nfin) on every transistor, "
          "drawn as the mismatch bench draws it", flush=True)
    print("lane_mismatch: codes from " + str(log) + ": "
          + ", ".join(f"seed {seed} {code}" for seed, code in codes.items()), flush=True)

    # Trim and reset state, once for the corner
    if args.trim is None:
        print("lane_mismatch: training the trim on the lane as drawn", flush=True)
        trim, nominal = trained_trim(header, cells, vdd, folder / "training", schedule)
        trim_note = f"trained by the phase loop on the lane as drawn at its code {nominal}"
    else:
        trim = args.trim
        trim_note = "given on the command line and not trained in this run"
        if args.trim_note:
            trim_note += f" ({args.trim_note})"
    print(f"lane_mismatch: trim {trim}, {trim_note}", flush=True)
    before = cpu_minutes()
    state = blocks.reset_state(header, cells, folder / "drawn", CLOCK_WIRE_CAP)
    print(f"lane_mismatch: reset state after {cpu_minutes() - before:.2f} CPU minutes", flush=True)

    # Every seed
    results, failures = {}, {}
    runner = blocks.Runner(args.cores)
    try:
        jobs = {seed: runner.submit(f"seed {seed}", seed_lane, header, cells, vdd, seed, codes[seed], trim, state,
                                    schedule, folder / f"seed_{seed}") for seed in seeds}
        for seed, job in jobs.items():
            try:
                figures, problems = job.result()
            except Exception as error:  # noqa: BLE001
                failures[seed] = str(error).splitlines()[0] if str(error) else type(error).__name__
                print(f"seed {seed}: FAILED: {error}", flush=True)
                continue
            results[seed] = figures
            if problems:
                failures[seed] = "; ".join(problems)
                print(f"seed {seed}: FAILED: {failures[seed]}", flush=True)
            print(f"seed {seed}: " + ", ".join(f"{name} {cell(name, value)}" for name, value in figures.items()),
                  flush=True)
    finally:
        runner.close()

    # Tables
    worst = worst_seeds(results)
    print()
    print("\n".join(seed_table(results, failures)))
    if worst:
        print()
        print("\n".join(worst_table(worst)))
    total = cpu_minutes()
    seed_cpu = [figures["cpu_minutes"] for figures in results.values()]
    print(f"lane_mismatch: {len(results)} of {len(seeds)} seeds ran, {len(failures)} failed; CPU minutes per seed "
          + (f"{min(seed_cpu):.1f} to {max(seed_cpu):.1f}" if seed_cpu else "none")
          + f", {total:.1f} in all; wall {time.time() - started:.0f} s", flush=True)

    # Page
    if args.doc:
        run = f"`{args.command}`"
        notes = [f"Run {run} at {args.corner} on the cells of commit {commit} (schematic, ngspice), seeds "
                 f"{', '.join(map(str, seeds))}. The codes are the mismatch bench's bring-up codes at {args.corner}, "
                 f"read from `{args.log}`{f' ({args.log_note})' if args.log_note else ''}. "
                 f"The trim is {trim}, {trim_note}."]
        if seed_cpu:
            notes += ["", f"Each seed cost {min(seed_cpu):.1f} to {max(seed_cpu):.1f} CPU minutes with "
                      f"{args.cores} seeds at once, and the run {total:.1f} CPU minutes in all."]
        write_page(args.doc, args.corner, corner_section(args.corner, results, failures, worst, notes))
        print(f"lane_mismatch: wrote the {args.corner} section of {args.doc}", flush=True)
    if failures:
        sys.exit("lane_mismatch: failed seeds: " + ", ".join(map(str, sorted(failures))))


if __name__ == "__main__":
    main()
