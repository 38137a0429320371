#!/usr/bin/env python3
"""CTLE impulse from the pads"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import (BIAS_INSTANCES, BOOST_CODES, CLOCK_WIRE_CAP, MID_CODE, SOLVER,  # noqa: E402
                            Front, bias_lines, front_load_lines, nodeset_lines)
from sim import spice, stimulus  # noqa: E402

GRID_STEP = 1e-12
# Stage 2's shelf at boost code 3 settles with a time constant of about 0.74 ns at ss, so the
# impulse runs for 4.5 ns and each step has 4.8 ns to settle.
IMPULSE_LENGTH = 4.5e-9
STEP_UP = 0.3e-9
STEP_DOWN = 5.1e-9
STOP = 9.9e-9
EDGE = 10e-12
SETTLE_WINDOW = 0.1e-9
# A pad step of 40 mV pp stays in the CML stage's linear range at every corner
AMPLITUDE = 0.02
# With a few thousand taps the last ones of an unregularised fit wander by a few percent of
# the step, so the ridge is 1e-5 of the mean diagonal, which moves the fit by 0.01% rms.
RIDGE = 1e-5
SMALLEST_STEP = 1e-3
FIT_LIMIT = 0.02
TAIL_LIMIT = 0.01
SAMPLERS = ("xsa", "xsb")
LATCH_NETS = ("sa", "sab", "sb", "sbb")


# Bench deck

def steer_current(amplitude):
    """Differential steering current that moves the pads by amplitude either side of zero.

    The driver's 100 ohm source and the termination's 100 ohm are in parallel for the
    differential current, so the pads move by 50 ohm times the steering current.
    """
    return amplitude / 50.0


def front_body(header, cells, code, clock_wire_cap=CLOCK_WIRE_CAP, amplitude=AMPLITUDE,
               boost=BOOST_CODES["host"]):
    """Driver straight on the pads, front end and both CTLE stages in the lane's loads, one step up and back."""
    steer = steer_current(amplitude)
    lines = [f"CTLE impulse at code {code}, boost code {boost}", header, cells]
    lines += bias_lines(code) + BIAS_INSTANCES + Front(boost=boost).boost_lines()
    lines += [
        "* driver at its mid-point, 50 ohm a side to the receiver's supply, steered by Isteer",
        "Vterm vterm 0 {vdd}",
        f"Rdrvp vterm padp {stimulus.BACK_TERMINATION:g}",
        f"Rdrvn vterm padn {stimulus.BACK_TERMINATION:g}",
        f"Idrvp padp 0 {stimulus.TAIL / 2:g}",
        f"Idrvn padn 0 {stimulus.TAIL / 2:g}",
        f"Isteer padn padp pwl(0 {-steer:g} {STEP_UP:.4g} {-steer:g} {STEP_UP + EDGE:.4g} {steer:g} "
        f"{STEP_DOWN:.4g} {steer:g} {STEP_DOWN + EDGE:.4g} {-steer:g})",
    ]
    return lines + front_load_lines(clock_wire_cap)


def front_guess(lines, folder):
    """Operating point of the deck without the samplers, and the samplers at rest, as a starting guess.

    With two CTLE stages, Newton on the whole deck fails in gmin and source stepping, because
    the samplers' SR latches hold either state with the clock low. The front end is solved
    without them, and each sampler starts precharged with its q output high.
    """
    body = [line for line in lines if line.split(" ", 1)[0].lower() not in SAMPLERS]
    values = spice.operating_point("\n".join(body + [SOLVER]) + "\n", folder, "front_op")
    guess = {node: value for node, value in values.items()
             if node not in LATCH_NETS and not node.startswith(tuple(f"{name}." for name in SAMPLERS))}
    vdd = values["vdd"]
    for name, (high, low) in zip(SAMPLERS, (("sa", "sab"), ("sb", "sbb"))):
        guess.update({f"{name}.{node}": vdd for node in ("outn", "outp", "xn", "xp")})
        guess.update({f"{name}.sq": 0.0, f"{name}.sqb": 0.0, high: vdd, low: 0.0})
    return guess


