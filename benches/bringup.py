#!/usr/bin/env python3
"""Logic bring-up on ring curves"""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ring import RingCurve  # noqa: E402

RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "logic_tb" / "rx_logic_tb.sv"
CODES = 1024
DIVIDER = 8
WINDOW_CYCLES = 2048
REFERENCE_HZ = 500e6
WINDOW_NS = WINDOW_CYCLES / REFERENCE_HZ * 1e9
IDEAL_COUNT = WINDOW_CYCLES
IDEAL_SUM = 4 * IDEAL_COUNT
TARGET_HZ = 4e9
START_NS = 1000.0
BRINGUP_WINDOWS = 64
FLOOR_HZ = 1e8
SIMULATION_TIMEOUT = 900

REGISTERS = {
    "control": 0x00, "status": 0x01, "override_code": 0x02, "code": 0x03, "target": 0x04,
    "step": 0x05, "end_run": 0x06, "bringup_timeout": 0x07, "retrim_timeout": 0x08,
    "main_count": 0x09, "replica_count": 0x0a, "windows": 0x0b, "boost": 0x0c,
    "trim_control": 0x0d, "trim": 0x0e, "trim_windows": 0x0f,
    "burst_errors": 0x10, "error_count": 0x11, "burst_count": 0x12,
    "drops": 0x13, "repeats": 0x14, "prbs_word": 0x15,
    "late_votes": 0x16, "early_votes": 0x17,
}
STATUS_BITS = {
    "cal_done": 0, "cal_fail": 1, "retrim_failed": 2, "retrim_busy": 3,
    "tracking": 4, "burst_valid": 5, "code_limit": 6, "window_dirty": 7,
}
CONTROL_OVERRIDE = 0x1
CONTROL_RETRIM = 0x2
TRIM_OVERRIDE = 0x20
TRIM_HOLD = 0x40

# FLL states in the order of their enumeration in rtl/fll.sv
STATES = ["idle", "search", "walk", "below", "centre", "above", "choose", "track"]
MAIN_STATES = {"search", "walk", "below", "centre", "above"}

ABSOLUTE, AFTER_CAL = 0, 1
SCALE, BURSTS, WRITE, FINISH, DUMP, PATTERN = 0, 1, 2, 3, 4, 5


class LogicSimError(RuntimeError):
    """Icarus could not build or run the logic, or its output was not understood."""


@dataclasses.dataclass(frozen=True)
class Event:
    base: int
    time_ns: int
    kind: int
    first: int = 0
    second: int = 0


def scale(time_ns, main, replica, base=ABSOLUTE):
    """Both ring frequencies multiplied by their own factor from time_ns on."""
    for factor in (main, replica):
        if not np.isfinite(factor) or not 0.1 < factor < 10:
            raise ValueError(f"ring scale factor out of range: {factor}")
    return Event(base, int(round(time_ns)), SCALE, int(round(main * 1e9)), int(round(replica * 1e9)))


def bursts(time_ns, count, period_ns, base=ABSOLUTE):
    """A train of bursts (8 preamble and 56 PRBS7 bits each) on the line."""
    if count < 1 or period_ns < 8:
        raise ValueError("a burst train needs at least one burst and a period of 8 ns or more")
    return Event(base, int(round(time_ns)), BURSTS, int(count), int(round(period_ns * 1000)))


def pattern_bursts(time_ns, count, period_ns, base=ABSOLUTE):
    """A train of the pattern file's bursts, taken in turn, each with its edge offsets."""
    if count < 1 or period_ns < 8:
        raise ValueError("a burst train needs at least one burst and a period of 8 ns or more")
    return Event(base, int(round(time_ns)), PATTERN, int(count), int(round(period_ns * 1000)))


def write(time_ns, name, value, base=ABSOLUTE):
    """One register write."""
    return Event(base, int(round(time_ns)), WRITE, REGISTERS[name], int(value) & 0xffff)


def dump(time_ns, base=ABSOLUTE):
    """A read of every register, kept in the run's dumps."""
    return Event(base, int(round(time_ns)), DUMP)


def finish(time_ns, base=ABSOLUTE):
    """End of the run, after a dump of every register."""
    return Event(base, int(round(time_ns)), FINISH)


