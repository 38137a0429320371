"""DAC sweep checks."""

import numpy as np
import pytest

from benches import dac
from sim import spice


def test_step_of_a_constant_ratio():
    print("constant ratio")
    current = 10e-6 * 1.0005 ** np.arange(1024)
    assert dac.steps_pct(current) == pytest.approx(np.full(1023, 0.05), rel=1e-6)


def test_step_follows_the_exponent():
    print("exponent")
    current = np.array([10e-6, 10.1e-6])
    assert dac.steps_pct(current, 0.5)[0] == pytest.approx(100 * (np.sqrt(1.01) - 1), rel=1e-9)
    assert dac.steps_pct(current, 2.0)[0] == pytest.approx(2.01, rel=1e-9)


def test_falling_step_is_negative():
    print("falling step")
    assert dac.steps_pct([10.1e-6, 10e-6])[0] == pytest.approx(-0.990099, rel=1e-5)


def test_worst_step_in_either_place():
    print("worst step placement")
    for place in (1, 7):
        current = 10e-6 * 1.0002 ** np.arange(10)
        current[place:] *= 1.002
        steps = dac.steps_pct(current)
        assert int(np.argmax(steps)) == place - 1
        assert steps.max() == pytest.approx(100 * (1.0002 * 1.002 - 1), rel=1e-6)


def test_monotonic_in_both_orders():
    print("monotonic")
    rising = 10e-6 * 1.0004 ** np.arange(100)
    assert dac.monotonic(rising)
    assert not dac.monotonic(rising[::-1])
    dipped = rising.copy()
    dipped[50] = dipped[48]
    assert not dac.monotonic(dipped)
    flat = rising.copy()
    flat[60] = flat[59]
    assert not dac.monotonic(flat)


@pytest.mark.parametrize("current", [[], [1e-6], [1e-6, np.nan], [1e-6, -1e-6], [[1e-6, 2e-6]]])
def test_garbled_currents_fail(current):
    print("garbled currents")
    with pytest.raises(ValueError):
        dac.steps_pct(current)


@pytest.mark.parametrize("current", [[], [1e-6], [1e-6, np.nan]])
def test_garbled_currents_fail_monotonic(current):
    print("garbled monotonic input")
    with pytest.raises(ValueError):
        dac.monotonic(current)


def test_gray_order_changes_one_bit():
    print("Gray order")
    order = dac.gray_order()
    assert sorted(order) == list(range(1024))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def write_sweep(path, points, head, foot):
    rows = np.column_stack([points, head, points, foot])
    np.savetxt(path, rows)


def test_sweep_file_back_in_code_order(tmp_path):
    print("sweep file")
    points = np.arange(0, 1023 + 1e-9, 1 / dac.SUBSTEPS)
    order = np.array(dac.gray_order())
    index = np.interp(points, np.arange(1024), np.arange(1024))
    codes = order[np.round(index).astype(int)]
    write_sweep(tmp_path / "dac.dat", points, 1e-6 * (1 + codes), -2e-6 * (1 + codes))
    head, foot = dac.parse(tmp_path / "dac.dat")
    assert head == pytest.approx(1e-6 * (1 + np.arange(1024)))
    assert foot == pytest.approx(2e-6 * (1 + np.arange(1024)))


def test_short_sweep_file_fails(tmp_path):
    print("short sweep file")
    points = np.arange(0, 700, 1 / dac.SUBSTEPS)
    write_sweep(tmp_path / "dac.dat", points, np.ones_like(points), np.ones_like(points))
    with pytest.raises(spice.SpiceError):
        dac.parse(tmp_path / "dac.dat")


def test_garbled_sweep_file_fails(tmp_path):
    print("garbled sweep file")
    (tmp_path / "dac.dat").write_text("1 2 3\n4 5\n")
    with pytest.raises(ValueError):
        dac.parse(tmp_path / "dac.dat")
    with pytest.raises(OSError):
        dac.parse(tmp_path / "missing.dat")
