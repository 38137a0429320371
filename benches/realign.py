#!/usr/bin/env python3
"""Muxed-oscillator realignment on data edges"""

import argparse
import concurrent.futures
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sim import measure, spice, stimulus  # noqa: E402

CELLS = ["starved_inv", "trim_cell", "hpsg", "mo", "clkbuf", "idac"]
UI = 125e-12
EDGE = 15e-12
RST_RELEASE = 100e-12
BURST_START = 1.5e-9
SHIFT_START = 1.0e-9
PREAMBLE = [1, 0] * 4

# Codes nearest 4 GHz from benches/ring_sweep.py at each corner
SWEEP_CODES = {"tt": 695, "ss": 631, "ff": 756}

# Capture means the realigned edge matches the unshifted burst's edge to within this
CAPTURE_TOLERANCE = 2e-12
# The stepped burst has no reference run, so capture is judged against its own later edges
STEP_TOLERANCE = 0.1 * UI

SIGNALS = ["d"] + [f"ph{k}" for k in range(8)] + ["ck0", "ck180", "hps", "hps_late"]


def pwl(times, bits, high, invert=False):
    """PWL text for an NRZ bit list, idle at 0 before it, with transitions at the given times."""
    levels = [high if bit ^ invert else 0.0 for bit in [0] + list(bits)]
    return stimulus.pwl_text(stimulus.ramp_points(levels[0], times, levels[1:], EDGE))


def deck(corner, code, bit_times, bits, stop, start=None):
    vdd = spice.all_corners()[corner]["vdd"]
    codes = " ".join(f"code{bit}" for bit in range(10))
    phases = " ".join(f"ph{k}" for k in range(8))
    code_lines = "\n".join(f"Vcode{bit} code{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}"
                           for bit in range(10))
    return f"""* Realignment bench, code {code}
{spice.header(corner)}
{spice.netlist(CELLS)}

* Data driver, a plain CMOS buffer standing in for cml2cmos
.subckt data_buffer in out vdd vss
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=4
Nmn1 mid in vss vss nmos_rvt l=20n nfin=4
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=8
Nmn2 out mid vss vss nmos_rvt l=20n nfin=8
Cw_mid mid vss {{0.15f*cap_scale}}
.ends data_buffer

* Supply, codes and bias stand-in
Vdd vdd 0 {{vdd}}
{code_lines}
Iref 0 iref_src 320u
Rref_out iref_src 0 {{2meg*res_scale}}
Rref_wire iref_src iref {{200*res_scale}}
Cref iref_src 0 {{20f*cap_scale}}

* Data source through its impedance
Vdata dsrc 0 pwl({pwl(bit_times, bits, vdd)})
Vdatab dbsrc 0 pwl({pwl(bit_times, bits, vdd, invert=True)})
Rdata dsrc din {{200*res_scale}}
Rdatab dbsrc dbin {{200*res_scale}}
Xbd din d vdd 0 data_buffer
Xbdb dbin db vdd 0 data_buffer
Cw_d d 0 {{0.3f*cap_scale}}
Cw_db db 0 {{0.3f*cap_scale}}

* Clock core
Vrst rst_src 0 pwl(0 {{vdd}} {RST_RELEASE * 1e12:.1f}p {{vdd}} {RST_RELEASE * 1e12 + 15:.1f}p 0)
Rrst rst_src rst {{1k*res_scale}}
Xdac {codes} iref vbn vbp vdd 0 idac
* phase trim at its mid code
Xgen d db vbn vbp 0 0 0 0 vdd hps hpsb hps_late hps_lateb vdd 0 hpsg
Xring hps hpsb hps_late hps_lateb vbn vbp rst {phases} vdd 0 mo
Xbuf ph0 ph4 ph2 ph6 ck0 ck180 ck90 vbn vbp vdd 0 clkbuf
Cck0 ck0 0 {{10f*cap_scale}}
Cck180 ck180 0 {{4f*cap_scale}}
{start or ''}

.control
tran 0.5p {stop} 0 0.5p
wrdata wave.txt {' '.join(f'v({s})' for s in SIGNALS)}
.endc
.end
"""


def simulate(corner, code, bit_times, bits, stop, folder):
    _, other = spice.run_from_neighbour(lambda c, start: deck(corner, c, bit_times, bits, stop, start),
                                        code, folder)
    if other is not None:
        print(f"realign: code {code} ran from code {other}'s operating point",
              flush=True)
    wave = spice.read_wrdata(pathlib.Path(folder) / "wave.txt", SIGNALS)
    vdd = spice.all_corners()[corner]["vdd"]
    edges = {name: measure.level_crossings(wave["x"], wave[name], vdd / 2) for name in SIGNALS}
    return wave, edges, vdd


def burst(start, count_random, seed=0x7F):
    bits = PREAMBLE + stimulus.prbs7(count_random, seed)
    times = [start + k * UI for k in range(len(bits))]
    return bits, times


