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


def test_driver_into_100_ohm(tmp_path):
    plan = stimulus.schedule(bursts=1, lead_in=0.5e-9)
    deck = "\n".join([
        "Driver into 100 ohm",
        *stimulus.driver_lines("drv", "outp", "outn", "vterm", plan, supply=0.7),
        "Rload outp outn 100",
        ".control",
        f"tran 1p {plan['end'] + 0.3e-9} 0 1p",
        "wrdata driver.txt v(outp) v(outn)",
        ".endc",
        ".end"]) + "\n"
    print(f"stimulus: driver run in {tmp_path}")
    spice.run(deck, tmp_path, "driver")
    data = spice.read_wrdata(tmp_path / "driver.txt", ["outp", "outn"])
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
