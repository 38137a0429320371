"""Lane measurement checks."""

import numpy as np
import pytest

from sim import measure
from sim.stimulus import prbs7

UI = 125e-12
PS = 1e-12


def lane_pattern():
    data = prbs7(112)
    preamble = [1, 0] * 4
    return np.array(preamble + data[:56] + [0] * 16 + preamble + data[56:])


def time_grid(begin, end, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * PS, 1.7 * PS, int((end - begin) / PS) + 10)
    t = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < end], end)


def nrz(bits, delay, rise=30 * PS, shifts=None):
    """Symbols of +-1 with linear edges centred on each boundary plus delay and its own shift."""
    bits = np.asarray(bits)
    symbols = 2 * bits - 1
    knots_t, knots_v = [-4 * UI], [symbols[0]]
    for k in range(1, bits.size):
        if symbols[k] != symbols[k - 1]:
            centre = k * UI + delay + (0.0 if shifts is None else shifts.get(k, 0.0))
            knots_t += [centre - rise / 2, centre + rise / 2]
            knots_v += [symbols[k - 1], symbols[k]]
    knots_t.append((bits.size + 6) * UI + delay)
    knots_v.append(symbols[-1])
    return np.array(knots_t), np.array(knots_v, dtype=float)


def sampled(knots, t):
    return np.interp(t, *knots)


# Crossings and edges

def test_crossings_of_a_triangle():
    print("crossings: triangle with known rising and falling times")
    t = time_grid(0, 10e-9)
    v = np.interp(t, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [-1, 1, -1, 1, -1, 1])
    rising = measure.crossings(t, v, 0.0, +1)
    falling = measure.crossings(t, v, 0.0, -1)
    both = measure.crossings(t, v)
    assert np.allclose(rising, [1e-9, 5e-9, 9e-9], atol=1e-16), rising
    assert np.allclose(falling, [3e-9, 7e-9], atol=1e-16), falling
    assert np.allclose(both, [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], atol=1e-16), both

    # Check an offset level
    high = measure.crossings(t, v, 0.5, +1)
    assert np.allclose(high, [1.5e-9, 5.5e-9, 9.5e-9], atol=1e-16), high


def test_edges_of_a_clock():
    print("edges: 0.7 V clock through mid-rail, rising and falling")
    t = time_grid(0, 2e-9)
    period = 500 * PS
    knots = [0.0]
    levels = [0.0]
    for k in range(4):
        begin = k * period + 100 * PS
        knots += [begin, begin + 20 * PS, begin + period / 2, begin + period / 2 + 20 * PS]
        levels += [0.0, 0.7, 0.7, 0.0]
    v = np.interp(t, knots, levels)
    rising = measure.edges(t, v, 0.35)
    falling = measure.edges(t, v, 0.35, -1)
    assert np.allclose(rising, 110 * PS + period * np.arange(4), atol=1e-16), rising
    assert np.allclose(falling, 360 * PS + period * np.arange(4), atol=1e-16), falling


# Alignment to the sent bits

@pytest.mark.parametrize("delay", [0.2 * UI, 3.6 * UI + 0.3 * PS, 7.05 * UI])
def test_align_delay_finds_known_delay(delay):
    print(f"align_delay: NRZ delayed by {delay / UI:.3f} UI")
    bits = lane_pattern()
    bit_times = UI * np.arange(bits.size)
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    v = 0.25 * sampled(nrz(bits, delay), t)
    found = measure.align_delay(t, v, bit_times, bits, UI)
    assert abs(found - delay) < 0.01 * PS, f"found {found / PS:.3f} ps, sent {delay / PS:.3f} ps"


def test_align_delay_rejects_inverted_polarity():
    print("align_delay: inverted waveform must not align")
    bits = lane_pattern()
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    v = -0.25 * sampled(nrz(bits, 2.5 * UI), t)
    with pytest.raises(ValueError, match="pattern not found"):
        measure.align_delay(t, v, UI * np.arange(bits.size), bits, UI)


def test_align_delay_needs_four_crossings():
    print("align_delay: three transitions are too few")
    bits = np.array([0] * 10 + [1] * 10 + [0] * 10 + [1] * 10)
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    v = 0.25 * sampled(nrz(bits, 1.5 * UI), t)
    with pytest.raises(ValueError, match="only 3 crossings"):
        measure.align_delay(t, v, UI * np.arange(bits.size), bits, UI)


