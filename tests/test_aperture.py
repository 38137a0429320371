"""Sampler aperture and the edge-bit judgement against it."""

import numpy as np
import pytest

from benches import aperture, lane

PS = 1e-12
UI = lane.UI
VDD = 0.7


def clock_wave(rises, rise_time=20e-12, stop=1.5e-9):
    t = np.arange(0, stop, 0.25e-12)
    wave = np.zeros(t.size)
    for index, moment in enumerate(rises):
        span = rise_time[index] if np.ndim(rise_time) else rise_time
        # linear edges, 20-80 % in span
        wave += VDD * (np.clip((t - moment) / (span / 0.6) + 0.5, 0, 1)
                       - np.clip((t - moment - UI) / (span / 0.6) + 0.5, 0, 1))
    return t, wave


def test_clock_window_takes_the_median_edge():
    t, wave = clock_wave([0.25e-9, 0.5e-9, 0.75e-9, 1.0e-9], rise_time=[10e-12, 30e-12, 20e-12, 12e-12])
    print("clock_window: rise times 10, 30, 20 and 12 ps, the median edge is the 20 ps one at 0.75 ns")
    times, levels, edge, rise = aperture.clock_window(t, wave, VDD, 0.1e-9, 1.4e-9)
    assert rise == pytest.approx(20e-12, abs=0.3e-12)
    assert times[0] == 0 and times[-1] == pytest.approx(aperture.BEFORE + aperture.AFTER)
    assert edge == aperture.BEFORE
    assert np.interp(edge, times, levels) == pytest.approx(VDD / 2, abs=0.01)
    with pytest.raises(ValueError):
        aperture.clock_window(t, wave, VDD, 1.2e-9, 1.4e-9)


def test_replay_keeps_only_the_corners_it_needs():
    t = np.arange(0, 100e-12, 0.5e-12)
    wave = np.clip((t - 40e-12) / 20e-12, 0, 1) * VDD
    kept = aperture.simplified(t, wave, 0.002)
    print(f"simplified: a linear edge needs {kept.size} of {t.size} samples")
    assert kept.size == 4
    assert np.max(np.abs(np.interp(t, t[kept], wave[kept]) - wave)) < 0.002


def test_input_shape_by_direction():
    t = np.arange(0, 2e-9, 0.25e-12)
    crossings = np.array([0.5e-9, 1.0e-9])
    diff = np.interp(t, [0, 0.5e-9 - 10e-12, 0.5e-9 + 10e-12, 1.0e-9 - 20e-12, 1.0e-9 + 20e-12, 2e-9],
                     [-0.1, -0.1, 0.1, 0.1, -0.1, -0.1])
    print("input_shape: a 10 mV/ps rise and a 5 mV/ps fall about 450 mV")
    shape = aperture.input_shape(t, 0.45 + diff / 2, 0.45 - diff / 2, crossings, UI)
    assert shape[1] == pytest.approx(10e9, rel=1e-3)
    assert shape[-1] == pytest.approx(5e9, rel=1e-3)
    assert shape["level"] == pytest.approx(0.1, rel=1e-3)
    assert shape["common_mode"] == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(ValueError):
        aperture.input_shape(t, 0.45 + diff / 2, 0.45 - diff / 2, crossings[:1], UI)


def test_slow_ramp_starts_partway():
    shape = {"common_mode": 0.5, "level": 0.3, 1: 4e9, -1: 4e9}
    print("probe_lines: a 300 mV level at 4 mV/ps would start 75 ps ahead, before the deck begins")
    for offset in (aperture.BRACKET[0], 0.0):
        line = aperture.probe_lines("p0", 1, offset, shape, aperture.BEFORE)[1]
        pairs = line.split("pwl(")[1].rstrip(")").split()
        times = [float(value.rstrip("p")) for value in pairs[0::2]]
        levels = [float(value) for value in pairs[1::2]]
        assert times[0] == 0 and all(later > earlier for earlier, later in zip(times, times[1:]))
        # dp alone carries half of dp - dn, so it crosses the common mode at the probe's crossing
        middle = (aperture.BEFORE + offset) / PS
        assert np.interp(middle, times, levels) == pytest.approx(0.5, abs=1e-6)
        assert levels[-1] == pytest.approx(0.65)


def fake_sampler(instants, lag=1.5e-12):
    """A sampler that reads the later level where its input crosses before instants[direction]."""
    calls = []

    def run(header, cells, clock, probes, shape, vdd, folder):
        calls.append(len(probes))
        return [(offset + lag < instants[direction], offset + lag) for direction, offset in probes]
    return run, calls


def test_bisection_finds_each_direction(monkeypatch):
    run, calls = fake_sampler({1: 6.3e-12, -1: 3.1e-12})
    monkeypatch.setattr(aperture, "run_probes", run)
    print("aperture: instants of 6.3 and 3.1 ps found to the last bracket")
    found = aperture.aperture("", "", None, {}, VDD, "unused")
    width = (aperture.BRACKET[1] - aperture.BRACKET[0]) / 2 ** aperture.STEPS
    assert found[1] == pytest.approx(6.3e-12, abs=width)
    assert found[-1] == pytest.approx(3.1e-12, abs=width)
    assert width < 0.1e-12
    assert calls == [4] + [2] * aperture.STEPS


def test_bisection_refuses_a_bracket_that_does_not_flip(monkeypatch):
    run, _ = fake_sampler({1: 45e-12, -1: 3.1e-12})
    monkeypatch.setattr(aperture, "run_probes", run)
    with pytest.raises(RuntimeError):
        aperture.aperture("", "", None, {}, VDD, "unused")


def test_edge_bits_are_judged_against_the_sampling_instant():
    starts = np.arange(12) * UI
    bits = np.array([1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    slices = [(0, 12)]
    edges_e = starts[6:10] + 3e-12
    crossings = starts.astype(float).copy()
    # crossings 1 ps, 5 ps and 9 ps after ck90 at boundaries 7, 8 and 9, and 10 ps before it at 6
    crossings[6:10] = edges_e + np.array([-10e-12, 1e-12, 5e-12, 9e-12])
    # the sampler decides 6 ps after ck90, so the first two read the later bit, the third lies within
    # the guard and the last reads the earlier bit
    mapped = [(0, bits[6]), (1, bits[7]), (2, bits[8]), (3, bits[8])]
    print("edge_check: a sampling instant 6 ps after ck90 with crossings at -10, +1, +5 and +9 ps")
    assert lane.edge_check(mapped, edges_e, starts, bits, slices, crossings, 6e-12) == (3, 0)
    # against ck90 itself the crossing at +5 ps read the later bit, which counts as a disagreement
    assert lane.edge_check(mapped, edges_e, starts, bits, slices, crossings, 0.0) == (3, 1)
