"""Boost code sweep helpers"""

import pytest

from benches import ctle_codes
from sim import stimulus


def results_with(spreads, heights=None):
    heights = heights or [200.0] * len(spreads)
    return {("tt", 10, code): {"crossing_spread_ui": spread, "eye_height_mv": height, "eye_width_ui": 0.9}
            for code, spread, height in zip(ctle_codes.CODES, spreads, heights)}


@pytest.mark.parametrize("spreads, expected", [((0.10, 0.08, 0.09, 0.12), 1), ((0.12, 0.09, 0.08, 0.10), 2)])
def test_best_code_takes_the_least_spread(spreads, expected):
    print(f"ctle_codes: spreads {spreads} give code {expected}")
    assert ctle_codes.best_code(results_with(spreads), "tt", 10, 60, 0.6) == expected


def test_best_code_skips_a_closed_eye_and_a_failed_run():
    results = results_with((0.10, 0.05, 0.04, 0.12), heights=(200.0, 200.0, 50.0, 200.0))
    results[("tt", 10, 1)] = {"error": "no operating point"}
    assert ctle_codes.best_code(results, "tt", 10, 60, 0.6) == 0
    closed = results_with((0.1, 0.1, 0.1, 0.1), heights=(10.0,) * 4)
    assert ctle_codes.best_code(closed, "tt", 10, 60, 0.6) is None


def test_front_deck_holds_the_scaled_trace_and_the_code():
    deck = ctle_codes.front_deck("* tt", "", 13, 2, stimulus.schedule(lead_in=ctle_codes.LEAD_IN))
    lines = deck.splitlines()
    assert "Vboost0 boost0 0 0" in lines and "Vboost1 boost1 0 {vdd}" in lines
    assert any(line.startswith(".subckt channel_163 ") for line in lines)
    assert "xchannel txp txn padp padn channel_163" in lines
    assert any(line.startswith("xctle2 c1p c1n dp dn") for line in lines)


def test_front_deck_refuses_a_bad_code():
    with pytest.raises(ValueError, match="boost code"):
        ctle_codes.front_deck("* tt", "", 13, 4, stimulus.schedule(lead_in=ctle_codes.LEAD_IN))
