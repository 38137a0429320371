#!/usr/bin/env python3
"""Logic bench, loops closed around the ring model"""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bringup, phase_loop  # noqa: E402
from benches.bringup import (  # noqa: E402
    AFTER_CAL, IDEAL_COUNT, IDEAL_SUM, REGISTERS, START_NS, TARGET_HZ, WINDOW_NS,
    LogicSimError, bursts, dump, finish, frequencies_of, scale, status, write)
from benches.blocks import BOOST_CODES  # noqa: E402
from model import votes  # noqa: E402
from model.ring import RingCurve  # noqa: E402
from sim import cpu_time  # noqa: E402

# The boost register holds the host channel's code from reset
HOST_BOOST = BOOST_CODES["host"]

CURVE = ROOT / "tests" / "cases" / "ring_curve_tt.toml"
WORKERS = 2
MISMATCH = 0.045
TRACK_WINDOWS = 16
TOGGLE_WINDOWS = 8
FREQUENCY_BUDGET = 0.001
DRIFT_STEPS = 4
SUM_TOLERANCE = 2.0 / IDEAL_SUM
BURST_PERIOD_NS = 10
TRAIN_WINDOWS = 24
TRIM_TOLERANCE = 2
SCAN_WINDOWS = 3
SCAN_STEP_NS = 800


def base_curve():
    return RingCurve.from_file(CURVE)


def curve_step(curve):
    """Relative step from the code nearest 4 GHz to the next code up."""
    table = frequencies_of(curve)
    nearest = int(np.argmin(np.abs(table - TARGET_HZ)))
    if nearest + 1 >= table.size:
        raise ValueError("4 GHz is at the top code of the ring curve")
    step = table[nearest + 1] / table[nearest] - 1
    if not step > 0:
        raise ValueError(f"the ring curve does not rise at code {nearest}")
    return float(step)


def run_limit(windows):
    """Time limit of a run that ends a number of windows after cal_done."""
    return START_NS + (bringup.BRINGUP_WINDOWS + windows + 8) * WINDOW_NS


def result(name, passed, detail, calibration_failure=False):
    return {"name": name, "passed": bool(passed), "detail": detail,
            "calibration_failure": calibration_failure}


def summary(run):
    """Code, target, step and status bits at the end of a run."""
    registers = run["registers"]
    found = {name: registers[REGISTERS[name]] for name in ("code", "target", "step")}
    found.update(status(registers))
    return found


def cal_time(run):
    times = run["flags"].get("cal_done")
    return times[0] if times else None


def tracking_windows(run):
    return [window for window in run["windows"] if window.state == "track"]


def toggles(codes, within=TOGGLE_WINDOWS):
    """Returns to a code left no more than `within` windows before (A to B to A)."""
    runs = []
    for code in codes:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    return [(runs[index - 1][0], runs[index][0]) for index in range(1, len(runs) - 1)
            if runs[index + 1][0] == runs[index - 1][0] and runs[index][1] <= within]


def main_error(curve, code, factor=1.0):
    """Relative error of a ring from 4 GHz at a code."""
    return float(curve.frequency(code)) * factor / TARGET_HZ - 1.0


def nearest_error(curve, factor=1.0):
    """Smallest error from 4 GHz that any code reaches."""
    return float(np.min(np.abs(curve.table() * factor / TARGET_HZ - 1.0)))


def expected_target(main, replica, code):
    """Replica target that the loop should store at a code, in counts of a four-window sum."""
    return IDEAL_SUM * (float(replica.frequency(code)) - float(main.frequency(code))) / TARGET_HZ \
        + IDEAL_SUM


def check_bringup(found, main, replica, label):
    """Problems of a finished bring-up against the ring model."""
    problems = []
    if not found["cal_done"] or found["cal_fail"]:
        problems.append(f"{label}: cal_done {found['cal_done']}, cal_fail {found['cal_fail']}")
        return problems
    error = abs(main_error(main, found["code"]))
    best = nearest_error(main)
    if error > best + SUM_TOLERANCE:
        problems.append(f"{label}: main ring {100 * error:.3f}% from 4 GHz at code {found['code']}, "
                        f"code {main.nearest_code(TARGET_HZ)} reaches {100 * best:.3f}%")
    target = expected_target(main, replica, found["code"])
    if abs(found["target"] - target) > 4:
        problems.append(f"{label}: target {found['target']}, the model gives {target:.1f}")
    return problems


