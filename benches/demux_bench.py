#!/usr/bin/env python3
"""Demux and word divider testbench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sim import measure, spice, stimulus  # noqa: E402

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
    """Square wave at 4 GHz with 20 ps edges, its first change at FIRST_EDGE plus shift."""
    return stimulus.clock_pwl(FIRST_EDGE + shift, 2 * edges + 2, PERIOD, EDGE, start_high)


def data_pwl(bits, offset):
    """Data whose bit k starts DATA_AFTER_CLOCK after clock edge k plus offset."""
    middles = [FIRST_EDGE + index * PERIOD + offset + DATA_AFTER_CLOCK + DRIVER_SKEW
               for index in range(1, len(bits))]
    return stimulus.pwl_text(stimulus.ramp_points(bits[0], middles, bits[1:], EDGE), "vdd")


def driver(name, source, out, small=(2, 3), large=(6, 8)):
    """Inverter pair from an ideal PWL, as a real clock or data source."""
    return stimulus.inverter_pair(name, source, out, small, large)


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


def check_words(wave, vdd, shift):
    """Compare each loaded word with the decisions of the eight ck0 edges before its wck edge."""
    time = wave["x"]
    clock_edges = measure.edges(time, wave["cka"], vdd / 2)
    word_edges = measure.edges(time, wave["wck"], vdd / 2)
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
    return float(np.mean(measure.edge_charge(wave["x"], current, edges_at, before, after))) / vdd


def shifted_run(corner, folder, shift, name):
    """Words loaded with the word divider's clocks moved by shift (negative is earlier)."""
    wave = run_deck(corner, folder, CHECK_EDGES, shift, name)
    checked, errors = check_words(wave, spice.all_corners()[corner]["vdd"], shift)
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
    changes = np.sort(np.concatenate([measure.level_crossings(wave["x"], wave[f"s{k}"], vdd / 2)[0]
                                      for k in range(8)]))
    setup = measure.delay_from_last(word_rise, changes)
    hold = measure.delay_to_next(word_rise, changes)
    both = np.isfinite(setup) & np.isfinite(hold)
    if not both.any():
        raise spice.SpiceError("no shift-register change around a wck edge")
    return float(setup[both].min()), float(hold[both].min())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--folder", default=None, help="run folder (default build/bench/demux/CORNER)")
    parser.add_argument("--steps", type=int, default=0,
                        help="bisection steps for each margin; 0 only checks the required margin")
    args = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = pathlib.Path(args.folder or root / "build" / "bench" / "demux" / args.corner)
    vdd = spice.all_corners()[args.corner]["vdd"]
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
    clock_edges = measure.edges(time, wave["cka"], vdd / 2)
    word_rise = measure.edges(time, wave["wck"], vdd / 2)
    word_rise = word_rise[word_rise > RESET_RELEASE]
    period = measure.mean_period(word_rise)
    starts, widths = measure.pulse_widths(time, wave["wck"], vdd / 2)
    high = widths[starts > RESET_RELEASE][:len(word_rise) - 1]
    after_clock = measure.delay_from_last(word_rise, clock_edges)
    data_change, _ = measure.level_crossings(time, wave["da"], vdd / 2)
    data_after = measure.delay_from_last(data_change, clock_edges)
    data_after = data_after[np.isfinite(data_after)]
    setup_slack, hold_slack = register_slack(wave, vdd, word_rise)
    figures["demux.data_after_clk_ps"] = 1e12 * float(np.mean(data_after))
    figures["demux.wck_after_ck0_ps"] = 1e12 * float(np.mean(after_clock))
    figures["demux.wck_period_ps"] = 1e12 * period
    figures["demux.wck_duty_pct"] = 100 * float(np.mean(high)) / period
    figures["demux.setup_slack_ps"] = 1e12 * setup_slack
    figures["demux.hold_slack_ps"] = 1e12 * hold_slack

    # Measure pin capacitance and power
    figures["demux.clk_cap_ff"] = 1e15 * charge_capacitance(wave, wave["i_cka"], clock_edges, vdd)
    figures["demux.wck_cap_ff"] = 1e15 * charge_capacitance(wave, wave["i_wcka"], word_rise, vdd)
    figures["div8.ck_cap_ff"] = 1e15 * charge_capacitance(
        wave, wave["i_divck"], measure.edges(time, wave["divck"], vdd / 2), vdd)
    figures["div8.ckb_cap_ff"] = 1e15 * charge_capacitance(
        wave, wave["i_divckb"], measure.edges(time, wave["divckb"], vdd / 2), vdd)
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

    return spice.print_figures("demux", args.corner, figures, ok)


if __name__ == "__main__":
    sys.exit(main())
