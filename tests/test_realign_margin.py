"""Realignment margin measurements"""

import numpy as np
import pytest

from benches import realign_margin as bench
from sim import measure

PS = 1e-12
UI = bench.UI


def square(t, edges, first=0.0, high=0.7):
    """A wave that toggles between 0 and high at each edge time, with 2 ps ramps."""
    v = np.full(t.shape, first)
    level = first
    for edge in edges:
        level = high - level
        v = np.where(t >= edge + 1 * PS, level, np.where(t > edge - 1 * PS, v + (level - v) * (t - edge + PS) / (2 * PS), v))
    return v


def pulses(t, starts, width, high=0.7):
    v = np.zeros(t.shape)
    for start in starts:
        v = np.maximum(v, square(t, [start, start + width], high=high))
    return v


T = np.arange(0, 2e-9, 0.5 * PS)


def test_stage_delay_reads_an_inverting_stage_and_not_a_following_one():
    print("stage delay of an inverter")
    edges = [100 * PS + k * UI for k in range(10)]
    source = square(T, edges)
    output = square(T, [edge + 30 * PS for edge in edges], first=0.7)
    assert bench.stage_delay(T, source, output, 0.35, 0, 2e-9) == pytest.approx(30 * PS, abs=0.3 * PS)
    assert bench.stage_delay(T, source, square(T, [edge + 60 * PS for edge in edges], first=0.7),
                             0.35, 0, 2e-9) == pytest.approx(60 * PS, abs=0.3 * PS)

    # A non-inverting output never crosses the opposite way after its input
    with pytest.raises(ValueError):
        bench.stage_delay(T, source, square(T, [edge + 130 * PS for edge in edges[:1]]), 0.35, 0, 0.2e-9)


def test_open_time_is_the_gap_left_by_both_selects():
    print("open time in each UI")
    starts = [200 * PS + k * UI for k in range(8)]
    hps = pulses(T, starts, 40 * PS)
    hpl = pulses(T, [start + 40 * PS for start in starts], 50 * PS)
    windows = [(start, start + UI) for start in starts[:6]]
    opened = measure.open_times(T, [hps, hpl], 0.35, windows)
    assert opened == pytest.approx(np.full(6, 35 * PS), abs=0.5 * PS)

    # A late pulse twice as wide leaves no gap, and swapping the two selects changes nothing
    wide = pulses(T, [start + 40 * PS for start in starts], 100 * PS)
    assert measure.open_times(T, [hps, wide], 0.35, windows) == pytest.approx(np.zeros(6), abs=0.5 * PS)
    assert measure.open_times(T, [hpl, hps], 0.35, windows) == pytest.approx(opened, abs=0.1 * PS)

    with pytest.raises(ValueError):
        measure.open_times(T, [hps, hpl], 0.35, [])
    with pytest.raises(ValueError):
        measure.open_times(T, [hps, hpl], 0.35, [(1.9e-9, 2.1e-9)])


def test_preamble_windows_start_at_each_hold():
    print("preamble windows")
    transitions = [300 * PS + k * UI for k in range(8)]
    d = square(T, transitions)
    hps = pulses(T, [edge + 170 * PS for edge in transitions], 40 * PS)
    windows = bench.preamble_windows(T, d, hps, 0.35, 250 * PS, 4)
    assert windows[:, 0] == pytest.approx(np.array(transitions[:4]) + 170 * PS, abs=0.3 * PS)
    assert windows[:, 1] - windows[:, 0] == pytest.approx(np.full(4, UI))
    with pytest.raises(ValueError):
        bench.preamble_windows(T, d, hps, 0.35, 250 * PS, 12)
    with pytest.raises(ValueError):
        bench.preamble_windows(T, d, np.zeros(T.shape), 0.35, 250 * PS, 4)


def test_high_pulses_are_taken_inside_the_window():
    print("select pulse widths")
    hps = pulses(T, [100 * PS, 400 * PS], 40 * PS) + pulses(T, [700 * PS], 90 * PS)
    assert measure.pulses_starting_in(T, hps, 0.35, [(300 * PS, 1e-9)]) == pytest.approx([40 * PS, 90 * PS], abs=0.3 * PS)


def figures(open_ui, hps, hpl, count=0, narrow=120.0, capture=0.0, spread=10.0):
    result = {"open_min_ui": open_ui, "step_capture_ui": capture}
    for index in (1, 2):
        result.update({f"hps_max_ps_{index}": hps, f"hpl_max_ps_{index}": hpl, f"realign_spread_ps_{index}": spread,
                       f"ck0_count_error_{index}": count, f"narrowest_ck0_ps_{index}": narrow})
    return result


