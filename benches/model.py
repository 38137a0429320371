#!/usr/bin/env python3
"""Model bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import measure as waves, spice, stimulus  # noqa: E402
from sim.cpu_time import process_minutes as cpu_minutes  # noqa: E402
from benches import phase_loop  # noqa: E402
from benches.blocks import SEED_COUNT, Front, Runner, front_schedule_run, measure  # noqa: E402
from model import channel as channels, link  # noqa: E402

UI = link.UI


def figures_of(blocks, trim_shift=0.0):
    """Peak-distortion figures and the block figures they rest on, with the clock path moved by a trim."""
    for cell, seeds in (("sampler", blocks.sampler_offsets), ("cml2cmos", blocks.c2c_offsets)):
        if len(seeds) < 2:
            raise ValueError(f"the model takes its thresholds and offset sigmas from the seeds, and the "
                             f"{cell} has {len(seeds)}; measure the blocks with seeds")
    sampler_threshold = blocks.worst_sampler_offset()
    c2c_threshold = blocks.worst_c2c_offset()
    eye = link.worst_eye(blocks.pulse, sampler_threshold)
    crossings = link.worst_crossings(blocks.pulse, c2c_threshold)
    table = blocks.delay.shifted(trim_shift)
    margin = link.timing_margin(eye, crossings, table)
    code = blocks.code_4ghz
    frequency = float(blocks.ring.frequency(code))
    step = float(blocks.ring.frequency(code + 1) / frequency - 1)
    margins = margin["margins"]
    figures = {
        "timing_margin_ui": margin["margin_ui"],
        "timing_margin_slow_ui": min(margins["rising_slow"], margins["falling_slow"]),
        "timing_margin_fast_ui": min(margins["rising_fast"], margins["falling_fast"]),
        "random_jitter_allowance_ui": margin["jitter_ui"],
        "eye_height_mv": 1e3 * eye["height"],
        "eye_width_ui": eye["width_ui"],
        "crossing_spread_rising_ui": (crossings["rising"][1] - crossings["rising"][0]) / UI,
        "crossing_spread_falling_ui": (crossings["falling"][1] - crossings["falling"][0]) / UI,
        "clock_path_delay_ui": table.mean() / UI,
        "clock_path_spread_ui": table.spread() / UI,
        "ck90_spacing_ui": blocks.spacing / UI,
        "sampler_offset_mv": 1e3 * blocks.sampler_offset,
        "sampler_offset_worst_mv": 1e3 * sampler_threshold,
        "sampler_offset_sigma_mv": 1e3 * float(np.std(blocks.sampler_offsets, ddof=1)),
        "c2c_offset_mv": 1e3 * blocks.c2c_offset,
        "c2c_offset_worst_mv": 1e3 * c2c_threshold,
        "c2c_offset_sigma_mv": 1e3 * float(np.std(blocks.c2c_offsets, ddof=1)),
        "ring_code_4ghz": code,
        "ring_frequency_error_pct": 100 * (frequency / link.TARGET_FREQUENCY - 1),
        "ring_step_pct": 100 * step,
        "pulse_peak_mv": 1e3 * blocks.linearity["peak_v"],
        "pulse_two_bit_error_pct": blocks.linearity["two_bit_error_pct"],
    }
    if blocks.trim is not None:
        figures["trim_step_ui"] = blocks.trim.step_ui()
        figures["trim_range_ui"] = blocks.trim.range_ui()
    for part, seconds in sorted(blocks.cpu_seconds.items()):
        figures[f"cpu_{part}_s"] = seconds
    figures["cpu_total_s"] = sum(blocks.cpu_seconds.values())
    return figures, eye, margin


def lane_check(blocks, header, cells, folder):
    """Superposition against the transistor front end on the lane's burst schedule."""
    schedule = stimulus.schedule()
    runner = Runner(1)
    try:
        t, diff = runner.call("lane_check", front_schedule_run, header, cells, schedule, folder,
                              blocks.clock_wire_cap, blocks.front)
    finally:
        runner.close()
    bit_times, bits = link.bit_sequence(schedule)
    model = link.waveform(blocks.pulse, bit_times, bits, t)
    figures = {"superposition_error_mv": 1e3 * float(np.max(np.abs(model - diff)))}
    for name, wave in (("transistor", diff), ("superposition", model)):
        starts = bit_times + waves.align_delay(t, wave, bit_times, bits, UI)
        heights, begin = [], 0
        for burst in schedule["bursts"]:
            end = begin + len(burst["bits"])
            prbs = slice(begin + link.PREAMBLE, end)
            heights.append(waves.inner_eye(t, wave, starts[prbs], bits[prbs], UI)["height"])
            begin = end
        figures[f"front_eye_{name}_mv"] = 1e3 * min(heights)
    figures["cpu_lane_check_s"] = runner.cpu["lane_check"]
    return figures



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--plot", help="write the bathtub plot here")
    parser.add_argument("--lane-check", action="store_true",
                        help="also run the front end on the lane's schedule against superposition")
    parser.add_argument("--channel", choices=list(channels.CHANNELS), default="host",
                        help="host channel: the specification's (host) or the long one")
    parser.add_argument("--boost", type=int, help="boost code in place of the datasheet's code for the channel")
    args = parser.parse_args()
    try:
        front = Front(args.channel, args.boost)
    except ValueError as error:
        parser.error(str(error))

    folder = pathlib.Path(args.folder or ROOT / "build" / "model" / args.corner)
    header, cells = spice.signoff_inputs(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.all_corners()[args.corner]["vdd"]))
    print(f"model: corner {args.corner}, vdd {vdd} V, runs in {folder}", flush=True)
    print(f"model: {front.name} at boost code {front.boost}", flush=True)

    # Measure the blocks on transistors
    blocks = measure(header, cells, vdd, folder, args.cores, args.corner, seeds=SEED_COUNT, front=front)
    for part, source in blocks.sources.items():
        print(f"source of {part}: {source}")
    print(f"pulse response: two-bit pattern within {blocks.linearity['two_bit_error_v'] * 1e3:.1f} mV "
          f"of the sum of two pulses (peak {blocks.linearity['peak_v'] * 1e3:.0f} mV)")
    print("delay table (ps), runs 1 to 7: rising "
          + " ".join(f"{value * 1e12:.1f}" for value in blocks.delay.rising)
          + ", falling " + " ".join(f"{value * 1e12:.1f}" for value in blocks.delay.falling))

    # Train the phase trim on the model's votes at the 4 GHz code
    schedule = stimulus.schedule()
    trim, trace, point = phase_loop.trim_on_model(blocks, schedule, blocks.code_4ghz, folder / "phase_loop")
    print("model: trim by vote window " + " ".join(map(str, trace)), flush=True)
    print(f"model: the phase loop left the trim at {trim}; the votes balance at {point:.2f}", flush=True)

    # Run the peak-distortion model
    figures, eye, margin = figures_of(blocks, blocks.trim.delay(trim))
    figures.update({"trim": trim, "trim_balance": point, "trim_shift_ui": blocks.trim.delay(trim) / UI})
    print(f"mismatch: delvtrand of {1e3 * blocks.sigma_one_fin:.0f} mV / sqrt(nfin) on every "
          f"transistor of the block, {len(blocks.sampler_offsets)} fixed seeds")
    print(f"model: the sampler threshold is the worst seed's offset "
          f"({figures['sampler_offset_worst_mv']:.2f} mV) and the crossing threshold the worst "
          f"seed's cml2cmos offset ({figures['c2c_offset_worst_mv']:.2f} mV)")
    print(f"model: every rate is an estimate, with {link.RANDOM_JITTER * 1e12:g} ps rms Gaussian "
          f"random jitter (Q {margin['q']:.2f} at {link.ERROR_RATE:g}) taken off the deterministic "
          f"worst case, a ring {100 * link.FREQUENCY_ERROR:g}% off in the worse direction, "
          "and no amplitude noise")
    print(f"model: worst case is {margin['worst']} after {link.RUN_BITS} identical bits")
    if args.plot:
        link.plot_bathtub(eye, args.plot, f"Bathtub at {args.corner} (model estimate, "
                          f"{link.RANDOM_JITTER * 1e12:g} ps rms random jitter, worst-case eye)")
        print(f"model: bathtub written to {args.plot}")
    if args.lane_check:
        print("model: front end on the lane's burst schedule, against superposition", flush=True)
        figures.update(lane_check(blocks, header, cells, folder / "lane_check"))
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