# Inner eye

def test_inner_eye_with_post_cursor():
    print("inner_eye: NRZ with 50 mV post-cursor, 0.3 V high and 0.95 UI wide")
    bits = lane_pattern()
    amplitude, cursor, rise = 0.2, 0.05, 50 * PS
    delay = 2 * UI
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    knots = nrz(bits, delay, rise)
    v = amplitude * sampled(knots, t) + cursor * sampled(knots, t - UI)
    starts = UI * np.arange(1, bits.size) + delay
    eye = measure.inner_eye(t, v, starts, bits[1:], UI)

    # Compare with the closed form
    closing = cursor * rise / (2 * amplitude)
    assert abs(eye["height"] - 2 * (amplitude - cursor)) < 1e-9, eye["height"]
    assert abs(eye["width_ui"] - (UI - closing) / UI) < 2 * 0.5 * PS / UI, eye["width_ui"]
    assert abs(eye["centre"] - (UI + closing) / 2) < 0.5 * PS, eye["centre"]
    assert eye["phase"].size == eye["opening"].size == 250


def phase_signal(bits, shape, amplitude=0.1):
    """Each bit shows its symbol times shape(phase); boundaries are steps 1 fs wide."""
    starts = UI * np.arange(bits.size)
    inner = np.linspace(0, UI, 180, endpoint=False)[1:]
    t = np.sort(np.concatenate((starts, starts[1:] - 1e-15, (starts[:, None] + inner).ravel(),
                                [starts[-1] + UI])))
    bit = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, bits.size - 1)
    v = amplitude * (2 * bits[bit] - 1) * shape(t - starts[bit])
    return t, v, starts


@pytest.mark.parametrize("peak, centre", [(0.55, 0.55), (0.1, 0.1), (0.9, 0.9)])
def test_inner_eye_open_region_and_wrap(peak, centre):
    print(f"inner_eye: cosine eye peaking at {peak} UI, half a UI wide")
    bits = lane_pattern()
    t, v, starts = phase_signal(bits, lambda p: np.cos(2 * np.pi * (p / UI - peak)))
    eye = measure.inner_eye(t, v, starts, bits, UI)
    assert abs(eye["height"] - 0.2) < 1e-3, eye["height"]
    assert abs(eye["width_ui"] - 0.5) < 0.01, eye["width_ui"]
    assert abs(eye["centre"] - centre * UI) < 0.5 * PS, eye["centre"] / UI


def test_inner_eye_closed_reports_negative_height():
    print("inner_eye: closed eye gives a negative height and no width")
    bits = lane_pattern()
    t, v, starts = phase_signal(bits, lambda p: np.cos(2 * np.pi * (p / UI - 0.3)) - 1.2)
    eye = measure.inner_eye(t, v, starts, bits, UI)
    assert abs(eye["height"] + 0.04) < 1e-3, eye["height"]
    assert eye["width_ui"] == 0.0
    assert abs(eye["centre"] - 0.3 * UI) < 0.5 * PS, eye["centre"] / UI


# Decisions

def test_judge_counts_samples_and_decisions():
    print("judge: clean grid, then a doubled, a missing and a wrong sample")
    values = lane_pattern()[:32]
    starts = 40 * PS + UI * np.arange(values.size)
    samples = starts + 0.5 * UI
    result = measure.judge(samples, values, starts, values, UI)
    assert result["errors"] == 0
    assert np.all(result["sampled"] == 1)
    assert np.array_equal(result["decision"], values)

    # Spoil bits 3, 10 and 20
    decisions = values.copy()
    decisions[20] = 1 - decisions[20]
    extra = np.insert(samples, 4, starts[3] + 0.9 * UI)
    extra_decisions = np.insert(decisions, 4, values[3])
    keep = np.ones(extra.size, bool)
    keep[11] = False
    result = measure.judge(extra[keep], extra_decisions[keep], starts, values, UI)
    assert result["errors"] == 3, result["errors"]
    assert np.flatnonzero(result["error"]).tolist() == [3, 10, 20]
    assert result["sampled"][3] == 2 and result["sampled"][10] == 0
    assert result["decision"][3] == -1 and result["decision"][10] == -1
    assert result["decision"][20] == 1 - values[20]


