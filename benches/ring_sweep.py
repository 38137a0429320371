#!/usr/bin/env python3
"""Replica ring frequency against DAC code"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sim import measure, spice  # noqa: E402

CELLS = ["starved_inv", "trim_cell", "hpsg", "mo", "clkbuf", "idac"]
TARGET_HZ = 4e9
# From code 128, because 4 GHz falls below code 384 at some crossed corners with the two-string DAC
COARSE_CODES = [128, 256, 384, 512, 640, 768, 896, 1023]
SETTLE = 1.5e-9
STOP = 4.5e-9

# Phase pair that drives clkbuf, as on the main ring
CLOCK_PHASE = 0


def code_sources(code):
    lines = []
    for bit in range(10):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {level}")
    return "\n".join(lines)


def deck(corner, code, phase=CLOCK_PHASE, start=None):
    codes = " ".join(f"code{bit}" for bit in range(10))
    phases = " ".join(f"ph{k}" for k in range(8))
    return f"""* Replica ring at code {code}
{spice.header(corner)}
{spice.netlist(CELLS)}

* Supply and codes
Vdd vdd 0 {{vdd}}
{code_sources(code)}

* Bias block stand-in, 320 uA with its output resistance and wiring
Iref 0 iref_src 320u
Rref_out iref_src 0 {{2meg*res_scale}}
Rref_wire iref_src iref {{200*res_scale}}
Cref iref_src 0 {{20f*cap_scale}}

* Replica: generator with d low, ring, clock buffer and its loads
Vdata_low dlow 0 0
Vdata_high dhigh 0 {{vdd}}
* phase trim at its mid code
Xgen dlow dhigh vbn vbp 0 0 0 0 vdd hps hpsb hps_late hps_lateb vdd 0 hpsg
Xdac {codes} iref vbn vbp vdd 0 idac
Vrst rst_src 0 pwl(0 {{vdd}} 100p {{vdd}} 115p 0)
Rrst rst_src rst {{1k*res_scale}}
Xring hps hpsb hps_late hps_lateb vbn vbp rst {phases} vdd 0 mo
Xbuf ph{phase} ph{(phase + 4) % 8} ph{(phase + 2) % 8} ph{(phase + 6) % 8} ck0 ck180 ck90 vbn vbp vdd 0 clkbuf
Cck0 ck0 0 {{10f*cap_scale}}
Cck180 ck180 0 {{4f*cap_scale}}
{start or ''}

.control
tran 0.5p {STOP} 0 0.5p
wrdata wave.txt v(ph0) v(ck0) i(vdd) v(vbn) v(vbp)
.endc
.end
"""


def run_code(corner, code, workdir):
    folder = pathlib.Path(workdir) / f"{corner}_code{code}"
    _, other = spice.run_from_neighbour(lambda c, start: deck(corner, c, start=start), code, folder)
    if other is not None:
        print(f"  code {code:4d}: ran from code {other}'s operating point", flush=True)
    wave = spice.read_wrdata(folder / "wave.txt", ["ph0", "ck0", "idd", "vbn", "vbp"])
    vdd = spice.all_corners()[corner]["vdd"]
    times, directions = measure.level_crossings(wave["x"], wave["ph0"], vdd / 2)
    edges = times[(directions > 0) & (times > SETTLE)]
    if len(edges) < 6:
        return code, float("nan"), float("nan")
    period = measure.mean_period(edges)
    window = (wave["x"] >= edges[0]) & (wave["x"] <= edges[-1])
    current = -np.trapezoid(wave["idd"][window], wave["x"][window]) / (edges[-1] - edges[0])
    return code, 1.0 / period, current * vdd


def sweep(corner, codes, workdir, results, jobs=2):
    todo = [code for code in codes if code not in results]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for code, freq, power in pool.map(lambda c: run_code(corner, c, workdir), todo):
            results[code] = (freq, power)
            print(f"  code {code:4d}: {freq / 1e9:.4f} GHz, {power * 1e3:.3f} mW", flush=True)


def crossing_code(results):
    codes = sorted(c for c in results if np.isfinite(results[c][0]))
    freqs = [results[c][0] for c in codes]
    for low, high, f_low, f_high in zip(codes, codes[1:], freqs, freqs[1:]):
        if f_low <= TARGET_HZ <= f_high:
            return low + (TARGET_HZ - f_low) / (f_high - f_low) * (high - low)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--workdir", help="folder for the ngspice runs (default: a new temporary folder)")
    parser.add_argument("--no-doc", action="store_true", help="do not write doc/ring_sweep_<corner>.md")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    args = parser.parse_args()
    workdir = args.workdir or tempfile.mkdtemp(prefix=f"ring_sweep_{args.corner}_")

    # Coarse sweep
    print(f"ring_sweep {args.corner}: coarse codes in {workdir}", flush=True)
    results = {}
    sweep(args.corner, COARSE_CODES, workdir, results, args.jobs)
    estimate = crossing_code(results)
    if estimate is None:
        print("ring_sweep: 4 GHz is outside the coarse sweep", flush=True)
        sys.exit(1)

    # Fine sweep around the crossing
    centre = int(round(estimate))
    fine = [code for code in range(centre - 2, centre + 2) if 0 < code < 1024]
    print(f"ring_sweep {args.corner}: fine codes {fine[0]} to {fine[-1]}", flush=True)
    sweep(args.corner, fine, workdir, results, args.jobs)

    # 4 GHz code and step
    fine_freqs = np.array([results[c][0] for c in fine])
    steps = np.diff(fine_freqs) / fine_freqs[:-1] * 100
    code_4g = min(fine, key=lambda c: abs(results[c][0] - TARGET_HZ))
    step_pct = float(np.max(np.abs(steps)))
    monotonic = bool(np.all(np.diff([results[c][0] for c in sorted(results)]) > 0))
    print(f"code_4ghz = {code_4g}")
    print(f"freq_at_code_ghz = {results[code_4g][0] / 1e9:.5f}")
    print(f"step_pct = {step_pct:.4f}")
    print(f"power_mw = {results[code_4g][1] * 1e3:.4f}")
    print(f"monotonic = {int(monotonic)}")

    if not args.no_doc:
        write_doc(args.corner, results, code_4g, step_pct, monotonic)


def write_doc(corner, results, code_4g, step_pct, monotonic):
    lines = [f"# Ring code sweep, {corner} corner", "",
             f"This file is generated by `benches/ring_sweep.py --corner {corner}` and is overwritten on each run. "
             "Every figure comes from schematic (transistor) simulation in ngspice of the replica "
             "configuration: hpsg with d held low, mo, idac with a 320 uA reference through its source "
             "impedance, and clkbuf into 10 fF and 4 fF. The frequency is the average period of ph0 over "
             f"the last {(STOP - SETTLE) * 1e9:.1f} ns of a {STOP * 1e9:.1f} ns run after the reset is released.", "",
             "| Code | Frequency (GHz) | Supply power (mW) |", "|---|---|---|"]
    for code in sorted(results):
        freq, power = results[code]
        lines.append(f"| {code} | {freq / 1e9:.4f} | {power * 1e3:.3f} |")
    lines += ["", "| Figure | Value |", "|---|---|",
              f"| Code nearest 4 GHz | {code_4g} |",
              f"| Largest one-code step near 4 GHz | {step_pct:.3f} % |",
              f"| Frequency rises with every code swept | {'yes' if monotonic else 'no'} |", ""]
    path = ROOT / "doc" / f"ring_sweep_{corner}.md"
    path.write_text("\n".join(lines))
    print(f"ring_sweep: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
