#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import hashlib
import json
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402
from benches import demux_bench, realign, ring_sweep, sampler_bench  # noqa: E402

DOC = ROOT / "doc" / "crossed_corners.md"
LOCKED = ("tt", "ss", "ff")
CROSSED = tuple(spice.CROSSED_CORNERS)
DATA_MARK = "crossed-corners data:"

# Guard against a hung run only, far beyond any bench's time
GUARD_SECONDS = 4 * 3600

DECKS = {
    "channel": ("benches/channel.sp", ["loss_4ghz_db"]),
    "input": ("benches/input.sp", ["pad_cm_mv", "return_loss_db"]),
    "ctle": ("benches/ctle.sp", ["tail_vds_mv", "output_cm_mv", "dc_gain_db", "boost_db"]),
}

# The ctle and input decks print -999 where a .meas found nothing
UNSET = -900

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.M)
CODE_LINE = re.compile(r"^\s*code\s+(\d+):\s*(\S+)\s*GHz", re.M)

# Targets of the idac near 4 GHz
CODE_TOP = 1023
CODE_MARGIN = 64
DAC_STEP_PCT = 0.1

RING_TARGET_GHZ = 4.0

# Bench order, longest chain first
BENCHES = ("ring", "realign", "demux", "sampler", "ctle", "input", "channel")

# The realignment runs at the code that the ring sweep found
AFTER = {"realign": "ring"}

# The realignment's two parts run one after the other, so it takes one core
PARALLEL = {"ring": 2}


@dataclasses.dataclass
class Check:
    block: str
    bench: str
    figure: str
    label: str
    low: float = None
    high: float = None
    basis: str = "report"
    form: str = ".3g"
    flag: bool = False

    def judge(self, value):
        """Verdict on one figure: pass, FAIL, missing (a failure) or, for a report row, blank."""
        if value is None or not isinstance(value, (int, float)) or math.isnan(value):
            return "missing"
        if self.basis == "report":
            return ""
        ok = (self.low is None or value >= self.low) and (self.high is None or value <= self.high)
        if self.basis == "stretch":
            return "met" if ok else "not met"
        return "pass" if ok else "FAIL"

    def limit(self):
        if self.flag:
            return "yes"
        if self.low is not None and self.low == self.high:
            return f"exactly {self.low:g}"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return ""


