#!/usr/bin/env python3
"""CPU minutes of every bench run in a sign-off folder"""

import argparse
import pathlib
import re
import sys

# Decks log to run.log, command benches to command.log
LOG_NAMES = ("run.log", "command.log")
FIGURE = re.compile(r"^\s*cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$", re.M)
CORNERS = ("tt", "ss", "ff")


def log_minutes(text):
    """The last cpu_minutes figure a run printed, or None."""
    found = FIGURE.findall(text)
    if not found:
        return None
    value = float(found[-1])
    if not value >= 0:
        raise ValueError(f"cpu_minutes of {found[-1]} is not a CPU time")
    return value


def run_label(relative):
    """Part, bench and corner of a run log's path below the sign-off folder."""
    parts = relative.parts[:-1]
    if len(parts) < 2 or parts[0] not in ("spec", "faults"):
        return None
    if parts[0] == "faults":
        # A fault's rerun sits in faults/NAME/run/spec/BENCH/CORNER
        part, rest = f"fault {parts[1]}", parts[2:]
        for folder in ("run", "spec"):
            if rest[:1] == (folder,):
                rest = rest[1:]
    else:
        part, rest = "spec", parts[1:]
    if not rest:
        return None
    bench = rest[0]
    corner = next((name for name in rest[1:] if name in CORNERS), "-")
    return part, bench, corner


def collect(folder):
    """One row (part, bench, corner, minutes or None, log) for each bench run under folder."""
    folder = pathlib.Path(folder)
    if not (folder / "spec").is_dir():
        raise FileNotFoundError(f"{folder} holds no spec folder of a sign-off run")
    rows = []
    logs = sorted(path for name in LOG_NAMES for path in folder.rglob(name))
    for log in logs:
        label = run_label(log.relative_to(folder))
        if label is None:
            continue
        rows.append((*label, log_minutes(log.read_text(errors="replace")), log))
    if not rows:
        raise FileNotFoundError(f"no bench run log under {folder}")
    return rows


def table(rows):
    lines = ["| Part | Bench | Corner | CPU minutes |", "|---|---|---|---|"]
    for part, bench, corner, minutes, log in rows:
        shown = f"{minutes:.3g}" if minutes is not None else f"not printed ({log})"
        lines.append(f"| {part} | {bench} | {corner} | {shown} |")
    return lines


def totals(rows):
    """CPU minutes summed by part, and the runs that printed none."""
    summed, missing = {}, {}
    for part, _, _, minutes, _ in rows:
        key = "faults" if part.startswith("fault") else part
        if minutes is None:
            missing[key] = missing.get(key, 0) + 1
        else:
            summed[key] = summed.get(key, 0.0) + minutes
    return summed, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off output folder, for example build/signoff/lane")
    args = parser.parse_args()
    try:
        rows = collect(args.folder)
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_table: {error}")
    print("\n".join(table(rows)))
    summed, missing = totals(rows)
    for key in ("spec", "faults"):
        note = f", {missing[key]} runs printed no CPU figure" if key in missing else ""
        print(f"cpu_table: {key} benches {summed.get(key, 0.0):.1f} CPU minutes{note}")


if __name__ == "__main__":
    main()
