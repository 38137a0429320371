#!/usr/bin/env python3
"""Edge path bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import aperture, blocks, lane, phase_step  # noqa: E402
from benches.blocks import BIAS_INSTANCES, Runner, bias_lines, initial_lines, reset_state, trim_lines  # noqa: E402
from sim import measure, spice, stimulus  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402

UI = lane.UI
PS = 1e-12
LEAD_IN = phase_step.LEAD_IN
FIRST_JUDGED = lane.FIRST_JUDGED
TAIL = lane.WORD_PERIOD + lane.WORD_READ_DELAY + phase_step.READ_MARGIN
SEED = 90
# Larger shifts on runs of single bits make the ring lose edges (gaps of 4 and 5 UI at ±0.1 UI)
JITTER_UI = 0.06
# Runs after the preamble, mostly single bits, because ck90 meets only every other boundary
RUNS = (1,) * 12 + (2,) + (1,) * 14 + (3,) + (1,) * 14 + (2,) + (1,) * 16 + (2,) + (1,) * 14 + (2,) + (1,) * 9
CODES = (384, 768)
KEEP = ("xc2c", "xgen", "xmo", "xck", "xsa", "xsb", "xse", "xdma", "xdmb", "xdme", "xdiv")
CLOCK_PIN_DEMUXES = ("xdma", "xdmb")
LOGIC_PORTS = ["wck"] + [f"qe{bit}" for bit in range(8)]
PORTS = (["dp", "dn", "vbn", "vbp", "rst", "rstb"] + [f"trim{bit}" for bit in range(blocks.TRIM_BITS)]
         + LOGIC_PORTS)
VECTORS = {"dp": "v(dp)", "dn": "v(dn)", "ck0": "v(xlane.ck0)", "ck90": "v(xlane.ck90)",
           "ck180": "v(xlane.ck180)", "se": "v(xlane.se)", "wck": "v(wck)"}
VECTORS.update({f"qe{bit}": f"v(qe{bit})" for bit in range(8)})


# Reduced lane from the lane top

def edge_lane(text):
    """The lane's clock path, its three samplers, demux E and the divider as one subcircuit.

    Demuxes A and B become their clock-pin loads, because only demux E's words are read here.
    """
    return phase_step.reduced_lane(text, KEEP, PORTS, CLOCK_PIN_DEMUXES)


def instance_line():
    return "xlane " + " ".join(PORTS) + " vdd 0 reduced_lane"


# Code near 4 GHz on the replica

def find_code(runner, header, cells, vdd, state, folder):
    """Two replica runs across the range, then one at the code read off their line, and the code between."""
    def checked(code, value):
        if value is None:
            raise RuntimeError(f"the replica does not oscillate at code {code}")
        print(f"edge: replica at code {code} runs at {value / 1e9:.4f} GHz", flush=True)
        return value

    def run(code):
        return runner.submit(f"ring_{code}", blocks.replica_frequency, header, cells, code, folder, vdd,
                             state, blocks.COARSE_STOP)

    jobs = {code: run(code) for code in CODES}
    found = {code: checked(code, job.result()) for code, job in jobs.items()}
    guess = read_code(found)
    if guess not in found:
        found[guess] = checked(guess, run(guess).result())
    nearest = sorted(found, key=lambda code: abs(code - guess))[:2]
    return read_code({key: found[key] for key in nearest}), found


def read_code(found):
    """The code at which a straight line through two measured codes reaches 4 GHz."""
    (low, f_low), (high, f_high) = sorted(found.items())[:2] if len(found) == 2 else sorted(found.items())[-2:]
    if f_high == f_low:
        raise RuntimeError(f"codes {low} and {high} give the same frequency")
    code = low + (blocks.TARGET_FREQUENCY - f_low) * (high - low) / (f_high - f_low)
    if not 0 <= code < 1 << blocks.CODE_BITS:
        raise RuntimeError(f"4 GHz lies at code {code:.0f}, outside the DAC")
    return int(round(code))


# Stimulus

def pattern(seed=SEED):
    """Bits and crossing times at the source, each pattern crossing moved off the grid by a seeded amount."""
    bits = list(stimulus.PREAMBLE)
    level = 1 - bits[-1]
    for run in RUNS:
        bits += [level] * run
        level = 1 - level
    shifts = np.random.default_rng(seed).uniform(-JITTER_UI, JITTER_UI, len(bits)) * UI
    times, levels = [], []
    for index in range(1, len(bits) + 1):
        bit = bits[index] if index < len(bits) else 0
        if bit != bits[index - 1]:
            shift = shifts[index] if len(stimulus.PREAMBLE) <= index < len(bits) else 0.0
            times.append(LEAD_IN + index * UI + shift)
            levels.append(bit)
    first = [(LEAD_IN, bits[0])] if bits[0] else []
    return bits, [moment for moment, _ in first] + times, [level for _, level in first] + levels


def source_points(times, levels):
    return stimulus.ramp_points(0, times, levels, stimulus.ramp())


# One run

def deck(header, cells, code, sources, stop):
    lines = [f"Edge path at code {code}", header, cells, edge_lane(lane.lane_top(supplies=False))]
    lines += bias_lines(code) + BIAS_INSTANCES + trim_lines() + sources
    lines += [instance_line(), "* logic inputs"]
    lines += [f"Cload_{name} {name} 0 1f" for name in LOGIC_PORTS]
    analysis = [
        ".options klu",
        f".tran 1p {stop:.12g} 0 {lane.MAX_STEP}",
        ".control",
        "save " + " ".join(VECTORS.values()),
        "run",
        "rusage all",
        "wrdata edge.dat " + " ".join(VECTORS.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "\n".join(analysis) + "\n"


# Measurements

def source_crossings(t, diff, times):
    """The crossing of dp - dn that each source transition makes, matched after the common delay."""
    found = measure.crossings(t, diff, 0.0)
    if found.size < len(times):
        raise ValueError(f"{found.size} crossings of dp - dn against {len(times)} transitions sent")
    nearest = np.array([found[np.argmin(np.abs(found - moment))] - moment for moment in times])
    delay = float(np.median(nearest))
    matched = []
    for moment in times:
        index = int(np.argmin(np.abs(found - moment - delay)))
        if abs(found[index] - moment - delay) > 0.25 * UI:
            raise ValueError(f"no crossing of dp - dn within a quarter UI of the transition sent at {moment:.4g} s")
        matched.append(found[index])
    return np.array(matched), delay


def edge_votes(t, wave, vdd, bits, times, crossings, delay, instant=0.0):
    """Each edge bit read at demux E against the side of its sampling instant on which its crossing fell.

    The sampling instant lies instant after the ck90 edge. Each row gives the crossing's distance from
    the ck90 edge.
    """
    edges_a = measure.edges(t, wave["ck0"], vdd / 2, +1)
    edges_e = measure.edges(t, wave["ck90"], vdd / 2, +1)
    boundaries = {int(round((moment - LEAD_IN) / UI)): crossing for moment, crossing in zip(times, crossings)}
    first, last = FIRST_JUDGED + 1, len(bits) - 1
    compared = disagreements = skipped = 0
    rows = []
    for edge_index, value, _ in lane.edge_bits(t, wave, vdd, edges_a, edges_e):
        if not 0 <= edge_index < len(edges_e):
            continue
        moment = edges_e[edge_index]
        boundary = int(round((moment - delay - LEAD_IN) / UI))
        if not first <= boundary <= last or boundary not in boundaries:
            continue
        apart = boundaries[boundary] - moment
        if abs(apart - instant) <= lane.EDGE_GUARD:
            skipped += 1
            continue
        expected = bits[boundary] if apart < instant else bits[boundary - 1]
        compared += 1
        disagreements += int(value != expected)
        rows.append((boundary, apart, value, expected))
    return compared, disagreements, skipped, rows


def judged_window(delay, count):
    """Start and end of the bits after the preamble at dp - dn."""
    return LEAD_IN + delay + len(stimulus.PREAMBLE) * UI, LEAD_IN + delay + count * UI


def measure_run(t, wave, vdd, bits, times, instant=0.0):
    diff = wave["dp"] - wave["dn"]
    crossings, delay = source_crossings(t, diff, times)
    compared, disagreements, skipped, rows = edge_votes(t, wave, vdd, bits, times, crossings, delay, instant)
    edges_a = measure.edges(t, wave["ck0"], vdd / 2, +1)
    edges_e = measure.edges(t, wave["ck90"], vdd / 2, +1)
    start = LEAD_IN + delay + FIRST_JUDGED * UI
    stop = LEAD_IN + delay + len(bits) * UI
    _, values = lane.spacing_after(edges_a, edges_e[(edges_e > start) & (edges_e < stop)])
    if values.size < 2:
        raise ValueError("fewer than two ck90 edges with a ck0 edge before them in the pattern")
    values = values / UI
    aparts = np.array([row[1] for row in rows])
    later = np.array([row[2] == bits[row[0]] for row in rows], dtype=bool)
    figures = {
        "edge_compared": compared,
        "edge_disagreements": disagreements,
        "edge_within_guard": skipped,
        "edge_early_crossings": int(np.count_nonzero(aparts < instant)),
        "edge_late_crossings": int(np.count_nonzero(aparts > instant)),
        "edge_latest_read_later_ps": float(aparts[later].max()) / PS if later.any() else float("nan"),
        "edge_earliest_read_earlier_ps": float(aparts[~later].min()) / PS if (~later).any() else float("nan"),
        "ck90_spacing_ui": float(values.mean()),
        "ck90_spacing_error_ui": abs(float(values.mean()) - 0.5),
        "ck90_spacing_min_ui": float(values.min()),
        "ck90_spacing_max_ui": float(values.max()),
    }
    return figures, rows


def sampler_aperture(header, cells, t, wave, vdd, bits, times, folder):
    """Sampler E's aperture with this run's ck90 edge and dp - dn slopes, after the preamble."""
    crossings, delay = source_crossings(t, wave["dp"] - wave["dn"], times)
    start, stop = judged_window(delay, len(bits))
    kept = crossings[(crossings > start) & (crossings < stop)]
    return aperture.from_run(header, cells, t, wave, kept, (start, stop), vdd, UI, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int, help="run at this code instead of the one found on the replica")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "edge" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.signoff_inputs(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.all_corners()[args.corner]["vdd"]))
    print(f"edge: corner {args.corner}, vdd {vdd} V, runs in {folder}", flush=True)

    # Find the code and the starting state
    runner = Runner(args.cores)
    try:
        state = runner.call("reset", reset_state, header, cells, folder)
        if args.code is None:
            code, _ = find_code(runner, header, cells, vdd, state, folder / "ring")
            print(f"edge: code {code}, read off the replica's line through the two codes nearest 4 GHz", flush=True)
        else:
            code = args.code
            print(f"edge: code {code}, given on the command line", flush=True)
        levels = runner.call("levels", phase_step.ctle_levels, header, cells, code, folder / "levels")
        idle = runner.call("idle", phase_step.idle_point, header, cells, code, levels, folder / "idle")
    finally:
        runner.close()
    guess = phase_step.start_guess(state, idle, PORTS, CLOCK_PIN_DEMUXES)

    # Run the pattern through the reduced lane
    bits, times, levels_sent = pattern()
    stop = LEAD_IN + len(bits) * UI + TAIL
    print(f"edge: {len(bits)} bits with {len(times)} transitions, transient to {stop * 1e9:.2f} ns", flush=True)
    sources = phase_step.source_lines(source_points(times, levels_sent), levels[0], levels[1])
    body, analysis = deck(header, cells, code, sources, stop)
    before = cpu_minutes()
    spice.run(body + initial_lines(guess) + analysis, folder, "edge")
    transient = cpu_minutes() - before
    print(f"edge: transient done, {transient:.2f} CPU minutes", flush=True)

    # Measure the sampling instant on the sampler alone
    data = spice.read_wrdata(folder / "edge.dat", list(VECTORS))
    wave = {name: data[name] for name in VECTORS}
    before = cpu_minutes()
    found = sampler_aperture(header, cells, data["x"], wave, vdd, bits, times, folder / "aperture")
    instant = found["sampler_aperture_ps"] * PS
    found["aperture_cpu_seconds"] = 60 * (cpu_minutes() - before)
    print(f"edge: sampling instant {found['sampler_aperture_ps']:.2f} ps after ck90 "
          f"({found['aperture_cpu_seconds']:.1f} CPU s)", flush=True)

    # Compare every edge bit with its crossing
    figures, rows = measure_run(data["x"], wave, vdd, bits, times, instant)
    for boundary, apart, value, expected in rows:
        shown = "" if value == expected else "  disagrees"
        print(f"edge: boundary {boundary:2d} crossing {apart / PS:+7.2f} ps from ck90, "
              f"{(apart - instant) / PS:+7.2f} ps from the sampling instant, edge bit {value}, "
              f"expected {expected}{shown}")
    figures.update(found)
    figures["code"] = code
    figures["transient_cpu_minutes"] = transient
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
