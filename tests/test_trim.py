"""Phase trim cell, its ports and the trim sweep's deck parts."""

import re

import numpy as np
import pytest

from benches import blocks, lane, phase_step, trim_sweep
from sim import spice

CELLS = spice.ROOT / "cells"


def units(text):
    """Unit segments of the trim cell by bit, each as its devices' sizes and its nets."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^N\w+_[scp]u(\d)_(\d+)\s+(.*)$", line.split("$")[0].strip())
        if match:
            bit, unit = int(match.group(1)), int(match.group(2))
            found.setdefault(bit, {}).setdefault(unit, []).append(match.group(3).split())
    return found


def test_trim_cell_units_are_equal_and_grouped_by_bit():
    print("unit segments of the trim cell")
    found = units((CELLS / "trim_cell.spice").read_text())
    assert sorted(found) == [0, 1, 2, 3, 4]
    reference = None
    for bit, segments in found.items():
        assert len(segments) == 1 << bit, bit
        for unit, devices in segments.items():
            net = f"u{bit}_{unit}"
            shape = [[word.replace(net, "unit").replace(f"on{bit}", "on").replace(f"off{bit}", "off")
                      for word in device] for device in devices]
            reference = reference or shape
            assert shape == reference, (bit, unit)


def test_every_local_net_of_the_trim_cell_has_a_wire_load():
    text = (CELLS / "trim_cell.spice").read_text()
    nets = set()
    for line in text.splitlines():
        if line[:1] == "N":
            nets.update(line.split()[1:5])
    wired = {line.split()[1] for line in text.splitlines() if line.startswith("Cw_")}
    ports = set(text.splitlines()[1].split()[2:13])
    assert nets - ports - {"vdd", "vss"} == wired


def test_generator_and_lane_carry_the_trim_ports():
    generator = (CELLS / "hpsg.spice").read_text().splitlines()[1].split()
    assert generator[2:16] == ["d", "db", "vbn", "vbp", "trim0", "trim1", "trim2", "trim3", "trim4",
                               "hps", "hpsb", "hps_late", "hps_lateb", "vdd"]
    top = " ".join(line.lstrip("+") for line in lane.lane_top().splitlines()[1:4]).split()
    assert top[top.index("boost1") + 1:top.index("boost1") + 6] == [f"trim{bit}" for bit in range(5)]
    assert "trim_cell" in spice.CELLS


def test_trim_levels_and_sources():
    assert blocks.trim_levels() == ["vss", "vss", "vss", "vss", "vdd"]
    assert blocks.trim_levels(5) == ["vdd", "vss", "vdd", "vss", "vss"]
    assert blocks.trim_lines(31)[1:] == [f"Vtrim{bit} trim{bit} 0 {{vdd}}" for bit in range(5)]
    for bad in (-1, 32, 1.5, True):
        with pytest.raises(ValueError):
            blocks.trim_levels(bad)


def test_clock_core_ties_the_trim_at_its_code():
    line = next(line for line in blocks.clock_core("demux_clock", 3).splitlines() if line.startswith("xgen"))
    assert line.split()[5:10] == ["vdd", "vdd", "vss", "vss", "vss"]


def test_reduced_lane_takes_the_trim_ports():
    text = phase_step.reduced_lane(lane.lane_top(supplies=False))
    assert all(f"trim{bit}" in text.splitlines()[0].split() for bit in range(5))


def test_reference_generator_puts_back_the_ring_cells():
    cells = spice.netlist(trim_sweep.CELLS)
    text = trim_sweep.reference_generator(cells)
    assert "X1d d d1 vbn vbp vdd vss starved_inv" in text and "X1b db b1 vbn vbp vdd vss starved_inv" in text
    with pytest.raises(ValueError):
        trim_sweep.reference_generator(text)


def test_schedule_changes_each_code_between_transitions():
    bits, times, changes, measured = trim_sweep.schedule([0, 16, 31])
    assert len(changes) == len(measured) == 3
    edges = [times[index] for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    for change, (rising, falling) in zip(changes, measured):
        assert bits[rising] == 1 and bits[rising - 1] == 0 and bits[falling] == 0 and bits[falling - 1] == 1
        gap = min(edge - change for edge in edges if edge > change)
        assert gap >= trim_sweep.UI


def test_trim_table_interpolates_and_reports():
    table = trim_sweep.Trim(codes=[0, 16, 31], change=[-16e-12, 0.0, 18e-12], source="test", cpu_seconds=1.0)
    assert table.delay(16) == pytest.approx(0.0, abs=1e-18)
    assert table.delay(0) == pytest.approx(-16e-12) and table.delay(31) == pytest.approx(18e-12)
    # Steps that grow with the code bend the parabola below the chord
    assert -16e-12 < table.delay(8) < -8e-12
    assert table.step_ui() == pytest.approx(34e-12 / 31 / trim_sweep.UI)
    assert table.range_ui() == pytest.approx(16e-12 / trim_sweep.UI)
    with pytest.raises(ValueError):
        table.delay(32)


def test_sweep_summary_counts_steps_and_range():
    codes = list(range(32))
    line = np.linspace(-15e-12, 18e-12, 32)
    line -= line[16]
    changes = {curve: line.copy() for curve in trim_sweep.CURVES}
    changes[trim_sweep.CURVES[0]][20] = changes[trim_sweep.CURVES[0]][18]
    result = trim_sweep.summary("tt", 0.15e-15, 460, changes, 100e-12, 100.5e-12, 0.01)
    assert result["backward_steps"] == 1
    assert result["range_low_ps"] == pytest.approx(-1e12 * line[0])
    assert not trim_sweep.meets(result)
    assert len(codes) == len(result["change_ps"])
