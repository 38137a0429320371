#!/usr/bin/env python3
"""Receiver logic through the ASAP7 OpenROAD flow"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
PLOT_SCRIPT = ROOT / "flow" / "plot.py"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
TOOLS = ("make", "openroad", "yosys")
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Endcap cell")
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# Guards against a hung tool, never a limit on the work done
FLOW_GUARD_S = 3 * 3600
STEP_GUARD_S = 600


class FlowError(RuntimeError):
    """The flow or its timing could not run, or a report was not understood."""


# Report parsers

def route_violations(log):
    """Violations left after the last detailed-route iteration."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    if not re.search(r"Complete detail routing", log):
        raise FlowError("the detailed-route log does not reach the end of routing")
    return int(counts[-1])


def time_unit_ns(report):
    """Nanoseconds in one time unit of the timing report."""
    match = re.search(r"^\s*time\s+1(fs|ps|ns|us)\s*$", report, re.MULTILINE)
    if not match:
        raise FlowError("the timing report gives no time unit")
    return TIME_UNITS[match.group(1)]


def worst_slack(report, kind):
    """Worst slack of one kind (max or min) in nanoseconds."""
    matches = re.findall(rf"^worst slack {kind} (\S+)$", report, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"the timing report holds {len(matches)} worst {kind} slacks, expected 1")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"worst {kind} slack {matches[0]!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst {kind} slack is {matches[0]}, so nothing was timed")
    return value * time_unit_ns(report)


def design_area(report):
    """Cell area in square microns and core utilisation in percent."""
    match = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization", report, re.MULTILINE)
    if not match:
        raise FlowError("the timing report gives no design area")
    return float(match.group(1)), float(match.group(2))


def cell_count(report):
    """Logic cells, that is every instance less the physical-only ones."""
    rows = dict(re.findall(r"^  (\S.*?)\s+(\d+)\s+[\d.]+$", report, re.MULTILINE))
    if "Total" not in rows:
        raise FlowError("the cell usage report has no total")
    physical = sum(int(rows.get(name, 0)) for name in PHYSICAL_CELLS)
    return int(rows["Total"]) - physical


def derate_pct(sdc):
    """Smallest on-chip-variation derate, in percent, in the constraints the tool wrote."""
    early, late = [], []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"derate line not understood: {line.strip()!r}") from None
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"derate line with neither -early nor -late: {line.strip()!r}")
    if not early or not late:
        raise FlowError("the constraints written by the timing run hold no early and late derate")
    return round(100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late)), 4)


def clock_seconds(text):
    """Seconds in a [h:]min:sec reading of GNU time."""
    seconds = 0.0
    for part in text.split(":"):
        seconds = 60 * seconds + float(part)
    return seconds


def stage_times(log):
    """Wall and CPU seconds of one flow stage from the GNU time line that ends its log."""
    matches = re.findall(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)", log)
    if not matches:
        raise FlowError("the stage log holds no elapsed and CPU time")
    wall, user, system = matches[-1]
    return clock_seconds(wall), float(user) + float(system)


def worst(values):
    """Worst (smallest) slack over the corners."""
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# Flow steps

def check_tools():
    """Return FLOW_HOME, or raise when a tool that the flow needs is missing."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        missing.append("FLOW_HOME with the OpenROAD flow's Makefile")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))
    return pathlib.Path(flow_home)


def flow_environment():
    """Environment of the flow's tools."""
    environment = dict(os.environ)
    # Yosys's abc hangs where TERM is dumb and TMPDIR is long, so keep TMPDIR short
    environment["TMPDIR"] = "/tmp"
    # Let idle OpenMP threads sleep rather than spin. In sign-off the flow shares the cores with
    # the transistor benches, and spinning threads took global placement from about 70 to over
    # 300 CPU seconds.
    environment["OMP_WAIT_POLICY"] = "PASSIVE"
    return environment


def run_flow(flow_home, config, work, cores, log_path, targets):
    """Run the stock flow up to the given make targets, printing each stage."""
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    logs = work / "logs" / "asap7" / DESIGN / "base"
    seen = set()
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   env=flow_environment())
        while process.poll() is None:
            for path in sorted(logs.glob("*.log")) if logs.is_dir() else []:
                stage = path.name.removesuffix(".log").removesuffix(".tmp")
                if stage not in seen:
                    seen.add(stage)
                    print(f"flow: {stage} at {time.monotonic() - started:.0f} s", flush=True)
            if time.monotonic() - started > FLOW_GUARD_S:
                process.kill()
                process.wait()
                raise FlowError(f"the flow ran past its {FLOW_GUARD_S} s guard")
            time.sleep(2)
    if process.returncode != 0:
        tail = "".join(open(log_path).readlines()[-20:])
        raise FlowError(f"the flow exited {process.returncode}; end of {log_path}:\n{tail}")


