"""Link model checks."""

import types

import numpy as np
import pytest

from model import link
from model.ring import RingCurve
from sim import stimulus

UI = 125e-12
PS = 1e-12
STEP = 0.25 * PS


def trapezoid(amplitude=0.3, ramp=10 * PS, delay=200 * PS, idle=-0.15, cursors=()):
    """A one-UI pulse between 50 % points at delay, plus flat cursors on later bits."""
    tau = np.arange(-UI, 20 * UI, STEP)
    rise = np.clip((tau - delay + ramp / 2) / ramp, 0, 1)
    fall = np.clip((tau - delay - UI + ramp / 2) / ramp, 0, 1)
    values = amplitude * (rise - fall)
    for k, size in cursors:
        start = delay + k * UI
        values = values + size * (np.clip((tau - start + ramp / 2) / ramp, 0, 1)
                                  - np.clip((tau - start - UI + ramp / 2) / ramp, 0, 1))
    return link.PulseResponse(tau, values, idle, UI)


def flat_table(delay=0.5 * UI):
    return link.DelayTable(np.full(7, delay), np.full(7, delay))


def fake_blocks(pulse, frequency=4e9, delay=0.5 * UI, c2c=0.0):
    ring = RingCurve([600, 700], [frequency, frequency * 1.01])
    return types.SimpleNamespace(pulse=pulse, ring=ring, delay=flat_table(delay), c2c_offset=c2c)


def test_q_factor_at_1e_12():
    print("Q at 1e-12")
    assert link.q_factor(1e-12) == pytest.approx(7.034, abs=0.001)
    with pytest.raises(ValueError):
        link.q_factor(0)


def test_ideal_pulse_gives_the_textbook_eye():
    print("ideal pulse eye")
    pulse = trapezoid()
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    assert eye["height"] == pytest.approx(0.3, abs=1e-6)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["left"] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert eye["right"] == pytest.approx(200 * PS + UI, abs=0.5 * PS)


@pytest.mark.parametrize("cursor", [0.05, -0.05, 0.08])
def test_an_isi_cursor_closes_the_eye_by_its_size(cursor):
    print(f"post-cursor of {cursor} V")
    pulse = trapezoid(cursors=[(1, cursor)])
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    assert eye["height"] == pytest.approx(0.3 - abs(cursor), abs=1e-6)


def test_threshold_off_centre_moves_the_eye_edges():
    print("eye edges against the threshold")
    pulse = trapezoid(ramp=20 * PS)
    centred = link.worst_eye(pulse, pulse.idle + 0.15)
    high = link.worst_eye(pulse, pulse.idle + 0.15 + 0.075)
    # A threshold at 75 % of the ramp moves each edge a quarter ramp inwards
    assert high["left"] - centred["left"] == pytest.approx(5 * PS, abs=0.3 * PS)
    assert centred["right"] - high["right"] == pytest.approx(5 * PS, abs=0.3 * PS)


def test_worst_crossings_follow_the_isi():
    print("worst crossings with a post-cursor")
    clean = link.worst_crossings(trapezoid(ramp=20 * PS), -0.15 + 0.15)
    assert clean["rising"][0] == pytest.approx(200 * PS, abs=0.3 * PS)
    assert clean["rising"][1] == pytest.approx(200 * PS, abs=0.3 * PS)
    assert clean["falling"][0] == pytest.approx(200 * PS, abs=0.3 * PS)

    # A 0.06 V post-cursor on a 0.3 V ramp of 20 ps moves a crossing by 4 ps
    skewed = link.worst_crossings(trapezoid(ramp=20 * PS, cursors=[(2, 0.06)]), -0.15 + 0.15)
    early, late = skewed["rising"]
    assert early == pytest.approx(196 * PS, abs=0.3 * PS)
    assert late == pytest.approx(200 * PS, abs=0.3 * PS)
    early, late = skewed["falling"]
    assert early == pytest.approx(200 * PS, abs=0.3 * PS)
    assert late == pytest.approx(204 * PS, abs=0.3 * PS)