def spec_row(name, limits=None):
    """Minimum and maximum of one row of the specification's locked limits."""
    if limits is None:
        with open(spice.LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row.get("min"), row.get("max")
    raise KeyError(f"no row {name!r} in the locked limits")


def checks(limits=None):
    """Every figure printed and judged, in table order."""
    def spec(name):
        return spec_row(name, limits)

    ui_ps = realign.UI * 1e12
    clock_to_q = sampler_bench.MAX_DELAY * 1e12
    margin = demux_bench.REQUIRED_MARGIN * 1e12
    rows = [
        Check("channel", "channel.sp", "loss_4ghz_db", "Loss at 4 GHz (dB)", *spec("channel_loss"), "spec",
              ".2f"),
        Check("input", "input.sp", "return_loss_db", "Return loss, 100 MHz to 4 GHz (dB)",
              *spec("return_loss"), "spec", ".2f"),
        Check("input", "input.sp", "return_loss_db", "Return loss, stretch (dB)",
              *spec("return_loss_stretch"), "stretch", ".2f"),
        Check("input", "input.sp", "pad_cm_mv", "Pad common mode (mV)", form=".0f"),
        Check("ctle", "ctle.sp", "boost_db", "Boost at 4 GHz over DC (dB)", *spec("ctle_boost"), "spec", ".2f"),
        Check("ctle", "ctle.sp", "dc_gain_db", "DC gain (dB)", form=".2f"),
        Check("ctle", "ctle.sp", "tail_vds_mv", "Tail drain-source voltage (mV)", form=".0f"),
        Check("ctle", "ctle.sp", "output_cm_mv", "Output common mode (mV)", form=".0f"),
        Check("sampler", "sampler_bench.py", "sampler.wrong_decisions_cm450mv",
              "Wrong decisions at 0.45 V common mode", 0, 0, "function"),
        Check("sampler", "sampler_bench.py", "sampler.wrong_decisions_cm550mv",
              "Wrong decisions at 0.55 V common mode", 0, 0, "function"),
        Check("sampler", "sampler_bench.py", "sampler.clk_to_q_10mv_cm450mv_ps",
              "Clock to q at 10 mV, 0.45 V (ps)", None, clock_to_q, "function", ".1f"),
        Check("sampler", "sampler_bench.py", "sampler.clk_to_q_10mv_cm550mv_ps",
              "Clock to q at 10 mV, 0.55 V (ps)", None, clock_to_q, "function", ".1f"),
        Check("demux", "demux_bench.py", "demux.words_checked", "Words checked", 8, None, "function"),
        Check("demux", "demux_bench.py", "demux.word_errors", "Wrong words", 0, 0, "function"),
        Check("demux", "demux_bench.py", "demux.setup_margin_met",
              f"Words right with wck {margin:.0f} ps early", 1, 1, "function", flag=True),
        Check("demux", "demux_bench.py", "demux.hold_margin_met",
              f"Words right with wck {margin:.0f} ps late", 1, 1, "function", flag=True),
        Check("div8", "demux_bench.py", "demux.wck_period_ps", "Word clock period (ps)", form=".1f"),
        Check("demux", "demux_bench.py", "demux.setup_slack_ps", "Word register setup slack (ps)", form=".1f"),
        Check("demux", "demux_bench.py", "demux.hold_slack_ps", "Word register hold slack (ps)", form=".1f"),
        Check("ring", "ring_sweep.py", "reaches_4ghz", "4 GHz within the codes swept", 1, 1, "function",
              flag=True),
        Check("ring", "ring_sweep.py", "code_4ghz", "Code nearest 4 GHz", form=".0f"),
        Check("DAC", "ring_sweep.py", "codes_from_end", "Codes from 4 GHz to the nearer end",
              CODE_MARGIN, None, "target", ".0f"),
        Check("DAC", "ring_sweep.py", "step_pct", "Largest step near 4 GHz (%)", None, DAC_STEP_PCT, "target",
              ".4f"),
        Check("DAC", "ring_sweep.py", "monotonic", "Frequency rises with every code swept", 1, 1, "target",
              flag=True),
        Check("ring", "ring_sweep.py", "low_code_ghz", f"Frequency at code {min_code()} (GHz)", form=".3f"),
        Check("ring", "ring_sweep.py", "top_code_ghz", f"Frequency at code {CODE_TOP} (GHz)", form=".3f"),
        Check("ring", "realign.py", "started", "Ring starts from rst", 1, 1, "function", flag=True),
        Check("ring", "realign.py", "swing_fraction", "Free-running swing over the supply", 0.9, None, "function",
              ".3f"),
        Check("ring", "realign.py", "freq_ghz", "Free-running frequency at that code (GHz)", form=".3f"),
        Check("realign", "realign.py", "count_difference", "ck0 less ck180 edges in burst 2",
              0, 0, "function"),
        Check("realign", "realign.py", "narrowest_ps", "Narrowest ck0 or ck180 pulse (ps)",
              0.3 * ui_ps, None, "function", ".1f"),
        Check("realign", "realign.py", "capture_transition", "Transition where burst 2 is captured"),
    ]
    return rows


def min_code():
    return min(ring_sweep.COARSE_CODES)


# Figures from bench output

def parse_figures(text):
    """Every name = number line of a bench's output; other lines are progress."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def ring_curve(text):
    """Frequencies in GHz by code, from the ring sweep's progress lines."""
    curve = {}
    for code, value in CODE_LINE.findall(text):
        curve[int(code)] = float(value)
    return curve


def nearest_code(curve, target=RING_TARGET_GHZ):
    """Swept code whose frequency lies nearest the target, or None if no code ran."""
    running = {code: freq for code, freq in curve.items() if not math.isnan(freq)}
    if not running:
        return None
    return min(running, key=lambda code: (abs(running[code] - target), code))


def derive(block, figures, text, corner):
    """Figures computed from a bench's own, under the names the checks use."""
    found = dict(figures)
    if block == "ring":
        curve = ring_curve(text)
        code = figures.get("code_4ghz")
        found["reaches_4ghz"] = 1.0 if code is not None else 0.0
        if code is not None:
            found["codes_from_end"] = float(min(code, CODE_TOP - code))
        found["low_code_ghz"] = curve.get(min_code())
        found["top_code_ghz"] = curve.get(CODE_TOP)
    if block == "realign":
        for key in ("started", "swing_fraction", "freq_ghz", "first_edge_ps"):
            if f"start_{corner}_{key}" in figures:
                found[key] = figures[f"start_{corner}_{key}"]
        step = "step_0.50"
        counts = [figures.get(f"{step}_{clock}_count_burst2") for clock in ("ck0", "ck180")]
        if None not in counts:
            found["count_difference"] = counts[0] - counts[1]
        pulses = [figures.get(f"{step}_narrowest_{clock}_ps") for clock in ("ck0", "ck180")]
        if None not in pulses:
            found["narrowest_ps"] = min(pulses)
        if f"{step}_capture_transition" in figures:
            found["capture_transition"] = figures[f"{step}_capture_transition"]
    return {name: value for name, value in found.items() if value is not None}


# Sign-off decks outside sign-off

INCLUDE = re.compile(r"^(\.include\s+)(?![/\"'])(\S+)", re.M | re.I)


def deck_text(name, corner):
    """A sign-off deck with the corner's header and the cells, as signoff would build it."""
    path = ROOT / DECKS[name][0]
    title, _, body = path.read_text().partition("\n")

    # Make relative includes absolute, because the deck runs in its own folder
    body = INCLUDE.sub(lambda match: f"{match.group(1)}{ROOT / match.group(2)}", body)
    return f"{title}\n{spice.header(corner)}{spice.netlist()}\n{body}"


def run_deck(name, corner, folder):
    """Run one deck and print its figures; exit status 1 if one is missing."""
    print(f"{name} deck at {corner}", flush=True)
    log = spice.run(deck_text(name, corner), folder, name)
    values = spice.measures(log)
    status = 0
    for figure in DECKS[name][1]:
        value = values.get(figure)
        if value is None or value <= UNSET:
            print(f"{name}: no figure {figure} in the log", flush=True)
            status = 1
        else:
            print(f"{figure} = {value:.6g}", flush=True)
    return status


# Jobs and their scheduling

@dataclasses.dataclass
class Job:
    corner: str
    bench: str
    cores: int = 1
    after: str = None
    command: list = None
    returncode: int = None
    started: float = 0.0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    figures: dict = dataclasses.field(default_factory=dict)
    note: str = ""

    @property
    def key(self):
        return (self.corner, self.bench)


def plan(corners, cores):
    """One job for each bench at each corner."""
    jobs = []
    for corner in corners:
        for bench in BENCHES:
            jobs.append(Job(corner, bench, min(PARALLEL.get(bench, 1), cores), AFTER.get(bench)))
    return jobs


def next_job(pending, finished, free):
    """First waiting job whose prerequisite has finished and whose cores are free."""
    for job in pending:
        if job.after and (job.corner, job.after) not in finished:
            continue
        if job.cores <= free:
            return job
    return None


def command(job, folder, finished):
    """The command line of one job, built when it starts."""
    python = sys.executable
    corner = ["--corner", job.corner]
    if job.bench in DECKS:
        return [python, str(pathlib.Path(__file__).resolve()), "--deck", job.bench, *corner,
                "--folder", str(folder)]
    if job.bench == "sampler":
        return [python, str(ROOT / "benches" / "sampler_bench.py"), *corner, "--folder", str(folder)]
    if job.bench == "demux":
        return [python, str(ROOT / "benches" / "demux_bench.py"), *corner, "--folder", str(folder)]
    if job.bench == "ring":
        return [python, str(ROOT / "benches" / "ring_sweep.py"), *corner, "--workdir", str(folder),
                "--no-doc", "--jobs", str(job.cores)]
    if job.bench == "realign":
        sweep = finished[(job.corner, "ring")]
        code = sweep.figures.get("code_4ghz")
        if code is None:
            code = sweep.figures.get("nearest_code")
            if code is None:
                return None
            job.note = f"code {int(code)}, nearest 4 GHz of the codes swept, since 4 GHz was not reached"
        else:
            job.note = f"code {int(code)}"
        return [python, str(ROOT / "benches" / "realign.py"), *corner, "--code", str(int(code)),
                "--workdir", str(folder), "--parts", "34", "--jobs", str(job.cores)]
    raise ValueError(f"unknown bench {job.bench!r}")


def execute(job, folder):
    """Run a job's command with its output in a log; return the output, exit status and CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "bench.log"
    job.started = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(job.command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                   start_new_session=True)

        # Stop the whole run if it hangs past the guard
        guard = threading.Timer(GUARD_SECONDS, lambda: os.killpg(process.pid, signal.SIGKILL))
        guard.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            guard.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    job.wall_seconds = time.time() - job.started
    job.cpu_seconds = usage.ru_utime + usage.ru_stime
    job.returncode = process.returncode
    return log_path.read_text()


def run_jobs(jobs, cores, folder):
    """Run the jobs on at most cores ngspice runs at once, and print each as it ends."""
    pending = sorted(jobs, key=lambda job: (BENCHES.index(job.bench), job.corner))
    finished = {}
    running = {}
    lock = threading.Lock()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(cores, 1)) as pool:
        while pending or running:
            free = cores - sum(job.cores for job in running.values())
            job = next_job(pending, finished, free)
            if job is not None:
                pending.remove(job)
                where = pathlib.Path(folder) / job.corner / job.bench
                job.command = command(job, where, finished)
                if job.command is None:
                    job.returncode = 1
                    job.note = "not run, because the ring sweep ran no code"
                    finished[job.key] = job
                    print(f"{job.corner} {job.bench}: {job.note}", flush=True)
                    continue
                print(f"{job.corner} {job.bench}: started on {job.cores} core(s), {where}", flush=True)
                running[pool.submit(execute, job, where)] = job
                continue
            if not running:
                blocked = ", ".join(f"{job.corner} {job.bench}" for job in pending)
                raise RuntimeError(f"jobs can never start: {blocked}")
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                try:
                    text = future.result()
                except Exception as error:
                    text = ""
                    job.returncode = 1
                    job.note = f"bench did not run: {error}"
                figures = parse_figures(text)
                job.figures = derive(job.bench, figures, text, job.corner)
                if job.bench == "ring" and "code_4ghz" not in job.figures:
                    code = nearest_code(ring_curve(text))
                    if code is not None:
                        job.figures["nearest_code"] = float(code)
                with lock:
                    finished[job.key] = job
                print(f"{job.corner} {job.bench}: exit {job.returncode}, "
                      f"{job.cpu_seconds / 60:.1f} CPU min, {job.wall_seconds / 60:.1f} min", flush=True)
    return finished


# Verdicts

def bench_name(check):
    return {"channel.sp": "channel", "input.sp": "input", "ctle.sp": "ctle",
            "sampler_bench.py": "sampler", "demux_bench.py": "demux",
            "ring_sweep.py": "ring", "realign.py": "realign"}[check.bench]


def verdicts(finished, corners, rows):
    """Each corner's figure and verdict per row, and whether every judged row and bench passed."""
    table = {}
    ok = True
    for corner in corners:
        for index, check in enumerate(rows):
            job = finished.get((corner, bench_name(check)))
            value = job.figures.get(check.figure) if job else None
            verdict = check.judge(value)
            table[(corner, index)] = (value, verdict)
            if verdict in ("FAIL", "missing") and (check.basis != "report" or value is None):
                ok = False
        for bench in BENCHES:
            job = finished.get((corner, bench))
            if job is None or job.returncode != 0:
                ok = False
    return table, ok


def format_value(value, form=".3g", flag=False):
    if value is None:
        return "none"
    if flag:
        return {1: "yes", 0: "no"}.get(value, f"{value:g}")
    if form == ".3g" and float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:{form}}"


