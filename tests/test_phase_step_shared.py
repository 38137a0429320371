"""Phase-step sweep's shared run"""

import struct

import numpy as np
import pytest

from benches import phase_step
from sim import spice
from benches.blocks import bias_lines

UI = phase_step.UI


def raw_file(path, names, rows, flags="real", count=None, points=None, cut=0):
    """An ngspice binary raw file with the given variables and rows."""
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


# Where the steps part

def test_shared_run_ends_before_every_allowed_step():
    at = phase_step.shared_until()
    assert at == pytest.approx(phase_step.LEAD_IN + 31 * UI - phase_step.stimulus.ramp())
    for step in (-1.0, -0.65, 0.0, 0.5, 1.0):
        second = phase_step.plan(step)["bursts"][1]["start"]
        assert second - phase_step.stimulus.ramp() / 2 > at
    # the end of burst 1 is well before it
    assert phase_step.plan(0.0)["bursts"][0]["start"] + 16 * UI < at - 10 * UI


def test_corners_split_and_shift():
    points = [(0.0, 0), (1.0, 0), (2.0, 1), (4.0, 1), (5.0, 0)]
    before, after = phase_step.split_points(points, 3.0)
    assert before == [(0.0, 0), (1.0, 0), (2.0, 1), (3.0, 1.0)]
    assert after == [(0.0, 1.0), (1.0, 1), (2.0, 0)]
    before, after = phase_step.split_points(points, 1.5)
    assert before[-1] == (1.5, 0.5) and after[0] == (0.0, 0.5)
    assert after[1] == (0.5, 1)


def test_split_after_the_last_corner_holds_its_level():
    before, after = phase_step.split_points([(0.0, 0), (1.0, 1)], 2.0)
    assert before == [(0.0, 0), (1.0, 1), (2.0, 1.0)]
    assert after == [(0.0, 1.0)]


def test_split_needs_ordered_corners_after_zero():
    points = [(0.0, 0), (1.0, 1)]
    for at in (0.0, -1.0):
        with pytest.raises(ValueError):
            phase_step.split_points(points, at)
    for bad in ([(0.0, 0), (2.0, 1), (1.0, 0)], [(0.5, 0), (2.0, 1)], []):
        with pytest.raises(ValueError):
            phase_step.split_points(bad, 1.0)


def test_steps_share_the_stimulus_up_to_the_split():
    at = phase_step.shared_until()
    shared, _ = phase_step.split_points(phase_step.stimulus.corner_points(phase_step.plan(0.0)), at)
    for step in (-0.65, 0.35, 1.0):
        before, after = phase_step.split_points(phase_step.stimulus.corner_points(phase_step.plan(step)), at)
        assert before == shared
        assert after[0] == (0.0, 0)
        assert after[1][0] == pytest.approx((16 + 16 + step) * UI + phase_step.LEAD_IN
                                            - phase_step.stimulus.ramp() / 2 - at)


# Bench sources after the split

def test_reset_is_held_at_its_released_level():
    lines = spice.settled_lines(bias_lines(460), 1e-9)
    assert "Vrst rst_src 0 0" in lines
    assert "Vrstb rstb_src 0 {vdd}" in lines
    assert not any("pwl" in line.lower() for line in lines)
    assert len(lines) == len(bias_lines(460))
    assert "Vcode2 code2 0 {vdd}" in lines


def test_source_still_moving_is_refused():
    with pytest.raises(ValueError):
        spice.settled_lines(bias_lines(460), 0.11e-9)
    with pytest.raises(ValueError):
        spice.settled_lines(["Vx a 0 pwl(0 0 1n)"], 2e-9)


# Shared run's last point

def test_state_is_the_last_row_of_node_voltages(tmp_path):
    names = ["time", "v(a)", "v(xlane.ck0)", "i(vdd)", "v(n.xlane.nm1#di)"]
    path = raw_file(tmp_path / "state.raw", names, [(0.0, 0.1, 0.2, 1e-3, 0.0), (1e-9, 0.35, 0.7, -2e-3, 0.1)])
    assert spice.read_state(path) == {"a": 0.35, "xlane.ck0": 0.7}


def test_state_cards_keep_the_precision():
    text = spice.state_lines({f"n{index}": 0.123456789012 * index for index in range(10)})
    lines = text.splitlines()
    assert len(lines) == 2 and lines[0].count("v(") == 8
    assert "v(n1)=0.123456789012" in lines[0]


@pytest.mark.parametrize("change", [dict(cut=8), dict(count=5), dict(points=3), dict(flags="complex"),
                                    dict(names=["time", "i(vdd)"]), dict(rows=[])])
def test_garbled_raw_file_fails(tmp_path, change):
    arguments = dict(names=["time", "v(a)"], rows=[(0.0, 0.1), (1e-9, 0.3)])
    arguments.update(change)
    path = raw_file(tmp_path / "state.raw", **arguments)
    with pytest.raises(ValueError):
        spice.read_state(path)


