#!/usr/bin/env python3
"""Phase trim sweep"""

import argparse
import dataclasses
import json
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from sim import measure, spice, stimulus  # noqa: E402

CELLS = ["ibias", "idac", "cml2cmos", "starved_inv", "trim_cell", "hpsg", "mo", "clkbuf",
         "sampler_clock", "demux_clock"]
UI = blocks.UI
CODES = 1 << blocks.TRIM_BITS
MID = blocks.MID_TRIM
STEP_LIMIT = 0.01
RANGE_LIMIT = 0.12
WIRES = (0.15e-15, 0.30e-15)

# DAC codes at 4 GHz that the lanes found: the CI run of 59aff30 at 0.15 fF and
# make lane-doubled-wires on the cells of 9c7d446 at 0.30 fF
FOUR_GHZ_CODES = {("tt", 0.15): 460, ("ss", 0.15): 416, ("ff", 0.15): 568,
                  ("tt", 0.30): 541, ("ss", 0.30): 546, ("ff", 0.30): 629}

# Stimulus: an ideal CTLE output into the cml2cmos
SWING = 0.2
COMMON_MODE_BELOW_VDD = 0.19
EDGE = 30e-12
LEAD_IN = 0.3e-9
PREAMBLE = [1, 0] * 2
SWEEP_RUN = 3
# The model's table takes shorter runs, which alone moved no code by more than 0.05 ps at tt. Its code 16
# follows a change of 16 codes, and at tt its code 0 came out 0.77 ps nearer code 16 than in the sweep.
TABLE_RUN = 2
TRIM_EDGE = 20e-12

# Each code holds for two pairs of transitions and only the second pair is measured, because
# the first realignment after a change still carries the ring's phase from the code before.
PAIRS = 2
FAST_CODES = (0, MID, CODES - 1)

CURVES = (("rising", "ph0"), ("rising", "ph4"), ("falling", "ph0"), ("falling", "ph4"))
PLOT_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


@dataclasses.dataclass
class Trim:
    """Clock-path delay against phase trim code, relative to the mid code, from one corner's run."""
    codes: list
    change: list
    source: str
    cpu_seconds: float

    def delay(self, code):
        """Delay change in seconds at a trim code against code 16, on a parabola through the measured codes."""
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code!r} is outside 0 to {CODES - 1}")
        return float(np.polyval(np.polyfit(self.codes, self.change, 2), code))

    def step_ui(self):
        """Mean step over the codes, in UI."""
        return (self.change[-1] - self.change[0]) / (self.codes[-1] - self.codes[0]) / UI

    def range_ui(self):
        """Smaller of the two reaches from the mid code, in UI."""
        return min(-self.delay(0), self.delay(CODES - 1)) / UI


# Deck

def reference_generator(cells):
    """The netlist with the generator's first cells as plain ring cells, as before the phase trim."""
    text, count = re.subn(r"^(X1[db])\s+(\w+)\s+(\w+)\s+vbn\s+vbp(?:\s+trim\d){5}\s+vdd\s+vss\s+trim_cell\b",
                          r"\1 \2 \3 vbn vbp vdd vss starved_inv", cells, flags=re.M | re.I)
    if count != 2:
        raise ValueError(f"found {count} trim cells in the generator, not 2")
    return text


def schedule(codes, pairs=PAIRS, run=SWEEP_RUN):
    """Bits, their times, the time of each code change, and the measured transitions of each code."""
    bits = list(PREAMBLE) + [0] * run
    changes, measured = [], []
    for _ in codes:
        changes.append(LEAD_IN + (len(bits) - run / 2) * UI)
        first = len(bits)
        bits += ([1] * run + [0] * run) * pairs
        measured.append((first + (2 * pairs - 2) * run, first + (2 * pairs - 1) * run))
    times = [LEAD_IN + index * UI for index in range(len(bits))]
    return bits, times, changes, measured


def trim_sources(codes, changes):
    lines = []
    for bit in range(blocks.TRIM_BITS):
        levels = [(code >> bit) & 1 for code in codes]
        points = stimulus.ramp_points(levels[0], changes[1:], levels[1:], TRIM_EDGE)
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl({stimulus.pwl_text(points, 'vdd')})")
    return lines


