"""Lane bench checks."""

import math

import numpy as np
import pytest

from benches import lane


def test_agreement_is_percent_of_the_transistors():
    assert lane.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(0.2, 0.1) == pytest.approx(100.0)
    assert lane.agreement_pct(0.1, 0.2) == pytest.approx(50.0)


def test_agreement_refuses_a_closed_or_missing_figure():
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, -0.05)
    with pytest.raises(ValueError):
        lane.agreement_pct(math.nan, 0.1)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, math.inf)
    with pytest.raises((TypeError, ValueError)):
        lane.agreement_pct(None, 0.1)


def test_model_figures_in_lane_units():
    figures = lane.model_figures({"eye_height_v": 0.25, "margin_ui": 0.31, "eye_width_ui": 0.9})
    assert figures == {"model_eye_height_mv": pytest.approx(250.0), "model_margin_ui": pytest.approx(0.31)}


def test_model_figures_refuse_a_missing_figure():
    with pytest.raises(RuntimeError):
        lane.model_figures({"eye_height_v": 0.25})
    with pytest.raises(RuntimeError):
        lane.model_figures({"eye_height_v": math.nan, "margin_ui": 0.3})


def test_cpu_minutes_grow_with_work():
    before = lane.cpu_minutes()
    total = 0
    for index in range(2_000_000):
        total += index
    assert lane.cpu_minutes() > before


def test_cpu_minutes_count_a_finished_child():
    import subprocess
    import sys

    before = lane.cpu_minutes()
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    spent = lane.cpu_minutes() - before
    assert 0.5 / 60 < spent < 3.0 / 60


UI = lane.UI


