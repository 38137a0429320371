#!/usr/bin/env python3
"""CTLE boost code against channel loss"""

import argparse
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import (BIAS_INSTANCES, MAX_STEP, MID_CODE, SOLVER, Front,  # noqa: E402
                            bias_lines, front_load_lines)
from model import channel  # noqa: E402
from sim import measure, spice, stimulus  # noqa: E402

UI = stimulus.UI
LEAD_IN = 1.0e-9
PREAMBLE = len(stimulus.PREAMBLE)
TAIL = 2.5e-9
CODES = (0, 1, 2, 3)
SWEEP_LOSSES = tuple(range(8, 17))
CHECK_LOSSES = (8, 10, 13, 16)
CHECK_CORNERS = ("ss", "ff")
WORKERS = 3
TABLE = ROOT / "doc" / "ctle_codes.md"

# Loss at 4 GHz of each channel the datasheet names, by subcircuit
NAMED = {"channel": 8, "channel_long": 16}

def front_deck(header, cells, loss, code, schedule, solver=SOLVER):
    """Driver, channel, pad, termination and both CTLE stages in the lane's loads, for one burst schedule."""
    front = Front(channel.length_for_loss(loss), code)
    stop = schedule["end"] + TAIL
    lines = [f"CTLE at boost code {code} over {loss} dB", header, cells]
    lines += bias_lines(MID_CODE) + BIAS_INSTANCES + front.boost_lines()
    lines += ["* limiting amplifier, back-terminated to the receiver's supply", "Vterm vterm 0 {vdd}"]
    lines += stimulus.driver_lines("drv", "txp", "txn", "vterm", schedule)
    lines += front.channel_lines() + front_load_lines()
    lines += [
        solver,
        f".tran 1p {stop:.4g} 0 {MAX_STEP}",
        ".control",
        "save v(padp) v(padn) v(dp) v(dn) v(d) v(db)",
        "run",
        "wrdata front.dat v(padp) v(padn) v(dp) v(dn) v(d) v(db)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def burst_figures(t, wave, schedule):
    """Inner eye and crossing spread at dp - dn, and the crossing spread at d - db."""
    bursts = schedule["bursts"]
    sent_times = np.concatenate([burst["start"] + UI * np.arange(len(burst["bits"])) for burst in bursts])
    sent_bits = np.concatenate([np.asarray(burst["bits"]) for burst in bursts])
    figures = {}
    for label, positive, negative in (("", "dp", "dn"), ("c2c_", "d", "db")):
        diff = wave[positive] - wave[negative]
        delay = measure.align_delay(t, diff, sent_times, sent_bits, UI)
        starts = sent_times + delay
        figures[f"{label}crossing_spread_ui"] = measure.crossing_spread(t, diff, starts, UI) / UI
        if label:
            continue

        # Worst PRBS eye of the bursts
        heights, widths, begin = [], [], 0
        for burst in bursts:
            prbs = slice(begin + PREAMBLE, begin + len(burst["bits"]))
            eye = measure.inner_eye(t, diff, starts[prbs], sent_bits[prbs], UI)
            heights.append(eye["height"])
            widths.append(eye["width_ui"])
            begin += len(burst["bits"])
        figures["eye_height_mv"] = 1e3 * min(heights)
        figures["eye_width_ui"] = min(widths)
        figures["delay_ps"] = 1e12 * delay
    figures["output_cm_mv"] = 1e3 * float(np.mean(wave["dp"] + wave["dn"]) / 2)
    return figures


def evaluate(corner, loss, code, folder, cells=None):
    """Figures of one transient at one corner, channel loss and boost code."""
    header = spice.header(corner)
    if cells is None:
        cells = spice.netlist()
    schedule = stimulus.schedule(lead_in=LEAD_IN)
    folder = pathlib.Path(folder)
    before = child_minutes()

    # Run the front end, with Sparse where KLU finds no operating point
    spice.run_or_sparse(lambda solver: front_deck(header, cells, loss, code, schedule, solver),
                        SOLVER, folder, "front", f"{corner} {loss} dB code {code}")
    minutes = child_minutes() - before
    data = spice.read_wrdata(folder / "front.dat", ["padp", "padn", "dp", "dn", "d", "db"])
    figures = burst_figures(data["x"], data, schedule)
    figures["cpu_minutes"] = minutes
    return figures


def child_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_job(job):
    corner, loss, code, folder = job
    try:
        return job, evaluate(corner, loss, code, pathlib.Path(folder) / f"{corner}_{loss}db_code{code}")
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        return job, {"error": str(error).splitlines()[0][:200]}


def run_all(jobs, workers):
    """Every job in a pool, printed as it ends."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        for job, figures in pool.map(run_job, jobs):
            corner, loss, code, _ = job
            results[(corner, loss, code)] = figures
            if "error" in figures:
                print(f"{corner} {loss} dB code {code}: FAILED {figures['error']}", flush=True)
            else:
                print(f"{corner} {loss} dB code {code}: crossing spread {figures['crossing_spread_ui']:.3f} UI, "
                      f"eye {figures['eye_height_mv']:.0f} mV {figures['eye_width_ui']:.3f} UI, "
                      f"{figures['cpu_minutes']:.2f} CPU min", flush=True)
    return results


def kept(figures, eye_mv, eye_ui):
    return "error" not in figures and figures["eye_height_mv"] >= eye_mv and figures["eye_width_ui"] >= eye_ui


def best_code(results, corner, loss, eye_mv, eye_ui):
    """Code with the least crossing spread at dp - dn among those that keep the eye open."""
    candidates = [code for code in CODES if kept(results[(corner, loss, code)], eye_mv, eye_ui)]
    if not candidates:
        return None
    return min(candidates, key=lambda code: results[(corner, loss, code)]["crossing_spread_ui"])


def cell(figures):
    if "error" in figures:
        return "failed"
    return (f"{figures['crossing_spread_ui']:.3f} / {figures['eye_height_mv']:.0f} / "
            f"{figures['eye_width_ui']:.2f}")


def table(results, chosen, checks, cpu, eye_mv, eye_ui):
    lines = [
        "# CTLE boost code against channel loss",
        "",
        "This table is generated by `benches/ctle_codes.py` (`make ctle-codes`) from its own run of the schematic "
        f"({cpu:.1f} CPU minutes). Every entry is one transient of the driver, "
        "the trace scaled to the loss at 4 GHz, the pad, the termination and both CTLE stages in "
        "the lane's loads, with the lane's two bursts. Each entry gives the crossing spread at "
        "dp - dn (UI, peak to peak against the bit grid), the inner eye height (mV) and the eye "
        "width (UI). The code for a loss is the one with the least crossing spread whose eye is at "
        f"least {eye_mv:g} mV and {eye_ui:g} UI.",
        "",
        "## Typical corner",
        "",
        "| Loss at 4 GHz | " + " | ".join(f"Code {code}" for code in CODES) + " | Chosen code | Spread at d - db |",
        "|---|" + "---|" * len(CODES) + "---|---|",
    ]
    for loss in SWEEP_LOSSES:
        row = [cell(results[("tt", loss, code)]) for code in CODES]
        code = chosen.get(loss)
        c2c = "" if code is None else f"{results[('tt', loss, code)]['c2c_crossing_spread_ui']:.3f}"
        lines.append(f"| {loss} dB | " + " | ".join(row) + f" | {'none' if code is None else code} | {c2c} |")
    lines += ["", "## Chosen codes at the slow and fast corners", "",
              "| Loss at 4 GHz | Code | Corner | Spread at dp - dn | Eye height | Eye width | Spread at d - db |",
              "|---|---|---|---|---|---|---|"]
    for corner, loss, code in checks:
        figures = results[(corner, loss, code)]
        if "error" in figures:
            lines.append(f"| {loss} dB | {code} | {corner} | failed | | | |")
            continue
        lines.append(f"| {loss} dB | {code} | {corner} | {figures['crossing_spread_ui']:.3f} UI | "
                     f"{figures['eye_height_mv']:.0f} mV | {figures['eye_width_ui']:.3f} UI | "
                     f"{figures['c2c_crossing_spread_ui']:.3f} UI |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "ctle_codes"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--eye-mv", type=float, default=60.0)
    parser.add_argument("--eye-ui", type=float, default=0.6)
    args = parser.parse_args()
    if args.workers < 1:
        parser.error("at least one worker is needed")
    folder = pathlib.Path(args.folder)
    start = child_minutes()

    # Sweep every code over every loss at tt
    print(f"ctle_codes: {len(SWEEP_LOSSES) * len(CODES)} runs at tt in {folder}", flush=True)
    # The two named channels go first, so that a broken design shows early
    order = sorted(SWEEP_LOSSES, key=lambda loss: loss not in NAMED.values())
    jobs = [("tt", loss, code, folder) for loss in order for code in CODES]
    results = run_all(jobs, args.workers)
    chosen = {loss: best_code(results, "tt", loss, args.eye_mv, args.eye_ui) for loss in SWEEP_LOSSES}
    for loss, code in chosen.items():
        print(f"{loss} dB: code {code}", flush=True)

    # Confirm the chosen codes at ss and ff
    checks = [(corner, loss, chosen[loss]) for loss in CHECK_LOSSES for corner in CHECK_CORNERS
              if chosen[loss] is not None]
    print(f"ctle_codes: {len(checks)} runs at ss and ff", flush=True)
    results.update(run_all([(corner, loss, code, folder) for corner, loss, code in checks], args.workers))
    cpu = child_minutes() - start
    print(f"ctle_codes_cpu_minutes = {cpu:.1f}", flush=True)

    # Write the table and fail on any run that failed or lost its eye
    pathlib.Path(args.table).write_text(table(results, chosen, checks, cpu, args.eye_mv, args.eye_ui))
    print(f"ctle_codes: table in {args.table}", flush=True)
    failed = [key for key, figures in results.items() if "error" in figures]
    failed += [(loss, None) for loss, code in chosen.items() if code is None]
    failed += [key for key in checks if not kept(results[key], args.eye_mv, args.eye_ui)]
    if failed:
        sys.exit(f"ctle_codes: {len(failed)} failures: {failed}")


if __name__ == "__main__":
    main()
