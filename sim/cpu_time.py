#!/usr/bin/env python3
"""CPU time of the calling ngspice run"""

import os
import pathlib
import resource
import sys

# A deck's shell line may start the script through a shell, so look a few parents up
SEARCH_DEPTH = 4


def process_minutes():
    """CPU minutes of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def parse_stat(text):
    """Name, parent and CPU seconds (user plus system) from a /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except (ValueError, IndexError) as error:
        raise ValueError(f"not a process status line: {text[:80]!r}") from error
    return name, parent, (user + system) / os.sysconf("SC_CLK_TCK")


def simulator_seconds(start, proc=pathlib.Path("/proc"), program="ngspice"):
    """CPU seconds of the nearest ancestor process whose name starts with program."""
    pid = start
    for _ in range(SEARCH_DEPTH):
        name, parent, seconds = parse_stat((proc / str(pid) / "stat").read_text())
        if name.startswith(program):
            return seconds
        pid = parent
    raise LookupError(f"no {program} process within {SEARCH_DEPTH} parents of process {start}")


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except (OSError, ValueError, LookupError) as error:
        sys.exit(f"cpu_time: {error}")
    print(f"cpu_minutes = {seconds / 60:.4f}")


if __name__ == "__main__":
    main()
