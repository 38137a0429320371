#!/usr/bin/env python3
"""Sampler testbench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sim import measure, spice, stimulus  # noqa: E402

PERIOD = 250e-12
FIRST_EDGE = 200e-12
EDGE = 20e-12
COMMON_MODES = (0.45, 0.55)
SMALL = 0.010
LARGE = 0.200
# Differential input of each UI in time order; sampler A takes the even UIs on ck0, B the odd ones on ck180.
# Every small input follows a large decision of the other sign from the same sampler.
UNITS = [LARGE, -LARGE, -SMALL, SMALL, -LARGE, LARGE, SMALL, -SMALL] * 2
SOURCE_RESISTANCE = 300
RAMP = 0.100
RAMP_PERIODS = 6
MAX_DELAY = 60e-12


def clock_pwl(start_high, periods):
    """Square wave at 4 GHz with 20 ps edges, first rising edge of ck0 at FIRST_EDGE."""
    return stimulus.clock_pwl(FIRST_EDGE, 2 * periods + 2, PERIOD, EDGE, start_high)


def data_pwl(common_mode, sign):
    """One input side, changing between sampling instants with 20 ps edges."""
    levels = [common_mode + sign * value / 2 for value in UNITS]
    middles = [FIRST_EDGE - PERIOD / 4 + index * PERIOD / 2 for index in range(1, len(UNITS))]
    return stimulus.pwl_text(stimulus.ramp_points(levels[0], middles, levels[1:], EDGE))


def driver(name, source, out):
    """Inverter pair from an ideal PWL, as the last stages of the clock buffer."""
    return stimulus.inverter_pair(name, source, out, (3, 4), (2, 2))


def demux_front(name, d, clk):
    """The demux's first master latch, the load on a sampler's q."""
    cn, cp = f"{name}c_m", f"{name}_cp"
    return "\n".join([
        stimulus.inverter_pair(f"{name}c", clk, cp, (4, 5), (4, 5)),
        f"N{name}in {d} {cn} {name}_a 0 nmos_rvt l=20n nfin=2",
        f"N{name}ip {d} {cp} {name}_a vdd pmos_rvt l=20n nfin=2",
        f"N{name}mn {name}_b {name}_a 0 0 nmos_rvt l=20n nfin=1",
        f"N{name}mp {name}_b {name}_a vdd vdd pmos_rvt l=20n nfin=1",
        f"N{name}kn {name}_f {name}_b 0 0 nmos_rvt l=20n nfin=1",
        f"N{name}kp {name}_f {name}_b vdd vdd pmos_rvt l=20n nfin=1",
        f"N{name}fn {name}_f {cp} {name}_a 0 nmos_rvt l=20n nfin=1",
        f"N{name}fp {name}_f {cn} {name}_a vdd pmos_rvt l=20n nfin=1",
        f"C{name}_a {name}_a 0 {{0.15f*cap_scale}}",
    ])


def deck(corner):
    periods = len(UNITS) // 2
    stop = FIRST_EDGE + (periods + 0.5) * PERIOD
    groups = []
    vectors = []
    for index, common_mode in enumerate(COMMON_MODES):
        g = f"g{index}"
        groups.append(f"""
* pair at {common_mode:.2f} V common mode
vsp{g} sp{g} 0 pwl({data_pwl(common_mode, +1)})
vsn{g} sn{g} 0 pwl({data_pwl(common_mode, -1)})
Rp{g} sp{g} inp{g} {{{SOURCE_RESISTANCE}*res_scale}}
Rn{g} sn{g} inn{g} {{{SOURCE_RESISTANCE}*res_scale}}
{driver(f"da{g}", "src0", f"cka{g}")}
{driver(f"db{g}", "src180", f"ckb{g}")}
{driver(f"dl{g}", "src0", f"ckl{g}")}
vpck{g} cka{g} clka{g} 0
vsup{g} vdda{g} 0 {{vdd}}
xa{g} inp{g} inn{g} clka{g} qa{g} qba{g} vdda{g} 0 sampler
xb{g} inp{g} inn{g} ckb{g} qb{g} qbb{g} vdd 0 sampler
{demux_front(f"la{g}", f"qa{g}", f"ckl{g}")}
{demux_front(f"lb{g}", f"qb{g}", f"ckl{g}")}
""")
        vectors += [f"v(clka{g})", f"v(ckb{g})", f"v(qa{g})", f"v(qba{g})", f"v(qb{g})", f"v(qbb{g})",
                    f"i(vpck{g})", f"i(vsup{g})"]
    ramp_start = FIRST_EDGE + PERIOD / 2
    ramp_stop = ramp_start + RAMP_PERIODS * PERIOD
    middle = sum(COMMON_MODES) / 2
    capacitance = f"""
