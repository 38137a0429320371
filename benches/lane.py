#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice, stimulus  # noqa: E402

UI = 125e-12
WORD_PERIOD = 16 * UI
CODE_BITS = 10
REFERENCE_PERIOD = 2e-9
IREF = 20e-6
RESET_RELEASE = 0.6e-9
LEAD_IN = 2.5e-9
STEP = 0.5 * UI
FIRST_JUDGED = 4
PREAMBLE = 8
DECISION_DELAY = 100e-12
WORD_READ_DELAY = 300e-12
REPLICA_STOP = 6e-9
REPLICA_SETTLE = 1.8e-9

# Sampler decision stream into the demux word: the word register loaded at a
# wck edge holds, in q0..q7, the decisions of the eight sampling edges that
# end DEMUX_SKIP edges before the last ck0 edge ahead of that wck edge.
DEMUX_SKIP = 1


def bias_lines(code):
    """Bench sources shared by the replica and lane decks."""
    lines = [
        "* supplies and reference",
        "Vip vdd 0 {vdd}",
        "Iref 0 iref_src pwl(0 0 100p {iref})".format(iref=IREF),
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


def replica_deck(header, cells, code):
    """Replica ring, its loads and its divider at one code."""
    lines = [f"Replica ring at code {code}", header, cells,
             f".include {ROOT / 'cells' / 'lane.spice'}"]
    lines += bias_lines(code)
    lines += [
        "xbias iref nctle idac_in vdd 0 ibias",
        "xdac " + " ".join(f"code{bit}" for bit in range(CODE_BITS))
        + " idac_in vbn vbp vdd 0 idac",
        "xrep vbn vbp rst rstb div vdd 0 replica",
        "Cload_div div 0 1f",
        ".tran 1p {stop:.4g} 0 1p".format(stop=REPLICA_STOP),
        ".control",
        "save v(div)",
        "run",
        "wrdata replica.dat v(div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def replica_period(header, cells, code, folder, vdd):
    """Average period of the replica's divided clock at one code."""
    run_folder = pathlib.Path(folder) / f"replica_{code}"
    spice.run(replica_deck(header, cells, code), run_folder, "replica")
    data = spice.read_wrdata(run_folder / "replica.dat", ["div"])
    rising = measure.edges(data["x"], data["div"], vdd / 2, +1)
    rising = rising[rising > REPLICA_SETTLE]
    if len(rising) < 2:
        return None
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def find_code(header, cells, folder, vdd):
    """Bisection over short replica runs for the code closest to the reference period."""
    low, high = 0, (1 << CODE_BITS) - 1
    tried = {}

    def period(code):
        if code not in tried:
            tried[code] = replica_period(header, cells, code, folder, vdd)
            shown = "no oscillation" if tried[code] is None else f"{tried[code] * 1e12:.1f} ps"
            print(f"code search: code {code} gives a divided period of {shown}", flush=True)
        return tried[code]

    # keep the slowest code that is still at or above 4 GHz as high
    while high - low > 1:
        middle = (low + high) // 2
        value = period(middle)
        if value is not None and value <= REFERENCE_PERIOD:
            high = middle
        else:
            low = middle
    candidates = [code for code in (low, high) if period(code) is not None]
    if not candidates:
        raise RuntimeError("the replica does not oscillate at any code tried")
    best = min(candidates, key=lambda code: abs(period(code) - REFERENCE_PERIOD))
    return best, tried


def lane_deck(header, cells, code, schedule, stop, vdd):
    """The whole lane behind the driver and channel."""
    lines = [f"Lane at code {code}", header, cells,
             f".include {ROOT / 'cells' / 'lane.spice'}",
             f".include {ROOT / 'benches' / 'channel.spice'}"]
    lines += bias_lines(code)
    lines += ["* limiting amplifier, back-terminated to the receiver's supply",
              "Vterm vterm 0 {vdd}"]
    lines += stimulus.driver_lines("drv", "txp", "txn", "vterm", schedule)
    lines += [
        "xchannel txp txn padp padn channel",
        "xlane padp padn iref rst rstb " + " ".join(f"code{bit}" for bit in range(CODE_BITS))
        + " wck " + " ".join(f"qa{bit}" for bit in range(8)) + " "
        + " ".join(f"qb{bit}" for bit in range(8)) + " rep_div vdd 0 lane",
        "* logic inputs",
    ]
    for name in ["wck", "rep_div"] + [f"qa{bit}" for bit in range(8)] + [f"qb{bit}" for bit in range(8)]:
        lines.append(f"Cload_{name} {name} 0 1f")
    vectors = lane_vectors()
    lines += [
        f".tran 1p {stop:.4g} 0 1p",
        ".control",
        "save " + " ".join(vectors.values()) + " i(vip)",
        "run",
        "wrdata lane.dat " + " ".join(vectors.values()) + " i(vip)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lane_vectors():
    """Waveforms that the measurements read, by short name."""
    vectors = {
        "padp": "v(padp)", "padn": "v(padn)",
        "dp": "v(xlane.dp)", "dn": "v(xlane.dn)",
        "d": "v(xlane.d)", "db": "v(xlane.db)",
        "ck0": "v(xlane.ck0)", "ck180": "v(xlane.ck180)",
        "sa": "v(xlane.sa)", "sb": "v(xlane.sb)",
        "wck": "v(wck)",
    }
    for bit in range(8):
        vectors[f"qa{bit}"] = f"v(qa{bit})"
        vectors[f"qb{bit}"] = f"v(qb{bit})"
    return vectors


def level_at(t, v, times, vdd):
    """Logic level of v at the given times."""
    return (np.interp(times, t, v) > vdd / 2).astype(int)


def demux_bits(t, wave, vdd, edges_a, edges_b):
    """Map every demux output bit to the sampling edge whose decision it should carry."""
    word_edges = measure.edges(t, wave["wck"], vdd / 2, +1)
    presented = []
    for word_time in word_edges:
        read = word_time + WORD_READ_DELAY
        if read > t[-1]:
            break
        for stream, edges in (("a", edges_a), ("b", edges_b)):
            before = np.nonzero(edges < word_time)[0]
            if len(before) < 8 + DEMUX_SKIP:
                continue
            last = before[-1] - DEMUX_SKIP
            for bit in range(8):
                edge_index = last - 7 + bit
                value = int(np.interp(read, t, wave[f"q{stream}{bit}"]) > vdd / 2)
                presented.append((stream, edge_index, value, word_time))
    return presented


def measure_lane(t, wave, current, schedule, vdd):
    """Every lane figure from one transient run."""
    figures = {}
    diff = wave["dp"] - wave["dn"]
    pad = wave["padp"] - wave["padn"]
    bursts = schedule["bursts"]

    # bit grid at the pads and at the sampler inputs
    sent_times = np.concatenate([burst["start"] + UI * np.arange(len(burst["bits"])) for burst in bursts])
    sent_bits = np.concatenate([np.asarray(burst["bits"]) for burst in bursts])
    pad_delay = measure.align_delay(t, pad, sent_times, sent_bits, UI)
    input_delay = measure.align_delay(t, diff, sent_times, sent_bits, UI)
    starts = sent_times + input_delay
    slices, begin = [], 0
    for burst in bursts:
        slices.append((begin, begin + len(burst["bits"])))
        begin += len(burst["bits"])

    # sampling edges and decisions
    edges_a = measure.edges(t, wave["ck0"], vdd / 2, +1)
    edges_b = measure.edges(t, wave["ck180"], vdd / 2, +1)
    edges_a = edges_a[edges_a + DECISION_DELAY < t[-1]]
    edges_b = edges_b[edges_b + DECISION_DELAY < t[-1]]
    decisions_a = level_at(t, wave["sa"], edges_a + DECISION_DELAY, vdd)
    decisions_b = level_at(t, wave["sb"], edges_b + DECISION_DELAY, vdd)
    sample_times = np.concatenate([edges_a, edges_b])
    decisions = np.concatenate([decisions_a, decisions_b])
    order = np.argsort(sample_times)
    sample_times, decisions = sample_times[order], decisions[order]
    judged = measure.judge(sample_times, decisions, starts, sent_bits, UI)

    # same bits again at the demux outputs
    wrong_at_demux = np.zeros(len(sent_bits), dtype=bool)
    shown_at_demux = np.zeros(len(sent_bits), dtype=bool)
    first_word = np.full(len(sent_bits), np.nan)
    for stream, edge_index, value, word_time in demux_bits(t, wave, vdd, edges_a, edges_b):
        edges = edges_a if stream == "a" else edges_b
        if edge_index < 0 or edge_index >= len(edges):
            continue
        bit = np.searchsorted(starts, edges[edge_index], side="right") - 1
        if bit < 0 or edges[edge_index] >= starts[bit] + UI:
            continue
        shown_at_demux[bit] = True
        if value != sent_bits[bit]:
            wrong_at_demux[bit] = True
        if np.isnan(first_word[bit]):
            first_word[bit] = word_time
    errors = judged["error"] | wrong_at_demux
    for burst_begin, burst_end in slices:
        errors[burst_begin + FIRST_JUDGED:burst_end] |= ~shown_at_demux[burst_begin + FIRST_JUDGED:burst_end]
    after_fourth, _ = measure.prbs_errors_after(errors, slices, FIRST_JUDGED)
    after_second, _ = measure.prbs_errors_after(errors, slices, 2)
    figures["errors_after_fourth"] = after_fourth
    figures["errors_after_second"] = after_second
    figures["bits_compared"] = int(np.sum((judged["sampled"] == 1) & shown_at_demux))

    # inner eye and centring for each burst
    heights, widths, centring = [], [], []
    eyes = []
    for burst, (burst_begin, burst_end) in zip(bursts, slices):
        prbs = slice(burst_begin + PREAMBLE, burst_end)
        eye = measure.inner_eye(t, diff, starts[prbs], sent_bits[prbs], UI)
        eyes.append(eye)
        heights.append(eye["height"])
        widths.append(eye["width_ui"])
        judged_bits = slice(burst_begin + FIRST_JUDGED, burst_end)
        inside = (sample_times >= starts[judged_bits][0]) & (sample_times < starts[judged_bits][-1] + UI)
        worst, _ = measure.centring(sample_times[inside], starts[judged_bits], UI, eye["centre"])
        centring.append(worst)
    figures["eye_height_mv"] = 1e3 * min(heights)
    figures["eye_width_ui"] = min(widths)
    figures["centring_ui"] = max(centring)

    # energy over both bursts and the gap
    window_start = bursts[0]["start"] + pad_delay
    window_stop = bursts[-1]["start"] + pad_delay + UI * len(bursts[-1]["bits"])
    joules = measure.energy(t, -current, vdd, window_start, window_stop)
    figures["energy_pj_per_bit"] = 1e12 * joules / ((window_stop - window_start) / UI)

    # crossing spread into the generator and pad-to-word latency
    data_in = wave["d"] - wave["db"]
    generator_delay = measure.align_delay(t, data_in, sent_times, sent_bits, UI)
    figures["c2c_crossing_spread_ui"] = measure.crossing_spread(
        t, data_in, sent_times + generator_delay, UI) / UI
    shown = ~np.isnan(first_word)
    if not np.any(shown):
        raise RuntimeError("no burst bit reached the demux outputs")
    latency = measure.latency(sent_times[shown] + pad_delay, first_word[shown],
                              np.arange(len(sent_bits))[shown])
    figures["pad_to_word_latency_ui"] = max(latency) / UI
    figures["channel_delay_ui"] = pad_delay / UI
    return figures, {"starts": starts, "bits": sent_bits, "slices": slices, "eyes": eyes,
                     "samples": sample_times, "diff": diff}


def plot_eye(t, details, path):
    """Eye at the sampler inputs with the sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    colours = ["tab:blue", "tab:orange"]
    for index, ((begin, end), eye) in enumerate(zip(details["slices"], details["eyes"])):
        for start in details["starts"][begin + 8:end]:
            window = (t >= start - 0.5 * UI) & (t <= start + 1.5 * UI)
            axis.plot((t[window] - start) / UI, 1e3 * details["diff"][window],
                      color=colours[index % 2], linewidth=0.4, alpha=0.5)
        axis.axvline(eye["centre"] / UI, color=colours[index % 2], linestyle="--", linewidth=1,
                     label=f"burst {index + 1} eye centre")
    axis.set_xlabel("time in UI from the bit start")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("Eye at the sampler inputs")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int, help="skip the code search")
    parser.add_argument("--step", type=float, default=0.5, help="burst 2 phase step in UI")
    parser.add_argument("--plot", help="write the eye plot here as well")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by behavioural stand-ins (debug only)")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder or ROOT / "build" / "lane" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = spice.CELLS if args.behavioural == "all" else [
        name for name in args.behavioural.split(",") if name]
    header, cells = spice.signoff_inputs(args.corner, behavioural)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corners()[args.corner]["vdd"]))
    print(f"lane: corner {args.corner}, vdd {vdd} V, runs in {folder}", flush=True)

    # code for the 4 GHz ring
    if args.code is None:
        code, _ = find_code(header, cells, folder, vdd)
        print("code_source = bisection over replica runs (stands in for the frequency loop)")
    else:
        code = args.code
    print(f"code = {code}", flush=True)

    # whole lane run
    schedule = stimulus.schedule(lead_in=LEAD_IN, step=args.step)
    stop = schedule["end"] + schedule_tail()
    print(f"lane: transient to {stop * 1e9:.2f} ns", flush=True)
    spice.run(lane_deck(header, cells, code, schedule, stop, vdd), folder, "lane")
    vectors = lane_vectors()
    names = list(vectors) + ["ivdd"]
    data = spice.read_wrdata(folder / "lane.dat", names)
    t = data["x"]
    wave = {name: data[name] for name in vectors}
    figures, details = measure_lane(t, wave, data["ivdd"], schedule, vdd)

    plot_eye(t, details, folder / "eye.png")
    if args.plot:
        plot_eye(t, details, args.plot)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def schedule_tail():
    """Time after the last bit for it to cross the channel and reach the words."""
    return 3 * WORD_PERIOD + 1.5e-9


if __name__ == "__main__":
    main()
