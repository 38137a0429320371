#!/usr/bin/env python3
"""Reset test of the receiver logic in Icarus"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import cpu_time  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic_tb" / "reset_tb.sv"
RTL = ROOT / "rtl"
INSTANTS = ("asserted", "released")


class ResetTestError(RuntimeError):
    """The reset test could not run or its output was not understood."""


def parse_log(text):
    """Unknown output bits and the count of bits checked from the testbench log."""
    unknown_bits, instants = [], []
    checked = unknown = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := re.fullmatch(r"check (\w+) ([\d.]+)", line):
            instants.append(match.group(1))
        elif match := re.fullmatch(r"unknown (\w+) (\S+) (\d+)", line):
            unknown_bits.append((match.group(1), match.group(2), int(match.group(3))))
        elif match := re.fullmatch(r"checked (\d+)", line):
            checked = int(match.group(1))
        elif match := re.fullmatch(r"unknown (\d+)", line):
            unknown = int(match.group(1))
        else:
            raise ResetTestError(f"line {number} of the reset log not understood: {line!r}")
    if checked is None or unknown is None:
        raise ResetTestError("the reset log ends before its totals")
    if tuple(instants) != INSTANTS:
        raise ResetTestError(f"the reset log checked {instants}, expected {list(INSTANTS)}")
    if unknown != len(unknown_bits):
        raise ResetTestError(f"the reset log lists {len(unknown_bits)} unknown bits but counts {unknown}")
    if checked == 0:
        raise ResetTestError("the reset test checked no output bit")
    return {"checked": checked, "unknown": unknown_bits}


def run(folder, rtl=RTL):
    """Build and run the reset test; returns the parsed log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {rtl}")
    image = folder / "reset_tb.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                                *map(str, sources), str(TESTBENCH)],
                               capture_output=True, text=True, timeout=300)
        (folder / "compile.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise ResetTestError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                    timeout=300)
    except FileNotFoundError as error:
        raise ResetTestError(f"{error.filename} is not installed") from None
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{error.cmd[0]} ran past {error.timeout} s") from None
    (folder / "reset.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise ResetTestError(f"vvp exited {simulation.returncode}")
    return parse_log(simulation.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "reset")
    print(f"reset: Icarus build and run in {folder}", flush=True)
    try:
        outcome = run(folder)
    except ResetTestError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
    for instant, name, bit in outcome["unknown"]:
        print(f"reset: unknown bit {bit} of {name} with reset {instant}")
    print(f"unknown_outputs = {len(outcome['unknown'])}")
    print(f"outputs_checked = {outcome['checked']}")
    print(f"cpu_minutes = {cpu_time.process_minutes():.3f}")


if __name__ == "__main__":
    main()
