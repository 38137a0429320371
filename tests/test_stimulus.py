"""Burst stimulus checks"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sim import spice, stimulus  # noqa: E402

UI = stimulus.UI
PS = 1e-12


def crossings(points, level):
    """Times where the corner-point wave passes a level, with the direction of each."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), 1 if v1 > v0 else -1))
    return found


def test_prbs7_first_bits():
    # b[n] = b[n-6] xor b[n-7], seven ones before the first bit
    bits = "".join(str(bit) for bit in stimulus.prbs7(28))
    print(f"stimulus: PRBS7 starts {bits}")
    assert bits == "0000001000001100001010001111"


def test_prbs7_period():
    bits = stimulus.prbs7(3 * 127)
    print(f"stimulus: {sum(bits[:127])} ones in the first 127 bits")
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64

    # Check the longest runs, seven ones and six zeros
    text = "".join(str(bit) for bit in bits)
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_preamble_and_continued_sequence():
    plan = stimulus.schedule()
    payload = stimulus.prbs7(112)
    first, second = plan["bursts"]
    print(f"stimulus: bursts start at {first['start'] / PS:.1f} ps and {second['start'] / PS:.1f} ps")
    for burst in plan["bursts"]:
        assert len(burst["bits"]) == 64
        assert burst["bits"][:8] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert first["bits"][8:] == payload[:56]
    assert second["bits"][8:] == payload[56:]


def test_gap_and_step_positions():
    for step in (0.5, 0.25, 0.8):
        plan = stimulus.schedule(lead_in=2e-9, step=step)
        first, second = plan["bursts"]
        print(f"stimulus: step {step} UI puts burst 2 at {second['start'] / PS:.1f} ps")
        assert first["start"] == pytest.approx(2e-9)
        assert second["start"] - first["start"] == pytest.approx((64 + 16 + step) * UI)
        assert plan["end"] == pytest.approx(second["start"] + 64 * UI)

        # First edge of each burst at its start, idle low in the lead-in and the gap
        points = stimulus.corner_points(plan)
        edges = crossings(points, 0.5)
        rising = [time for time, direction in edges if direction > 0]
        assert rising[0] == pytest.approx(first["start"], abs=1e-16)
        after_gap = [time for time in rising if time > first["start"] + 64 * UI]
        assert after_gap[0] == pytest.approx(second["start"], abs=1e-16)
        falling = [time for time, direction in edges if direction < 0]
        last_of_first = max(time for time in falling if time < second["start"])
        assert last_of_first <= first["start"] + 64 * UI + 1e-16
        assert len(edges) % 2 == 0
        assert points[0][1] == 0 and points[-1][1] == 0


def test_edges_are_20_80():
    plan = stimulus.schedule(bursts=1)
    points = stimulus.corner_points(plan)
    low = crossings(points, 0.2)
    high = crossings(points, 0.8)
    widths = [abs(b[0] - a[0]) for a, b in zip(low, high)]
    print(f"stimulus: {len(widths)} edges, 20-80 % from {min(widths) / PS:.4f} to {max(widths) / PS:.4f} ps")
    assert np.allclose(widths, 25 * PS, atol=1e-4 * PS)


def transient(folder, name, lines, stop, step, nodes):
    """Run deck lines to stop in ngspice and return the voltages of the nodes named."""
    deck = "\n".join([*lines, ".control", f"tran {step} {stop} 0 {step}",
                      f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes),
                      ".endc", ".end"]) + "\n"
    print(f"stimulus: {name} run in {folder}")
    spice.run(deck, folder, name)
    return spice.read_wrdata(folder / f"{name}.txt", nodes)


def test_driver_into_100_ohm(tmp_path):
    plan = stimulus.schedule(bursts=1, lead_in=0.5e-9)
    data = transient(tmp_path, "driver", [
        "Driver into 100 ohm",
        *stimulus.driver_lines("drv", "outp", "outn", "vterm", plan, supply=0.7),
        "Rload outp outn 100"], plan["end"] + 0.3e-9, "1p", ["outp", "outn"])
    time, differential = data["x"], data["outp"] - data["outn"]
    common = (data["outp"] + data["outn"]) / 2
    swing = differential.max() - differential.min()
    print(f"stimulus: {swing * 1e3:.1f} mVppd, common mode {common.mean():.4f} V")
    assert swing == pytest.approx(0.5, abs=1e-6)
    assert np.allclose(common, 0.7 - 0.25, atol=1e-6)

    # Idle reads as a 0, the first preamble bit as a 1
    first = plan["bursts"][0]["start"]
    assert differential[time < first - 30 * PS].max() == pytest.approx(-0.25, abs=1e-6)
    assert np.interp(first + UI / 2, time, differential) == pytest.approx(0.25, abs=1e-6)

    # Measure the first edge between 20 and 80 % of the swing
    rising = (time > first - UI / 2) & (time < first + UI / 2)
    level = (differential[rising] + 0.25) / 0.5
    edge = np.interp(0.8, level, time[rising]) - np.interp(0.2, level, time[rising])
    print(f"stimulus: first edge 20-80 % {edge / PS:.2f} ps")
    assert edge == pytest.approx(25 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("arguments", [
    {"gap": -1},
    {"seed": 0},
    {"seed": 128},
    {"step": -17},
    {"lead_in": 0.0},
    {"bursts": 0},
])
def test_garbled_schedule_fails(arguments):
    print(f"stimulus: schedule({arguments}) must fail")
    with pytest.raises(ValueError):
        stimulus.schedule(**arguments)


def test_garbled_prbs_and_bits_fail():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, state=0)
    with pytest.raises(ValueError):
        stimulus.prbs7(-1)
    with pytest.raises(ValueError):
        stimulus.corner_points({"bursts": [{"start": 1e-9, "bits": [1, 2]}], "ui": UI})
    with pytest.raises(ValueError):
        stimulus.pulse_lines("pulse", "a", "b", "t", start=0.0)


