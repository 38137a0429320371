#!/usr/bin/env python3
"""Vote offsets of the model's lane for the logic bench"""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bringup  # noqa: E402
from benches.blocks import HOST, measure  # noqa: E402
from model import link, votes  # noqa: E402
from sim import spice, stimulus  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402

LEAD_IN = 1.0e-9
CORES = 2


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def toml_list(values, form):
    return "[" + ", ".join("nan" if isinstance(value, float) and not np.isfinite(value) else form.format(value)
                           for value in values) + "]"


def write_case(path, found, header_lines, figures):
    lines = [f"# {line}" if line else "#" for line in header_lines]
    for name, value in figures.items():
        lines.append(f"{name} = {value}")
    for bits, offsets, runs in zip(found.bits, found.offsets, found.runs):
        lines += ["", "[[burst]]",
                  f"bits = {toml_list(bits, '{:d}')}",
                  f"offsets_ps = {toml_list([1e12 * value for value in offsets], '{:.3f}')}",
                  f"runs = {toml_list(runs, '{:d}')}"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--spacing-ui", type=float,
                        help="ck90 after ck0 in UI, in place of the block measurements' clock-path run")
    parser.add_argument("--output", help="case file, tests/cases/phase_offsets_CORNER.toml unless given")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "phase_offsets" / args.corner)
    output = pathlib.Path(args.output or ROOT / "tests" / "cases" / f"phase_offsets_{args.corner}.toml")
    header, cells = spice.signoff_inputs(args.corner)
    vdd = float(spice.all_corners()[args.corner]["vdd"])
    print(f"phase_offsets: corner {args.corner}, runs in {folder}", flush=True)

    # Measure the blocks and bring the logic up as the lane bench does
    blocks = measure(header, cells, vdd, folder / "blocks", cores=CORES, seeds=0, front=HOST)
    print(f"phase_offsets: block measurements done after {cpu_minutes():.1f} CPU minutes", flush=True)
    result = bringup.bring_up(blocks.ring, blocks.ring, folder / "bringup")
    if not result["cal_done"]:
        raise SystemExit("phase_offsets: the bring-up did not finish, so there is no code")
    code = result["code"]
    print(f"phase_offsets: code {code} from the logic's bring-up", flush=True)

    # Predict the lane and take every boundary's crossing against its edge sample
    schedule = stimulus.schedule(lead_in=LEAD_IN)
    spacing = blocks.spacing if args.spacing_ui is None else args.spacing_ui * link.UI
    delays = [blocks.trim.delay(trim) for trim in range(votes.TRIM_CODES)]
    prediction = link.predict_lane(blocks, schedule, code)
    found = votes.from_prediction(prediction, schedule, spacing, blocks.sampler_offset)
    counted = found.counted()
    point = votes.balance_point(counted, delays)
    print(f"phase_offsets: {counted.size} counted boundaries, offsets {1e12 * counted.min():.2f} to "
          f"{1e12 * counted.max():.2f} ps, mean {1e12 * counted.mean():.2f} ps", flush=True)
    print(f"phase_offsets: balance at trim {point:.2f} on the measured trim table", flush=True)

    header_lines = [
        f"Vote offsets of the model's lane at {args.corner}. Generated, do not edit: rerun",
        f"  python3 benches/phase_offsets.py --corner {args.corner} --folder {shown(folder)}",
        f"Run: block measurements on the schematic in ngspice at {args.corner} (cells of commit {commit()},",
        "no offset seeds), the code from the logic's bring-up on the model's ring curve, and the",
        "lane's two bursts through model/link.py predict_lane. Each offset is the crossing of the",
        "sampler offset after a bit minus that bit's sampling edge plus the ck90 spacing, in ps, at",
        "the mid trim, and nan where the bits are equal.",
        (f"The spacing is {spacing / link.UI:.4f} UI, from the block measurements' clock-path run."
         if args.spacing_ui is None else f"The spacing is {args.spacing_ui:g} UI, given on the command line."),
        "The trim table is the block measurements' (codes 0, 16 and 31 on transistors and the parabola",
        "through them), in ps against code 16.",
        f"Counted boundaries: {counted.size}, balance at trim {point:.2f} on that table.",
        "",
    ]
    figures = {"corner": f'"{args.corner}"', "code": code, "ui_ps": f"{1e12 * link.UI:g}",
               "spacing_ps": f"{1e12 * spacing:.3f}",
               "sampler_offset_mv": f"{1e3 * blocks.sampler_offset:.3f}",
               "trim_delays_ps": "[" + ", ".join(f"{1e12 * delay:.4f}" for delay in delays) + "]"}
    write_case(output, found, header_lines, figures)
    print(f"phase_offsets: written to {output}")
    print(f"counted_boundaries = {counted.size}")
    print(f"balance_trim = {point:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