def print_results(finished, corners, rows):
    table, ok = verdicts(finished, corners, rows)
    for corner in corners:
        print(f"crossed corners, {corner} (schematic):")
        for index, check in enumerate(rows):
            value, verdict = table[(corner, index)]
            if value is not None:
                print(f"{corner}.{check.block}.{check.figure} = {value:.6g}")
            if verdict:
                print(f"  {check.label}: {verdict}" + (f" ({check.limit()})" if check.limit() else ""))
        for bench in BENCHES:
            job = finished.get((corner, bench))
            if job is not None:
                print(f"{corner}.{bench}.exit = {job.returncode}")
                print(f"{corner}.{bench}.cpu_min = {job.cpu_seconds / 60:.2f}")
    print("crossed corners: " + ("pass" if ok else "FAIL"), flush=True)
    return ok


# Generated document

def cells_digest():
    """Short digest of the cells, so that columns from different runs can be told apart."""
    return hashlib.sha256(spice.netlist().encode()).hexdigest()[:10]


def corner_record(finished, corner, rows, when, digest):
    """What the document keeps of one corner's run."""
    table, _ = verdicts(finished, [corner], rows)
    return {
        "when": when,
        "cells": digest,
        "cpu_min": round(sum(job.cpu_seconds for (c, _), job in finished.items() if c == corner) / 60, 2),
        "exits": {bench: finished[(corner, bench)].returncode
                  for bench in BENCHES if (corner, bench) in finished},
        "notes": {bench: finished[(corner, bench)].note
                  for bench in BENCHES if (corner, bench) in finished and finished[(corner, bench)].note},
        "figures": {f"{rows[index].block}.{rows[index].figure}": value
                    for (_, index), (value, _) in table.items()
                    if value is not None and not math.isnan(value)},
    }


