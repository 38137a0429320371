"""Common-mode and phase-step sweep checks."""

import numpy as np
import pytest

from benches import common_mode
from sim import spice

VDD = 0.7
DECK = """* Test deck
Vdd vdd 0 {vdd}
Vdrvp drvp 0 dc {vdd} ac 0.5
Vdrvn drvn 0 dc {vdd} ac -0.5
Rdrvp drvp padp 50
.end
"""


# Common-mode sweep

def test_driver_supply_moves_by_the_offset():
    body = common_mode.shifted_body(DECK, -50)
    assert "Vdrvp drvp 0 dc {vdd-0.050} ac 0.5" in body
    assert "Vdrvn drvn 0 dc {vdd-0.050} ac -0.5" in body
    assert "Vdd vdd 0 {vdd}" in body
    body = common_mode.shifted_body(DECK, 50)
    assert "Vdrvp drvp 0 dc {vdd+0.050} ac 0.5" in body
    assert common_mode.shifted_body(DECK, 0) == DECK


def test_driver_supply_must_be_found_twice():
    with pytest.raises(ValueError):
        common_mode.shifted_body(DECK.replace("Vdrvn drvn 0 dc {vdd} ac -0.5\n", ""), 50)
    with pytest.raises(ValueError):
        common_mode.shifted_body(DECK.replace("{vdd} ac 0.5", "0.45 ac 0.5"), 50)
    with pytest.raises(ValueError):
        common_mode.shifted_body(DECK, 0.05)


def test_deck_keeps_its_title_first():
    deck = common_mode.build_deck("ss", DECK, 50)
    lines = deck.splitlines()
    assert lines[0] == "* Test deck"
    assert ".param vdd=0.665" in lines
    assert deck.index(".subckt ctle") < deck.index("Vdrvp")
    with pytest.raises(ValueError):
        common_mode.build_deck("ss", "Vdd vdd 0 {vdd}\n", 50)


def test_figures_are_read_from_the_log():
    log = "pad_cm_mv = 4.150000e+02\nreturn_loss_db = 1.557e+01\n"
    assert common_mode.read_figures(log, ("pad_cm_mv", "return_loss_db")) == {
        "pad_cm_mv": pytest.approx(415.0), "return_loss_db": pytest.approx(15.57)}


def test_missing_or_failed_figures_fail():
    with pytest.raises(spice.SpiceError):
        common_mode.read_figures("pad_cm_mv = 415\n", ("pad_cm_mv", "return_loss_db"))
    with pytest.raises(spice.SpiceError):
        common_mode.read_figures("boost_db = -999\n", ("boost_db",))
    with pytest.raises(spice.SpiceError):
        common_mode.read_figures("boost_db = garbled\n", ("boost_db",))


def test_boost_is_judged_only_where_its_row_applies():
    bounds = {"return_loss_db": (10, None), "boost_db": (5, ["ss"])}
    low = {"return_loss_db": 9.9, "boost_db": 4.9}
    high = {"return_loss_db": 10.1, "boost_db": 5.1}
    assert common_mode.verdicts("ss", low, bounds) == {"return_loss_db": False, "boost_db": False}
    assert common_mode.verdicts("ss", high, bounds) == {"return_loss_db": True, "boost_db": True}
    assert common_mode.verdicts("tt", low, bounds) == {"return_loss_db": False, "boost_db": None}


def test_limits_come_from_the_locked_rows():
    bounds = common_mode.limits()
    assert bounds["return_loss_db"] == (10, None)
    assert bounds["boost_db"] == (5, ["ss"])
