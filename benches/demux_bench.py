#!/usr/bin/env python3
"""Demux and word divider testbench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sim import spice  # noqa: E402

PERIOD = 250e-12
FIRST_EDGE = 200e-12
EDGE = 20e-12
DATA_AFTER_CLOCK = 50e-12
# The clock drivers carry more load than the data drivers, so data PWLs start this much later
DRIVER_SKEW = 5e-12
# Release reset so that the first wck rising edge follows ck0 edge 8, the first full word
RESET_RELEASE = FIRST_EDGE + 4.6 * PERIOD
PATTERN_A = [int(bit) for bit in f"{0xB38F0E25:032b}"]
PATTERN_B = [int(bit) for bit in f"{0x5A3C96E1:032b}"]
REQUIRED_MARGIN = 60e-12
NOMINAL_EDGES = 42
CHECK_EDGES = 18
LOGIC_LOAD = "1f"


def clock_pwl(edges, shift, start_high):
    """Square wave at 4 GHz with 20 ps edges, one point pair per half period."""
    level = 1 if start_high else 0
    points = [(0.0, level)]
    time = FIRST_EDGE + shift - EDGE / 2
    for _ in range(2 * edges + 2):
        points.append((time, level))
        level = 1 - level
        points.append((time + EDGE, level))
        time += PERIOD / 2
    return " ".join(f"{t * 1e12:.2f}p {{vdd*{v}}}" for t, v in points)


def data_pwl(bits, offset):
    """Data whose bit k starts DATA_AFTER_CLOCK after clock edge k plus offset."""
    points = [(0.0, bits[0])]
    for index, bit in enumerate(bits[1:], start=1):
        middle = FIRST_EDGE + index * PERIOD + offset + DATA_AFTER_CLOCK + DRIVER_SKEW
        points.append((middle - EDGE / 2, bits[index - 1]))
        points.append((middle + EDGE / 2, bit))
    return " ".join(f"{t * 1e12:.2f}p {{vdd*{v}}}" for t, v in points)


def driver(name, source, out, small=(2, 3), large=(6, 8)):
    """Inverter pair from an ideal PWL, as a real clock or data source."""
    return "\n".join([
        f"N{name}n1 {name}_m {source} 0 0 nmos_rvt l=20n nfin={small[0]}",
        f"N{name}p1 {name}_m {source} vdd vdd pmos_rvt l=20n nfin={small[1]}",
        f"N{name}n2 {out} {name}_m 0 0 nmos_rvt l=20n nfin={large[0]}",
        f"N{name}p2 {out} {name}_m vdd vdd pmos_rvt l=20n nfin={large[1]}",
    ])


def deck(corner, edges, shift):
    """Two demuxes on ck0 and the word divider on ck180, with its clocks moved by shift."""
    bits_a = [PATTERN_A[k % 32] for k in range(edges + 2)]
    bits_b = [PATTERN_B[k % 32] for k in range(edges + 2)]
    outputs_a = " ".join(f"qa{k}" for k in range(8))
    outputs_b = " ".join(f"qb{k}" for k in range(8))
    loads = "\n".join(f"C{net} {net} 0 {{{LOGIC_LOAD}*cap_scale}}"
                      for net in outputs_a.split() + outputs_b.split())
    stop = FIRST_EDGE + (edges + 1) * PERIOD
    return spice.header(corner) + spice.netlist(["demux", "div8"]) + f"""
* supplies, one per block for its power
vdd vdd 0 {{vdd}}
vdmxa vdda 0 {{vdd}}
vdmxb vddb 0 {{vdd}}
vddiv vddd 0 {{vdd}}

* clock drivers
vsrc0 src0 0 pwl({clock_pwl(edges, 0.0, False)})
vsrc180 src180 0 pwl({clock_pwl(edges, 0.0, True)})
{driver("dck0", "src0", "ck0")}
{driver("dck180", "src180", "ck180")}
vsrcw0 srcw0 0 pwl({clock_pwl(edges, shift, False)})
vsrcw180 srcw180 0 pwl({clock_pwl(edges, shift, True)})
{driver("dwk0", "srcw0", "wk0")}
{driver("dwk180", "srcw180", "wk180")}

* data drivers, A after ck0 and B after ck180
vsrca srca 0 pwl({data_pwl(bits_a, 0.0)})
vsrcb srcb 0 pwl({data_pwl(bits_b, PERIOD / 2)})
{driver("dda", "srca", "da", large=(2, 3))}
{driver("ddb", "srcb", "db", large=(2, 3))}

* reset, released with the divider clocks
vsrcr srcr 0 pwl(0 0 {(RESET_RELEASE + shift) * 1e12:.1f}p 0 {(RESET_RELEASE + shift) * 1e12 + 20:.1f}p {{vdd}})
{driver("drst", "srcr", "rstb", large=(2, 3))}

