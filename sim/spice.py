"""ngspice runs for the project's benches and sweeps."""

import os
import pathlib
import re
import subprocess
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models"

# Every cell except the top, which decks include by path
CELLS = ["rx_pad", "rx_term", "ctle", "ctle2", "cml2cmos", "starved_inv", "trim_cell", "hpsg", "mo",
         "clkbuf", "sampler", "demux", "div8", "idac", "ibias",
         "hpsg_drivers", "sampler_clock", "demux_clock"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"doAnalyses: .*abort", re.I),
    re.compile(r"no such (vector|node)", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (subckt|model|device)", re.I),
    re.compile(r"fatal", re.I),
]


# ngspice 45's last word on an operating point or first time point that failed. Its "DC
# solution failed", "gmin stepping failed" and "source stepping failed" are printed before
# a fallback that can still converge (the transient op comes last), so they are not taken
# as a failure on their own.
START_FAILURES = [
    re.compile(r"Transient op failed.*"),
    re.compile(r"The operating point could not be simulated successfully"),
    re.compile(r"Timestep too small; initial timepoint.*"),
]


class SpiceError(RuntimeError):
    pass


# Crossings within the specification's ranges, run outside sign-off
CROSSED_CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0,
                "params": {"res_scale": 1.15, "cap_scale": 1.15}},
    "ff_hot": {"process": "ff", "vdd": 0.665, "temp": 105,
               "params": {"res_scale": 0.85, "cap_scale": 0.85}},
    "ff_rc_high": {"process": "ff", "vdd": 0.735, "temp": 0,
                   "params": {"res_scale": 1.15, "cap_scale": 1.15}},
    "ss_rc_low": {"process": "ss", "vdd": 0.665, "temp": 105,
                  "params": {"res_scale": 0.85, "cap_scale": 0.85}},
}


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {entry["name"]: entry for entry in data["corner"]}


def all_corners():
    """The locked corners and the crossed ones, by name."""
    found = corners()
    for name, corner in CROSSED_CORNERS.items():
        found[name] = dict(corner, name=name)
    return found


def corner_names():
    return list(all_corners())


