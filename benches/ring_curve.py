#!/usr/bin/env python3
"""Replica ring curve for the logic bench"""

import argparse
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from model.ring import RingCurve  # noqa: E402
from sim import spice  # noqa: E402

# Codes over the whole DAC, closer together around 4 GHz at tt (code 460 in the lanes)
CODES = (0, 128, 256, 384, 432, 446, 460, 474, 488, 512, 640, 768, 896, 1023)


def cells_commit():
    """Commit of the cells, marked when they hold changes that are not committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the cells' commit: {error}") from None
    return commit + (" with changes to cells/ not committed" if changed else "")


def measure(corner, folder, codes):
    """Replica frequency at each code, in Hz."""
    header = spice.header(corner)
    cells = spice.netlist()
    vdd = spice.all_corners()[corner]["vdd"]

    # find the reset state once for every code
    print(f"ring_curve: reset state of the replica at {corner} in {folder}", flush=True)
    state = blocks.reset_state(header, cells, folder)

    # run the replica at each code
    found = {}
    for code in codes:
        frequency = blocks.replica_frequency(header, cells, code, folder, vdd, state,
                                             blocks.REPLICA_STOP)
        if frequency is None:
            raise RuntimeError(f"the replica gives no clock at code {code}; see {folder}")
        found[code] = frequency
        print(f"ring_curve: code {code:4d} gives {frequency / 1e9:.4f} GHz", flush=True)
    return found


def case_text(corner, command, commit, found):
    """Case file text, the code nearest 4 GHz and the step above it in percent."""
    codes = sorted(found)
    frequencies = np.round(np.array([found[code] for code in codes]) / 1e9, 5)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the replica's frequency does not rise with every code run")
    curve = RingCurve(codes, 1e9 * frequencies)
    nearest = curve.nearest_code(blocks.TARGET_FREQUENCY)
    table = curve.table()
    step = 100 * (table[nearest + 1] / table[nearest] - 1)
    lines = [
        f"# Replica ring against code at {corner}. Generated, do not edit: rerun",
        f"#   {command}",
        f"# Run: schematic in ngspice at {corner}, cells of commit {commit}. The replica of",
        "# cells/lane.spice runs in its lane loads (0.15 fF wires) on the bias block and the",
        f"# DAC at each code, and its frequency is the mean ck0 period after "
        f"{blocks.REPLICA_SETTLE * 1e9:.1f} ns of a {blocks.REPLICA_STOP * 1e9:.1f} ns run,",
        "# as in the lane bench's ring curve.",
        f"# 4 GHz is nearest code {nearest} ({table[nearest] / 1e9:.4f} GHz) on this curve, "
        f"with {step:.3f}% to the next code.",
        f"codes = [{', '.join(str(code) for code in codes)}]",
        f"frequencies_ghz = [{', '.join(f'{value:.5f}' for value in frequencies)}]",
    ]
    return "\n".join(lines) + "\n", nearest, step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--folder", required=True, help="run folder for the ngspice decks")
    parser.add_argument("--output", help="case file (default tests/cases/ring_curve_CORNER.toml)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = pathlib.Path(args.output or ROOT / "tests" / "cases" / f"ring_curve_{args.corner}.toml")
    command = f"python3 benches/ring_curve.py --corner {args.corner} --folder {args.folder}"
    commit = cells_commit()
    started = time.time()
    try:
        found = measure(args.corner, folder, CODES)
    except (spice.SpiceError, RuntimeError) as error:
        print(f"ring_curve: {error}", file=sys.stderr)
        return 1

    try:
        text, nearest, step = case_text(args.corner, command, commit, found)
    except ValueError as error:
        print(f"ring_curve: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"ring_curve: wrote {output}", flush=True)
    print(f"code_4ghz = {nearest}")
    print(f"step_pct = {step:.4f}")
    print(f"ring_curve: {time.time() - started:.0f} s wall, {cpu / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
