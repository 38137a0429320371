"""Replica clock-pin loads and the replica-match bench."""

import re

import numpy as np
import pytest

from benches import blocks, lane, replica_match, ring_mismatch
from sim import mismatch, spice

CELLS = spice.ROOT / "cells"


def devices(cell):
    """Device lines of one cell file by name: nets, model and sizes."""
    found = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        if line[:1] != "N":
            continue
        words = line.split("$")[0].split()
        sizes = dict(word.split("=") for word in words[6:])
        found[words[0]] = {"drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
                           "model": words[5], "l": sizes["l"], "nfin": sizes["nfin"]}
    return found


def same_device(copy, original):
    return all(copy[key] == original[key] for key in ("model", "l", "nfin", "body"))


@pytest.mark.parametrize("parent, copy, pins", [("sampler", "sampler_clock", {"clk"}),
                                                ("demux", "demux_clock", {"clk", "wck"})])
def test_clock_load_holds_every_clock_gate_and_nothing_else(parent, copy, pins):
    full, load = devices(parent), devices(copy)
    print(f"{copy}: {len(load)} of the {len(full)} devices of {parent}")
    on_pins = {name for name, device in full.items() if device["gate"] in pins}
    assert set(load) == on_pins
    for name, device in load.items():
        assert same_device(device, full[name]), name
        assert device["gate"] == full[name]["gate"], name


def test_drivers_copy_the_generator_output_stages():
    full, load = devices("hpsg"), devices("hpsg_drivers")
    stages = {name for name in full if re.fullmatch(r"Nm[pn]_x[1-4]_drv(_head|_foot)?", name)}
    assert set(load) == stages and len(stages) == 16
    for name, device in load.items():
        assert same_device(device, full[name]), name
        assert device["drain"] == full[name]["drain"], name


def test_idle_drivers_hold_the_selects_as_the_idle_generator_does():
    load = devices("hpsg_drivers")
    for line in ("x1", "x3"):
        assert load[f"Nmn_{line}_drv"]["gate"] == "vdd" and load[f"Nmp_{line}_drv"]["gate"] == "vdd"
    for line in ("x2", "x4"):
        assert load[f"Nmn_{line}_drv"]["gate"] == "vss" and load[f"Nmp_{line}_drv"]["gate"] == "vss"


def test_every_replica_device_gets_a_draw():
    text = spice.netlist() + "\n" + (CELLS / "lane.spice").read_text()
    copies = mismatch.instance_copies(text, ["xrep vbn vbp rst rstb div vdd 0 replica"], 7, 0.015)
    cards = [line for line in copies.definitions.splitlines() if line[:1] == "N"]
    print(f"replica: {copies.devices} transistors")
    assert copies.devices == len(cards) == 289
    assert all("delvtrand=" in line for line in cards)


def test_seed_netlist_builds_with_the_new_cells():
    definitions, top, _ = ring_mismatch.seed_netlist(spice.netlist(), 2)
    for cell in ("hpsg_drivers", "sampler_clock", "demux_clock"):
        assert re.search(rf"^\.subckt {cell}_m2_xlane_xrep_x", definitions, re.M), cell
    assert top.startswith("xlane ")


def test_reset_state_lands_on_both_sides_of_the_lane():
    state = {"div": 0.1, "xrep.ck0": 0.2, "xrep.xsa.pin": 0.7, "main_div": 0.3, "xmain.divb": 0.4,
             "xmain.qb5": 0.0, "xmain.xsa.outn": 0.7, "xmain.ck0": 0.5, "vbn": 0.33}
    guess = lane.lane_guess(state, {"dp": 0.42, "vbn": 0.31})
    assert guess == {"dp": 0.42, "vbn": 0.31, "rep_div": 0.1, "xlane.xrep.ck0": 0.2,
                     "xlane.xrep.xsa.pin": 0.7, "wck": 0.3, "xlane.wckb": 0.4, "qb5": 0.0,
                     "xlane.xsa.outn": 0.7, "xlane.ck0": 0.5}


def test_replica_runs_drop_the_main_side():
    state = {"div": 0.1, "xrep.ck0": 0.2, "main_div": 0.3, "xmain.ck0": 0.5, "vbn": 0.33}
    assert blocks.replica_nodes(state) == {"div": 0.1, "xrep.ck0": 0.2, "vbn": 0.33}


def test_temperature_replaces_the_corner_card():
    header = spice.header("tt")
    cold = replica_match.at_temperature(header, 0)
    hot = replica_match.at_temperature(header, 105)
    assert ".temp 0\n" in cold and ".temp 25" not in cold
    assert ".temp 105\n" in hot
    assert cold.replace(".temp 0", ".temp 25") == header


def test_temperature_refuses_a_garbled_header_or_value():
    header = spice.header("tt")
    with pytest.raises(ValueError):
        replica_match.at_temperature(header.replace(".temp 25\n", ""), 0)
    with pytest.raises(ValueError):
        replica_match.at_temperature(header + ".temp 40\n", 0)
    with pytest.raises(ValueError):
        replica_match.at_temperature(header, 400)


def square(t, frequency, delay=0.0):
    return 0.35 * (1 + np.sign(np.sin(2 * np.pi * frequency * (t - delay))))


def test_ratio_of_two_rings_in_either_order():
    t = np.arange(0, 10e-9, 0.25e-12)
    main, replica = square(t, 4.0e9, 3e-12), square(t, 4.1e9, 7e-12)
    assert replica_match.frequency_ratio(t, main, replica, 0.7) == pytest.approx(4.0 / 4.1, rel=2e-4)
    assert replica_match.frequency_ratio(t, replica, main, 0.7) == pytest.approx(4.1 / 4.0, rel=2e-4)


def test_ratio_fails_on_a_ring_that_stopped():
    t = np.arange(0, 10e-9, 0.25e-12)
    with pytest.raises(ValueError):
        replica_match.frequency_ratio(t, square(t, 4.0e9), np.zeros_like(t), 0.7)