def read_records(text):
    """Corner records kept in the document's data line; a damaged line fails."""
    lines = [line for line in text.splitlines() if DATA_MARK in line]
    if len(lines) != 1:
        raise ValueError(f"expected one '{DATA_MARK}' line, found {len(lines)}")
    line = lines[0].strip()
    if not (line.startswith("<!--") and line.endswith("-->")):
        raise ValueError("the data line is not a whole comment")
    payload = line[4:-3].strip()[len(DATA_MARK):]
    records = json.loads(payload)
    if not isinstance(records, dict):
        raise ValueError("the data line holds no corner records")
    known = set(LOCKED) | set(CROSSED)
    for corner, record in records.items():
        if corner not in known:
            raise ValueError(f"unknown corner {corner!r} in the data line")
        for key in ("when", "cells", "cpu_min", "exits", "figures"):
            if key not in record:
                raise ValueError(f"corner {corner} has no {key} in the data line")
        for name, value in record["figures"].items():
            if not isinstance(value, (int, float)):
                raise ValueError(f"corner {corner}: figure {name} is not a number")
    return records


def cell(record, check, failed_bench):
    """One table cell: the figure and its verdict, or why there is none."""
    if record is None:
        return "not run"
    value = record["figures"].get(f"{check.block}.{check.figure}")
    verdict = check.judge(value)
    if value is None:
        return "**missing**" if check.basis != "report" or failed_bench else "none"
    text = format_value(value, check.form, check.flag)
    if verdict == "FAIL":
        return f"**{text} FAIL**"
    if verdict == "not met":
        return f"{text} (not met)"
    return text


