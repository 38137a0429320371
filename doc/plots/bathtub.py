#!/usr/bin/env python3
"""Bathtub from a model bench run"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sim import spice  # noqa: E402
from benches.blocks import PULSE_START, PULSE_WINDOW  # noqa: E402
from model import link  # noqa: E402

HEIGHT_TOLERANCE_MV = 0.01


def printed_figures(log):
    """Every `name = number` line of a bench log."""
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def difference(run, name):
    data = spice.read_wrdata(run / "pulse" / name / "front.dat", ["dp", "dn"])
    return data["x"], data["dp"] - data["dn"]


def worst_eye(run):
    """Rebuild the pulse response and the worst-case eye exactly as the model bench did."""
    figures = printed_figures(run / "command.log")
    for name in ("sampler_offset_worst_mv", "eye_height_mv"):
        if name not in figures:
            raise RuntimeError(f"{run / 'command.log'} prints no {name}")

    # Subtract the idle run on the bench's grid
    tau = np.arange(-PULSE_START, PULSE_WINDOW, 0.5e-12)
    base = np.interp(tau + PULSE_START, *difference(run, "idle"))
    values = np.interp(tau + PULSE_START, *difference(run, "pulse")) - base
    pulse = link.PulseResponse(tau, values, float(np.mean(base)), link.UI)
    eye = link.worst_eye(pulse, 1e-3 * figures["sampler_offset_worst_mv"])

    # Refuse a rebuild that differs from the figure the run printed
    height = 1e3 * eye["height"]
    if abs(height - figures["eye_height_mv"]) > HEIGHT_TOLERANCE_MV:
        raise RuntimeError(f"rebuilt eye is {height:.3f} mV high, the run printed "
                           f"{figures['eye_height_mv']:.3f} mV")
    return eye


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path,
                        help="folder of one model bench run, for example build/signoff/lane/spec/model/tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=pathlib.Path)
    args = parser.parse_args()
    output = args.output or pathlib.Path(__file__).resolve().parent / f"bathtub_{args.corner}.png"

    print(f"bathtub: reading the pulse response and offsets of {args.run}")
    eye = worst_eye(args.run)
    print(f"bathtub: worst-case eye {1e3 * eye['height']:.3f} mV, {eye['width_ui']:.4f} UI, "
          "as printed by the run")
    link.plot_bathtub(eye, output, f"Bathtub at {args.corner} (model estimate, "
                      f"{link.RANDOM_JITTER * 1e12:g} ps rms random jitter, worst-case eye)")
    print(f"bathtub: wrote {output} ({output.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