def test_missing_binary_data_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 0.0\n 0.1\n")
    with pytest.raises(ValueError):
        spice.read_state(path)


# Joined waveforms

def test_step_follows_the_shared_run():
    shared = {"x": np.array([0.0, 1e-9, 2e-9]), "ck0": np.array([0.0, 0.7, 0.1])}
    own = {"x": np.array([0.0, 0.5e-9, 1e-9]), "ck0": np.array([0.1, 0.3, 0.6])}
    joined = phase_step.join_waves(shared, own, 2e-9)
    assert np.allclose(joined["x"], [0.0, 1e-9, 2e-9, 2.5e-9, 3e-9])
    assert np.allclose(joined["ck0"], [0.0, 0.7, 0.1, 0.3, 0.6])


def test_step_must_start_where_the_shared_run_ends():
    shared = {"x": np.array([0.0, 1e-9, 2e-9]), "ck0": np.zeros(3)}
    own = {"x": np.array([0.0, 1e-9]), "ck0": np.zeros(2)}
    with pytest.raises(ValueError):
        phase_step.join_waves(shared, own, 1.9e-9)
    with pytest.raises(ValueError):
        phase_step.join_waves(shared, {"x": np.array([0.1e-9, 1e-9]), "ck0": np.zeros(2)}, 2e-9)


# End of a step at the last word's read

def clock_run(word_offset, stop):
    """ck0 rising every 2 UI from 0, and wck rising word_offset after every eighth ck0 edge."""
    t = np.arange(0, stop, 0.5e-12)
    ck0 = ((t % (2 * UI)) < UI) * 0.7
    ticks = np.arange(0, stop, 16 * UI) + word_offset
    wck = np.zeros(t.size)
    for tick in ticks:
        wck[(t >= tick) & (t < tick + 8 * UI)] = 0.7
    return t, {"ck0": ck0, "wck": wck}


def test_word_read_needs_a_ck0_edge_after_the_last_bit():
    # word clock edges at 0.02, 2.02 and 4.02 ns, read 0.3 ns later
    t, wave = clock_run(20e-12, 4.5e-9)
    assert phase_step.word_read_in_time(t, wave, 1.7e-9, 0.7)
    assert phase_step.word_read_in_time(t, wave, 3.9e-9, 0.7)
    # the last ck0 edge before 4.02 ns is at 4.0 ns, so a bit ending after it waits for 6.02 ns
    assert not phase_step.word_read_in_time(t, wave, 4.001e-9, 0.7)
    t, wave = clock_run(20e-12, 4.2e-9)
    assert not phase_step.word_read_in_time(t, wave, 3.9e-9, 0.7)
    assert phase_step.word_read_in_time(t, wave, 1.7e-9, 0.7)


def test_word_read_without_clocks_fails():
    t, wave = clock_run(20e-12, 4.5e-9)
    with pytest.raises(ValueError):
        phase_step.word_read_in_time(t, {"ck0": np.zeros(t.size), "wck": wave["wck"]}, 1e-9, 0.7)
    assert not phase_step.word_read_in_time(t, wave, 4.45e-9, 0.7)


def test_next_word_rise_from_the_ck0_edges():
    # word clock edges at 0.02, 2.02 and 4.02 ns
    t, wave = clock_run(20e-12, 4.5e-9)
    cut = t <= 3.1e-9
    shown = {name: value[cut] for name, value in wave.items()}
    assert phase_step.next_word_rise(t[cut], shown, 3.1e-9, 2 * UI, 0.7) == pytest.approx(4.02e-9, abs=0.5e-12)
    # a slower ring after the search point moves the rise by the missing edges
    assert phase_step.next_word_rise(t[cut], shown, 3.1e-9, 2.1 * UI, 0.7) == pytest.approx(
        4.02e-9 + 4 * 0.1 * UI, abs=0.5e-12)
    # just after a ck0 edge that leads a rise, and just before the rise
    cut = t <= 4.01e-9
    shown = {name: value[cut] for name, value in wave.items()}
    assert phase_step.next_word_rise(t[cut], shown, 4.01e-9, 2 * UI, 0.7) == pytest.approx(4.02e-9, abs=0.5e-12)


def test_next_word_rise_needs_a_divided_clock():
    t, wave = clock_run(20e-12, 4.5e-9)
    with pytest.raises(ValueError):
        phase_step.next_word_rise(t, wave, 1.0e-9, 2 * UI, 0.7)
    stuck = dict(wave, wck=np.where(t < 2.5e-9, wave["wck"], 0.0))
    with pytest.raises(ValueError):
        phase_step.next_word_rise(t, stuck, 4.45e-9, 2 * UI, 0.7)
    fast = dict(wave, ck0=((t % UI) < UI / 2) * 0.7)
    with pytest.raises(ValueError):
        phase_step.next_word_rise(t, fast, 3.1e-9, 2 * UI, 0.7)