* pins, each through its own current probe
vpa ck0 cka 0
vpb ck0 ckbpin 0
vpk wk180 divck 0
vpkb wk0 divckb 0
vpwa wck wcka 0
vpwb wck wckb_pin 0
xdma da cka wcka {outputs_a} vdda 0 demux
xdmb db ckbpin wckb_pin {outputs_b} vddb 0 demux
xdiv divck divckb wck wckb rstb vddd 0 div8
{loads}

* A 1 Gohm shunt on every node lets the operating point converge at 0 C with reset held.
.option rshunt=1e9
.tran 1p {stop * 1e12:.0f}p 0 1p
.control
run
wrdata wave.txt v(ck0) v(cka) v(divck) v(divckb) v(wck) v(wckb) v(da) v(db) v(rstb) {" ".join(f"v(xdma.s{k})" for k in range(8))} {" ".join(f"v({n})" for n in outputs_a.split() + outputs_b.split())} i(vpa) i(vpk) i(vpkb) i(vpwa) i(vdmxa) i(vdmxb) i(vddiv)
.endc
.end
"""


NAMES = (["ck0", "cka", "divck", "divckb", "wck", "wckb", "da", "db", "rstb"]
         + [f"s{k}" for k in range(8)] + [f"qa{k}" for k in range(8)] + [f"qb{k}" for k in range(8)]
         + ["i_cka", "i_divck", "i_divckb", "i_wcka", "i_vdda", "i_vddb", "i_vddd"])


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_words(wave, vdd, shift):
    """Compare each loaded word with the decisions of the eight ck0 edges before its wck edge."""
    time = wave["x"]
    clock_edges = crossings(time, wave["cka"], vdd / 2, True)
    word_edges = crossings(time, wave["wck"], vdd / 2, True)
    word_edges = word_edges[word_edges > RESET_RELEASE + shift]
    checked = errors = 0
    for edge in word_edges:
        last = np.searchsorted(clock_edges, edge - shift) - 1
        read_time = edge + PERIOD
        if last < 8 or read_time > time[-1]:
            continue
        for prefix, pattern in (("qa", PATTERN_A), ("qb", PATTERN_B)):
            expected = [pattern[(last - 8 + k) % 32] for k in range(8)]
            found = [int(np.interp(read_time, time, wave[f"{prefix}{k}"]) > vdd / 2) for k in range(8)]
            checked += 1
            errors += int(found != expected)
    return checked, errors


def run_deck(corner, folder, edges, shift, name):
    spice.run(deck(corner, edges, shift), folder, name=name)
    wave = spice.read_wrdata(pathlib.Path(folder) / "wave.txt", NAMES)
    return wave


def charge_capacitance(wave, current, edges_at, vdd, before=30e-12, after=100e-12):
    """Mean charge into a pin over its rising edges, divided by the swing."""
    time = wave["x"]
    charges = []
    for edge in edges_at:
        window = (time >= edge - before) & (time <= edge + after)
        if window.sum() < 3:
            continue
        charges.append(np.trapezoid(current[window], time[window]))
    if not charges:
        raise spice.SpiceError("no clock edge found for the capacitance")
    return float(np.mean(charges)) / vdd


def shifted_run(corner, folder, shift, name):
    """Words loaded with the word divider's clocks moved by shift (negative is earlier)."""
    wave = run_deck(corner, folder, CHECK_EDGES, shift, name)
    checked, errors = check_words(wave, spice.corners()[corner]["vdd"], shift)
    passed = checked > 0 and errors == 0
    print(f"  wck moved {shift * 1e12:+.1f} ps: {checked} words, {errors} wrong, "
          f"{'pass' if passed else 'fail'}", flush=True)
    return passed


def search_margin(corner, folder, direction, steps, span=200e-12):
    """Largest move of wck (earlier for setup, later for hold) that still loads every word."""
    passing, failing = REQUIRED_MARGIN, span
    for step in range(steps):
        trial = (passing + failing) / 2
        if shifted_run(corner, folder, direction * trial, f"step_{step}"):
            passing = trial
        else:
            failing = trial
    return passing