def header(corner_name):
    """The same header that signoff writes for a corner, for runs outside it."""
    known = all_corners()
    if corner_name not in known:
        raise SpiceError(f"unknown corner {corner_name!r}; known: {', '.join(known)}")
    corner = known[corner_name]
    process = corner["process"].upper()
    lines = [f"* {corner_name}",
             f".include {MODELS}/ngspice/7nm_{process}.pm",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def netlist(cells=CELLS, behavioural=()):
    """Concatenated cell files, with behavioural stand-ins for the blocks named that have one."""
    parts = []
    for cell in cells:
        path = ROOT / "benches" / "behavioural" / f"{cell}.spice"
        if cell not in behavioural or not path.exists():
            path = ROOT / "cells" / f"{cell}.spice"
        if not path.exists():
            raise SpiceError(f"cell file missing: {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def signoff_inputs(corner_name=None, behavioural=()):
    """Header and netlist text: signoff's when run by it, else built here."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if header_path and netlist_path:
        if behavioural:
            raise SpiceError("behavioural blocks never run under sign-off")
        return pathlib.Path(header_path).read_text(), pathlib.Path(netlist_path).read_text()
    return header(corner_name or "tt"), netlist(CELLS, behavioural)


def run(deck, folder, name="run", timeout=None):
    """Run one deck in its own folder and return the log; fail on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi" / "bsimcmg.osdi"))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {folder / (name + '.log')}")
    for pattern in ERROR_PATTERNS:
        match = pattern.search(log)
        if match:
            line = log[max(0, match.start() - 200):match.end() + 200]
            raise SpiceError(f"ngspice reported a failure in {folder / (name + '.log')}:\n{line}")
    return log


def operating_point(body, folder, name="op", timeout=None):
    """Node voltages of a deck body (no analysis lines) at its operating point."""
    log = run(body + ".control\nop\nprint all\n.endc\n.end\n", folder, name, timeout)
    values = {}
    for match in re.finditer(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        if "#" not in match.group(1) and "branch" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SpiceError(f"no node voltages in {pathlib.Path(folder) / (name + '.log')}")
    return values


def node_cards(card, values, digits=6):
    """Node voltages as cards of one kind (.nodeset or .ic), eight to a line."""
    if not isinstance(digits, int) or isinstance(digits, bool) or not 1 <= digits <= 17:
        raise ValueError(f"digits must be a whole number from 1 to 17, not {digits!r}")
    items = [f"v({node})={value:.{digits}g}" for node, value in values.items()]
    return "\n".join(f"{card} " + " ".join(items[index:index + 8])
                     for index in range(0, len(items), 8)) + "\n"


def start_failure(log):
    """The line of an ngspice log that shows a failed operating point or first time point, or None."""
    for pattern in START_FAILURES:
        match = pattern.search(log)
        if match:
            return " ".join(match.group(0).split())
    return None


SPARSE = "* Sparse solver"


def run_or_sparse(make_deck, solver, folder, name, label):
    """Run make_deck(solver); if its operating point fails, run make_deck with Sparse in its place.

    KLU gives the same time points and waveforms as Sparse, but its operating point fails on some
    front-end decks whose switched-off boost segments leave nodes held only by their capacitors.
    """
    try:
        return run(make_deck(solver), folder, name)
    except SpiceError:
        failure = start_failure((pathlib.Path(folder) / f"{name}.log").read_text(errors="replace"))
        if failure is None:
            raise
    print(f"{label}: KLU found no operating point ({failure}), rerunning with Sparse", flush=True)
    return run(make_deck(SPARSE), folder, name)


def run_from_neighbour(make_deck, code, folder, codes=1024):
    """Run make_deck(code, None); if its operating point fails, start Newton from a neighbouring code.

    make_deck(code, start) returns a whole deck whose analysis follows its first ".control"
    line, with the cards of start (a text of .nodeset lines, or None) in its body. The benches
    with an ideal reference current into the DAC leave Newton without a start at some codes.
    Only a failed operating point or first time point leads to the retry, and any other
    failure is raised unchanged. Returns the log and the neighbouring code used, or None.
    """
    folder = pathlib.Path(folder)
    try:
        return run(make_deck(code, None), folder), None
    except SpiceError:
        log_path = folder / "run.log"
        found = start_failure(log_path.read_text(errors="replace")) if log_path.exists() else None
        if found is None:
            raise
    print(f"code {code}: the operating point failed from scratch ({found}); "
          "starting Newton from a neighbouring code's operating point", flush=True)
    for other in (code - 1, code + 1, code - 2, code + 2):
        if not 0 <= other < codes:
            continue
        body = make_deck(other, None).split("\n.control")[0] + "\n"
        try:
            start = operating_point(body, folder, f"start_{other}")
        except SpiceError:
            continue
        return run(make_deck(code, node_cards(".nodeset", start)), folder), other
    raise SpiceError(f"no operating point converged at code {code} or within two codes of it; see {folder}")


def measures(log):
    """Values of .meas and print lines ("name = number") in a log."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata: a time (or frequency) axis and one column per name."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    # drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    data = data[keep]
    result = {"x": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def print_figures(bench, corner, figures, ok):
    """Print a bench's figures as name = value lines and its verdict; return the exit status."""
    print(f"{bench} bench at {corner} (schematic):")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"{bench} bench: " + ("pass" if ok else "FAIL"))
    return 0 if ok else 1


def settled_lines(lines, at):
    """Bench lines with every PWL source that stops changing before at held at its last level."""
    settled = []
    for line in lines:
        match = re.fullmatch(r"(\S+\s+\S+\s+\S+)\s+pwl\((.*)\)", line.strip(), re.I)
        if not match:
            settled.append(line)
            continue
        fields = match.group(2).split()
        if len(fields) < 2 or len(fields) % 2:
            raise ValueError(f"PWL source without time and level pairs: {line}")
        last = float(fields[-2])
        if not last < at:
            raise ValueError(f"PWL source still changes at {last} s, after {at} s: {line}")
        settled.append(f"{match.group(1)} {fields[-1]}")
    return settled


def state_lines(state):
    """Node voltages as .ic cards, to the precision that the raw file holds."""
    return node_cards(".ic", state, digits=12)


def read_state(path):
    """Node voltages at the last point of an ngspice binary raw file."""
    raw = pathlib.Path(path).read_bytes()
    marker = raw.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary data")
    header = raw[:marker].decode(errors="replace")
    fields = dict(re.findall(r"^([\w. ]+):[ \t]*(.*)$", header, re.M))
    if "complex" in fields.get("Flags", "").lower():
        raise ValueError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+$", header.split("Variables:", 1)[-1], re.M)
    if [int(index) for index, _ in names] != list(range(count)) or points < 1:
        raise ValueError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    data = raw[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise ValueError(f"{path}: {len(data)} bytes of data against {8 * count * points}")
    last = np.frombuffer(data, dtype="<f8")[-count:]
    # Skip the devices' own nodes (name#di), which take no .ic and are solved in the step's operating point
    state = {}
    for (_, name), value in zip(names, last):
        node = re.fullmatch(r"v\(([^#]+)\)", name, re.I)
        if node:
            state[node.group(1)] = float(value)
    if not state:
        raise ValueError(f"{path}: no node voltages")
    return state