* input capacitance pair, one input ramped and one held
vcr1 cr1 0 pwl(0 {middle:.3f} {ramp_start * 1e12:.2f}p {middle:.3f} {ramp_stop * 1e12:.2f}p {middle + RAMP:.3f})
vcr2 cr2 0 {middle:.3f}
vcn cn 0 {middle - SMALL:.3f}
vpc1 cr1 cin1 0
vpc2 cr2 cin2 0
{driver("dc1", "src0", "ckc1")}
{driver("dc2", "src0", "ckc2")}
xc1 cin1 cn ckc1 qc1 qbc1 vdd 0 sampler
xc2 cin2 cn ckc2 qc2 qbc2 vdd 0 sampler
"""
    vectors += ["i(vpc1)", "i(vpc2)"]
    return spice.header(corner) + spice.netlist(["sampler"]) + f"""
vdd vdd 0 {{vdd}}
vsrc0 src0 0 pwl({clock_pwl(False, periods)})
vsrc180 src180 0 pwl({clock_pwl(True, periods)})
{"".join(groups)}
{capacitance}
.tran 1p {stop * 1e12:.0f}p 0 1p
.control
run
wrdata wave.txt {" ".join(vectors)}
.endc
.end
""", vectors, (ramp_start, ramp_stop)


def column_names(vectors):
    return [v.replace("(", "_").replace(")", "") for v in vectors]


def decisions(wave, vdd, clock, q, qb, values):
    """Decision and clock-to-output delay at each rising clock edge, with the input it saw."""
    time = wave["x"]
    results = []
    edges = measure.edges(time, wave[clock], vdd / 2)
    changes = np.concatenate([measure.level_crossings(time, wave[side], vdd / 2)[0] for side in (q, qb)])
    for edge, value in zip(edges, values):
        late = edge + PERIOD / 2 - 10e-12
        bit = int(np.interp(late, time, wave[q]) > vdd / 2)
        settled = changes[(changes > edge) & (changes < late)]
        delay = settled.max() - edge if settled.size else None
        results.append((value, bit, delay))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--folder", default=None, help="run folder (default build/bench/sampler/CORNER)")
    args = parser.parse_args()
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = pathlib.Path(args.folder or root / "build" / "bench" / "sampler" / args.corner)
    vdd = spice.all_corners()[args.corner]["vdd"]

    # Run the pairs and the capacitance samplers
    print(f"sampler bench at {args.corner}: {len(UNITS) // 2} periods, common modes "
          f"{', '.join(f'{c:.2f}' for c in COMMON_MODES)} V", flush=True)
    text, vectors, (ramp_start, ramp_stop) = deck(args.corner)
    spice.run(text, folder, name="sampler")
    names = column_names(vectors)
    wave = spice.read_wrdata(folder / "wave.txt", names)
    time = wave["x"]
    figures = {}
    ok = True

    # Judge every decision
    worst_delay = 0.0
    for index, common_mode in enumerate(COMMON_MODES):
        g = f"g{index}"
        wrong = small_delay = 0
        for sampler, clock, q, qb, values in (("A", f"v_clka{g}", f"v_qa{g}", f"v_qba{g}", UNITS[0::2]),
                                              ("B", f"v_ckb{g}", f"v_qb{g}", f"v_qbb{g}", UNITS[1::2])):
            for value, bit, delay in decisions(wave, vdd, clock, q, qb, values):
                if bit != int(value > 0):
                    wrong += 1
                    print(f"  {sampler} at {common_mode:.2f} V: {value * 1e3:+.0f} mV gave {bit}", flush=True)
                if abs(value) == SMALL:
                    if delay is None:
                        wrong += 1
                    else:
                        small_delay = max(small_delay, delay)
        tag = f"{round(common_mode * 1000)}mv"
        figures[f"sampler.wrong_decisions_cm{tag}"] = wrong
        figures[f"sampler.clk_to_q_10mv_cm{tag}_ps"] = 1e12 * small_delay
        worst_delay = max(worst_delay, small_delay)
        ok &= wrong == 0

    # Clock edges at the sampler pin
    edges = measure.edges(time, wave["v_clkag0"], vdd / 2)
    rise = measure.rise_times(time, wave["v_clkag0"], 0.2 * vdd, 0.8 * vdd)
    figures["sampler.clk_rise_20_80_ps"] = 1e12 * float(np.mean(rise))

    # Clock pin capacitance from the charge of each rising edge
    charges = measure.edge_charge(time, wave["i_vpckg0"], edges, 30e-12, 100e-12)
    figures["sampler.clk_cap_ff"] = 1e15 * float(np.mean(charges)) / vdd

    # Input capacitance from the extra charge of the ramped input
    window = (time >= ramp_start) & (time <= ramp_stop)
    extra = np.trapezoid(wave["i_vpc1"][window] - wave["i_vpc2"][window], time[window])
    figures["sampler.input_cap_ff"] = 1e15 * extra / RAMP

    # Energy per decision over whole periods
    count = len(edges) - 2
    energy = measure.energy(time, -wave["i_vsupg0"], vdd, edges[1] - 30e-12, edges[-1] - 30e-12) / count
    figures["sampler.energy_per_decision_fj"] = 1e15 * energy
    figures["sampler.power_two_at_4ghz_uw"] = 1e6 * 2 * energy / PERIOD

    ok &= worst_delay <= MAX_DELAY
    return spice.print_figures("sampler", args.corner, figures, ok)


if __name__ == "__main__":
    sys.exit(main())