def test_worst_of_takes_the_worst_seed_in_either_order_and_leaves_out_the_drawn_lane():
    print("worst of the seeds")
    one = figures(0.30, 40.0, 60.0, spread=20.0)
    other = figures(0.20, 55.0, 45.0, count=-1, narrow=90.0, capture=0.2)
    for results in ({1: one, 2: other}, {2: other, 1: one}):
        worst = bench.worst_of(results)
        assert worst["open_min_ui"] == 0.20 and worst["hps_max_ps"] == 55.0 and worst["hpl_max_ps"] == 60.0
        assert worst["ck0_count_errors"] == 2 and worst["narrowest_ck0_ps"] == 90.0 and worst["failing_seeds"] == 1
        assert worst["step_capture_ui"] == 0.2 and worst["realign_spread_ps"] == 20.0
        assert worst["seeds_losing_clock"] == 1
    assert bench.worst_of({0: figures(0.0, 90.0, 90.0), 1: one})["open_min_ui"] == 0.30
    with pytest.raises(ValueError):
        bench.worst_of({0: one})


def test_failed_names_each_reason():
    print("reasons a seed fails")
    assert bench.failed(figures(0.30, 40.0, 50.0)) == []
    assert len(bench.failed(figures(0.24, 40.0, 50.0))) == 1
    assert len(bench.failed(figures(0.30, 40.0, 50.0, count=1, narrow=20.0))) == 4
    assert len(bench.failed(figures(0.30, 40.0, 50.0, capture=0.15))) == 1
    assert bench.failed(figures(0.1, 40.0, 90.0, count=-1))[-1].startswith("ring path open")
    assert bench.lost_clock(figures(0.1, 40.0, 90.0, count=-1))
    assert not bench.lost_clock(figures(0.1, 40.0, 90.0))


def test_drawn_code_is_the_last_as_drawn_line():
    print("drawn code from the mismatch output")
    text = ("as drawn: code 460 predicted nearest 4 GHz\n"
            "seed 3: bring-up gives code 520, target 1, cal_done 1, cal_fail 0\n"
            "as drawn: code 462 predicted nearest 4 GHz\n")
    assert bench.drawn_code(text) == 462
    assert bench.drawn_code("seed 3: bring-up gives code 520, target 1, cal_done 1, cal_fail 0\n") is None


def test_figures_refuse_missing_waveforms():
    print("missing waveforms")
    with pytest.raises(ValueError):
        bench.figures_of({"x": T, "hps": np.zeros(T.shape)}, bench.plan(), 0.7)


def test_count_error_finds_a_missing_and_an_extra_edge_wherever_the_window_falls():
    print("ck0 edge count")
    period = 2 * UI
    edges = np.arange(20) * period + 10 * PS
    for start in (0.3e-9, 0.5e-9 - 12 * PS, 0.5e-9 + 12 * PS):
        assert bench.count_error(edges, start, start + 10 * period, period) == 0
        assert bench.count_error(np.delete(edges, 6), start, start + 10 * period, period) == -1
        assert bench.count_error(np.sort(np.append(edges, edges[6] + UI)), start, start + 10 * period, period) == 1

    # A ring that stopped is still counted
    assert bench.count_error(edges[:8], 0.3e-9, 0.3e-9 + 10 * period, period) < -3


def test_realign_delays_wrap_about_their_median():
    print("realigned edge delays")
    transitions = [300 * PS + k * UI for k in range(8)]
    d = square(T, transitions)
    ph0 = square(T, [edge + 90 * PS for edge in transitions])
    delays = bench.realign_delays(T, d, ph0, 0.35, 250 * PS, 1.4e-9)
    assert delays == pytest.approx(np.full(8, 90 * PS), abs=0.3 * PS)
    late = square(T, [edge + 90 * PS + (20 * PS if k % 2 else 0) for k, edge in enumerate(transitions)])
    assert np.ptp(bench.realign_delays(T, d, late, 0.35, 250 * PS, 1.4e-9)) == pytest.approx(20 * PS, abs=0.5 * PS)
    with pytest.raises(ValueError):
        bench.realign_delays(T, d, np.zeros(T.shape), 0.35, 250 * PS, 1.4e-9)
