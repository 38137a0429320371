#!/usr/bin/env python3
"""Driver common-mode sweep"""

import argparse
import pathlib
import re
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import Runner  # noqa: E402
from sim import spice  # noqa: E402

OFFSETS_MV = (-50, 0, 50)
BENCHES = {"input": ROOT / "benches" / "input.sp", "ctle": ROOT / "benches" / "ctle.sp"}
FIGURES = {"input": ("pad_cm_mv", "return_loss_db"),
           "ctle": ("tail_vds_mv", "output_cm_mv", "dc_gain_db", "boost_db")}
DRIVER = re.compile(r"^(Vdrv[pn]\s+\S+\s+0\s+dc\s+)\{vdd\}(\s+ac\s+\S+)\s*$", re.M | re.I)
# The decks print -999 for a .meas that found nothing
FAILED_MEAS = -900


def limits():
    """Return-loss and boost limits from the locked rows."""
    with open(spice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"return_loss_db": (rows["return_loss"]["min"], None),
            "boost_db": (rows["ctle_boost"]["min"], rows["ctle_boost"].get("corners"))}


def shifted_body(text, offset_mv):
    """Deck body with the driver's termination supply moved by offset_mv."""
    if not isinstance(offset_mv, int):
        raise ValueError(f"offset must be a whole number of millivolts, not {offset_mv!r}")
    level = "{vdd}" if offset_mv == 0 else f"{{vdd{offset_mv / 1000:+.3f}}}"
    body, count = DRIVER.subn(lambda match: match.group(1) + level + match.group(2), text)
    if count != 2:
        raise ValueError(f"expected the two driver sources Vdrvp and Vdrvn at {{vdd}}, found {count}")
    return body


def build_deck(corner, text, offset_mv):
    """Title, corner header, cells and the deck body, as sign-off assembles them."""
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ValueError("the deck has no title line")
    return "\n".join([title, spice.header(corner), spice.netlist(), shifted_body(body, offset_mv)])


def read_figures(log, names):
    """Named figures from a run's log; a missing or failed one is an error."""
    found = spice.measures(log)
    figures = {}
    for name in names:
        if name not in found:
            raise spice.SpiceError(f"{name} missing from the log")
        if found[name] < FAILED_MEAS:
            raise spice.SpiceError(f"{name} was not measured ({found[name]:g})")
        figures[name] = found[name]
    return figures


def run_point(corner, bench, offset_mv, folder):
    """Figures of one bench at one corner and offset."""
    deck = build_deck(corner, BENCHES[bench].read_text(), offset_mv)
    log = spice.run(deck, folder, bench, timeout=600)
    return read_figures(log, FIGURES[bench])


def verdicts(corner, figures, bounds):
    """Each limited figure against its row; True when met, None when the row skips the corner."""
    result = {}
    for name, (minimum, corners) in bounds.items():
        if corners is not None and corner not in corners:
            result[name] = None
        else:
            result[name] = figures[name] >= minimum
    return result


def table(rows, bounds):
    """Markdown table of the sweep, one row a corner and offset."""
    lines = ["| Corner | Driver offset (mV) | Pad common mode (mV) | CTLE tail V_DS (mV) "
             "| CTLE output common mode (mV) | DC gain (dB) | Boost at 4 GHz (dB) "
             "| Return loss (dB) | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            lines.append(f"| {row['corner']} | {row['offset']:+d} | | | | | | | "
                         f"run failed: {row['error']} |")
            continue
        figures = row["figures"]
        misses = [name for name, met in row["verdicts"].items() if met is False]
        result = "met" if not misses else "missed: " + ", ".join(misses)
        lines.append(
            f"| {row['corner']} | {row['offset']:+d} | {figures['pad_cm_mv']:.1f} "
            f"| {figures['tail_vds_mv']:.1f} | {figures['output_cm_mv']:.1f} "
            f"| {figures['dc_gain_db']:.2f} | {figures['boost_db']:.2f} "
            f"| {figures['return_loss_db']:.2f} | {result} |")
    return "\n".join(lines)


def summary(rows, bounds):
    """Sentences on the worst points, from the figures alone."""
    done = [row for row in rows if "figures" in row]
    if not done:
        return "No point ran."
    sentences = []
    boost, boost_corners = bounds["boost_db"]
    judged = [row for row in done if boost_corners is None or row["corner"] in boost_corners]
    if judged:
        low = min(judged, key=lambda row: row["figures"]["boost_db"])
        sentences.append(f"The lowest judged boost is {low['figures']['boost_db']:.2f} dB "
                         f"({low['corner']}, {low['offset']:+d} mV), "
                         f"{low['figures']['boost_db'] - boost:.2f} dB above the limit.")
    tail = [row["figures"]["tail_vds_mv"] for row in done]
    loss = min(done, key=lambda row: row["figures"]["return_loss_db"])
    sentences.append(f"The CTLE tail's drain-source voltage spans {min(tail):.0f} to {max(tail):.0f} mV.")
    sentences.append(f"The worst return loss is {loss['figures']['return_loss_db']:.2f} dB "
                     f"({loss['corner']}, {loss['offset']:+d} mV).")
    failed = len(rows) - len(done)
    if failed:
        sentences.append(f"{failed} points did not run, and their rows say why.")
    return " ".join(sentences)