def register_slack(wave, vdd, word_rise):
    """Time from the last shift-register change to wck, and from wck to the next change."""
    time = wave["x"]
    changes = np.sort(np.concatenate([crossings(time, wave[f"s{k}"], vdd / 2, rising)
                                      for k in range(8) for rising in (True, False)]))
    setup, hold = [], []
    for edge in word_rise:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) and len(after):
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise spice.SpiceError("no shift-register change around a wck edge")
    return min(setup), min(hold)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--folder", default=None, help="run folder (default build/bench/demux/CORNER)")
    parser.add_argument("--steps", type=int, default=0,
                        help="bisection steps for each margin; 0 only checks the required margin")
    args = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = pathlib.Path(args.folder or root / "build" / "bench" / "demux" / args.corner)
    vdd = spice.corners()[args.corner]["vdd"]
    figures = {}

    # Load words at the nominal wck
    print(f"demux bench at {args.corner}: nominal run, {NOMINAL_EDGES} clock periods", flush=True)
    wave = run_deck(args.corner, folder / "nominal", NOMINAL_EDGES, 0.0, "nominal")
    time = wave["x"]
    checked, errors = check_words(wave, vdd, 0.0)
    figures["demux.words_checked"] = checked
    figures["demux.word_errors"] = errors
    ok = checked >= 8 and errors == 0

    # Place wck against ck0
    clock_edges = crossings(time, wave["cka"], vdd / 2, True)
    word_rise = crossings(time, wave["wck"], vdd / 2, True)
    word_rise = word_rise[word_rise > RESET_RELEASE]
    word_fall = crossings(time, wave["wck"], vdd / 2, False)
    word_fall = word_fall[word_fall > word_rise[0]][:len(word_rise) - 1]
    periods = np.diff(word_rise)
    high = word_fall - word_rise[:len(word_fall)]
    after_clock = [edge - clock_edges[np.searchsorted(clock_edges, edge) - 1] for edge in word_rise]
    data_change = np.sort(np.concatenate([crossings(time, wave["da"], vdd / 2, rising) for rising in (True, False)]))
    data_after = [edge - clock_edges[np.searchsorted(clock_edges, edge) - 1] for edge in data_change
                  if edge > clock_edges[0]]
    setup_slack, hold_slack = register_slack(wave, vdd, word_rise)
    figures["demux.data_after_clk_ps"] = 1e12 * float(np.mean(data_after))
    figures["demux.wck_after_ck0_ps"] = 1e12 * float(np.mean(after_clock))
    figures["demux.wck_period_ps"] = 1e12 * float(np.mean(periods))
    figures["demux.wck_duty_pct"] = 100 * float(np.mean(high)) / float(np.mean(periods))
    figures["demux.setup_slack_ps"] = 1e12 * setup_slack
    figures["demux.hold_slack_ps"] = 1e12 * hold_slack

    # Measure pin capacitance and power
    figures["demux.clk_cap_ff"] = 1e15 * charge_capacitance(wave, wave["i_cka"], clock_edges, vdd)
    figures["demux.wck_cap_ff"] = 1e15 * charge_capacitance(wave, wave["i_wcka"], word_rise, vdd)
    figures["div8.ck_cap_ff"] = 1e15 * charge_capacitance(
        wave, wave["i_divck"], crossings(time, wave["divck"], vdd / 2, True), vdd)
    figures["div8.ckb_cap_ff"] = 1e15 * charge_capacitance(
        wave, wave["i_divckb"], crossings(time, wave["divckb"], vdd / 2, True), vdd)
    span = (time >= word_rise[0]) & (time <= word_rise[0] + 4 * 8 * PERIOD)
    duration = time[span][-1] - time[span][0]
    power = {}
    for block, column in (("demux_a", "i_vdda"), ("demux_b", "i_vddb"), ("div8", "i_vddd")):
        power[block] = -vdd * np.trapezoid(wave[column][span], time[span]) / duration
    figures["demux.power_each_uw"] = 1e6 * (power["demux_a"] + power["demux_b"]) / 2
    figures["div8.power_uw"] = 1e6 * power["div8"]
    figures["demux.power_two_and_div8_mw"] = 1e3 * sum(power.values())

    # Check the required margin on both sides of wck
    print(f"demux bench at {args.corner}: wck moved by the required margin", flush=True)
    early = shifted_run(args.corner, folder / "setup", -REQUIRED_MARGIN, "required")
    late = shifted_run(args.corner, folder / "hold", REQUIRED_MARGIN, "required")
    figures["demux.setup_margin_met"] = int(early)
    figures["demux.hold_margin_met"] = int(late)
    ok &= early and late

    # Bisect the margins on request
    if args.steps and early and late:
        print(f"demux bench at {args.corner}: margin search, {args.steps} steps a side", flush=True)
        figures["demux.setup_margin_ps"] = 1e12 * search_margin(args.corner, folder / "setup", -1, args.steps)
        figures["demux.hold_margin_ps"] = 1e12 * search_margin(args.corner, folder / "hold", +1, args.steps)

    print(f"demux bench at {args.corner} (schematic):")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("demux bench: " + ("pass" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
