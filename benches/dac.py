#!/usr/bin/env python3
"""DAC current sweep"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from sim import spice  # noqa: E402

CODES = 1 << blocks.CODE_BITS
HEADER_FINS = 32
FOOTER_FINS = 32
STEP_LIMIT_PCT = 0.1
MARGIN_CODES = 64
RING_SPREAD = 0.045

# Ring exponent d ln f / d ln I and the footer probe current at 4 GHz, from two replica runs a
# corner (schematic, blocks.replica_frequency as drawn, tt codes 382 and 462, ss 266 and 346,
# with 1 ohm rungs and 1100 output fins) against this sweep's seed-0 currents. The 4 GHz current
# is extrapolated about 10% beyond the runs. ff has no entry, because its replica's reset state
# did not converge within ten minutes.
RING = {
    "tt": (0.782, 33.33e-6),
    "ss": (0.766, 30.19e-6),
}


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
    # The bench's gigaohm shunts are left out, because they are a simulation aid and not the
    # design. They draw 0.35 nA from every node, which moved the current by up to 0.06% in a
    # sweep with them at tt (doc/failures/dac-bent-by-bench-shunts.md).
    skipped = ("Vcode", ".options rshunt", "* A gigaohm")
    lines += [line for line in blocks.bias_lines(0) if not line.startswith(skipped)] + instances

    # ring cell probes
    lines += [
        f"Nprobe_head head_d vbp vdd vdd pmos_rvt l=20n nfin={HEADER_FINS}",
        f"Nprobe_foot foot_d vbn 0 0 nmos_rvt l=20n nfin={FOOTER_FINS}",
        "Vhead head_d 0 {vdd/2}",
        "Vfoot foot_d 0 {vdd/2}",
    ]

    # code bits from a swept index
    # Gray order, so each point starts from its neighbour's solution with one bit changed
    lines.append("Vindex index 0 0")
    order = gray_order()
    for bit in range(blocks.CODE_BITS):
        points = [(-1.0, order[0] >> bit & 1)]
        for index in range(CODES - 1):
            before, after = order[index] >> bit & 1, order[index + 1] >> bit & 1
            if before != after:
                points += [(index + 0.4, before), (index + 0.6, after)]
        points.append((float(CODES), order[-1] >> bit & 1))
        table = ", ".join(f"{x:g}, {level}" for x, level in points)
        lines.append(f"Bcode{bit} code{bit} 0 v={{vdd}}*pwl(v(index), {table})")

    # Tight tolerance, because a step is a few parts in 10^4 of the current
    lines += [
        ".options reltol=1e-5",
        f".dc vindex 0 {CODES - 1} 1",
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
    index = data["x"]
    if index.size != CODES or np.any(np.abs(index - np.arange(CODES)) > 1e-6):
        raise spice.SpiceError(f"{path}: expected indices 0 to {CODES - 1}, found {index.size}")
    codes = np.array(gray_order())
    header = np.empty(CODES)
    footer = np.empty(CODES)
    # signs of the two sources' branch currents
    header[codes] = data["head"]
    footer[codes] = -data["foot"]
    return header, footer


def sweep(header, cells, folder, vdd, seed=0):
    """Probe currents at every code, as drawn (seed 0) or with the seed's mismatch."""
    folder = pathlib.Path(folder) / f"dac_seed{seed}"
    spice.run(deck(header, cells, vdd, seed), folder, "dac")
    head, foot = parse(folder / "dac.dat")
    np.savez(folder / "currents.npz", header_current=head, footer_current=foot)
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


def code_of(current, target):
    """Fractional code where a rising current curve reaches target."""
    current = np.asarray(current, dtype=float)
    if not monotonic(current):
        raise ValueError("a code is found only on a rising curve")
    if not current[0] <= target <= current[-1]:
        raise ValueError(f"{target:.4g} A lies outside the DAC's range")
    return float(np.interp(np.log(target), np.log(current), np.arange(current.size)))


def margins(current, target, spread=RING_SPREAD, exponent=1.0):
    """Codes below and above the target once the ring is off by +-spread in frequency."""
    low = code_of(current, target * (1 - spread) ** (1 / exponent))
    high = code_of(current, target * (1 + spread) ** (1 / exponent))
    return low, current.size - 1 - high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--seeds", type=int, default=blocks.SEED_COUNT)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    if args.corner not in RING:
        print(f"dac bench: no ring figures at {args.corner}, so no step or margin can be judged")
        return 1
    exponent, target = RING[args.corner]
    folder = pathlib.Path(args.folder or ROOT / "build" / "dac" / args.corner)
    head, cells = spice.header(args.corner), spice.netlist()
    vdd = spice.all_corners()[args.corner]["vdd"]

    # as drawn, then every seed
    runner = blocks.Runner(args.cores)
    results = {}
    worst, spans, lowest, ok = 0.0, [], [], True
    try:
        jobs = {seed: runner.submit(f"seed{seed}", sweep, head, cells, folder, vdd, seed)
                for seed in range(args.seeds + 1)}

        # steps, monotonicity and 4 GHz margins
        for seed, job in jobs.items():
            result = results[seed] = job.result()
            for name in ("header_current", "footer_current"):
                steps = steps_pct(result[name], exponent)
                ok &= monotonic(result[name])
                worst = max(worst, float(np.max(np.abs(steps))))
            foot = result["footer_current"]
            spans.append(foot[-1] / foot[0])
            try:
                below, above = margins(foot, target, exponent=exponent)
                place = f"4 GHz at code {code_of(foot, target):.0f}, margins {below:.0f} and {above:.0f}"
            except ValueError as error:
                below = above = -1.0
                place = f"no 4 GHz code ({error})"
            lowest.append(min(below, above))
            print(f"seed {seed}: footer {foot[0] * 1e6:.3f} to {foot[-1] * 1e6:.3f} uA, {place}, "
                  f"worst step {np.max(np.abs(steps_pct(foot, exponent))):.4f}%, "
                  f"{'monotonic' if monotonic(foot) else 'NOT monotonic'}, "
                  f"{runner.cpu[f'seed{seed}']:.1f} CPU s", flush=True)
    finally:
        runner.close()
    ok &= worst <= STEP_LIMIT_PCT and min(lowest) >= MARGIN_CODES

    figures = {
        "seeds": args.seeds,
        "exponent": exponent,
        "worst_step_pct": worst,
        "monotonic": float(all(monotonic(r[n]) for r in results.values()
                               for n in ("header_current", "footer_current"))),
        "span_min": min(spans),
        "span_max": max(spans),
        "margin_codes_min": min(lowest),
        "cpu_s_per_sweep": max(runner.cpu.values()),
        "cpu_s": sum(runner.cpu.values()),
    }
    return spice.print_figures("dac", args.corner, figures, ok)


if __name__ == "__main__":
    sys.exit(main())