def test_judge_sample_on_boundary_belongs_to_later_bit():
    print("judge: a sample exactly at a bit start counts for that bit")
    starts = UI * np.arange(4)
    values = np.array([1, 0, 1, 1])
    result = measure.judge(starts, values, starts, values, UI)
    assert result["errors"] == 0 and np.all(result["sampled"] == 1)


# Centring

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_centring_worst_sample(order):
    print(f"centring: {order}")
    starts = 20 * PS + UI * np.arange(8)
    centre = 0.4 * UI
    offsets = np.array([-0.15, 0.02, 0.05, -0.03, 0.08, 0.01, 0.0, 0.12])
    if order == "worst last":
        offsets = offsets[::-1]
    samples = starts + centre + offsets * UI
    worst, distances = measure.centring(samples, starts, UI, centre)
    assert abs(worst - 0.15) < 1e-9, worst
    assert np.allclose(distances, offsets, atol=1e-9), distances


def test_centring_uses_own_bit_and_skips_outside():
    print("centring: late sample measured from its own bit, outside samples skipped")
    starts = UI * np.arange(4)
    samples = np.array([-0.3 * UI, 0.95 * UI, 2.4 * UI, 4.2 * UI])
    worst, distances = measure.centring(samples, starts, UI, 0.4 * UI)
    assert np.allclose(distances, [0.55, 0.0], atol=1e-9), distances
    assert abs(worst - 0.55) < 1e-9, worst


# Sampling margin

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_sampling_margin_nearer_edge(order):
    print(f"sampling_margin: eye 0.8 UI wide about 0.45 UI, {order}")
    starts = 20 * PS + UI * np.arange(6)
    eye = {"width_ui": 0.8, "centre": 0.45 * UI}
    offsets = np.array([-0.3, 0.1, 0.0, 0.05, -0.02, 0.2])
    if order == "worst last":
        offsets = offsets[::-1]
    samples = starts + eye["centre"] + offsets * UI
    worst, margins = measure.sampling_margin(samples, starts, UI, eye)
    assert abs(worst - 0.1) < 1e-9, worst
    assert np.allclose(margins, 0.4 - np.abs(offsets), atol=1e-9), margins


def test_sampling_margin_negative_outside_eye():
    print("sampling_margin: a sample beyond the eye edge gives a negative margin")
    starts = UI * np.arange(3)
    eye = {"width_ui": 0.4, "centre": 0.5 * UI}
    samples = starts + np.array([0.5, 0.6, 0.8]) * UI
    worst, _ = measure.sampling_margin(samples, starts, UI, eye)
    assert abs(worst - (-0.1)) < 1e-9, worst


@pytest.mark.parametrize("eye", [None, {"centre": 0.5 * UI}, {"width_ui": 1.5, "centre": 0.5 * UI},
                                 {"width_ui": float("nan"), "centre": 0.5 * UI}])
def test_sampling_margin_rejects_bad_eye(eye):
    print(f"sampling_margin: rejects eye {eye}")
    with pytest.raises(ValueError):
        measure.sampling_margin(UI * np.arange(3) + 0.5 * UI, UI * np.arange(3), UI, eye)


# Crossing spread

@pytest.mark.parametrize("early, late", [(4 * PS, -1 * PS), (-1 * PS, 4 * PS)])
def test_crossing_spread_from_first_and_last_edges(early, late):
    print(f"crossing_spread: first edge {early / PS:+.0f} ps, last {late / PS:+.0f} ps")
    bits = lane_pattern()
    changes = np.flatnonzero(np.diff(bits)) + 1
    shifts = {int(changes[0]): early, int(changes[-1]): late}
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    delay = 1.5 * UI
    v = 0.2 * sampled(nrz(bits, delay, shifts=shifts), t)
    spread = measure.crossing_spread(t, v, UI * np.arange(bits.size) + delay, UI)
    assert abs(spread - 5 * PS) < 0.01 * PS, spread / PS


def test_crossing_spread_rising_against_falling():
    print("crossing_spread: rising +3 ps, falling -2 ps, far edges ignored")
    bits = lane_pattern()
    changes = np.flatnonzero(np.diff(bits)) + 1
    shifts = {int(k): (3 * PS if bits[k] else -2 * PS) for k in changes}
    shifts[int(changes[-1])] = 40 * PS
    t = time_grid(-2 * UI, (bits.size + 4) * UI)
    v = 0.2 * sampled(nrz(bits, 0.0, shifts=shifts), t)
    starts = UI * np.arange(int(changes[-1]) - 2)
    spread = measure.crossing_spread(t, v, starts, UI)
    assert abs(spread - 5 * PS) < 0.01 * PS, spread / PS