def write_doc(records, rows, path=DOC):
    """The generated document: corners, results and the runs behind them."""
    corners = list(CROSSED) + list(LOCKED)
    known = spice.all_corners()
    lines = [
        "# Crossed corners",
        "",
        "The locked corners move process, supply and temperature together. The specification lets each "
        "of them and the ±15% on resistors and capacitors move independently, so the shortest bench of "
        "every block is also run at four crossings of those ranges. These runs are made outside CI and "
        "gate nothing in sign-off.",
        "",
        "| Corner | Process | Supply (V) | Temperature (°C) | R and C scale |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        entry = known[corner]
        scale = entry.get("params", {}).get("res_scale", 1.0)
        lines.append(f"| {corner} | {entry['process']} | {entry['vdd']:.3f} | {entry['temp']} | {scale:g} |")
    lines += [
        "",
        "This file is generated by `benches/crossed_corners.py` (`make crossed-corners`) and is rewritten "
        "on every run. A run at some corners keeps the other columns from the file. Every figure is from "
        "the schematic in ngspice (transistors with 0.15 fF wire loads), made by the bench named in its "
        "row at the corner of its column, in the run listed under Runs.",
        "",
        "## Results",
        "",
        "A row is judged against the specification's limit (spec), the block's own function (function) "
        "or the idac's design target (target). Rows without a limit are printed for comparison. "
        "A missing figure is a failure.",
        "",
        "| Block | Bench | Figure | Limit | " + " | ".join(corners) + " |",
        "|---|---|---|---|" + "---|" * len(corners),
    ]
    for check in rows:
        limit = f"{check.limit()} ({check.basis})" if check.basis != "report" else ""
        values = []
        for corner in corners:
            record = records.get(corner)
            failed = record is not None and record["exits"].get(bench_name(check), 1) != 0
            values.append(cell(record, check, failed))
        lines.append(f"| {check.block} | {check.bench} | {check.label} | {limit} | " + " | ".join(values) + " |")
    lines += [
        "",
        "The specification sets the CTLE boost at the slow corner only. It is held at every crossing here, "
        "because two of them put the slow transistors at the slow supply with other passives or temperature.",
        "",
        "The ring sweep runs the replica configuration of `benches/ring_sweep.py` with the idac as it stands "
        "in `cells/`. The realignment runs parts 3 and 4 of `benches/realign.py` at the code nearest 4 GHz "
        "from the sweep at the same corner. The ring starts from `rst` with no initial condition, and two "
        "bursts follow with 16 UI of idle and a 0.5 UI step between them.",
        "",
        "Note that the sampler bench drives the samplers from ideal sources through 300 Ω and contains no "
        "cml2cmos. At these corners the cml2cmos appears only as a load in the input and ctle decks, where "
        "its output is not checked.",
        "",
        "## Runs",
        "",
        "| Corner | Run (UTC) | Cells digest | CPU minutes | Benches that exited non-zero | Notes |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        record = records.get(corner)
        if record is None:
            lines.append(f"| {corner} | not run | | | | `benches/crossed_corners.py --corner {corner}` fills this column |")
            continue
        failed = ", ".join(bench for bench, status in record["exits"].items() if status != 0) or "none"
        notes = "; ".join(f"{bench}: {note}" for bench, note in record.get("notes", {}).items())
        lines.append(f"| {corner} | {record['when']} | {record['cells']} | {record['cpu_min']:.1f} | "
                     f"{failed} | {notes} |")
    lines += [
        "",
        "The cells digest is the start of the SHA-256 of the concatenated cell files, so that columns made "
        "on different cells can be told apart.",
        "",
        f"<!-- {DATA_MARK} {json.dumps(records, sort_keys=True)} -->",
        "",
    ]
    path.write_text("\n".join(lines))
    print(f"crossed corners: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)


def corner_list(choice):
    if choice == "all":
        return list(CROSSED)
    if choice == "locked":
        return list(LOCKED)
    return [choice]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="all", choices=["all", "locked"] + list(CROSSED) + list(LOCKED),
                        help="a corner, all four crossed corners (all) or the three locked ones (locked)")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossed_corners"), help="run folder")
    parser.add_argument("--no-doc", action="store_true", help="leave doc/crossed_corners.md as it is")
    parser.add_argument("--deck", choices=list(DECKS), help="run one sign-off deck and print its figures")
    parser.add_argument("--render", action="store_true",
                        help="rewrite doc/crossed_corners.md from the figures it keeps, without a run")
    args = parser.parse_args()
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    # One deck, as a job of a larger run
    if args.deck:
        if args.corner in ("all", "locked"):
            parser.error("--deck takes one corner")
        return run_deck(args.deck, args.corner, pathlib.Path(args.folder))

    # Read the kept columns before any run, so that a damaged file stops it early
    records = {}
    if not args.no_doc and DOC.exists():
        records = read_records(DOC.read_text())

    # Rewrite the document alone
    if args.render:
        if not records:
            parser.error(f"{DOC.relative_to(ROOT)} keeps no figures to render")
        write_doc(records, checks())
        return 0

    # Run every bench at every corner asked for
    corners = corner_list(args.corner)
    rows = checks()
    print(f"crossed corners: {', '.join(corners)} on {args.cores} core(s), runs in {args.folder}", flush=True)
    started = time.time()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    digest = cells_digest()
    finished = run_jobs(plan(corners, args.cores), args.cores, args.folder)
    print(f"crossed corners: done in {(time.time() - started) / 60:.1f} min", flush=True)

    # Judge, print and record
    ok = print_results(finished, corners, rows)
    if not args.no_doc:
        for corner in corners:
            records[corner] = corner_record(finished, corner, rows, when, digest)
        write_doc(records, rows)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
