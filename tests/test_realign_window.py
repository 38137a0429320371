"""Burst window of the realignment bench"""

import pytest

from benches import realign


def test_realign_window_ends_between_clock_crossings():
    print("realignment: the burst window's ends fall midway between clock crossings")
    low, high = realign.quiet_window([1.0, 2.0, 3.0, 4.0], 1.99, 3.5)
    assert (low, high) == (1.5, 3.5)
    with pytest.raises(ValueError):
        realign.quiet_window([1.0, 2.0], 0.5, 1.5)
