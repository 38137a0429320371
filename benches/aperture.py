"""Sampler aperture"""

import pathlib

import numpy as np

from benches.blocks import CLOCK_WIRE_CAP, SOLVER
from sim import measure, spice

PS = 1e-12
SOURCE_RESISTANCE = 300
# Crossing times of the input against the clock's mid-rail crossing that bracket the flip
BRACKET = (-24e-12, 40e-12)
STEPS = 10
# Window of the replayed clock around the rising edge that is measured
BEFORE = 60e-12
AFTER = 100e-12
REPLAY_STEP = 0.5e-12
REPLAY_TOLERANCE = 0.002
SLOPE_SPAN = 2e-12
DIRECTIONS = (+1, -1)
MAX_STEP = "1p"


# Shape of the lane's clock edge and input crossings

def clock_window(t, clock, vdd, start, stop):
    """The rising clock edge whose 20-80 % rise time is the median of those between start and stop.

    Returns the clock's samples from BEFORE ahead of its mid-rail crossing to AFTER it, their times
    from the first, that crossing's time and the rise time.
    """
    rises = measure.edges(t, clock, vdd / 2, +1)
    lows = measure.edges(t, clock, 0.2 * vdd, +1)
    highs = measure.edges(t, clock, 0.8 * vdd, +1)
    candidates = []
    for edge in rises[(rises > start + BEFORE) & (rises + AFTER < stop)]:
        low = lows[lows <= edge]
        high = highs[highs >= edge]
        if low.size and high.size:
            candidates.append((high[0] - low[-1], edge))
    if not candidates:
        raise ValueError(f"no whole rising clock edge between {start:.4g} and {stop:.4g} s")
    candidates.sort()
    rise, edge = candidates[len(candidates) // 2]
    grid = np.arange(edge - BEFORE, edge + AFTER + REPLAY_STEP / 2, REPLAY_STEP)
    kept = simplified(grid, np.interp(grid, t, clock), REPLAY_TOLERANCE * vdd)
    return grid[kept] - grid[0], np.interp(grid[kept], t, clock), BEFORE, rise


def simplified(t, v, tolerance):
    """Indices of the samples that a piecewise-linear wave needs to stay within tolerance of v.

    Every PWL corner is a breakpoint that cuts the time step, so the replay keeps only these.
    """
    kept = [0]
    while kept[-1] < len(t) - 1:
        start, end = kept[-1], kept[-1] + 1
        while end + 1 < len(t):
            span = slice(start, end + 2)
            line = np.interp(t[span], [t[start], t[end + 1]], [v[start], v[end + 1]])
            if np.max(np.abs(line - v[span])) > tolerance:
                break
            end += 1
        kept.append(end)
    return np.array(kept)


def input_shape(t, dp, dn, crossings, ui):
    """Common mode and slope of dp - dn at its crossings, by direction, and its level half a UI on."""
    diff = dp - dn
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise ValueError("fewer than two crossings of dp - dn to take the input's shape from")
    slopes = (np.interp(crossings + SLOPE_SPAN, t, diff) - np.interp(crossings - SLOPE_SPAN, t, diff)) / (
        2 * SLOPE_SPAN)
    shape = {"common_mode": float(np.mean(np.interp(crossings, t, (dp + dn) / 2))),
             "level": float(np.median(np.abs(np.interp(crossings + ui / 2, t, diff))))}
    for direction in DIRECTIONS:
        chosen = slopes[np.sign(slopes) == direction]
        if chosen.size == 0:
            raise ValueError(f"no {'rising' if direction > 0 else 'falling'} crossing of dp - dn")
        shape[direction] = float(np.mean(np.abs(chosen)))
    return shape


# Deck

def probe_lines(name, direction, offset, shape, edge):
    """One sampler whose input ramps at the lane's slope from the earlier level to the later one.

    The input crosses zero offset after the clock's mid-rail crossing. The SR latch starts holding
    the earlier level, as after a decision on the bit before.
    """
    level, slope = shape["level"], shape[direction]
    middle = edge + offset
    half = level / slope
    points = [(0.0, -direction * level), (middle - half, -direction * level), (middle + half, direction * level)]

    # Start a slow ramp partway along it, since the deck begins only BEFORE ahead of the clock edge
    if middle - half <= 0:
        points = [(0.0, -direction * slope * middle), points[2]]
    lines = [f"* probe {name}"]
    for side, sign in (("p", 1), ("n", -1)):
        pairs = " ".join(f"{moment / PS:.4f}p {shape['common_mode'] + sign * value / 2:.6f}" for moment, value in points)
        lines += [f"V{name}{side} {name}_s{side} 0 pwl({pairs})",
                  f"R{name}{side} {name}_s{side} {name}_i{side} {{{SOURCE_RESISTANCE}*res_scale}}",
                  f"C{name}_i{side} {name}_i{side} 0 {{{CLOCK_WIRE_CAP:.4g}*cap_scale}}"]
    lines += [f"x{name} {name}_ip {name}_in clk {name}_q {name}_qb vdd 0 sampler wire_cap={CLOCK_WIRE_CAP:.4g}",
              f".ic v({name}_q)={{{0 if direction > 0 else 1}*vdd}} v({name}_qb)={{{1 if direction > 0 else 0}*vdd}}"]
    for output in ("q", "qb"):
        lines += [f"N{name}_{output}n {name}_l{output} {name}_{output} 0 0 nmos_rvt l=20n nfin=2",
                  f"N{name}_{output}p {name}_l{output} {name}_{output} vdd vdd pmos_rvt l=20n nfin=2",
                  f"C{name}_{output} {name}_{output} 0 {{{CLOCK_WIRE_CAP:.4g}*cap_scale}}"]
    return lines


def deck(header, cells, clock, probes, shape):
    times, levels, edge = clock
    pairs = " ".join(f"{moment / PS:.4f}p {level:.6f}" for moment, level in zip(times, levels))
    lines = ["Sampler aperture", header, cells, "Vdd vdd 0 {vdd}", f"Vclk clk 0 pwl({pairs})"]
    vectors = ["v(clk)"]
    for index, (direction, offset) in enumerate(probes):
        name = f"p{index}"
        lines += probe_lines(name, direction, offset, shape, edge)
        vectors += [f"v({name}_ip)", f"v({name}_in)", f"v({name}_q)", f"v({name}_qb)"]
    lines += [SOLVER, f".tran 0.1p {times[-1]:.6g} 0 {MAX_STEP}", ".control", "save " + " ".join(vectors), "run",
              "rusage all", "wrdata aperture.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def run_probes(header, cells, clock, probes, shape, vdd, folder):
    """Each probe's decision (True where it read the later level) and its crossing after the clock's."""
    text, vectors = deck(header, cells, clock, probes, shape)
    spice.run(text, folder, "aperture")
    data = spice.read_wrdata(pathlib.Path(folder) / "aperture.dat", vectors)
    t = data["x"]
    clock_edge = measure.edges(t, data["v(clk)"], vdd / 2, +1)
    clock_edge = float(clock_edge[np.argmin(np.abs(clock_edge - clock[2]))])
    results = []
    for index, (direction, offset) in enumerate(probes):
        name = f"p{index}"
        diff = data[f"v({name}_ip)"] - data[f"v({name}_in)"]
        found = measure.crossings(t, diff, 0.0, direction)
        crossing = float(found[np.argmin(np.abs(found - clock[2] - offset))])
        decided = data[f"v({name}_q)"][-1] > data[f"v({name}_qb)"][-1]
        results.append((decided == (direction > 0), crossing - clock_edge))
    return results


# Bisection

def aperture(header, cells, clock, shape, vdd, folder, steps=STEPS):
    """Delay of the sampler's decision instant after its clock's mid-rail crossing, rising and falling inputs.

    A crossing before that instant reads as the later level. The bracket is checked first, then
    both directions are bisected together, one run a step.
    """
    folder = pathlib.Path(folder)
    probes = [(direction, bound) for direction in DIRECTIONS for bound in BRACKET]
    checked = run_probes(header, cells, clock, probes, shape, vdd, folder / "bracket")
    brackets = {}
    for (direction, bound), (later, crossing) in zip(probes, checked):
        if later != (bound == BRACKET[0]):
            raise RuntimeError(f"a {'rising' if direction > 0 else 'falling'} input crossing "
                               f"{bound / PS:+.1f} ps from the clock read as the "
                               f"{'later' if later else 'earlier'} level")
        brackets.setdefault(direction, {})["later" if later else "earlier"] = (bound, crossing)
    for step in range(steps):
        probes = [(direction, (ends["later"][0] + ends["earlier"][0]) / 2) for direction, ends in brackets.items()]
        for (direction, offset), (later, crossing) in zip(
                probes, run_probes(header, cells, clock, probes, shape, vdd, folder / f"step_{step}")):
            brackets[direction]["later" if later else "earlier"] = (offset, crossing)
    found = {}
    for direction, ends in brackets.items():
        found[direction] = (ends["later"][1] + ends["earlier"][1]) / 2
        print(f"aperture: {'rising' if direction > 0 else 'falling'} input reads the later level up to "
              f"{ends['later'][1] / PS:+.3f} ps and the earlier from {ends['earlier'][1] / PS:+.3f} ps "
              "after the clock's mid-rail crossing", flush=True)
    return found


def from_run(header, cells, t, wave, crossings, window, vdd, ui, folder):
    """The sampler's aperture with the clock edge and input slopes of a lane or edge-bench run."""
    clock = clock_window(t, wave["ck90"], vdd, *window)
    shape = input_shape(t, wave["dp"], wave["dn"], crossings, ui)
    print(f"aperture: clock edge of {clock[3] / PS:.2f} ps (20-80 %), input slopes of "
          f"{shape[1] * PS * 1e3:.2f} and {shape[-1] * PS * 1e3:.2f} mV/ps rising and falling, "
          f"{1e3 * shape['level']:.0f} mV half a UI on, common mode {1e3 * shape['common_mode']:.0f} mV",
          flush=True)
    found = aperture(header, cells, clock[:3], shape, vdd, folder)
    return {"sampler_aperture_ps": (found[1] + found[-1]) / 2 / PS,
            "sampler_aperture_rising_ps": found[1] / PS,
            "sampler_aperture_falling_ps": found[-1] / PS,
            "ck90_rise_ps": clock[3] / PS,
            "input_slope_rising_mv_per_ps": shape[1] * PS * 1e3,
            "input_slope_falling_mv_per_ps": shape[-1] * PS * 1e3}
