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