# Ramped and clock PWL text

def parse_pwl(text):
    """Points of PWL text in seconds and volts, or in multiples of vdd when written as {vdd*x}."""
    fields = text.split()
    points = []
    for time, level in zip(fields[0::2], fields[1::2]):
        assert time.endswith("p"), time
        if level.startswith("{"):
            assert level.startswith("{vdd*") and level.endswith("}"), level
            level = level[len("{vdd*"):-1]
        points.append((float(time[:-1]) * PS, float(level)))
    assert len(fields) == 2 * len(points)
    return points


def test_ramp_points_hold_and_ramp():
    points = stimulus.ramp_points(0.2, [100 * PS, 200 * PS, 300 * PS], [0.5, 0.5, -0.1], 20 * PS)
    print(f"stimulus: ramp points {points}")
    expected = [(0.0, 0.2), (90 * PS, 0.2), (110 * PS, 0.5), (290 * PS, 0.5), (310 * PS, -0.1)]
    assert len(points) == len(expected)
    for (time, level), (want_time, want_level) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-18) and level == want_level


def test_pwl_text_in_volts_and_in_vdd():
    points = [(0.0, 0.0), (12.5 * PS, 0.45), (30 * PS, 1)]
    plain = stimulus.pwl_text(points)
    scaled = stimulus.pwl_text(points, "vdd")
    print(f"stimulus: {plain} / {scaled}")
    assert plain == "0.0000p 0 12.5000p 0.45 30.0000p 1"
    assert scaled == "0.0000p {vdd*0} 12.5000p {vdd*0.45} 30.0000p {vdd*1}"


@pytest.mark.parametrize("start_high", [False, True])
def test_clock_pwl_edges(start_high):
    period, edge, first = 250 * PS, 20 * PS, 200 * PS
    points = parse_pwl(stimulus.clock_pwl(first, 6, period, edge, start_high))
    edges = crossings(points, 0.5)
    print(f"stimulus: clock starting {'high' if start_high else 'low'}, "
          f"changes at {[round(time / PS, 2) for time, _ in edges]} ps")
    assert points[0] == (0.0, 1.0 if start_high else 0.0)
    assert np.allclose([time for time, _ in edges], first + period / 2 * np.arange(6), atol=1e-16)
    senses = [sense for _, sense in edges]
    assert senses == ([-1, 1] * 3 if start_high else [1, -1] * 3)

    # Check each ramp lasts exactly one edge time
    ramps = [end[0] - begin[0] for begin, end in zip(points[1::2], points[2::2])]
    assert len(ramps) == 6 and np.allclose(ramps, edge, atol=1e-16), ramps


def test_inverter_pair_drives_in_phase(tmp_path):
    source = stimulus.clock_pwl(100 * PS, 4, 250 * PS, 20 * PS)
    data = transient(tmp_path, "pair", [
        "Inverter pair",
        spice.header("tt"),
        "vdd vdd 0 {vdd}",
        f"vsrc src 0 pwl({source})",
        stimulus.inverter_pair("drv", "src", "out", (2, 3), (6, 8)),
        "Cload out 0 2f"], "700p", "0.5p", ["src", "out"])
    vdd = spice.corners()["tt"]["vdd"]
    time = data["x"]
    rising_in = time[1:][(data["src"][:-1] < vdd / 2) & (data["src"][1:] >= vdd / 2)]
    rising_out = time[1:][(data["out"][:-1] < vdd / 2) & (data["out"][1:] >= vdd / 2)]
    delay = rising_out[0] - rising_in[0]
    print(f"stimulus: pair delay {delay / PS:.1f} ps, output swing {data['out'].min():.3f} to "
          f"{data['out'].max():.3f} V")
    assert rising_out.size == rising_in.size == 2
    assert 0 < delay < 50 * PS
    assert data["out"].max() > 0.95 * vdd and data["out"].min() < 0.05 * vdd


@pytest.mark.parametrize("call", [
    lambda: stimulus.ramp_points(0, [100 * PS], [1, 0], 20 * PS),
    lambda: stimulus.ramp_points(0, [5 * PS], [1], 20 * PS),
    lambda: stimulus.ramp_points(0, [100 * PS, 110 * PS], [1, 0], 20 * PS),
    lambda: stimulus.ramp_points(0, [100 * PS], [1], 0.0),
    lambda: stimulus.clock_pwl(200 * PS, 0, 250 * PS, 20 * PS),
    lambda: stimulus.clock_pwl(200 * PS, 4, 250 * PS, 130 * PS),
    lambda: stimulus.clock_pwl(5 * PS, 4, 250 * PS, 20 * PS),
    lambda: stimulus.pwl_text([(0.0, "high")]),
    lambda: stimulus.pwl_text([(0.0,)]),
    lambda: stimulus.inverter_pair("drv", "a", "b", (2, 0), (6, 8)),
    lambda: stimulus.inverter_pair("drv", "a", "b", (2, 3), (6.5, 8)),
], ids=["length mismatch", "ramp before time 0", "ramps overlap", "zero edge", "no change",
        "edge beyond half period", "first ramp before time 0", "level not a number",
        "point without level", "no fins", "fractional fins"])
def test_garbled_stimulus_fails(call):
    print("stimulus: garbled ramp, clock, PWL or inverter pair must fail")
    with pytest.raises(ValueError):
        call()