def plot_trace(windows, path, trims=None):
    """Code and window count against window number, and the trim against trim window beside them."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    numbers = [window.number for window in windows]
    if trims:
        figure, (code_axis, trim_axis) = plt.subplots(1, 2, figsize=(10, 4), dpi=100,
                                                      gridspec_kw={"width_ratios": [3, 2]})
    else:
        figure, code_axis = plt.subplots(figsize=(6, 4), dpi=100)
    code_axis.step(numbers, [window.code for window in windows], where="post", color="tab:blue")
    code_axis.set_xlabel("window")
    code_axis.set_ylabel("DAC code", color="tab:blue")
    count_axis = code_axis.twinx()
    for ring, colour in (("main", "tab:orange"), ("replica", "tab:green")):
        chosen = [window for window in windows if window.main == (ring == "main")]
        count_axis.plot([window.number for window in chosen], [window.count for window in chosen],
                        "o", markersize=3, color=colour, label=f"{ring} ring count")
    count_axis.axhline(IDEAL_COUNT, color="grey", linestyle="--", linewidth=0.8)
    count_axis.set_ylabel("count per window")
    count_axis.legend(loc="lower right", fontsize=8)
    code_axis.set_title("Bring-up and tracking, nominal rings")
    if trims:
        balance = trims.get("balance")
        for label, trace in trims["traces"].items():
            trim_axis.step(range(len(trace)), trace, where="post", label=label)
        if balance is not None:
            trim_axis.axhline(balance, color="grey", linestyle="--", linewidth=0.8,
                              label=f"balance {balance:.1f}")
        trim_axis.set_ylim(-1, 32)
        trim_axis.set_xlabel("trim window (256 votes)")
        trim_axis.set_ylabel("phase trim code")
        trim_axis.set_title("Phase trim, model votes at tt")
        trim_axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # keep the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)


# Cases

def case_nominal(vvp, folder):
    curve = base_curve()
    events = [finish(TRACK_WINDOWS * WINDOW_NS, AFTER_CAL)]
    run = bringup.simulate(vvp, folder, "nominal", curve, curve, events, run_limit(TRACK_WINDOWS))
    found = summary(run)
    problems = check_bringup(found, curve, curve, "bring-up")
    nearest = curve.nearest_code(TARGET_HZ)
    if abs(found["code"] - nearest) > 1:
        problems.append(f"code {found['code']} is more than one from the nearest code {nearest}")
    codes = {window.code for window in tracking_windows(run)}
    if codes != {found["code"]}:
        problems.append(f"tracking moved the code: {sorted(codes)}")
    detail = (f"code {found['code']} (nearest {nearest}), target {found['target']}, "
              f"step {found['step']}, {len(run['windows'])} windows")
    return dict(result("nominal", not problems, "; ".join(problems) or detail), windows=run["windows"])


def case_mismatch(vvp, folder, factor, name):
    replica = base_curve()
    main = replica.scaled(factor)
    events = [finish(TRACK_WINDOWS * WINDOW_NS, AFTER_CAL)]
    run = bringup.simulate(vvp, folder, name, main, replica, events, run_limit(TRACK_WINDOWS))
    found = summary(run)
    problems = check_bringup(found, main, replica, "bring-up")
    codes = [window.code for window in tracking_windows(run)]
    if set(codes) != {found["code"]}:
        problems.append(f"tracking moved the code: {sorted(set(codes))}")
    detail = (f"code {found['code']}, main {100 * main_error(main, found['code']):+.3f}% "
              f"(nearest code {main.nearest_code(TARGET_HZ)}), target {found['target']}")
    return result(name, not problems, "; ".join(problems) or detail)


def case_backwards_step(vvp, folder):
    curve = base_curve()
    table = curve.table()
    step = curve_step(table)

    # set the code above the nearest half a step below it
    edited = int(np.argmin(np.abs(table - TARGET_HZ))) + 1
    table[edited] = table[edited - 1] * (1 - step / 2)
    events = [finish(TRACK_WINDOWS * WINDOW_NS, AFTER_CAL)]
    run = bringup.simulate(vvp, folder, "backwards_step", table, table, events,
                           run_limit(TRACK_WINDOWS))
    found = summary(run)
    problems = []
    if not found["cal_done"] or found["cal_fail"]:
        problems.append(f"cal_done {found['cal_done']}, cal_fail {found['cal_fail']}")
    else:
        errors = np.abs(table / TARGET_HZ - 1)
        if errors[found["code"]] > errors.min() + SUM_TOLERANCE:
            problems.append(f"code {found['code']} is {100 * errors[found['code']]:.3f}% off, "
                            f"code {int(np.argmin(errors))} reaches {100 * errors.min():.3f}%")
    codes = [window.code for window in tracking_windows(run)]
    if toggles(codes) or len(set(codes)) > 1:
        problems.append(f"tracking moved the code: {codes}")
    normal = IDEAL_SUM * step
    if found["step"] < max(4, normal / 2):
        problems.append(f"step {found['step']} counts taken across the backwards step "
                        f"(a normal step is {normal:.1f})")
    detail = (f"code {edited} set {50 * step:.3f}% below code {edited - 1}; code {found['code']}, "
              f"step {found['step']} counts (a normal step is {normal:.1f})")
    return result("backwards_step", not problems, "; ".join(problems) or detail)


def case_burst_in_window(vvp, folder):
    curve = base_curve()
    quiet = bringup.simulate(vvp, folder, "quiet", curve, curve, [], run_limit(0), stop_on_flag=True)

    # place one train in a search window and one in a centre window
    search_window = next(window for window in quiet["windows"] if window.state == "search")
    target_window = next(window for window in quiet["windows"] if window.state == "centre")
    events = [bursts(search_window.time_ns + 500, 60, BURST_PERIOD_NS),
              bursts(target_window.time_ns - 2000, 60, BURST_PERIOD_NS)]
    busy = bringup.simulate(vvp, folder, "burst_in_window", curve, curve, events, run_limit(0),
                            stop_on_flag=True)
    before, after = summary(quiet), summary(busy)
    dirty = [window for window in busy["windows"] if window.dirty]
    dirty_main = [window for window in dirty if window.main]
    problems = []
    if not dirty_main:
        problems.append("no main-ring window was flagged as carrying data")
    if len(busy["windows"]) < len(quiet["windows"]) + len(dirty_main):
        problems.append(f"{len(dirty_main)} windows with data but only "
                        f"{len(busy['windows']) - len(quiet['windows'])} more windows than without")
    if after["code"] != before["code"] or not after["cal_done"]:
        problems.append(f"code {after['code']} with bursts, {before['code']} without")
    if abs(after["target"] - before["target"]) > 2:
        problems.append(f"target {after['target']} with bursts, {before['target']} without")
    detail = (f"{len(dirty_main)} windows discarded, code {after['code']} as without bursts, "
              f"target {after['target']} against {before['target']}")
    return result("burst_in_window", not problems, "; ".join(problems) or detail)


def case_unreachable(vvp, folder):
    curve = base_curve()
    slow = curve.scaled(0.97 * TARGET_HZ / float(curve.frequency(1023)))
    run = bringup.simulate(vvp, folder, "unreachable", slow, slow, [], run_limit(0),
                           stop_on_flag=True)
    found = summary(run)
    flagged = found["cal_fail"] and not found["cal_done"]
    detail = (f"top code at {float(slow.frequency(1023)) / 1e9:.3f} GHz: cal_fail {found['cal_fail']}, "
              f"cal_done {found['cal_done']}, code {found['code']}, "
              f"{len(run['windows'])} windows")
    return result("unreachable", flagged, detail, calibration_failure=flagged)


def case_bringup_timeout(vvp, folder):
    curve = base_curve()
    timeout = 12
    events = [write(100, "bringup_timeout", timeout),
              bursts(200, int((timeout + 4) * WINDOW_NS / BURST_PERIOD_NS), BURST_PERIOD_NS)]
    run = bringup.simulate(vvp, folder, "bringup_timeout", curve, curve, events,
                           START_NS + (timeout + 6) * WINDOW_NS, stop_on_flag=True)
    found = summary(run)
    flagged = found["cal_fail"] and not found["cal_done"]
    windows = len(run["windows"])
    problems = [] if flagged else [f"cal_fail {found['cal_fail']}, cal_done {found['cal_done']}"]
    if flagged and windows != timeout:
        problems.append(f"cal_fail after {windows} windows, the time-out is {timeout}")
    detail = f"line busy through bring-up: cal_fail after {windows} windows"
    return result("bringup_timeout", not problems, "; ".join(problems) or detail,
                  calibration_failure=flagged)


def drift_profile(depth, windows):
    """Common factor of both rings: down by depth over `windows` windows, then back."""
    profile = []
    for index in range(2 * windows + 1):
        leg = index if index <= windows else 2 * windows - index
        profile.append((8 + index, 1.0 - depth * leg / windows))
    return profile


def case_drift(vvp, folder):
    curve = base_curve()
    depth, windows = DRIFT_STEPS * curve_step(curve), 96
    profile = drift_profile(depth, windows)
    events = [scale(number * WINDOW_NS, factor, factor, AFTER_CAL) for number, factor in profile]
    length = profile[-1][0] + 8
    events.append(finish(length * WINDOW_NS, AFTER_CAL))
    run = bringup.simulate(vvp, folder, "drift", curve, curve, events, run_limit(length))
    found = summary(run)
    problems = check_bringup(found, curve, curve, "bring-up")
    start = cal_time(run)
    track = tracking_windows(run)
    codes = [window.code for window in track]
    if toggles(codes):
        problems.append(f"code toggles {toggles(codes)}")

    # take the main ring error at the held code with the factor at each window middle
    worst = 0.0
    times = np.array([start + number * WINDOW_NS for number, _ in profile])
    factors = np.array([factor for _, factor in profile])
    for window in track[4:]:
        middle = window.time_ns - WINDOW_NS / 2
        index = np.searchsorted(times, middle, side="right") - 1
        factor = factors[index] if index >= 0 else 1.0
        worst = max(worst, abs(main_error(curve, window.code, factor)))
    if worst > FREQUENCY_BUDGET:
        problems.append(f"main ring {100 * worst:.3f}% from 4 GHz, budget {100 * FREQUENCY_BUDGET}%")
    moves = sum(1 for index in range(1, len(codes)) if codes[index] != codes[index - 1])
    if moves < DRIFT_STEPS:
        problems.append(f"only {moves} code moves for a drift of {DRIFT_STEPS} steps ({100 * depth:.3f}%)")
    detail = (f"{100 * depth:.3f}% ({DRIFT_STEPS} steps) down and back over {2 * windows} windows: "
              f"{moves} code moves, "
              f"codes {min(codes)} to {max(codes)}, worst main error {100 * worst:.3f}%")
    return result("drift", not problems, "; ".join(problems) or detail)


def case_retrim_traffic(vvp, folder):
    curve = base_curve()
    timeout = 10
    events = [write(100, "retrim_timeout", timeout),
              bursts(4 * WINDOW_NS, int((timeout + 6) * WINDOW_NS / BURST_PERIOD_NS),
                     BURST_PERIOD_NS, AFTER_CAL),
              dump(5 * WINDOW_NS, AFTER_CAL),
              write(6 * WINDOW_NS, "control", bringup.CONTROL_RETRIM, AFTER_CAL),
              finish((timeout + 12) * WINDOW_NS, AFTER_CAL)]
    run = bringup.simulate(vvp, folder, "retrim_traffic", curve, curve, events,
                           run_limit(timeout + 12))
    found = summary(run)
    if len(run["dumps"]) != 2:
        return result("retrim_traffic", False, "bring-up did not finish before the time limit")
    before = summary({"registers": run["dumps"][0]["registers"]})
    problems = []
    if not found["retrim_failed"]:
        problems.append("retrim_failed not set")
    if found["cal_fail"] or not found["cal_done"]:
        problems.append(f"cal_fail {found['cal_fail']}, cal_done {found['cal_done']}")
    for name in ("code", "target", "step"):
        if found[name] != before[name]:
            problems.append(f"{name} {found[name]} after the retrim, {before[name]} before")
    retrim = [window for window in run["windows"] if window.retrim]
    if any(not window.dirty for window in retrim):
        problems.append("a retrim window saw no data under traffic")
    detail = (f"retrim timed out after {len(retrim)} windows with data, code {found['code']} and "
              f"target {found['target']} restored, retrim_failed set, cal_fail low")
    return result("retrim_traffic", not problems, "; ".join(problems) or detail)


def case_retrim_quiet(vvp, folder):
    replica = base_curve()
    shift = 1.004
    main = replica.scaled(shift)
    events = [scale(2 * WINDOW_NS, shift, 1.0, AFTER_CAL),
              dump(7 * WINDOW_NS, AFTER_CAL),
              write(8 * WINDOW_NS, "control", bringup.CONTROL_RETRIM, AFTER_CAL),
              finish(40 * WINDOW_NS, AFTER_CAL)]
    run = bringup.simulate(vvp, folder, "retrim_quiet", replica, replica, events, run_limit(40))
    found = summary(run)
    if len(run["dumps"]) != 2:
        return result("retrim_quiet", False, "bring-up did not finish before the time limit")
    before = summary({"registers": run["dumps"][0]["registers"]})
    problems = []
    if found["retrim_failed"] or found["retrim_busy"]:
        problems.append(f"retrim_failed {found['retrim_failed']}, busy {found['retrim_busy']}")
    walk = [window.code for window in run["windows"]
            if window.retrim and window.state == "walk" and window.used]
    jumps = [abs(second - first) for first, second in zip(walk, walk[1:])]
    if not walk or any(jump != 1 for jump in jumps):
        problems.append(f"retrim walk codes {walk}")
    problems += check_bringup(found, main, replica, "retrim")
    if found["target"] == before["target"]:
        problems.append("the target did not change")
    after = [window.code for window in run["windows"]
             if window.state == "track" and window.time_ns > run["dumps"][0]["time_ns"]]
    if toggles(after):
        problems.append(f"code toggles {toggles(after)}")
    detail = (f"main ring {100 * (shift - 1):+.1f}%: walk {walk}, code {before['code']} to "
              f"{found['code']} (nearest {main.nearest_code(TARGET_HZ)}), "
              f"target {before['target']} to {found['target']}")
    return result("retrim_quiet", not problems, "; ".join(problems) or detail)


def case_registers(vvp, folder):
    curve = base_curve()
    writes = {"override_code": 700, "end_run": 3, "bringup_timeout": 50, "retrim_timeout": 20,
              "boost": 0x6}
    expected = {"override_code": 700, "end_run": 8, "bringup_timeout": 50, "retrim_timeout": 20,
                "code": 700, "control": 1, "boost": 2}
    events = [dump(50)]
    events += [write(100 + 10 * index, name, value) for index, (name, value) in enumerate(writes.items())]
    events += [write(200, "control", bringup.CONTROL_OVERRIDE), finish(3000)]
    run = bringup.simulate(vvp, folder, "registers", curve, curve, events, 4000)
    registers = run["registers"]
    problems = [f"{name} reads {registers[REGISTERS[name]]}, expected {value}"
                for name, value in expected.items() if registers[REGISTERS[name]] != value]
    if not run["dumps"]:
        problems.append("no register dump before the writes")
    elif run["dumps"][0]["registers"].get(REGISTERS["boost"]) != HOST_BOOST:
        problems.append(f"boost reads {run['dumps'][0]['registers'].get(REGISTERS['boost'])} after reset, "
                        f"expected the host channel's code {HOST_BOOST}")
    flags = status(registers)
    if flags["cal_done"] or flags["cal_fail"]:
        problems.append(f"override shows cal_done {flags['cal_done']}, cal_fail {flags['cal_fail']}")
    unused = [address for address in range(32)
              if address not in REGISTERS.values() and registers[address] != 0]
    if unused:
        problems.append(f"unmapped addresses read non-zero: {unused}")
    detail = ("read-back, boost from reset at the host channel's code and kept to two bits, "
              "end_run clamped to 8, override code on the DAC")
    return result("registers", not problems, "; ".join(problems) or detail)


# Phase trim cases, closed around the model's votes at tt

def phase_case():
    found = phase_loop.load_case()
    delays = phase_loop.load_trim()
    return found, delays, votes.balance_point(found.counted(), delays)


def case_trim_converges(vvp, folder, start, name):
    found, delays, balance = phase_case()
    events, stop_ns = phase_loop.training_events(found, start, TRAIN_WINDOWS)
    run = phase_loop.simulate(vvp, folder, name, found, delays, events, stop_ns, windows=TRAIN_WINDOWS)
    trace = [start] + [window.trim for window in run["trims"]]
    final = run["registers"][REGISTERS["trim"]]
    problems = []
    if len(run["trims"]) < TRAIN_WINDOWS:
        problems.append(f"{len(run['trims'])} of {TRAIN_WINDOWS} windows closed")
    if abs(final - balance) > TRIM_TOLERANCE:
        problems.append(f"trim {final}, the balance is at {balance:.2f}")
    if final != trace[-1]:
        problems.append(f"the trim register reads {final}, the last window left {trace[-1]}")
    steps = [abs(second - first) for first, second in zip(trace, trace[1:])]
    if any(step > 1 for step in steps):
        problems.append(f"a window moved the trim by more than one: {trace}")
    detail = f"trim {start} to {final} (balance {balance:.2f}): {' '.join(map(str, trace))}"
    return dict(result(name, not problems, "; ".join(problems) or detail), trace=trace, balance=balance)


def long_runs_pattern(bursts=2, bits=64, offset=-20e-12, single=4e-12):
    """Bursts of runs of two to five bits and a few one-bit runs.

    Every boundary after a long run sits far before its edge sample, so those votes would all
    be late. The boundaries after one-bit runs are a little early and a little late in turn,
    counted separately on even and odd bits because the edge sampler sees only one of the two.
    """
    pattern = [2, 3, 1, 4, 2, 5, 3, 2, 1, 3, 4, 2, 3, 5, 2, 1, 4, 3, 2, 1]
    found_bits, found_offsets = [], []
    for burst in range(bursts):
        level, values, offsets, signs = 1, [], [], [1, 1]
        runs = pattern[burst % len(pattern):] + pattern[:burst % len(pattern)]
        while len(values) < bits:
            for run in runs:
                values += [level] * run
                if run == 1:
                    parity = (len(values) - 1) % 2
                    offsets += [single * signs[parity]]
                    signs[parity] = -signs[parity]
                else:
                    offsets += [np.nan] * (run - 1) + [offset]
                level ^= 1
        values, offsets = values[:bits], offsets[:bits]
        offsets[-1] = np.nan

        # leave the last one-bit run of an odd class to the jitter
        for parity in (0, 1):
            singles = [index for index in range(parity, bits - 1, 2)
                       if values[index] != values[index + 1] and (index == 0 or values[index - 1] != values[index])]
            if len(singles) % 2:
                offsets[singles[-1]] = 0.0
        found_bits.append(values)
        found_offsets.append(offsets)
    return votes.Boundaries(bits=found_bits, offsets=found_offsets,
                            runs=[votes.runs_of(values) for values in found_bits],
                            spacing=votes.UI / 2, threshold=0.0)


def case_trim_long_runs(vvp, folder):
    found = long_runs_pattern()
    delays = phase_loop.load_trim()
    windows = 3
    events, stop_ns = phase_loop.training_events(found, 16, windows)
    run = phase_loop.simulate(vvp, folder, "trim_long_runs", found, delays, events, stop_ns, windows=windows)
    trims = run["trims"]
    problems = []
    if len(trims) < windows:
        problems.append(f"{len(trims)} of {windows} windows closed")
    moved = sorted({window.trim for window in trims} - {16})
    if moved:
        problems.append(f"the trim moved to {moved}")
    unbalanced = [window.late - window.early for window in trims if abs(window.late - window.early) > 32]
    if unbalanced:
        problems.append(f"late minus early {unbalanced} beyond 32")
    detail = (f"{found.counted().size} one-bit runs against "
              f"{sum(len(bits) for bits in found.bits) - found.counted().size} other bits; "
              f"late minus early by window {[window.late - window.early for window in trims]}, trim held at 16")
    return result("trim_long_runs", not problems, "; ".join(problems) or detail)


def case_trim_hold_override(vvp, folder):
    found, delays, balance = phase_case()
    first = phase_loop.FIRST_BURST_NS
    hold_ns, release_ns = first + 1000, first + 2000
    tail = 20
    count = phase_loop.bursts_for(found, tail) + 200
    control = phase_loop.trim_control
    events = [bringup.write(phase_loop.OVERRIDE_NS, "trim_control", control(4, override=True)),
              bringup.pattern_bursts(first, count, phase_loop.BURST_PERIOD_NS),
              dump(hold_ns - 100),
              bringup.write(hold_ns, "trim_control", control(4, hold=True)),
              dump(release_ns - 100),
              bringup.write(release_ns, "trim_control", control(4))]
    stop_ns = first + (count + 4) * phase_loop.BURST_PERIOD_NS
    run = phase_loop.simulate(vvp, folder, "trim_hold_override", found, delays, events, stop_ns)
    problems = []
    if len(run["dumps"]) < 3:
        return result("trim_hold_override", False, "the run ended before its register reads")
    overridden, held = (reading["registers"] for reading in run["dumps"][:2])
    if overridden[REGISTERS["trim"]] != 4 or overridden[REGISTERS["trim_control"]] != control(4, override=True):
        problems.append(f"under override trim reads {overridden[REGISTERS['trim']]}, "
                        f"trim_control {overridden[REGISTERS['trim_control']]:#x}")
    if held[REGISTERS["trim"]] != 4 or held[REGISTERS["trim_control"]] != control(4, hold=True):
        problems.append(f"under hold trim reads {held[REGISTERS['trim']]}, "
                        f"trim_control {held[REGISTERS['trim_control']]:#x}")
    before = [window for window in run["trims"] if window.time_ns < release_ns]
    after = [window for window in run["trims"] if window.time_ns > release_ns]
    if len(before) < 6 or any(window.trim != 4 for window in before):
        problems.append(f"trim before release {[window.trim for window in before]}")
    if any(abs(window.late - window.early) <= 32 for window in before):
        problems.append("a window before release did not call for a step, so the hold was not tested")
    final = run["registers"][REGISTERS["trim"]]
    if not after or abs(final - balance) > TRIM_TOLERANCE:
        problems.append(f"trim {final} after release, the balance is at {balance:.2f}")
    detail = (f"override 4: {sum(w.time_ns < hold_ns for w in before)} windows at 4, hold: "
              f"{sum(w.time_ns > hold_ns for w in before)} windows at 4 with late minus early "
              f"{before[-1].late - before[-1].early if before else 'none'}, released: trim {final} "
              f"(balance {balance:.2f}), late {run['registers'][REGISTERS['late_votes']]} and early "
              f"{run['registers'][REGISTERS['early_votes']]} in the last window")
    return result("trim_hold_override", not problems, "; ".join(problems) or detail)


def case_crossing_scan(vvp, folder):
    found, delays, balance = phase_case()
    control = phase_loop.trim_control
    codes = range(votes.TRIM_CODES)
    first = phase_loop.FIRST_BURST_NS
    count = (len(codes) * SCAN_STEP_NS) // phase_loop.BURST_PERIOD_NS + 10
    events = [bringup.pattern_bursts(first, count, phase_loop.BURST_PERIOD_NS)]
    events += [bringup.write(first + index * SCAN_STEP_NS, "trim_control", control(code, override=True))
               for index, code in enumerate(codes)]
    stop_ns = first + (count + 4) * phase_loop.BURST_PERIOD_NS
    run = phase_loop.simulate(vvp, folder, "crossing_scan", found, delays, events, stop_ns)

    # take the windows that closed at each code after its first, which may hold the change
    measured, counts, problems = [], [], []
    for index, code in enumerate(codes):
        begin = first + index * SCAN_STEP_NS
        windows = [window for window in run["trims"]
                   if begin < window.time_ns <= begin + SCAN_STEP_NS and window.trim == code][1:]
        if not windows:
            problems.append(f"no whole window at code {code}")
            measured.append(np.nan)
            counts.append(0)
            continue
        late = sum(window.late for window in windows)
        early = sum(window.early for window in windows)
        measured.append((late - early) / (late + early))
        counts.append(late + early)
    measured, counts = np.array(measured), np.array(counts)
    expected = votes.balance(found.counted(), delays)
    if not problems:
        # allow a fall of two standard errors of the vote counts
        error = np.sqrt(np.maximum(1 - measured ** 2, 1 / counts) / counts)
        backwards = [(code, round(float(measured[code] - measured[code - 1]), 3)) for code in codes[1:]
                     if measured[code] < measured[code - 1] - 2 * np.hypot(error[code], error[code - 1])]
        if backwards:
            problems.append(f"the balance falls from one code to the next at {backwards}")
        above = int(np.argmax(measured > 0)) if np.any(measured > 0) else len(measured)
        if abs(above - 0.5 - balance) > TRIM_TOLERANCE:
            problems.append(f"the balance turns late at code {above} of 0 to 31 (32 for never), "
                            f"the model's votes put the change at {balance:.2f}")
    scan = " ".join(f"{value:+.2f}" for value in measured)
    falls = int(np.sum(np.diff(measured) < 0))
    detail = (f"late minus early over votes, codes 0 to 31: {scan}; {falls} small falls within the "
              f"count noise; largest difference from the model's expectation "
              f"{np.nanmax(np.abs(measured - expected)):.2f}")
    return dict(result("crossing_scan", not problems, "; ".join(problems) or detail),
                scan=[float(value) for value in measured])


def case_burst_while_training(vvp, folder):
    found, delays, balance = phase_case()
    windows = 12
    events, stop_ns = phase_loop.training_events(found, 0, windows)
    run = phase_loop.simulate(vvp, folder, "burst_while_training", found, delays, events, stop_ns,
                              windows=windows)
    registers = run["registers"]
    trace = [window.trim for window in run["trims"]]
    sent = int((run["end"] - 100 - phase_loop.FIRST_BURST_NS) // phase_loop.BURST_PERIOD_NS)
    problems = []
    if len(set(trace)) < windows // 2:
        problems.append(f"the trim hardly moved: {trace}")
    if registers[REGISTERS["error_count"]] != 0:
        problems.append(f"{registers[REGISTERS['error_count']]} PRBS errors")
    if registers[REGISTERS["burst_count"]] < sent - 2:
        problems.append(f"{registers[REGISTERS['burst_count']]} bursts checked of about {sent} sent")
    detail = (f"trim {' '.join(map(str, trace))} over {len(trace)} windows, "
              f"{registers[REGISTERS['burst_count']]} bursts checked of about {sent} sent, "
              f"{registers[REGISTERS['error_count']]} PRBS errors")
    return result("burst_while_training", not problems, "; ".join(problems) or detail)


CASES = {
    "nominal": case_nominal,
    "main_slow": lambda vvp, folder: case_mismatch(vvp, folder, 1 - MISMATCH, "main_slow"),
    "main_fast": lambda vvp, folder: case_mismatch(vvp, folder, 1 + MISMATCH, "main_fast"),
    "backwards_step": case_backwards_step,
    "burst_in_window": case_burst_in_window,
    "unreachable": case_unreachable,
    "bringup_timeout": case_bringup_timeout,
    "drift": case_drift,
    "retrim_traffic": case_retrim_traffic,
    "retrim_quiet": case_retrim_quiet,
    "registers": case_registers,
    "trim_from_bottom": lambda vvp, folder: case_trim_converges(vvp, folder, 0, "trim_from_bottom"),
    "trim_from_top": lambda vvp, folder: case_trim_converges(vvp, folder, 31, "trim_from_top"),
    "trim_long_runs": case_trim_long_runs,
    "trim_hold_override": case_trim_hold_override,
    "crossing_scan": case_crossing_scan,
    "burst_while_training": case_burst_while_training,
}


def run_case(name, vvp, folder):
    """One case in its own folder; a simulation that cannot run is reported, not raised."""
    case_folder = pathlib.Path(folder) / name
    case_folder.mkdir(parents=True, exist_ok=True)
    try:
        return CASES[name](vvp, case_folder)
    except (LogicSimError, ValueError, OSError, StopIteration) as error:
        outcome = result(name, False, f"could not run: {error}")
        outcome["error"] = True
        return outcome


def data_cases(folder):
    """Data-path cases, one failing case when their bench is missing, breaks or returns garble."""
    try:
        from benches.logic_data import run_cases
    except ImportError as error:
        return [dict(result("logic_data", False, f"benches/logic_data.py cannot be imported: {error}"),
                     error=True)]
    try:
        outcomes = run_cases(folder)
    except Exception as error:  # noqa: BLE001 - any crash of that bench is one failing case
        return [dict(result("logic_data", False, f"run_cases raised {type(error).__name__}: {error}"),
                     error=True)]
    well_formed = isinstance(outcomes, list) and outcomes and all(
        isinstance(outcome, dict) and isinstance(outcome.get("name"), str)
        and isinstance(outcome.get("passed"), bool) and isinstance(outcome.get("detail"), str)
        for outcome in outcomes)
    if not well_formed:
        return [dict(result("logic_data", False, f"run_cases returned {outcomes!r:.200}"), error=True)]

    # a case that reports it could not run stops the bench as a failed simulation
    return [dict(outcome, error=outcome.get("error") or outcome["detail"].startswith("could not run"))
            for outcome in outcomes]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the training trace here as well")
    parser.add_argument("--only", help="comma-separated cases of this bench (debug only)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    names = args.only.split(",") if args.only else list(CASES)
    print(f"logic: Icarus build in {folder}", flush=True)
    try:
        vvp = bringup.compile_logic(folder / "control")
    except LogicSimError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    # run the control cases on two workers
    outcomes = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_case, name, vvp, folder / "control"): name
                   for name in names}
        for future in concurrent.futures.as_completed(futures):
            outcome = future.result()
            outcomes.append(outcome)
            print(f"logic: {'pass' if outcome['passed'] else 'FAIL'} {outcome['name']}: "
                  f"{outcome['detail']}", flush=True)

    # draw the bring-up beside the trim from either end
    by_name = {outcome["name"]: outcome for outcome in outcomes}
    if "windows" in by_name.get("nominal", {}):
        trims = {"traces": {f"from {by_name[name]['trace'][0]}": by_name[name]["trace"]
                            for name in ("trim_from_bottom", "trim_from_top") if "trace" in by_name.get(name, {})}}
        trims["balance"] = next((by_name[name]["balance"] for name in ("trim_from_bottom", "trim_from_top")
                                 if "balance" in by_name.get(name, {})), None)
        for path in [folder / "training_trace.png"] + ([pathlib.Path(args.plot)] if args.plot else []):
            plot_trace(by_name["nominal"]["windows"], path, trims if trims["traces"] else None)

    # add the data-path cases
    if not args.only:
        for outcome in data_cases(folder / "data"):
            outcomes.append(outcome)
            print(f"logic: {'pass' if outcome['passed'] else 'FAIL'} {outcome['name']}: "
                  f"{outcome['detail']}", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {time.time() - started:.0f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s CPU in simulators and workers", flush=True)
    print(f"cases = {len(outcomes)}")
    print(f"failures = {sum(not outcome['passed'] for outcome in outcomes)}")
    print(f"calibration_failures_flagged = "
          f"{sum(bool(outcome.get('calibration_failure')) for outcome in outcomes)}")
    print(f"cpu_minutes = {cpu_time.process_minutes():.3f}")
    if any(outcome.get("error") for outcome in outcomes):
        print("logic: a simulation could not run", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