# Supply energy

def test_energy_of_known_currents():
    print("energy: 2 mA at 0.7 V for 1 ns, a current ramp and a drooping supply")
    t = time_grid(0, 2e-9)
    constant = measure.energy(t, np.full(t.size, 2e-3), 0.7, 0.5e-9, 1.5e-9)
    assert abs(constant - 1.4e-12) < 1e-18, constant

    # Ramp from zero, window edges between samples
    ramp = measure.energy(t, 1e6 * t, 0.7, 0.3337e-9, 1.2221e-9)
    exact = 1e6 * 0.7 * (1.2221e-9 ** 2 - 0.3337e-9 ** 2) / 2
    assert abs(ramp - exact) < 1e-6 * exact, (ramp, exact)

    # Supply array drooping linearly
    droop = measure.energy(t, np.full(t.size, 1e-3), 0.7 - 0.05e9 * t, 0.0, 2e-9)
    assert abs(droop - 1e-3 * (0.7 * 2e-9 - 0.05e9 * 2e-9 ** 2 / 2)) < 1e-18, droop


# Burst errors and latency

@pytest.mark.parametrize("swap", [False, True])
def test_prbs_errors_after_head(swap):
    print(f"prbs_errors_after: errors in the head ignored, bursts {'swapped' if swap else 'in order'}")
    errors = np.zeros(128, bool)
    errors[[1, 3, 10, 66, 70, 127]] = True
    slices = [(0, 64), (64, 128)]
    if swap:
        slices = slices[::-1]
    total, per_burst = measure.prbs_errors_after(errors, slices, 4)
    assert total == 3
    assert per_burst == ([2, 1] if swap else [1, 2]), per_burst


def test_latency_per_word():
    print("latency: pad-to-word delays of three words")
    pad_times = 100 * PS + UI * np.arange(64)
    word_times = np.array([3.0e-9, 5.0e-9, 7.0e-9])
    first_bit = [0, 16, 32]
    delays = measure.latency(pad_times, word_times, first_bit)
    expected = [3.0e-9 - 100 * PS, 5.0e-9 - 100 * PS - 16 * UI, 7.0e-9 - 100 * PS - 32 * UI]
    assert np.allclose(delays, expected, atol=1e-18), delays


# Missing and garbled inputs

GRID = np.linspace(0, 1e-9, 101)
WAVE = np.sin(2 * np.pi * 3e9 * GRID)
STARTS = UI * np.arange(6)
VALUES = np.array([1, 0, 1, 1, 0, 0])
UNSORTED = GRID.copy()
UNSORTED[[10, 11]] = UNSORTED[[11, 10]]
HOLED = WAVE.copy()
HOLED[40] = np.nan