def test_frequency_error_drifts_by_23_e():
    print("drift over 24 identical bits")
    pulse = trapezoid()
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    crossings = link.worst_crossings(pulse, pulse.idle + 0.15)
    table = flat_table()
    exact = link.timing_margin(eye, crossings, table, frequency_error=0.0)
    for error in (0.004, 0.01):
        drifted = link.timing_margin(eye, crossings, table, frequency_error=error)
        slow = exact["margins"]["rising_slow"] - drifted["margins"]["rising_slow"]
        fast = exact["margins"]["rising_fast"] - drifted["margins"]["rising_fast"]
        assert slow == pytest.approx(23 * (1 / (1 - error) - 1), rel=1e-9)
        assert fast == pytest.approx(23 * (1 - 1 / (1 + error)), rel=1e-9)
        assert slow == pytest.approx(23 * error, rel=2 * error)
        assert fast == pytest.approx(23 * error, rel=2 * error)


def test_timing_margin_known_value():
    print("timing margin of an ideal eye")
    pulse = trapezoid()
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    crossings = link.worst_crossings(pulse, pulse.idle + 0.15)
    result = link.timing_margin(eye, crossings, flat_table(), frequency_error=0.004)
    expected = 0.5 - 23 * (1 / (1 - 0.004) - 1) - 7.034 * PS / UI
    assert result["margin_ui"] == pytest.approx(expected, abs=0.005)
    assert result["worst"].endswith("slow")


@pytest.mark.parametrize("early_side", [True, False])
def test_timing_margin_takes_the_worse_direction(early_side):
    print(f"worse direction, sampling {'early' if early_side else 'late'}")
    pulse = trapezoid()
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    crossings = link.worst_crossings(pulse, pulse.idle + 0.15)
    delay = 0.3 * UI if early_side else 0.7 * UI
    result = link.timing_margin(eye, crossings, flat_table(delay), frequency_error=0.004)
    assert result["worst"].endswith("fast" if early_side else "slow")
    assert result["margin_ui"] == pytest.approx(min(result["margins"].values()))
    assert result["margin_ui"] == pytest.approx(0.3 - 23 * 0.004 - 0.056, abs=0.01)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_timing_margin_takes_the_worse_polarity(order):
    print(f"worse polarity, order {order}")
    pulse = trapezoid()
    eye = link.worst_eye(pulse, pulse.idle + 0.15)
    crossings = link.worst_crossings(pulse, pulse.idle + 0.15)
    long_delay = np.full(7, 0.5 * UI)
    long_delay[6] = 0.6 * UI
    short = np.full(7, 0.5 * UI)
    rising, falling = (long_delay, short) if order[0] > 0 else (short, long_delay)
    result = link.timing_margin(eye, crossings, link.DelayTable(rising, falling), 0.004)
    assert result["worst"] == ("rising_slow" if order[0] > 0 else "falling_slow")


def test_superposition_sums_pulses():
    print("superposition of two bits")
    pulse = trapezoid(cursors=[(1, 0.04), (2, -0.02)])
    t = np.arange(0, 2e-9, PS)
    both = link.waveform(pulse, [0.0, UI], [1, 1], t)
    assert np.allclose(both, pulse.idle + pulse.at(t) + pulse.at(t - UI))
    none = link.waveform(pulse, [0.0, UI], [0, 0], t)
    assert np.allclose(none, pulse.idle)


def test_transitions_carry_their_runs():
    print("transitions and runs")
    plan = {"ui": UI, "bursts": [{"start": 1e-9, "bits": [1, 1, 0, 1, 1, 1]},
                                 {"start": 3e-9, "bits": [0, 0, 1]}], "end": 3e-9 + 3 * UI}
    found = link.transitions(plan)
    assert [(sense, run) for _, sense, run in found[:4]] == [(1, 10 ** 6), (-1, 2), (1, 1), (-1, 3)]
    assert found[3][0] == pytest.approx(1e-9 + 6 * UI)
    assert found[4][1] == 1 and found[4][2] > 7
    assert found[4][0] == pytest.approx(3e-9 + 2 * UI)
    assert found[5][1] == -1 and found[5][2] == 1