def report_stages(work):
    """Print the wall and CPU time of every stage the flow logged."""
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for path in sorted(logs.glob("*.log")):
        wall, cpu = stage_times(path.read_text())
        print(f"flow: {path.stem} took {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)


def platform_variable(flow_home, config, work, name):
    """Value of one of the platform's make variables."""
    command = ["make", "-s", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            timeout=STEP_GUARD_S, env=flow_environment())
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"make print-{name} failed:\n{result.stdout}{result.stderr}")
    return match.group(1).split()


def time_corner(flow_home, config, work, corner, sdc):
    """Time the routed design at one corner alone; returns the report text."""
    results = work / "results" / "asap7" / DESIGN / "base"
    folder = work / "timing" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    environment = flow_environment()
    environment.update({
        "TIMING_LIBS": " ".join(platform_variable(flow_home, config, work, CORNER_LIBRARIES[corner])),
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(sdc),
        "TIMING_FOLDER": str(folder),
    })
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                                cwd=folder, capture_output=True, text=True,
                                timeout=STEP_GUARD_S, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {corner} ran past its {STEP_GUARD_S} s guard") from None
    report = result.stdout + result.stderr
    (folder / "timing.log").write_text(report)
    if result.returncode != 0 or "timing done" not in result.stdout:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}); see {folder / 'timing.log'}")
    return report, (folder / "applied.sdc").read_text()


def plot(work, png):
    """Image of the routed logic from the final GDS."""
    gds = work / "results" / "asap7" / DESIGN / "base" / "6_final.gds"
    if not gds.is_file():
        raise FlowError("the flow left no 6_final.gds")
    png.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}",
                                 "-r", str(PLOT_SCRIPT)], capture_output=True, text=True,
                                timeout=STEP_GUARD_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the plot ran past its {STEP_GUARD_S} s guard") from None
    if result.returncode != 0 or not png.is_file():
        raise FlowError(f"klayout failed:\n{result.stdout}{result.stderr}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    # Route on eight threads, because two left six cores idle in sign-off once the transistor
    # benches end. The routed result and slacks are the same on two and on eight.
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", 8)))
    parser.add_argument("--plot", type=pathlib.Path, help="PNG of the routed logic")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    started = time.monotonic()
    try:
        flow_home = check_tools()

        # Start every run from an empty work folder, because make would reuse old stages
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        print(f"flow: {CONFIG.relative_to(ROOT)} in {work} on {args.cores} cores", flush=True)
        logs = work / "logs" / "asap7" / DESIGN / "base"

        # Stop at the final report, because no row reads the GDS that KLayout merges after it
        run_flow(flow_home, CONFIG, work, args.cores, folder / "flow.log", [str(logs / "6_report.log")])
        report_stages(work)

        # Read the route log
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError("the flow left no detailed-route log")
        violations = route_violations(route_log.read_text())
        print(f"flow: {violations} detailed-route violations", flush=True)

        # Time each corner alone
        setup, hold, derates = {}, {}, []
        for corner in CORNERS:
            print(f"flow: timing at {corner}", flush=True)
            report, applied = time_corner(flow_home, CONFIG, work, corner, SDC)
            setup[corner] = worst_slack(report, "max")
            hold[corner] = worst_slack(report, "min")
            derates.append(derate_pct(applied))
            if corner == CORNERS[0]:
                area, utilisation = design_area(report)
                cells = cell_count(report)
            print(f"flow: {corner} setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", flush=True)

        if args.plot:
            print(f"flow: GDS and plot {args.plot}", flush=True)
            if shutil.which("klayout") is None:
                raise FlowError("missing: klayout")
            run_flow(flow_home, CONFIG, work, args.cores, folder / "gds.log", ["gds"])
            plot(work, args.plot.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    cpu_s = sum(usage.ru_utime + usage.ru_stime
                for usage in (resource.getrusage(resource.RUSAGE_SELF),
                              resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold.values()):.4f}")
    print(f"derate_pct = {min(derates):g}")
    print(f"flow_wall_s = {time.monotonic() - started:.0f}")
    print(f"flow_cpu_s = {cpu_s:.0f}")
    print(f"cpu_minutes = {cpu_s / 60:.1f}")


if __name__ == "__main__":
    main()
