#!/usr/bin/env python3
"""DAC current sweep"""

import argparse
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from sim import spice  # noqa: E402

CODES = 1 << blocks.CODE_BITS
HEADER_FINS = 32
FOOTER_FINS = 32
SUBSTEPS = 20
STEP_LIMIT_PCT = 0.1


def gray_order():
    """Every code once, one bit changing a step."""
    return [index ^ (index >> 1) for index in range(CODES)]


def deck(header, cells, vdd, seed=0):
    """ibias and idac (or their seed's copies) into one ring cell's header and footer."""
    lines = ["DAC current sweep", header, cells]
    instances = list(blocks.BIAS_INSTANCES)
    if seed > 0:
        lines += [blocks.mismatched(cells, "idac", seed), blocks.mismatched(cells, "ibias", seed)]
        instances = [re.sub(r"\b(idac|ibias)$", rf"\g<1>_m{seed}", line) for line in instances]
    lines += [line for line in blocks.bias_lines(0) if not line.startswith("Vcode")] + instances

    # ring cell probes
    lines += [
        f"Nprobe_head head_d vbp vdd vdd pmos_rvt l=20n nfin={HEADER_FINS}",
        f"Nprobe_foot foot_d vbn 0 0 nmos_rvt l=20n nfin={FOOTER_FINS}",
        "Vhead head_d 0 {vdd/2}",
        "Vfoot foot_d 0 {vdd/2}",
    ]

    # code bits from a swept index, in Gray order
    # A bit ramps over half an index step, because a bit switched in one step leaves Newton
    # without a converged start and every point falls back to gmin and source stepping.
    lines.append("Vindex index 0 0")
    order = gray_order()
    for bit in range(blocks.CODE_BITS):
        points = [(-1.0, order[0] >> bit & 1)]
        for index in range(CODES - 1):
            before, after = order[index] >> bit & 1, order[index + 1] >> bit & 1
            if before != after:
                points += [(index + 0.25, before), (index + 0.75, after)]
        points.append((float(CODES), order[-1] >> bit & 1))
        table = ", ".join(f"{x:g}, {level}" for x, level in points)
        lines.append(f"Bcode{bit} code{bit} 0 v={{vdd}}*pwl(v(index), {table})")
    # Tight tolerance, because a step is a few parts in 10^4 of the current
    lines += [
        ".options reltol=1e-6",
        f".dc vindex 0 {CODES - 1} {1 / SUBSTEPS:g}",
        ".control",
        "save vhead#branch vfoot#branch v(index)",
        "run",
        "wrdata dac.dat vhead#branch vfoot#branch",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(path):
    """Header and footer currents by code from the sweep's data; a short or garbled file fails."""
    data = spice.read_wrdata(path, ["head", "foot"])
    whole = np.abs(data["x"] - np.round(data["x"])) < 1e-6
    index = np.round(data["x"][whole])
    if index.size != CODES or np.any(index != np.arange(CODES)):
        raise spice.SpiceError(f"{path}: expected indices 0 to {CODES - 1}, found {index.size}")
    data = {name: data[name][whole] for name in ("head", "foot")}
    codes = np.array(gray_order())
    header = np.empty(CODES)
    footer = np.empty(CODES)
    # current into a probe's drain source is minus the drain current for the nmos
    header[codes] = data["head"]
    footer[codes] = -data["foot"]
    return header, footer


def sweep(header, cells, folder, vdd, seed=0):
    """Probe currents at every code, as drawn (seed 0) or with the seed's mismatch."""
    folder = pathlib.Path(folder) / f"dac_seed{seed}"
    spice.run(deck(header, cells, vdd, seed), folder, "dac")
    head, foot = parse(folder / "dac.dat")
    return {"codes": np.arange(CODES), "header_current": head, "footer_current": foot}


def steps_pct(current, exponent=1.0):
    """Change a code step in percent of frequency, for frequency as current**exponent."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise ValueError("a step needs at least two currents")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("currents must be finite and positive")
    return 100 * (np.exp(exponent * np.diff(np.log(current))) - 1)


def monotonic(current):
    """Whether the current rises at every code step."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("monotonicity needs at least two finite currents")
    return bool(np.all(np.diff(current) > 0))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--seeds", type=int, default=blocks.SEED_COUNT)
    parser.add_argument("--exponent", type=float, default=1.0,
                        help="d ln f / d ln I of the ring at this corner")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder or ROOT / "build" / "dac" / args.corner)
    head, cells = spice.header(args.corner), spice.netlist()
    vdd = spice.all_corners()[args.corner]["vdd"]

    # as drawn, then every seed
    worst, spans, ok = 0.0, [], True
    for seed in range(args.seeds + 1):
        before = child_cpu()
        result = sweep(head, cells, folder, vdd, seed)
        seconds = child_cpu() - before
        for name in ("header_current", "footer_current"):
            current = result[name]
            steps = steps_pct(current, args.exponent)
            rising = monotonic(current)
            ok &= rising and bool(np.max(np.abs(steps)) <= STEP_LIMIT_PCT)
            worst = max(worst, float(np.max(np.abs(steps))))
            spans.append(current[-1] / current[0])
        foot = result["footer_current"]
        print(f"seed {seed}: footer {foot[0] * 1e6:.3f} to {foot[-1] * 1e6:.3f} uA, "
              f"worst step {np.max(np.abs(steps_pct(foot, args.exponent))):.4f}%, "
              f"{'monotonic' if monotonic(foot) else 'NOT monotonic'}, {seconds:.1f} CPU s", flush=True)

    figures = {
        "seeds": args.seeds,
        "exponent": args.exponent,
        "worst_step_pct": worst,
        "monotonic": float(ok),
        "span_min": min(spans),
        "span_max": max(spans),
        "cpu_s": child_cpu(),
    }
    return spice.print_figures("dac", args.corner, figures, ok)


if __name__ == "__main__":
    sys.exit(main())