def impulse_deck(header, cells, code, clock_wire_cap=CLOCK_WIRE_CAP, amplitude=AMPLITUDE,
                 boost=BOOST_CODES["host"], guess=None):
    """The pad step deck, with a starting guess for its operating point if one is given."""
    lines = front_body(header, cells, code, clock_wire_cap, amplitude, boost)
    if guess:
        lines.append(nodeset_lines(guess).rstrip("\n"))
    lines += [
        SOLVER,
        f".tran 1p {STOP:.4g} 0 1p",
        ".control",
        "save v(padp) v(padn) v(dp) v(dn)",
        "run",
        "wrdata impulse.dat v(padp) v(padn) v(dp) v(dn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Deconvolution

def uniform(t, values, step, stop=None):
    """Values on a uniform grid from time zero."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise ValueError("need matching 1-D times and values of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("times or values contain NaN or infinite entries")
    if np.any(np.diff(t) <= 0):
        raise ValueError("times must rise strictly")
    stop = t[-1] if stop is None else stop
    grid = step * np.arange(int(np.floor(stop / step + 1e-9)) + 1)
    return grid, np.interp(grid, t, values)


def derive_impulse(t, pad, out, step=GRID_STEP, length=IMPULSE_LENGTH, start=STEP_UP, ridge=RIDGE):
    """Impulse from pad to output (1/s) by regularised least squares over the whole record.

    Both waves are taken from their settled values before start, so the fit sees the
    response to the steps alone.
    """
    grid, x = uniform(t, pad, step)
    _, y = uniform(t, out, step)
    before = (grid >= start - SETTLE_WINDOW) & (grid < start)
    if not before.any():
        raise ValueError(f"no settled samples before the step at {start:.4g} s")
    x = x - x[before].mean()
    y = y - y[before].mean()
    if np.ptp(x) < SMALLEST_STEP:
        raise ValueError(f"the pad wave moves by {1e3 * np.ptp(x):.3g} mV, too little to deconvolve")
    taps = int(round(length / step))
    if taps < 2 or taps >= grid.size:
        raise ValueError(f"an impulse of {length:.4g} s does not fit a record of {grid[-1]:.4g} s")

    # Solve (X'X + lambda I) h = X'y with X the convolution matrix of the pad wave
    columns = np.zeros((grid.size, taps))
    for lag in range(taps):
        columns[lag:, lag] = x[:grid.size - lag]
    normal = columns.T @ columns
    weight = ridge * np.trace(normal) / taps
    taps_found = np.linalg.solve(normal + weight * np.eye(taps), columns.T @ y)

    # Check the fit and the tail
    fitted = columns @ taps_found
    span = float(np.ptp(y))
    if not span > 0:
        raise ValueError("the output never moves")
    misfit = float(np.sqrt(np.mean((fitted - y) ** 2))) / span
    step_response = np.cumsum(taps_found)
    final = step_response[-1]
    tail = float(np.max(np.abs(step_response[-taps // 5:] - final)) / abs(final))
    tau = step * np.arange(taps)
    return tau, taps_found / step, {"misfit": misfit, "tail": tail, "dc_gain": float(final)}


def check_impulse(figures):
    """Refuse an impulse that misses the record or has not settled in its length."""
    if figures["misfit"] > FIT_LIMIT:
        raise RuntimeError(f"the impulse fits the output to {100 * figures['misfit']:.2f}% rms of its span, "
                           f"against {100 * FIT_LIMIT:g}%")
    if figures["tail"] > TAIL_LIMIT:
        raise RuntimeError(f"the step response still moves by {100 * figures['tail']:.2f}% over the last "
                           f"fifth of the impulse, against {100 * TAIL_LIMIT:g}%")


# Impulse files

def write_impulse(path, tau, impulse, comments=()):
    """Impulse as two columns, time in s and response in 1/s, on a uniform grid from zero."""
    tau = np.asarray(tau, dtype=float)
    impulse = np.asarray(impulse, dtype=float)
    lines = [f"# {line}" for line in comments]
    lines += [f"{time:.6e} {value:.9e}" for time, value in zip(tau, impulse)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_impulse(path):
    """Times and values of an impulse file, checked as the model checks them."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a time and a value, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    data = np.array(rows)
    step = data[1, 0] - data[0, 0]
    if data[0, 0] != 0 or not step > 0 or np.any(np.abs(np.diff(data[:, 0]) - step) > 1e-6 * step):
        raise ValueError(f"{path}: times must start at zero on a uniform grid")
    return data[:, 0], data[:, 1]


# Run at one corner

def measure(header, cells, code, folder, clock_wire_cap=CLOCK_WIRE_CAP, boost=BOOST_CODES["host"],
            amplitude=AMPLITUDE):
    """Transistor run of the pad step and the impulse derived from it."""
    folder = pathlib.Path(folder)
    print(f"ctle impulse: pad step of {2e3 * amplitude:.0f} mV pp at code {code}, boost code {boost} "
          f"in {folder}", flush=True)
    guess = front_guess(front_body(header, cells, code, clock_wire_cap, amplitude, boost), folder)
    spice.run(impulse_deck(header, cells, code, clock_wire_cap, amplitude, boost, guess), folder, "impulse")
    data = spice.read_wrdata(folder / "impulse.dat", ["padp", "padn", "dp", "dn"])
    tau, impulse, figures = derive_impulse(data["x"], data["padp"] - data["padn"], data["dp"] - data["dn"])
    check_impulse(figures)
    figures["peak_per_ns"] = float(impulse.max() * 1e-9)
    print(f"ctle impulse: DC gain {figures['dc_gain']:.4f}, fit {100 * figures['misfit']:.3f}% rms, "
          f"tail {100 * figures['tail']:.3f}%", flush=True)
    return tau, impulse, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int, default=MID_CODE, help="DAC code, which sets the cml2cmos tail")
    parser.add_argument("--boost", type=int, default=BOOST_CODES["host"], help="CTLE boost code")
    parser.add_argument("--output", help="write the impulse file here as well")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "ctle_impulse" / args.corner)
    header, cells = spice.signoff_inputs(args.corner)
    try:
        tau, impulse, figures = measure(header, cells, args.code, folder, boost=args.boost)
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        sys.exit(f"ctle impulse: {error}")
    comments = [f"CTLE impulse from pad to output at {args.corner}, code {args.code}, boost code {args.boost} "
                "(schematic, ngspice)",
                "time (s), impulse (1/s)"]
    write_impulse(folder / "ctle_impulse.txt", tau, impulse, comments)
    if args.output:
        write_impulse(args.output, tau, impulse, comments)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