GARBLED = {
    "crossings empty": lambda: measure.crossings([], []),
    "crossings NaN": lambda: measure.crossings(GRID, HOLED),
    "crossings unsorted time": lambda: measure.crossings(UNSORTED, WAVE),
    "crossings length mismatch": lambda: measure.crossings(GRID, WAVE[:-1]),
    "crossings bad direction": lambda: measure.crossings(GRID, WAVE, 0.0, 2),
    "crossings none": lambda: measure.crossings(GRID, WAVE + 2.0),
    "edges missing level": lambda: measure.edges(GRID, WAVE, None),
    "align_delay bits mismatch": lambda: measure.align_delay(GRID, WAVE, STARTS, VALUES[:-1], UI),
    "align_delay bits not binary": lambda: measure.align_delay(GRID, WAVE, STARTS, VALUES * 2, UI),
    "align_delay zero ui": lambda: measure.align_delay(GRID, WAVE, STARTS, VALUES, 0.0),
    "inner_eye bits beyond waveform": lambda: measure.inner_eye(GRID, WAVE, STARTS + 1e-9, VALUES, UI),
    "inner_eye one value only": lambda: measure.inner_eye(GRID, WAVE, STARTS[:3], [1, 1, 1], UI),
    "inner_eye NaN": lambda: measure.inner_eye(GRID, HOLED, STARTS[:3], VALUES[:3], UI),
    "judge no samples": lambda: measure.judge([], [], STARTS, VALUES, UI),
    "judge unsorted samples": lambda: measure.judge(STARTS[::-1], VALUES, STARTS, VALUES, UI),
    "judge decisions mismatch": lambda: measure.judge(STARTS, VALUES[:-1], STARTS, VALUES, UI),
    "centring none inside": lambda: measure.centring(STARTS + 10e-9, STARTS, UI, 0.5 * UI),
    "centring centre beyond ui": lambda: measure.centring(STARTS, STARTS, UI, 1.5 * UI),
    "centring unsorted starts": lambda: measure.centring(STARTS, STARTS[::-1], UI, 0.5 * UI),
    "crossing_spread no crossing near grid": lambda: measure.crossing_spread(GRID, WAVE, STARTS + 5e-9, UI),
    "crossing_spread empty starts": lambda: measure.crossing_spread(GRID, WAVE, [], UI),
    "energy window outside": lambda: measure.energy(GRID, WAVE, 0.7, 0.0, 2e-9),
    "energy window reversed": lambda: measure.energy(GRID, WAVE, 0.7, 0.8e-9, 0.2e-9),
    "energy voltage mismatch": lambda: measure.energy(GRID, WAVE, WAVE[:-1], 0.0, 1e-9),
    "energy NaN current": lambda: measure.energy(GRID, HOLED, 0.7, 0.0, 1e-9),
    "prbs_errors_after slice outside": lambda: measure.prbs_errors_after(np.zeros(64), [(0, 65)], 4),
    "prbs_errors_after burst too short": lambda: measure.prbs_errors_after(np.zeros(64), [(0, 4)], 4),
    "prbs_errors_after no bursts": lambda: measure.prbs_errors_after(np.zeros(64), [], 4),
    "latency index outside": lambda: measure.latency(STARTS, [1e-9], [6]),
    "latency word before its bit": lambda: measure.latency(STARTS, [0.1 * UI], [2]),
    "latency length mismatch": lambda: measure.latency(STARTS, [1e-9, 2e-9], [0]),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_raises(case):
    print(f"garbled input: {case}")
    with pytest.raises(ValueError):
        GARBLED[case]()


# Crossings with their direction

def test_level_crossings_with_directions():
    print("level_crossings: triangle gives alternating senses, flat line gives none")
    t = time_grid(0, 10e-9)
    v = np.interp(t, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [-1, 1, -1, 1, -1, 1])
    times, directions = measure.level_crossings(t, v, 0.5)
    assert np.allclose(times, [1.5e-9, 2.5e-9, 5.5e-9, 6.5e-9, 9.5e-9], atol=1e-16), times
    assert directions.tolist() == [1, -1, 1, -1, 1]

    # Return empty arrays for a line that never crosses
    times, directions = measure.level_crossings(t, v, 2.0)
    assert times.size == 0 and directions.size == 0


# Periods and pulses

def square_wave(changes, high=0.7, rise=10 * PS, start_high=False):
    """Clock through 0 and high with linear edges centred on the given change times."""
    knots, levels = [0.0], [high if start_high else 0.0]
    for time in changes:
        knots += [time - rise / 2, time + rise / 2]
        levels += [levels[-1], high - levels[-1]]
    knots.append(changes[-1] + 200 * PS)
    levels.append(levels[-1])
    t = time_grid(0, knots[-1])
    return t, np.interp(t, knots, levels)


def test_mean_period_uses_first_and_last_edges():
    print("mean_period: 250 ps train with a jittered middle edge")
    edges = 100 * PS + 250 * PS * np.arange(9)
    edges[4] += 30 * PS
    assert abs(measure.mean_period(edges) - 250 * PS) < 1e-18
    assert abs(measure.mean_period(edges[:2]) - 250 * PS) < 1e-18


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_pulse_widths_high_and_low(order):
    print(f"pulse_widths: high pulses of 90 and 140 ps, {order}")
    highs = [90 * PS, 140 * PS] if order == "narrow first" else [140 * PS, 90 * PS]
    changes = [200 * PS, 200 * PS + highs[0], 500 * PS, 500 * PS + highs[1]]
    t, v = square_wave(changes)
    starts, widths = measure.pulse_widths(t, v, 0.35)
    assert np.allclose(starts, [200 * PS, 500 * PS], atol=1e-16), starts
    assert np.allclose(widths, highs, atol=1e-16), widths

    # Count only the low pulse held between two high ones
    starts, widths = measure.pulse_widths(t, v, 0.35, -1)
    assert np.allclose(starts, [200 * PS + highs[0]], atol=1e-16), starts
    assert np.allclose(widths, [300 * PS - highs[0]], atol=1e-16), widths


def test_pulse_widths_skip_the_pulse_in_progress():
    print("pulse_widths: a wave that starts high has no whole high pulse before its first rise")
    t, v = square_wave([150 * PS, 300 * PS, 420 * PS], start_high=True)
    starts, widths = measure.pulse_widths(t, v, 0.35)
    assert np.allclose(starts, [300 * PS], atol=1e-16) and np.allclose(widths, [120 * PS], atol=1e-16)


@pytest.mark.parametrize("order", ["high pulse first", "low pulse last"])
def test_narrowest_pulse_of_either_polarity(order):
    print(f"narrowest_pulse: a 40 ps pulse among 125 ps ones, {order}")
    if order == "high pulse first":
        changes = [200, 240, 365, 490, 615, 740]
    else:
        changes = [200, 325, 450, 575, 615, 740]
    t, v = square_wave(np.array(changes) * PS)
    assert abs(measure.narrowest_pulse(t, v, 0.35) - 40 * PS) < 1e-16

    # Ignore pulses that start before the given time
    after = 260 * PS if order == "high pulse first" else 580 * PS
    assert abs(measure.narrowest_pulse(t, v, 0.35, after=after) - 125 * PS) < 1e-16


def test_rise_times_20_80():
    print("rise_times: 20-80 % of 30 ps and 50 ps ramps, falling edges ignored")
    t = time_grid(0, 1.2e-9)
    v = np.interp(t, [0, 100 * PS, 130 * PS, 400 * PS, 440 * PS, 700 * PS, 750 * PS, 1000 * PS],
                  [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    rise = measure.rise_times(t, v, 0.14, 0.56)
    assert np.allclose(rise, [18 * PS, 30 * PS], atol=1e-16), rise / PS


def test_rise_times_start_inside_an_edge():
    print("rise_times: a wave that starts between the levels pairs no edge across a period")
    t = time_grid(0, 1e-9)
    v = np.interp(t, [0, 10 * PS, 300 * PS, 340 * PS, 600 * PS, 640 * PS],
                  [0.3, 0.7, 0.7, 0.0, 0.0, 0.7])
    rise = measure.rise_times(t, v, 0.14, 0.56)
    assert np.allclose(rise, [24 * PS], atol=1e-16), rise / PS


# Delays between event lists

def test_delay_to_next_and_from_last():
    print("delay_to_next, delay_from_last: edges every 100 ps, an event on an edge")
    edges = 100 * PS * np.arange(1, 5)
    times = np.array([30, 200, 270, 420]) * PS
    after = measure.delay_to_next(times, edges)
    before = measure.delay_from_last(times, edges)
    assert np.allclose(after[:3], np.array([70, 100, 30]) * PS, atol=1e-18), after
    assert np.isnan(after[3])
    assert np.isnan(before[0])
    assert np.allclose(before[1:], np.array([100, 70, 20]) * PS, atol=1e-18), before


def test_edge_count_error_signs():
    print("edge_count_error: a full window, one edge dropped and one added")
    edges = 60 * PS + UI * np.arange(20)
    start, stop = edges[2], edges[-1]
    assert measure.edge_count_error(edges, start, stop, UI) == 0
    assert measure.edge_count_error(np.delete(edges, 7), start, stop, UI) == -1
    assert measure.edge_count_error(np.sort(np.append(edges, edges[7] + 30 * PS)), start, stop, UI) == 1
    assert measure.edge_count_error(edges, start, stop, UI / 2) == -(edges.size - 3)


def test_wrap_phase_about_reference():
    print("wrap_phase: values a UI away return, NaN stays")
    values = np.array([0.9, -0.7, 0.3, np.nan, 2.35]) * UI
    wrapped = measure.wrap_phase(values, 0.1 * UI, UI)
    assert np.allclose(wrapped[[0, 1, 2, 4]], np.array([-0.1, 0.3, 0.3, 0.35]) * UI, atol=1e-18), wrapped / UI
    assert np.isnan(wrapped[3])


def test_settled_index_last_excursion():
    print("settled_index: last value outside the tolerance sets the index")
    values = np.array([5.0, 0.2, -3.0, 0.4, -0.9, 0.1, 0.0])
    assert measure.settled_index(values, 0.0, 1.0) == 3
    assert measure.settled_index(values, 0.0, 5.5) == 0
    assert measure.settled_index(values[::-1], 0.0, 1.0) == values.size
    assert measure.settled_index([0.0, 3.0], 0.0, 1.0) == 2

    # Follow a target that moves with the values
    target = values + np.array([0, 0, 0, 0, 2.0, 0, 0])
    assert measure.settled_index(values, target, 1.0) == 5


def test_edge_charge_of_known_current():
    print("edge_charge: 1 mA plus a 20 fC spike at each edge, last window beyond the end")
    t = time_grid(0, 1e-9)
    edges = np.array([200, 450, 700, 950]) * PS
    spikes = sum(np.interp(t, [e - 5 * PS, e, e + 5 * PS], [0, 4e-3, 0]) for e in edges)
    charges = measure.edge_charge(t, 1e-3 + spikes, edges, 30 * PS, 100 * PS)
    assert charges.size == 3
    assert np.allclose(charges, 1e-3 * 130 * PS + 20e-18, rtol=1e-9), charges


GARBLED_EDGES = {
    "level_crossings NaN": lambda: measure.level_crossings(GRID, HOLED),
    "level_crossings length mismatch": lambda: measure.level_crossings(GRID, WAVE[:-1]),
    "level_crossings missing level": lambda: measure.level_crossings(GRID, WAVE, None),
    "mean_period one edge": lambda: measure.mean_period([1e-9]),
    "mean_period below minimum": lambda: measure.mean_period(STARTS[:2], minimum=3),
    "mean_period unsorted": lambda: measure.mean_period(STARTS[::-1]),
    "mean_period minimum of one": lambda: measure.mean_period(STARTS, minimum=1),
    "pulse_widths bad polarity": lambda: measure.pulse_widths(GRID, WAVE, 0.0, 0),
    "pulse_widths unsorted time": lambda: measure.pulse_widths(UNSORTED, WAVE, 0.0),
    "narrowest_pulse none after": lambda: measure.narrowest_pulse(GRID, WAVE, 0.0, after=2e-9),
    "narrowest_pulse flat": lambda: measure.narrowest_pulse(GRID, WAVE + 2.0, 0.0),
    "rise_times levels swapped": lambda: measure.rise_times(GRID, WAVE, 0.8, 0.2),
    "rise_times never high": lambda: measure.rise_times(GRID, 0.5 * WAVE, 0.2, 0.8),
    "delay_to_next no edges": lambda: measure.delay_to_next(STARTS, []),
    "delay_to_next unsorted edges": lambda: measure.delay_to_next(STARTS, STARTS[::-1]),
    "delay_from_last NaN time": lambda: measure.delay_from_last([np.nan], STARTS),
    "edge_count_error window reversed": lambda: measure.edge_count_error(STARTS, 1e-9, 0.0, UI),
    "edge_count_error zero spacing": lambda: measure.edge_count_error(STARTS, 0.0, 1e-9, 0.0),
    "wrap_phase zero period": lambda: measure.wrap_phase(STARTS, 0.0, 0.0),
    "wrap_phase infinite value": lambda: measure.wrap_phase([np.inf], 0.0, UI),
    "settled_index NaN value": lambda: measure.settled_index([0.0, np.nan], 0.0, 1.0),
    "settled_index target length": lambda: measure.settled_index([0.0, 1.0], [0.0], 1.0),
    "settled_index empty": lambda: measure.settled_index([], 0.0, 1.0),
    "edge_charge no window inside": lambda: measure.edge_charge(GRID, WAVE, [0.99e-9], 30 * PS, 100 * PS),
    "edge_charge empty window": lambda: measure.edge_charge(GRID, WAVE, [0.5e-9], 0.0, 0.0),
    "edge_charge no edges": lambda: measure.edge_charge(GRID, WAVE, [], 30 * PS, 100 * PS),
}


@pytest.mark.parametrize("case", GARBLED_EDGES)
def test_garbled_edge_input_raises(case):
    print(f"garbled input: {case}")
    with pytest.raises(ValueError):
        GARBLED_EDGES[case]()