def write_events(path, events):
    """Event file of the testbench, absolute events first, each group in time order."""
    seen_after_cal = False
    last = {ABSOLUTE: -1, AFTER_CAL: -1}
    lines = []
    for event in events:
        if event.base not in last:
            raise ValueError(f"unknown event base {event.base}")
        if event.base == ABSOLUTE and seen_after_cal:
            raise ValueError("an absolute event follows one timed from cal_done")
        if event.time_ns < last[event.base]:
            raise ValueError("events must be in time order")
        seen_after_cal |= event.base == AFTER_CAL
        last[event.base] = event.time_ns
        lines.append(f"{event.base} {event.time_ns} {event.kind} {event.first} {event.second}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def period_table(frequencies):
    """Divided-clock period in femtoseconds at every code, from ring frequencies in Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (CODES,):
        raise ValueError(f"a ring table needs {CODES} frequencies, got shape {frequencies.shape}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("ring frequencies must be finite and not negative")

    # A ring model at zero frequency would stall the testbench, so it is floored at 100 MHz,
    # far below any code that the loop settles on.
    frequencies = np.maximum(frequencies, FLOOR_HZ)
    return np.rint(DIVIDER / frequencies * 1e15).astype(np.int64)


def write_table(path, frequencies):
    """Period table file read by the testbench, one code a line."""
    periods = period_table(frequencies)
    pathlib.Path(path).write_text("\n".join(str(value) for value in periods) + "\n")


def frequencies_of(curve):
    """Frequency at every code from a RingCurve or an array."""
    if isinstance(curve, RingCurve):
        return curve.table()
    return np.asarray(curve, dtype=float)


def compile_logic(folder, rtl=RTL):
    """Icarus build of rx_logic and its testbench."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise LogicSimError(f"no SystemVerilog sources in {rtl}")
    if not TESTBENCH.exists():
        raise LogicSimError(f"testbench {TESTBENCH} is missing")
    output = folder / "rx_logic_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, sources), str(TESTBENCH)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise LogicSimError("iverilog is not installed") from None
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise LogicSimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


@dataclasses.dataclass(frozen=True)
class TrimWindow:
    number: int
    time_ns: float
    trim: int
    late: int
    early: int


@dataclasses.dataclass(frozen=True)
class Window:
    number: int
    time_ns: float
    state: str
    retrim: bool
    code: int
    main_count: int
    replica_count: int
    dirty: bool
    used: bool

    @property
    def main(self):
        return self.state in MAIN_STATES

    @property
    def count(self):
        return self.main_count if self.main else self.replica_count


WINDOW_LINE = re.compile(r"window (\d+) ([\d.]+) (\d+) ([01]) (\d+) (\d+) (\d+) ([01]) ([01])")
FLAG_LINE = re.compile(r"flag (\w+) ([\d.]+)")
CODE_LINE = re.compile(r"code ([\d.]+) (\d+)")
REGISTER_LINE = re.compile(r"register (\d+) (\d+)")
PHASE_LINE = re.compile(r"phase (\d+) ([\d.]+) (\d+) (\d+) (\d+)")
DUMP_LINE = re.compile(r"dump ([\d.]+)")
END_LINE = re.compile(r"end ([\d.]+)")


def parse_log(text):
    """Windows, flags, code changes and register dumps from a testbench log."""
    windows, codes, dumps, flags, trims = [], [], [], {}, []
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("error"):
            raise LogicSimError(f"testbench: {line}")
        if match := WINDOW_LINE.fullmatch(line):
            state = int(match.group(3))
            if state >= len(STATES):
                raise LogicSimError(f"line {number}: unknown FLL state {state}")
            windows.append(Window(int(match.group(1)), float(match.group(2)), STATES[state],
                                  match.group(4) == "1", int(match.group(5)), int(match.group(6)),
                                  int(match.group(7)), match.group(8) == "1", match.group(9) == "1"))
        elif match := PHASE_LINE.fullmatch(line):
            trims.append(TrimWindow(int(match.group(1)), float(match.group(2)), int(match.group(3)),
                                    int(match.group(4)), int(match.group(5))))
        elif match := FLAG_LINE.fullmatch(line):
            flags.setdefault(match.group(1), []).append(float(match.group(2)))
        elif match := CODE_LINE.fullmatch(line):
            codes.append((float(match.group(1)), int(match.group(2))))
        elif match := DUMP_LINE.fullmatch(line):
            dumps.append({"time_ns": float(match.group(1)), "registers": {}})
        elif match := REGISTER_LINE.fullmatch(line):
            if not dumps:
                raise LogicSimError(f"line {number}: register read outside a dump")
            dumps[-1]["registers"][int(match.group(1))] = int(match.group(2))
        elif match := END_LINE.fullmatch(line):
            end = float(match.group(1))
        else:
            raise LogicSimError(f"line {number} of the testbench log not understood: {line!r}")
    if end is None:
        raise LogicSimError("the testbench log has no end line")
    if not dumps:
        raise LogicSimError("the testbench log has no register dump")
    for entry in dumps:
        if sorted(entry["registers"]) != list(range(32)):
            raise LogicSimError(f"the dump at {entry['time_ns']} ns has {len(entry['registers'])} "
                                "of 32 registers")
    return {"windows": windows, "flags": flags, "codes": codes, "dumps": dumps,
            "registers": dumps[-1]["registers"], "end": end, "trims": trims}


def status(registers):
    """Status bits by name."""
    word = registers[REGISTERS["status"]]
    return {name: bool(word >> bit & 1) for name, bit in STATUS_BITS.items()}


def simulate(vvp, folder, name, main, replica, events, stop_ns, stop_on_flag=False,
             timeout=SIMULATION_TIMEOUT, plusargs=()):
    """One testbench run on two ring curves; returns the parsed log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / f"{name}_main.txt", frequencies_of(main))
    write_table(folder / f"{name}_replica.txt", frequencies_of(replica))
    write_events(folder / f"{name}_events.txt", events)
    command = ["vvp", "-n", str(pathlib.Path(vvp).resolve()), f"+main={name}_main.txt", f"+replica={name}_replica.txt",
               f"+events={name}_events.txt", f"+stop_ns={int(stop_ns)}"]
    if stop_on_flag:
        command.append("+stop_on_flag")
    command += list(plusargs)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicSimError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"{name}: vvp ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicSimError(f"{name}: vvp exited {result.returncode}; see {folder / (name + '.log')}")
    return parse_log(result.stdout)


def bring_up(main_curve, replica_curve, folder, rtl=RTL, vvp=None):
    """Bring-up of rx_logic with the line idle; returns what its registers show."""
    folder = pathlib.Path(folder)
    if vvp is None:
        vvp = compile_logic(folder, rtl)
    stop_ns = START_NS + (BRINGUP_WINDOWS + 4) * WINDOW_NS
    run = simulate(vvp, folder, "bringup", main_curve, replica_curve, [], stop_ns, stop_on_flag=True)
    flags = status(run["registers"])
    if not flags["cal_done"] and not flags["cal_fail"]:
        raise LogicSimError(f"bring-up ended at {run['end']:.0f} ns with neither cal_done nor cal_fail")
    return {
        "code": run["registers"][REGISTERS["code"]],
        "target": run["registers"][REGISTERS["target"]],
        "step": run["registers"][REGISTERS["step"]],
        "cal_fail": flags["cal_fail"],
        "cal_done": flags["cal_done"],
        "windows": [(window.number, window.code, window.count) for window in run["windows"]],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", required=True, help="ring curve TOML (codes, frequencies_ghz)")
    parser.add_argument("--replica", help="replica curve TOML, the main curve when left out")
    parser.add_argument("--main-scale", type=float, default=1.0,
                        help="main ring frequency against its curve")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "bringup")
    main_curve = RingCurve.from_file(args.curve).scaled(args.main_scale)
    replica_curve = RingCurve.from_file(args.replica or args.curve)
    print(f"bringup: Icarus build in {folder}", flush=True)
    vvp = compile_logic(folder)
    print("bringup: running rx_logic with the line idle", flush=True)
    result = bring_up(main_curve, replica_curve, folder, vvp=vvp)
    for number, code, count in result["windows"]:
        print(f"bringup: window {number} code {code} count {count}")
    print(f"code = {result['code']}")
    print(f"target = {result['target']}")
    print(f"step = {result['step']}")
    print(f"cal_done = {int(result['cal_done'])}")
    print(f"cal_fail = {int(result['cal_fail'])}")
    print(f"nearest_code = {main_curve.nearest_code(TARGET_HZ)}")


if __name__ == "__main__":
    try:
        main()
    except LogicSimError as error:
        print(f"bringup: {error}", file=sys.stderr)
        sys.exit(1)