def locked_burst(corner, code, workdir):
    """Part 1: preamble and PRBS7, offset of the realigned edges."""
    bits, times = burst(BURST_START, 56)
    stop = times[-1] + UI + 1e-9
    wave, edges, vdd = simulate(corner, code, times, bits, stop, pathlib.Path(workdir) / "locked")
    data_edges = edges["d"][0]
    data_edges = data_edges[data_edges > BURST_START - UI]
    figures = {}

    # Offset of every phase and clock from each transition, past the first two
    for name in ["ph0", "ck0", "ck180"] + [f"ph{k}" for k in range(1, 8)]:
        delay = measure.delay_to_next(data_edges, edges[name][0])
        delay = measure.wrap_phase(delay, np.nanmedian(delay), UI)[2:]
        figures[f"{name}_delay_ps"] = float(np.nanmedian(delay) * 1e12)
        figures[f"{name}_spread_ps"] = float((np.nanmax(delay) - np.nanmin(delay)) * 1e12)

    # Buffer delay from ph0 to ck0, same direction
    ph0_times, ph0_sense = edges["ph0"]
    ck0_times, ck0_sense = edges["ck0"]
    buffer_delays = []
    for sense in (1, -1):
        starts = ph0_times[(ph0_sense == sense) & (ph0_times > BURST_START)]
        delays = measure.delay_to_next(starts, ck0_times[ck0_sense == sense])
        buffer_delays.append(delays[np.isfinite(delays)])
    figures["clkbuf_delay_ps"] = float(np.median(np.concatenate(buffer_delays)) * 1e12)
    figures["ck0_edge_count_error"] = measure.edge_count_error(
        edges["ck0"][0], data_edges[2], data_edges[-1], UI)
    figures["driver_delay_ps"] = float((data_edges[0] - times[0]) * 1e12)
    figures["transitions"] = len(data_edges)
    return figures


def free_run_edges(corner, code, workdir, name):
    """Start-up with idle data: ring phase and swing."""
    stop = 3.5e-9
    wave, edges, vdd = simulate(corner, code, [BURST_START], [0], stop, pathlib.Path(workdir) / name)
    ph0 = edges["ph0"][0]
    late = wave["x"] > stop - 1.5e-9
    figures = {}
    if len(ph0) < 8:
        figures["started"] = 0
        return figures, ph0
    figures["started"] = 1
    figures["first_edge_ps"] = float((ph0[0] - RST_RELEASE) * 1e12)
    rising = ph0[edges["ph0"][1] > 0]
    rising = rising[rising > stop - 1.5e-9]
    figures["freq_ghz"] = float(1 / measure.mean_period(rising) / 1e9)
    figures["swing_fraction"] = float((wave["ph0"][late].max() - wave["ph0"][late].min()) / vdd)
    return figures, ph0


def shifted_burst(corner, code, workdir, shift, ring_edges, locked_delay, driver_delay):
    """Part 2: a burst whose first transition is shift UI late against the free-running ring."""
    natural = ring_edges[ring_edges > SHIFT_START][0]
    first = natural - locked_delay + shift * UI - driver_delay
    while first < SHIFT_START:
        first += 2 * UI
    bits, times = burst(first, 8)
    stop = times[-1] + UI + 0.3e-9
    folder = pathlib.Path(workdir) / f"shift_{shift:+.2f}"
    wave, edges, vdd = simulate(corner, code, times, bits, stop, folder)
    data_edges = edges["d"][0]
    data_edges = data_edges[data_edges > SHIFT_START]
    delay = measure.wrap_phase(measure.delay_to_next(data_edges, edges["ph0"][0]), locked_delay, UI)
    count_error = measure.edge_count_error(
        edges["ck0"][0], data_edges[min(2, len(data_edges) - 1)], data_edges[-1], UI)
    narrowest = measure.narrowest_pulse(wave["x"], wave["ck0"], vdd / 2, after=SHIFT_START)
    return {"delay": delay, "count_error": count_error, "narrowest_ck0_ps": narrowest * 1e12}


def quiet_window(crossings, start, end):
    """Start and end moved to the midpoints of the crossings around them."""
    crossings = np.sort(np.asarray(crossings, dtype=float))

    def midpoint(t):
        before, after = crossings[crossings <= t], crossings[crossings > t]
        if not before.size or not after.size:
            raise ValueError(f"no clock crossing on both sides of {t * 1e9:.3f} ns")
        return 0.5 * (before[-1] + after[0])

    return midpoint(start), midpoint(end)