def write_doc(path, rows, bounds, cpu_seconds, command):
    """The results page."""
    boost, boost_corners = bounds["boost_db"]
    boost_where = "at " + ", ".join(boost_corners) if boost_corners else "at every corner"
    offsets = ", ".join(f"{offset:+d}" for offset in OFFSETS_MV)
    text = f"""# Driver common-mode sweep

This page is generated by `benches/common_mode.py` (`make common-mode-sweep`) from its latest run.
Do not edit it by hand.

The link is DC-coupled. The driver's 50 ohm back-termination returns to the receiver's supply,
so with its 10 mA tail the pad common mode sits 0.25 V below vdd (415 mV at ss). The termination's
centre tap is decoupled and has no DC path, and the CTLE is designed for an input common mode of
415 to 490 mV. This sweep moves the driver's termination supply by {offsets} mV at every corner,
with the tail unchanged, to show how much common-mode error the front end tolerates.

## Method

Each point runs the input testbench (return loss) and the CTLE testbench (bias, gain and boost).
The deck is built as sign-off builds it: the deck's title line, the corner header and the cells
from the simulation helpers, then the deck body with the two driver sources moved from vdd to
vdd plus the offset. The decks in the repository are not changed. Every figure comes from the
schematic in ngspice.

| Figure | Testbench and analysis | Limit |
|---|---|---|
| Pad common mode | input, operating point | none |
| CTLE tail V_DS | CTLE, operating point, mean of the two tail drains | none |
| CTLE output common mode | CTLE, operating point | none |
| DC gain and boost | CTLE, AC, gain at 10 MHz and at 4 GHz less the gain at 10 MHz | boost at least {boost:g} dB {boost_where} |
| Return loss | input, AC, worst from 100 MHz to 4 GHz | at least {bounds['return_loss_db'][0]:g} dB at every corner |

The boost limit applies {boost_where} only, so the boost at the other corners is shown without a
verdict. The offsets of -50 and +50 mV take the pad common mode outside the CTLE's design range
at some corners on purpose.

## Results

Run: `{command}`, schematic (ngspice), {cpu_seconds:.0f} CPU seconds for {len(rows) * len(BENCHES)} runs.

{table(rows, bounds)}

{summary(rows, bounds)}
"""
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss,tt,ff", help="comma-separated corners")
    parser.add_argument("--folder", default=str(ROOT / "build" / "common_mode"))
    parser.add_argument("--doc", help="write the results page here")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    known = spice.corner_names()
    corners = [name for name in args.corners.split(",") if name]
    for corner in corners:
        if corner not in known:
            parser.error(f"unknown corner {corner!r}; known: {', '.join(known)}")
    if args.jobs < 1:
        parser.error("at least one job")
    folder = pathlib.Path(args.folder)
    bounds = limits()
    started = time.time()

    # Run every bench, corner and offset
    points = [(corner, offset, bench) for corner in corners for offset in OFFSETS_MV for bench in BENCHES]
    runner = Runner(args.jobs)
    results = {}
    try:
        jobs = {}
        for corner, offset, bench in points:
            run_folder = folder / corner / f"offset_{offset:+d}mv"
            jobs[(corner, offset, bench)] = runner.submit(corner, run_point, corner, bench, offset, run_folder)
        for key, job in jobs.items():
            corner, offset, bench = key
            try:
                results[key] = job.result()
            except Exception as error:
                results[key] = f"{type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}"
                print(f"common mode: {bench} at {corner}, {offset:+d} mV failed: {results[key]}", flush=True)
                continue
            print(f"common mode: {bench} at {corner}, {offset:+d} mV done", flush=True)
    finally:
        runner.close()
    cpu_seconds = sum(runner.cpu.values())

    # Gather each corner and offset
    rows, failed, missed = [], 0, 0
    for corner in corners:
        for offset in OFFSETS_MV:
            parts = [results[(corner, offset, bench)] for bench in BENCHES]
            errors = [part for part in parts if isinstance(part, str)]
            if errors:
                rows.append({"corner": corner, "offset": offset, "error": errors[0]})
                failed += 1
                continue
            figures = {}
            for part in parts:
                figures.update(part)
            judged = verdicts(corner, figures, bounds)
            missed += sum(1 for met in judged.values() if met is False)
            rows.append({"corner": corner, "offset": offset, "figures": figures, "verdicts": judged})
            tag = f"{corner}_{'m' if offset < 0 else 'p'}{abs(offset)}mv"
            for name, value in figures.items():
                print(f"{tag}_{name} = {value:.4g}")

    print(f"common_mode_runs_failed = {failed}")
    print(f"common_mode_limits_missed = {missed}")
    print(f"common_mode_cpu_seconds = {cpu_seconds:.1f}")
    print(f"common mode: done in {time.time() - started:.0f} s", flush=True)
    if args.doc:
        command = "python3 benches/common_mode.py --corners " + ",".join(corners)
        write_doc(pathlib.Path(args.doc), rows, bounds, cpu_seconds, command)
        print(f"common mode: results written to {args.doc}", flush=True)
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