def two_bursts(amplitudes, offsets, late=(0.0, 0.0), length=40, gap=16, rise=30e-12):
    """NRZ of two bursts sampled off the bit centre by the given offsets in UI.

    Every transition into an odd bit of a burst comes late by that burst's entry of late, in UI.
    """
    from sim.stimulus import prbs7

    pattern = [1, 0] * (lane.PREAMBLE // 2) + prbs7(length - lane.PREAMBLE)
    bits, starts, levels, slices, samples = [], [], [], [], []
    delays = []
    for index, (amplitude, offset) in enumerate(zip(amplitudes, offsets)):
        first = index * (length + gap)
        slices.append((len(bits), len(bits) + length))
        for position, bit in enumerate(pattern):
            start = (first + position) * UI
            bits.append(bit)
            starts.append(start)
            levels.append(amplitude * (2 * bit - 1))
            samples.append(start + (0.5 + offset) * UI)
            delays.append(late[index] * UI if position % 2 else 0.0)
    knots_t, knots_v = [], []
    for start, level, delay in zip(starts, levels, delays):
        if delay and knots_v:
            knots_t.append(start - rise / 2 + delay)
            knots_v.append(knots_v[-1])
        knots_t += [start + rise / 2 + delay, start + UI - rise / 2]
        knots_v += [level, level]
    t = np.arange(knots_t[0] - UI, knots_t[-1] + UI, 0.25e-12)
    v = np.interp(t, knots_t, knots_v)
    return t, v, np.array(starts), np.array(bits), slices, np.array(samples)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_burst_eyes_take_the_worst_burst(order):
    amplitudes = np.array([0.20, 0.15])[list(order)]
    offsets = np.array([0.10, -0.20])[list(order)]
    t, v, starts, bits, slices, samples = two_bursts(amplitudes, offsets)
    eyes, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert len(eyes) == 2
    assert worst["eye_height_mv"] == pytest.approx(300.0, abs=1.0)
    assert worst["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert worst["centring_ui"] == pytest.approx(0.20, abs=0.01)
    assert worst["sampling_margin_ui"] == pytest.approx(0.30, abs=0.01)


def test_burst_eyes_margin_goes_negative_outside_the_eye():
    # Late edges close burst 2's eye from its start to 0.075 UI, so the centre moves to 0.5375 UI.
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, -0.45], late=(0.0, 0.15))
    eyes, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert eyes[1]["width_ui"] == pytest.approx(0.925, abs=0.005)
    assert eyes[1]["centre"] / UI == pytest.approx(0.5375, abs=0.005)
    assert worst["eye_width_ui"] == pytest.approx(0.925, abs=0.005)
    assert worst["sampling_margin_ui"] == pytest.approx(-0.025, abs=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sampling_edge_spread_takes_the_worst_burst(order):
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    spread = [0.04, 0.12]
    shift = [0.02, -0.06]
    for index, (begin, end) in enumerate(slices):
        burst = [spread[order[index]], shift[order[index]]]
        judged = np.arange(begin + lane.FIRST_JUDGED, end)
        samples[judged] += UI * (burst[1] + burst[0] / 2 * np.where(judged % 2, 1, -1))
    _, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert worst["sampling_edge_spread_ui"] == pytest.approx(0.06, abs=0.002)
    assert worst["sampling_edge_mean_ui"] == pytest.approx(-0.06, abs=0.005)
    assert worst["centring_ui"] == pytest.approx(0.12, abs=0.01)


def test_burst_eyes_ignore_samples_before_the_fifth_bit():
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    samples[slices[0][0] + lane.FIRST_JUDGED - 1] += 0.4 * UI
    _, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert worst["centring_ui"] == pytest.approx(0.0, abs=0.01)
    assert worst["sampling_edge_spread_ui"] == pytest.approx(0.0, abs=0.005)


def test_burst_eyes_refuse_a_burst_without_samples():
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    keep = samples < starts[slices[1][0]]
    with pytest.raises(ValueError):
        lane.burst_eyes(t, v, starts, bits, slices, samples[keep])


def gap_case(periods):
    """Two bursts of four bits with a free-running clock of the given period in each gap."""
    ui = lane.UI
    starts = np.concatenate([np.arange(4) * ui, 24 * ui + np.arange(4) * ui,
                             48 * ui + np.arange(4) * ui])
    slices = [(0, 4), (4, 8), (8, 12)]
    crossings = np.array([0.0, 3 * ui, 4 * ui, 24 * ui, 27 * ui, 28 * ui, 48 * ui])
    edges = []
    for (_, last), period in zip(slices[:-1], periods):
        begin = starts[last - 1] + ui
        edges += list(begin + 0.3 * ui + period * np.arange(12))
    return np.array(sorted(edges)), crossings, starts, slices


@pytest.mark.parametrize("periods", [(250e-12, 251e-12), (251e-12, 250e-12)])
def test_gap_period_takes_the_worst_gap(periods):
    edges, crossings, starts, slices = gap_case(periods)
    assert lane.gap_period(edges, crossings, starts, slices) == pytest.approx(251e-12, rel=1e-9)


def test_gap_period_is_the_clock_period_not_half():
    edges, crossings, starts, slices = gap_case((260e-12, 260e-12))
    assert lane.gap_period(edges, crossings, starts, slices) == pytest.approx(260e-12, rel=1e-9)


def test_gap_period_refuses_a_gap_without_edges():
    edges, crossings, starts, slices = gap_case((250e-12, 250e-12))
    with pytest.raises(ValueError):
        lane.gap_period(edges[edges < 20 * lane.UI], crossings, starts, slices)


def test_gap_period_refuses_a_single_burst():
    edges, crossings, starts, slices = gap_case((250e-12, 250e-12))
    with pytest.raises(RuntimeError):
        lane.gap_period(edges, crossings, starts, slices[:1])


def test_tail_covers_the_last_bit_in_the_worst_word_phase():
    # channel 5.8 UI, pad-to-word latency 17.7 UI, bit start to burst end 1 UI
    worst_read = (5.8 + 17.7 - 1) * UI + lane.WORD_READ_DELAY
    assert lane.schedule_tail() > worst_read + 0.25e-9
    assert lane.schedule_tail() == pytest.approx(3.5e-9, rel=1e-9)


def test_schedule_tail_adds_the_long_channel_flight_time():
    host = lane.schedule_tail(lane.HOST)
    long = lane.schedule_tail(lane.Front("long"))
    assert host == pytest.approx(lane.WORD_PERIOD + 1.5e-9)
    assert long - host == pytest.approx(0.70e-9, abs=0.03e-9)
