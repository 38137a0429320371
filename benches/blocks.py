#!/usr/bin/env python3
"""Block measurements for the model and the lane"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import measure, spice  # noqa: E402

CODE_BITS = 10
IREF = 20e-6
RESET_RELEASE = 0.1e-9
REPLICA_STOP = 2.6e-9
REPLICA_SETTLE = 0.4e-9
MAX_STEP = "2p"


def bias_lines(code):
    """Bench sources shared by the replica and lane decks."""
    lines = [
        "* A gigaohm from every node to ground lets the operating point settle the unreset latches.",
        ".options rshunt=1e9 gminsteps=20",
        "* supplies and reference",
        "Vip vdd 0 {vdd}",
        f"Iref 0 iref_src dc {IREF:.4g}",
        "Rref iref_src 0 1Meg",
        "Cref iref_src 0 10f",
        "Rref_series iref_src iref 1k",
        "* reset, released once the bias has settled",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_RELEASE:.4g} {{vdd}} {RESET_RELEASE + 20e-12:.4g} 0)",
        "Rrst rst_src rst 1k",
        f"Vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {{vdd}})",
        "Rrstb rstb_src rstb 1k",
        "* code from the frequency loop",
    ]
    for bit in range(CODE_BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {level}")
    return lines


BIAS_INSTANCES = [
    "xbias iref nctle idac_in vdd 0 ibias",
    "xdac " + " ".join(f"code{bit}" for bit in range(CODE_BITS)) + " idac_in vbn vbp vdd 0 idac",
]


def bias_point(header, cells, code, folder):
    """Operating point of the bias block and the DAC alone."""
    lines = ["Bias operating point", header, cells] + bias_lines(code) + BIAS_INSTANCES
    return spice.operating_point("\n".join(lines) + "\n", folder, "bias")


def reset_state(header, cells, folder):
    """Operating point of the bias and the replica under reset, at the first code that converges.

    The replica's latches have no reset, and its operating point converges
    only from some starting points. The reset state of the ring and its loads
    hardly depends on the code, so one converged state serves every code, with
    the bias lines taken from each code's own bias operating point.
    """
    top = (1 << CODE_BITS) - 1
    for code in (top, 2 * top // 3, top // 2, top // 3):
        body, _ = replica_deck(header, cells, code)
        try:
            return spice.operating_point(body, pathlib.Path(folder) / "reset_state", f"code_{code}")
        except spice.SpiceError:
            print(f"reset state: the replica's operating point failed at code {code}", flush=True)
    raise RuntimeError("the replica's operating point failed at every code tried")


def initial_lines(values):
    """Values as .ic cards, which hold the nodes during the transient's operating point."""
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[index:index + 8])
                     for index in range(0, len(items), 8)) + "\n"


def replica_deck(header, cells, code):
    """Replica ring, its loads and its divider at one code."""
    lines = [f"Replica ring at code {code}", header, cells,
             f".include {ROOT / 'cells' / 'lane.spice'}"]
    lines += bias_lines(code)
    lines += BIAS_INSTANCES + [
        "xrep vbn vbp rst rstb div vdd 0 replica",
        "Cload_div div 0 1f",
    ]
    analysis = "\n".join([
        ".tran 1p {stop:.4g} 0 {step}".format(stop=REPLICA_STOP, step=MAX_STEP),
        ".control",
        "save v(xrep.ck0) v(div)",
        "run",
        "wrdata replica.dat v(xrep.ck0) v(div)",
        ".endc",
        ".end",
    ])
    return "\n".join(lines) + "\n", analysis + "\n"


def replica_period(header, cells, code, folder, vdd, state):
    """Eight ring periods of the replica at one code, with its divider checked."""
    run_folder = pathlib.Path(folder) / f"replica_{code}"
    body, analysis = replica_deck(header, cells, code)
    start = dict(state)
    start.update(bias_point(header, cells, code, run_folder))
    spice.run(body + initial_lines(start) + analysis, run_folder, "replica")
    data = spice.read_wrdata(run_folder / "replica.dat", ["ck0", "div"])
    t = data["x"]
    try:
        clock = measure.edges(t, data["ck0"], vdd / 2, +1)
        divided = measure.crossings(t, data["div"], vdd / 2, 0)
    except ValueError:
        return None
    clock = clock[clock > REPLICA_SETTLE]
    if len(clock) < 3 or len(divided) < 2:
        return None
    between = np.sum((clock > divided[-2]) & (clock <= divided[-1]))
    if between != 4:
        raise RuntimeError(f"replica divider gave {between} clock edges in a half period at code {code}")
    return 8 * (clock[-1] - clock[0]) / (len(clock) - 1)