def test_sample_times_restart_at_each_crossing():
    print("sample times")
    table = flat_table(60 * PS)
    samples = link.sample_times([0.0, 3 * UI], [1, -1], [1, 3], table, UI / (1 + 0.01), 6 * UI)
    first = 60 * PS + np.arange(3) * UI / 1.01
    assert np.allclose(samples[:3], first)
    assert samples[3] == pytest.approx(3 * UI + 60 * PS)
    assert samples.size == 6


def test_predict_lane_on_an_ideal_pulse():
    print("lane prediction, ideal pulse")
    pulse = trapezoid()
    schedule = stimulus.schedule()
    result = link.predict_lane(fake_blocks(pulse), schedule, 600)
    assert result["eye_height_v"] == pytest.approx(0.3, abs=0.002)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert result["margin_ui"] == pytest.approx(0.5, abs=0.01)
    assert len(result["bursts"]) == 2
    for burst in result["bursts"]:
        assert burst["samples"].size == 60


def test_predict_lane_drift_over_the_longest_run():
    print("lane prediction, ring 1% slow")
    pulse = trapezoid()
    schedule = stimulus.schedule()
    slow = link.predict_lane(fake_blocks(pulse), schedule, 600, frequency_error=-0.01)
    fast = link.predict_lane(fake_blocks(pulse), schedule, 600, frequency_error=0.01)
    # PRBS7 holds at most seven identical bits, so the last sample of a run drifts six half periods
    assert slow["margin_ui"] == pytest.approx(0.5 - 6 * (1 / 0.99 - 1), abs=0.01)
    assert fast["margin_ui"] == pytest.approx(0.5 - 6 * (1 - 1 / 1.01), abs=0.01)


def test_bathtub_meets_the_rate_at_q_sigma():
    print("bathtub")
    eye = {"left": 0.0, "right": UI}
    phase, rate = link.bathtub(eye, jitter=PS)
    inside = np.argmin(np.abs(phase - 7.034 * PS))
    assert rate[inside] == pytest.approx(1e-12, rel=0.3)
    assert rate.max() == 0.5


def test_garbled_inputs_raise():
    print("garbled inputs")
    tau = np.arange(10) * PS
    with pytest.raises(ValueError):
        link.PulseResponse(tau, np.full(10, np.nan), 0.0)
    with pytest.raises(ValueError):
        link.PulseResponse(tau, np.ones(9), 0.0)
    with pytest.raises(ValueError):
        link.PulseResponse(tau[::-1], np.ones(10), 0.0)
    with pytest.raises(ValueError):
        link.PulseResponse(tau, -np.ones(10), 0.0)
    with pytest.raises(ValueError):
        link.DelayTable(np.ones(6), np.ones(7))
    with pytest.raises(ValueError):
        link.DelayTable(np.full(7, np.nan), np.ones(7))
    with pytest.raises(ValueError):
        flat_table().delay(0, True)
    with pytest.raises(ValueError):
        link.waveform(trapezoid(), [0.0, UI], [1], tau)
    with pytest.raises(ValueError):
        link.sample_times([UI, 0.0], [1, -1], [1, 1], flat_table(), UI, 4 * UI)
    with pytest.raises(ValueError):
        link.sample_times([], [], [], flat_table(), UI, 4 * UI)
    with pytest.raises(ValueError):
        link.bit_sequence({"bursts": [{"start": 0.0, "bits": [1, 2]}], "ui": UI})
    with pytest.raises(ValueError):
        link.bit_sequence({"bursts": []})
    pulse = trapezoid()
    closed = link.worst_eye(pulse, pulse.idle + 0.5)
    assert closed["width_ui"] == 0.0
    with pytest.raises(ValueError):
        link.timing_margin(closed, link.worst_crossings(pulse, pulse.idle + 0.15), flat_table())
    with pytest.raises(ValueError):
        link.worst_crossings(pulse, pulse.idle + 0.5)