def deck(header, cells, bias, codes, vdd, clock_wire_cap, pairs=PAIRS, run=SWEEP_RUN):
    bits, times, changes, measured = schedule(codes, pairs, run)
    common_mode = vdd - COMMON_MODE_BELOW_VDD
    wave = {side: stimulus.ramp_points(
        common_mode - sign * SWING / 2, times,
        [common_mode + sign * SWING / 2 * (1 if bit else -1) for bit in bits], EDGE)
        for side, sign in (("p", 1), ("n", -1))}
    wire = f"{clock_wire_cap:.4g}"
    lines = [f"Phase trim sweep, codes {codes[0]} to {codes[-1]}", header, cells,
             ".options rshunt=1e9",
             "* supply, and the bias lines held at the DAC's operating point",
             "Vdd vdd 0 {vdd}",
             f"Vbn vbn 0 {bias['vbn']:.9g}",
             f"Vbp vbp 0 {bias['vbp']:.9g}",
             f"Vrst rst 0 pwl(0 {{vdd}} 100p {{vdd}} 120p 0)",
             "* CTLE output stand-in",
             f"Vdp dp 0 pwl({stimulus.pwl_text(wave['p'])})",
             f"Vdn dn 0 pwl({stimulus.pwl_text(wave['n'])})",
             "* phase trim"] + trim_sources(codes, changes) + [
             "* clock path with the lane's clock-pin loads",
             "xc2c dp dn d db vbn vdd 0 cml2cmos",
             f"xgen d db vbn vbp trim0 trim1 trim2 trim3 trim4 hps hpsb hpl hplb vdd 0 hpsg wire_cap={wire}",
             f"xmo hps hpsb hpl hplb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 mo wire_cap={wire}",
             "xck ph0 ph4 ph2 ph6 ck0 ck180 ck90 vbn vbp vdd 0 clkbuf",
             f"xsa ck0 vdd 0 sampler_clock wire_cap={wire}",
             f"xsb ck180 vdd 0 sampler_clock wire_cap={wire}",
             f"xse ck90 vdd 0 sampler_clock wire_cap={wire}",
             "xdma ck0 0 vdd 0 demux_clock",
             "xdmb ck0 0 vdd 0 demux_clock",
             "xdme ck0 0 vdd 0 demux_clock"]
    lines += blocks.wire_lines(["d", "db", "ck0", "ck180", "ck90"])
    lines += [f"Cw_{net} {net} 0 {{{wire}*cap_scale}}" for net in ("hps", "hpsb", "hpl", "hplb")]
    stop = times[-1] + UI
    vectors = "v(dp) v(dn) v(ph0) v(ph4) v(xgen.d1) v(xgen.b1)"
    lines += [blocks.SOLVER, f".tran 1p {stop:.4g} 0 {blocks.MAX_STEP}", ".control", f"save {vectors}", "run",
              f"wrdata trim.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", changes, measured


# Run and measurement

def run(header, cells, code, codes, folder, vdd, clock_wire_cap, pairs=PAIRS, length=SWEEP_RUN):
    """Delays from the crossing to ph0 and ph4 for each code, and the worst disturbance of d1 and b1."""
    folder = pathlib.Path(folder)
    bias = blocks.bias_point(header, cells, code, folder / "bias")
    text, changes, measured = deck(header, cells, bias, codes, vdd, clock_wire_cap, pairs, length)
    spice.run(text, folder, "trim")
    data = spice.read_wrdata(folder / "trim.dat", ["dp", "dn", "ph0", "ph4", "d1", "b1"])
    t = data["x"]
    crossings = measure.crossings(t, data["dp"] - data["dn"], 0.0)
    expected = len(PREAMBLE) + 2 * pairs * len(codes)
    if crossings.size != expected:
        raise RuntimeError(f"{crossings.size} crossings of dp - dn in {folder}, not {expected}")
    phases = {name: measure.level_crossings(t, data[name], vdd / 2)[0] for name in ("ph0", "ph4")}
    delays = {curve: [] for curve in CURVES}
    for rising, falling in measured:
        for direction, index in (("rising", rising), ("falling", falling)):
            transition = np.searchsorted(crossings, LEAD_IN + (index - 0.5) * UI)
            # Look from half a UI after the crossing, past any edge that the ring gave before it realigned
            for name in ("ph0", "ph4"):
                later = measure.delay_to_next(crossings[[transition]] + UI / 2, phases[name])[0]
                delays[(direction, name)].append(float(later) + UI / 2)

    # Disturbance of the trim cell outputs at each code change, from whichever rail they sit on
    disturbance = 0.0
    for change in changes[1:]:
        window = (t > change - TRIM_EDGE) & (t < change + length / 2 * UI - 10e-12)
        for name in ("d1", "b1"):
            level = data[name][window]
            rail = 0.0 if np.median(level) < vdd / 2 else vdd
            disturbance = max(disturbance, float(np.max(np.abs(level - rail))))
    return delays, disturbance


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def changes_against_mid(codes, delays):
    """Each curve's delay change against the mid code, unwrapped about the mid code's delay."""
    middle = codes.index(MID)
    changes = {}
    for curve, values in delays.items():
        values = measure.wrap_phase(np.asarray(values), values[middle], UI)
        changes[curve] = values - values[middle]
    return changes


def trim_table(header, cells, code, folder, vdd, clock_wire_cap=blocks.CLOCK_WIRE_CAP):
    """Delay change against trim code for the model: codes 0, 16 and 31 and the parabola through them.

    Each unit adds a little more delay than the one before, so a parabola follows the sweep far
    better than straight lines, and the model does not pay for the other 29 codes.
    """
    before = cpu_seconds()
    codes = list(FAST_CODES)
    delays, _ = run(header, cells, code, codes, folder, vdd, clock_wire_cap, length=TABLE_RUN)
    changes = changes_against_mid(codes, delays)
    mean = np.mean([changes[curve] for curve in CURVES], axis=0)
    return Trim(codes=codes, change=[float(value) for value in mean],
                source=f"clock path from an ideal CTLE output at DAC code {code}, trim codes "
                       f"{', '.join(map(str, codes))}, delay to ph0 and ph4 after both edges, "
                       "and the parabola through them",
                cpu_seconds=cpu_seconds() - before)


def sweep(corner, wire, folder, code=None):
    """All 32 codes at one corner and wire load, and the generator as it was before the trim."""
    header = spice.header(corner)
    cells = spice.netlist(CELLS)
    vdd = spice.all_corners()[corner]["vdd"]
    code = code if code is not None else FOUR_GHZ_CODES[(corner, round(wire * 1e15, 2))]
    folder = pathlib.Path(folder)
    started = cpu_seconds()
    codes = list(range(CODES))
    delays, disturbance = run(header, cells, code, codes, folder / "sweep", vdd, wire)
    changes = changes_against_mid(codes, delays)
    reference, _ = run(header, reference_generator(cells), code, [MID, MID], folder / "reference", vdd, wire)
    mid = np.mean([delays[curve][MID] for curve in CURVES])
    before = np.mean([reference[curve][-1] for curve in CURVES])
    result = summary(corner, wire, code, changes, mid, before, disturbance)
    result["cpu_seconds"] = cpu_seconds() - started
    return result


def summary(corner, wire, code, changes, mid, before, disturbance):
    steps = {curve: np.diff(values) for curve, values in changes.items()}
    mean = np.mean([changes[curve] for curve in CURVES], axis=0)
    largest = max(float(np.max(values)) for values in steps.values())
    backward = sum(int(np.sum(values <= 0)) for values in steps.values())
    low = min(float(-values[0]) for values in changes.values())
    high = min(float(values[-1]) for values in changes.values())
    return {
        "corner": corner, "wire_ff": round(wire * 1e15, 2), "dac_code": code,
        "change_ps": [1e12 * float(value) for value in mean],
        "curves_ps": {f"{direction}_{name}": [1e12 * float(value) for value in changes[(direction, name)]]
                      for direction, name in CURVES},
        "largest_step_ps": 1e12 * largest, "backward_steps": backward,
        "range_low_ps": 1e12 * low, "range_high_ps": 1e12 * high,
        "mid_delay_ps": 1e12 * float(mid), "before_delay_ps": 1e12 * float(before),
        "disturbance_mv": 1e3 * disturbance,
    }


def meets(result):
    return (result["backward_steps"] == 0 and result["largest_step_ps"] <= STEP_LIMIT * UI * 1e12 + 1e-9
            and min(result["range_low_ps"], result["range_high_ps"]) >= RANGE_LIMIT * UI * 1e12)


def report(result):
    tag = f"{result['corner']}_{result['wire_ff']:.2f}ff"
    print(f"trim sweep {result['corner']}, wire {result['wire_ff']:.2f} fF, DAC code {result['dac_code']}")
    mean = result["change_ps"]
    for code, value in enumerate(mean):
        step = value - mean[code - 1] if code else float("nan")
        print(f"  code {code:2d}: {value:+7.2f} ps {value / (UI * 1e12):+.4f} UI, step {step:5.2f} ps")
    figures = {
        "largest_step_ps": result["largest_step_ps"],
        "largest_step_ui": result["largest_step_ps"] / (UI * 1e12),
        "backward_steps": result["backward_steps"],
        "range_low_ui": result["range_low_ps"] / (UI * 1e12),
        "range_high_ui": result["range_high_ps"] / (UI * 1e12),
        "mid_against_before_ps": result["mid_delay_ps"] - result["before_delay_ps"],
        "disturbance_mv": result["disturbance_mv"],
        "cpu_minutes": result["cpu_seconds"] / 60,
    }
    for key, value in figures.items():
        print(f"{tag}_{key} = {value:.4g}" if isinstance(value, float) else f"{tag}_{key} = {value}")
    print(f"{tag}_meets = {int(meets(result))}", flush=True)


# Generated page

def write_doc(results, doc, plot):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for result in results:
        axis.plot(range(CODES), np.asarray(result["change_ps"]) / (UI * 1e12), color=PLOT_COLOURS[result["corner"]],
                  linestyle="-" if result["wire_ff"] < 0.2 else "--", marker=".",
                  label=f"{result['corner']}, {result['wire_ff']:.2f} fF")
    axis.axhline(RANGE_LIMIT, color="grey", linewidth=0.6)
    axis.axhline(-RANGE_LIMIT, color="grey", linewidth=0.6)
    axis.set_title("Phase trim sweep, schematic (make trim-sweep)", fontsize=9)
    axis.set_xlabel("trim code")
    axis.set_ylabel("delay change against code 16 (UI)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(plot, dpi=110)
    plt.close(figure)

    lines = [
        "# Phase trim sweep",
        "",
        "The phase trim `trim[4:0]` is the first cell of both lines of the generator (`trim_cell` in "
        "`hpsg`), so it delays every tap, both select pulses and every ring edge alike. The cell is a "
        "starved inverter of eleven ring cells' current on `vbn` and `vbp`. Its output carries a fixed "
        "load and 31 equal units, each a one-fin pass gate to an NMOS and PMOS gate pair of eight fins on "
        "its own net with its own wire load. Bit k switches 2^k units, so the bits weigh exactly 1, 2, 4, "
        "8 and 16 units and no carry can step backwards. An idle unit is parked at `vss`. A unit is about "
        "1 fF, so the 0.15 fF of wire on its net is a small part of its step and doubled wire loads move "
        "the steps far less than they would on a small unit. Code 16 (only `trim4` high) is the untrained "
        "phase and keeps the delay of the ring cell that the trim cell replaced.",
        "",
        f"This page is generated by `benches/trim_sweep.py` (`make trim-sweep CORNER=all WIRE=0.15`, then "
        "`WIRE=0.30`), which rewrites it once all six results are in its folder. Every figure is from the "
        "schematic in ngspice.",
        "",
        "## Sweep",
        "",
        "The deck holds the bias lines at the DAC's operating point for the corner's 4 GHz code and drives "
        f"the cml2cmos from an ideal CTLE output of {1e3 * SWING:.0f} mV with {1e12 * EDGE:.0f} ps edges. "
        "The cml2cmos drives the generator, the ring and the clock buffer with the lane's clock-pin loads. "
        f"One transient steps the trim through codes 0 to 31. Every code holds for {2 * PAIRS} transitions "
        f"{SWEEP_RUN} UI apart, and its code changes {SWEEP_RUN / 2:g} UI before the first of them, so the change has "
        "settled before the next edge. The first pair of each code is not measured, because its first "
        "realignment still carries the ring's phase from the code before. The delay from the crossing "
        "of dp - dn to the next crossing of ph0 and of ph4 is measured after a rising and after a falling "
        "edge, which gives four curves. The table gives their mean against code 16. The largest step, the "
        "backward steps and the range are taken over the four curves, and the range is the smaller of "
        "each curve's reach below and above code 16.",
        "",
        "A second run of the same deck replaces both trim cells with the ring cells that were the "
        "generator's first cells before the trim, and gives the delay that code 16 must keep. The "
        "disturbance is the largest excursion of either trim cell output from its rail while the code "
        "changes, against the 0.35 V at which the next ring cell switches.",
        "",
        "## Summary",
        "",
        "| Corner | Wire load | DAC code | Largest step | Backward steps | Range below, above code 16 "
        "| Code 16 against the ring cell | Disturbance at a code change | Parabola's worst error | CPU |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        change = np.asarray(result["change_ps"])
        parabola = np.polyval(np.polyfit(FAST_CODES, change[list(FAST_CODES)], 2), np.arange(CODES))
        lines.append(
            f"| {result['corner']} | {result['wire_ff']:.2f} fF | {result['dac_code']} "
            f"| {result['largest_step_ps']:.2f} ps ({result['largest_step_ps'] / (UI * 1e12):.4f} UI) "
            f"| {result['backward_steps']} "
            f"| {result['range_low_ps'] / (UI * 1e12):.3f}, {result['range_high_ps'] / (UI * 1e12):.3f} UI "
            f"| {result['mid_delay_ps'] - result['before_delay_ps']:+.2f} ps "
            f"| {result['disturbance_mv']:.0f} mV | {np.max(np.abs(parabola - change)):.2f} ps "
            f"| {result['cpu_seconds'] / 60:.1f} min |")
    steps = [r for r in results if r["largest_step_ps"] > STEP_LIMIT * UI * 1e12]
    short = [r for r in results if min(r["range_low_ps"], r["range_high_ps"]) < RANGE_LIMIT * UI * 1e12]
    backward = sum(r["backward_steps"] for r in results)
    off = [r for r in results if abs(r["mid_delay_ps"] - r["before_delay_ps"]) > STEP_LIMIT * UI * 1e12 / 2]

    def listed(runs):
        names = [f"{r['corner']} with {r['wire_ff']:.2f} fF" for r in runs]
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    verdict = ("The trim is monotonic at every corner and load." if backward == 0
               else f"The trim steps backwards {backward} times over the six runs.")
    if steps:
        verdict += (f" Its largest step exceeds {STEP_LIMIT:g} UI at {listed(steps)}, because "
                    "each unit adds a little more delay than the one before, so the steps near code 31 "
                    "are the largest.")
    if short:
        verdict += f" Its range below code 16 falls short of {RANGE_LIMIT:g} UI at {listed(short)}."
    if off:
        verdict += (f" Code 16 lies more than half a step from the delay of the ring cell it replaced at "
                    f"{listed(off)}.")
    lines += ["", f"The limits are a step of at most {STEP_LIMIT:g} UI, no backward step and a range of at "
              f"least {RANGE_LIMIT:g} UI each way. {verdict} The model's trim table "
              "(`trim_table`) measures codes 0, 16 and 31 only and takes the parabola through them, whose "
              "worst error against the sweep is given above.", "",
              f"![Delay change against trim code, schematic, from make trim-sweep](plots/{pathlib.Path(plot).name})",
              "",
              "## Delay change against code 16", ""]
    lines.append("| Code | " + " | ".join(f"{r['corner']}, {r['wire_ff']:.2f} fF" for r in results) + " |")
    lines.append("|---" * (len(results) + 1) + "|")
    for code in range(CODES):
        lines.append(f"| {code} | " + " | ".join(f"{r['change_ps'][code]:+.2f} ps" for r in results) + " |")
    pathlib.Path(doc).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "all"])
    parser.add_argument("--wire", type=float, default=0.15, choices=[0.15, 0.30],
                        help="wire load on every local net of the generator and ring, in fF")
    parser.add_argument("--code", type=int, help="DAC code in place of the corner's 4 GHz code")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim_sweep"))
    parser.add_argument("--jobs", type=int, default=3, help="runs at once")
    parser.add_argument("--doc", help="write the page from every result in the folder to this file")
    parser.add_argument("--plot", help="and the plot to this file")
    parser.add_argument("--doc-only", action="store_true",
                        help="write the page from the results already in the folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    corners = ["tt", "ss", "ff"] if args.corner == "all" else [args.corner]
    wire = args.wire * 1e-15
    started = time.time()

    import concurrent.futures
    failed = 0
    if args.doc_only:
        corners = []
    with concurrent.futures.ProcessPoolExecutor(max(1, min(args.jobs, len(corners)))) as pool:
        jobs = {corner: pool.submit(sweep, corner, wire, folder / f"{corner}_{args.wire:.2f}", args.code)
                for corner in corners}
        for corner, job in jobs.items():
            try:
                result = job.result()
            except Exception as error:
                print(f"trim sweep {corner}: failed: {error}", flush=True)
                failed += 1
                continue
            (folder / f"{corner}_{args.wire:.2f}" / "result.json").write_text(json.dumps(result, indent=1))
            report(result)
            failed += 0 if meets(result) else 1
    print(f"trim sweep: {time.time() - started:.0f} s wall", flush=True)

    if args.doc:
        paths = [folder / f"{corner}_{wire_ff:.2f}" / "result.json"
                 for wire_ff in (0.15, 0.30) for corner in ("tt", "ss", "ff")]
        missing = [path.parent.name for path in paths if not path.is_file()]
        if missing:
            print(f"trim sweep: page not written, no result yet for {', '.join(missing)}", flush=True)
        else:
            results = [json.loads(path.read_text()) for path in paths]
            write_doc(results, args.doc, args.plot or str(ROOT / "doc" / "plots" / "trim_sweep.png"))
            print(f"trim sweep: wrote {args.doc}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