def step_bursts(corner, code, workdir, step):
    """Part 3: two bursts, 16 UI of idle between them, the second shifted by step UI."""
    bits1, times1 = burst(BURST_START, 24)
    start2 = times1[-1] + 17 * UI + step * UI
    bits2, times2 = burst(start2, 24, seed=0x35)
    stop = times2[-1] + UI + 0.3e-9
    folder = pathlib.Path(workdir) / f"step_{step:.3f}"
    wave, edges, vdd = simulate(corner, code, times1 + times2, bits1 + bits2, stop, folder)
    data_edges = edges["d"][0]
    second = data_edges[data_edges > start2 - UI / 2]
    delay = measure.delay_to_next(second, edges["ph0"][0])
    delay = measure.wrap_phase(delay, np.nanmedian(delay[4:]), UI)
    figures = {}
    # ck0 and ck180 cross within a few ps of each other, so the window's ends are moved to
    # midway between two ck0 crossings, where neither clock crosses
    low, high = quiet_window(edges["ck0"][0], start2, second[-1])
    for name in ["ck0", "ck180"]:
        narrowest = measure.narrowest_pulse(wave["x"], wave[name], vdd / 2, after=BURST_START)
        figures[f"narrowest_{name}_ps"] = narrowest * 1e12
        figures[f"{name}_count_burst2"] = int(np.sum((edges[name][0] > low) & (edges[name][0] <= high)))
    figures["capture_transition"] = measure.settled_index(delay, np.nanmedian(delay[4:]), STEP_TOLERANCE) + 1
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.corner_names())
    parser.add_argument("--code", type=int, help="DAC code (default: the sweep's 4 GHz code)")
    parser.add_argument("--workdir", help="folder for the ngspice runs (default: a new temporary folder)")
    parser.add_argument("--parts", default="1234", help="parts to run, for example 13")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    args = parser.parse_args()
    code = args.code or SWEEP_CODES[args.corner]
    workdir = args.workdir or tempfile.mkdtemp(prefix=f"realign_{args.corner}_")
    print(f"realign {args.corner}: code {code}, runs in {workdir}", flush=True)
    failures = 0

    # Part 1, locked burst
    locked = None
    if "1" in args.parts or "2" in args.parts:
        print("realign: part 1, preamble and PRBS7 burst", flush=True)
        locked = locked_burst(args.corner, code, workdir)
        for key, value in locked.items():
            print(f"locked_{key} = {value:.3f}" if isinstance(value, float) else f"locked_{key} = {value}")
        if locked["ck0_edge_count_error"] != 0:
            failures += 1

    # Part 4 first at this corner, since part 2 needs the free-running phase
    ring_edges = None
    if "2" in args.parts or "4" in args.parts:
        print("realign: part 4, start-up without initial conditions", flush=True)
        # A crossed corner starts only its own ring, since the locked corners have no code here
        locked = "4" in args.parts and args.corner in SWEEP_CODES
        corners = list(SWEEP_CODES) if locked else [args.corner]
        jobs = {c: (args.corner == c and code) or SWEEP_CODES[c] for c in corners}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {c: pool.submit(free_run_edges, c, jobs[c], workdir, f"start_{c}") for c in corners}
            for c in corners:
                figures, edges_c = runs[c].result()
                if c == args.corner:
                    ring_edges = edges_c
                if "4" in args.parts:
                    for key, value in figures.items():
                        print(f"start_{c}_{key} = {value:.3f}" if isinstance(value, float) else f"start_{c}_{key} = {value}")
                    if not figures["started"] or figures["swing_fraction"] < 0.9:
                        failures += 1

    # Part 2, early and late bursts
    if "2" in args.parts:
        print("realign: part 2, bursts early and late against the free-running ring", flush=True)
        shifts = [0.0, -0.45, -0.25, -0.1, 0.1, 0.25, 0.45]
        locked_delay = locked["ph0_delay_ps"] * 1e-12
        driver_delay = locked["driver_delay_ps"] * 1e-12
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda s: shifted_burst(args.corner, code, workdir, s, ring_edges,
                                                            locked_delay, driver_delay), shifts))
        reference = results[0]["delay"]
        worst_capture = 0
        for shift, result in zip(shifts[1:], results[1:]):
            tag = f"{'late' if shift > 0 else 'early'}_{abs(shift):.2f}"
            count = min(len(reference), len(result["delay"]))
            capture = measure.settled_index(result["delay"][:count], reference[:count], CAPTURE_TOLERANCE) + 1
            print(f"shift_{tag}_first_delay_ps = {result['delay'][0] * 1e12:.3f}")
            print(f"shift_{tag}_capture_transition = {capture}")
            print(f"shift_{tag}_count_error = {result['count_error']}")
            print(f"shift_{tag}_narrowest_ck0_ps = {result['narrowest_ck0_ps']:.3f}")
            worst_capture = max(worst_capture, capture)
            if capture > 2 or result["count_error"] != 0:
                failures += 1
        print(f"shift_worst_capture_transition = {worst_capture}")

    # Part 3, half-UI step between bursts
    if "3" in args.parts:
        print("realign: part 3, 0.5 UI step between bursts", flush=True)
        steps = [0.5]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda s: step_bursts(args.corner, code, workdir, s), steps))
        for step, result in zip(steps, results):
            for key, value in result.items():
                print(f"step_{step:.2f}_{key} = {value:.3f}" if isinstance(value, float) else f"step_{step:.2f}_{key} = {value}")
            if result["ck0_count_burst2"] != result["ck180_count_burst2"]:
                failures += 1
            if min(result["narrowest_ck0_ps"], result["narrowest_ck180_ps"]) < 0.3 * UI * 1e12:
                failures += 1

    print(f"realign_failures = {failures}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
