#!/usr/bin/env python3
"""Main ring against replica"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from benches.blocks import bias_lines, initial_lines, reset_state  # noqa: E402
from sim import measure, spice  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402

STOP = 10e-9
SETTLE = 2e-9


IDLE_DRIVER = ["* limiting amplifier holding logic 0",
               "Rdrvp vterm txp 50",
               "Rdrvn vterm txn 50",
               "Idrv txp 0 10m"]


def idle_deck(header, cells, code):
    """Lane with the line idle, so the main ring free-runs beside the replica."""
    lines = [f"Main ring against replica at code {code}", header, cells,
             lane.lane_top(supplies=False)]
    lines += bias_lines(code) + lane.HOST.boost_lines() + lane.trim_lines()
    lines += ["Vterm vterm 0 {vdd}"] + IDLE_DRIVER + lane.HOST.channel_lines() + [
        "xlane padp padn iref rst rstb " + " ".join(f"code{bit}" for bit in range(lane.CODE_BITS))
        + " " + " ".join(f"boost{bit}" for bit in range(lane.BOOST_BITS))
        + " " + " ".join(f"trim{bit}" for bit in range(lane.TRIM_BITS)) + " wck " + " ".join(f"qa{bit}" for bit in range(8)) + " "
        + " ".join(f"qb{bit}" for bit in range(8)) + " " + " ".join(f"qe{bit}" for bit in range(8)) + " rep_div vdd 0 lane",
    ]
    for name in ["wck", "rep_div"] + [f"qa{bit}" for bit in range(8)] + [f"qb{bit}" for bit in range(8)] + [f"qe{bit}" for bit in range(8)]:
        lines.append(f"Cload_{name} {name} 0 1f")
    analysis = [
        f".tran 1p {STOP:.4g} 0 {lane.MAX_STEP}",
        ".control",
        "save v(xlane.ck0) v(xlane.xrep.ck0)",
        "run",
        "wrdata idle.dat v(xlane.ck0) v(xlane.xrep.ck0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "\n".join(analysis) + "\n"


def at_temperature(header, temp):
    """The corner's header with its .temp card set to temp in degrees Celsius."""
    if not -55 <= temp <= 150:
        raise ValueError(f"temperature {temp!r} C is outside -55 to 150 C")
    card = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)
    if len(card.findall(header)) != 1:
        raise ValueError("the header must hold exactly one .temp card")
    return card.sub(f".temp {temp:g}", header)



def mean_period(t, v, vdd):
    """Average period over the whole edges after settling."""
    rising = measure.edges(t, v, vdd / 2, +1)
    return measure.mean_period(rising[rising > SETTLE], minimum=3)


def frequency_ratio(t, main, replica, vdd):
    """Main ring's frequency over the replica's."""
    return mean_period(t, replica, vdd) / mean_period(t, main, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, help="skip the block measurements and the bring-up")
    parser.add_argument("--folder")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "replica_match" / args.corner)
    header, cells = spice.signoff_inputs(args.corner)
    if args.temp is not None:
        try:
            header = at_temperature(header, args.temp)
        except ValueError as error:
            parser.error(str(error))
        print(f"temperature = {args.temp:g} C", flush=True)
    vdd = spice.all_corners()[args.corner]["vdd"]
    code = args.code
    if code is None:
        _, code = lane.code_from_bringup(header, cells, vdd, folder)
    state = reset_state(header, cells, folder)
    print(f"code = {code}", flush=True)

    # one run with both rings free-running
    body, analysis = idle_deck(header, cells, code)
    guess = lane.lane_guess(state, lane.front_point(header, cells, code, folder, IDLE_DRIVER))
    spice.run(body + initial_lines(guess) + analysis, folder, "idle")
    data = spice.read_wrdata(folder / "idle.dat", ["main", "replica"])
    main_period = mean_period(data["x"], data["main"], vdd)
    replica_period = mean_period(data["x"], data["replica"], vdd)
    ratio = frequency_ratio(data["x"], data["main"], data["replica"], vdd)
    print(f"main_frequency_ghz = {1e-9 / main_period:.6g}")
    print(f"replica_frequency_ghz = {1e-9 / replica_period:.6g}")
    print(f"main_minus_replica_pct = {100 * (ratio - 1):.4g}")
    print(f"main_to_replica_ratio = {ratio:.7f}")
    print(f"replica_match_cpu_minutes = {cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
