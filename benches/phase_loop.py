#!/usr/bin/env python3
"""Phase trim training of the logic on the model's votes"""

import argparse
import math
import os
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bringup  # noqa: E402
from benches.bringup import CODES, REGISTERS, TRIM_OVERRIDE, LogicSimError  # noqa: E402
from model import link, votes  # noqa: E402

CASE = ROOT / "tests" / "cases" / "phase_offsets_tt.toml"
LINEAR_STEP = 0.6e-12
JITTER = 1e-12
SEED = 1
WINDOW_VOTES = 256
# A burst starts up to 15 idle bits into its period, so 12 ns keeps 16 idle bits between bursts
BURST_PERIOD_NS = 12

# Register writes and the first burst, in ns. The code override releases the rings after about
# 650 ns, and a trim override needs the word clock running before it takes effect.
OVERRIDE_NS = 100
RELEASE_NS = 1400
FIRST_BURST_NS = 1600


def load_case(path=CASE):
    """Boundaries from a case file of benches/phase_offsets.py."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        bursts = data["burst"]
        return votes.Boundaries(
            bits=[burst["bits"] for burst in bursts],
            offsets=[[1e-12 * value for value in burst["offsets_ps"]] for burst in bursts],
            runs=[burst["runs"] for burst in bursts],
            spacing=1e-12 * data["spacing_ps"], threshold=1e-3 * data["sampler_offset_mv"],
            ui=1e-12 * data["ui_ps"])
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing}") from None


def load_trim(path=CASE):
    """Trim table of a case file, the delay of each code in seconds against code 16."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "trim_delays_ps" not in data:
        raise ValueError(f"{path}: no trim_delays_ps")
    delays = 1e-12 * np.asarray(data["trim_delays_ps"], dtype=float)
    if delays.shape != (votes.TRIM_CODES,) or not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise ValueError(f"{path}: trim_delays_ps needs {votes.TRIM_CODES} finite delays rising with code")
    return delays


def write_pattern(path, found):
    """Pattern file of the testbench: bursts, bits and each bit's boundary offset in fs."""
    lines = [str(len(found.bits))]
    for bits, offsets in zip(found.bits, found.offsets):
        lines.append(str(len(bits)))
        for bit, offset in zip(bits, offsets):
            lines.append(f"{bit} {int(round(offset * 1e15)) if np.isfinite(offset) else 0}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_trim(path, delays):
    """Trim table of the testbench, the delay of each code in fs."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (votes.TRIM_CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"a trim table needs {votes.TRIM_CODES} finite delays")
    pathlib.Path(path).write_text("\n".join(str(int(round(value * 1e15))) for value in delays) + "\n")


def votes_per_burst(found):
    """Votes the logic counts in an average burst, half the counted boundaries being A to B."""
    return max(found.counted().size / len(found.bits) / 2, 0.5)


def bursts_for(found, windows):
    return int(math.ceil(1.5 * windows * WINDOW_VOTES / votes_per_burst(found))) + 8


def trim_control(value=16, override=False, hold=False):
    return (value & 0x1f) | (TRIM_OVERRIDE if override else 0) | (bringup.TRIM_HOLD if hold else 0)


def simulate(vvp, folder, name, found, delays, events, stop_ns, seed=SEED, windows=0, jitter=JITTER):
    """One testbench run with the code overridden, the rings at 4 GHz and the pattern's edge bits.

    The code is overridden because the trim loop needs no bring-up, and every code runs the
    rings at 4 GHz, the rate that data holds the main ring at.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_pattern(folder / f"{name}_pattern.txt", found)
    write_trim(folder / f"{name}_trim.txt", delays)
    flat = np.full(CODES, 4e9)
    plusargs = [f"+pattern={name}_pattern.txt", f"+trim_table={name}_trim.txt", f"+jitter_seed={int(seed)}",
                f"+jitter_fs={int(round(jitter * 1e15))}", f"+stop_windows={int(windows)}"]
    events = [bringup.write(OVERRIDE_NS - 10, "control", bringup.CONTROL_OVERRIDE)] + list(events)
    return bringup.simulate(vvp, folder, name, flat, flat, events, stop_ns, plusargs=plusargs)


def training_events(found, start, windows, hold=False):
    """Trim forced to start, released, then the pattern's bursts until the windows are done."""
    count = bursts_for(found, windows)
    events = [bringup.write(OVERRIDE_NS, "trim_control", trim_control(start, override=True)),
              bringup.write(RELEASE_NS, "trim_control", trim_control(start, hold=hold)),
              bringup.pattern_bursts(FIRST_BURST_NS, count, BURST_PERIOD_NS)]
    stop_ns = FIRST_BURST_NS + (count + 4) * BURST_PERIOD_NS
    return events, stop_ns


def train_trim(offsets, trim_delays, folder, seed=SEED, start=16, windows=24, vvp=None):
    """Phase loop of rx_logic on repeated bursts of the model's pattern.

    offsets is a model.votes.Boundaries and trim_delays the delay of each trim code in
    seconds. Returns the final trim and the trim after every window, starting value first.
    """
    folder = pathlib.Path(folder)
    if vvp is None:
        vvp = bringup.compile_logic(folder)
    events, stop_ns = training_events(offsets, start, windows)
    run = simulate(vvp, folder, "training", offsets, trim_delays, events, stop_ns, seed, windows)
    if len(run["trims"]) < windows:
        raise LogicSimError(f"training closed {len(run['trims'])} of {windows} windows before the time limit")
    trace = [start] + [window.trim for window in run["trims"]]
    final = run["registers"][REGISTERS["trim"]]
    if final != trace[-1]:
        raise LogicSimError(f"the trim register reads {final}, the last window left {trace[-1]}")
    return final, trace


def trim_on_model(blocks, schedule, code, folder, seed=SEED, windows=24):
    """Trim that the logic's phase loop finds on the model's votes at a code.

    The votes come from the model's lane prediction at the mid trim, with the ck90 spacing
    and sampler offset that the block measurements found, and the trim table measured on
    transistors at the same corner. Returns the trim, the trace and the fractional code at
    which the votes balance on average.
    """
    if blocks.trim is None or blocks.spacing is None:
        raise ValueError("the block measurements hold no trim table or ck90 spacing")
    prediction = link.predict_lane(blocks, schedule, code)
    found = votes.from_prediction(prediction, schedule, blocks.spacing, blocks.sampler_offset)
    delays = [blocks.trim.delay(trim) for trim in range(votes.TRIM_CODES)]
    point = votes.balance_point(found.counted(), delays)
    final, trace = train_trim(found, delays, folder, seed=seed, windows=windows)
    return final, trace, point


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", default=str(CASE), help="vote offsets from benches/phase_offsets.py")
    parser.add_argument("--start", type=int, default=16)
    parser.add_argument("--windows", type=int, default=24)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "phase_loop")
    found = load_case(args.case)
    delays = load_trim(args.case)
    point = votes.balance_point(found.counted(), delays)
    print(f"phase_loop: {found.counted().size} counted boundaries, balance at trim {point:.2f} "
          "on the case's trim table", flush=True)
    final, trace = train_trim(found, delays, folder, args.seed, args.start, args.windows)
    print("phase_loop: trim by window " + " ".join(map(str, trace)))
    print(f"trim = {final}")
    print(f"balance_trim = {point:.3f}")


if __name__ == "__main__":
    try:
        main()
    except LogicSimError as error:
        print(f"phase_loop: {error}", file=sys.stderr)
        sys.exit(1)
