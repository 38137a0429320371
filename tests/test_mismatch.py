"""Mismatched netlist checks."""

import re

import numpy as np
import pytest

from sim import mismatch, spice

SIGMA = 0.015

CELLS = """* toy cells
.subckt inv in out vdd vss params: wire_cap=0.15f
Nmp out in vdd vdd pmos_rvt l=20n nfin=4   $ pull-up
Nmn out in vss vss nmos_rvt l=20n nfin=4   $ pull-down
Cw_out out vss {wire_cap*cap_scale}
.ends inv
.subckt pair a b c vdd vss
+ params: fins=2
.param double=2*fins
X1 a b vdd vss inv wire_cap=0.3f
X2 b c vdd vss inv
Nload c a vss vss nmos_rvt l=20n nfin={double}
Xbias a vdd vss bias
.ends pair
.subckt bias a vdd vss
Nm a a vss vss nmos_rvt l=20n nfin=1
.ends bias
"""
TOP = ["xtop in mid out vdd 0 pair", "xother out back vdd 0 pair fins=3"]


def shifts(copies, path):
    """delvtrand of every device in the copy for one instance path."""
    name = copies.names[path]
    text = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", copies.definitions, re.M | re.S).group(0)
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_same_seed_same_netlist():
    print("seeded netlists")
    first = mismatch.instance_copies(CELLS, TOP, 5, SIGMA)
    again = mismatch.instance_copies(CELLS, TOP, 5, SIGMA)
    other = mismatch.instance_copies(CELLS, TOP, 6, SIGMA)
    assert first.definitions == again.definitions and first.instances == again.instances
    assert shifts(first, "xtop.x1") != shifts(other, "xtop.x1")


def test_instances_of_one_cell_draw_apart():
    print("draws by instance")
    copies = mismatch.instance_copies(CELLS, TOP, 5, SIGMA)
    assert sorted(copies.names) == ["xother", "xother.x1", "xother.x2", "xother.xbias",
                                    "xtop", "xtop.x1", "xtop.x2", "xtop.xbias"]
    draws = [tuple(shifts(copies, path)) for path in ("xtop.x1", "xtop.x2", "xother.x1", "xother.x2")]
    assert len(set(draws)) == 4
    assert copies.devices == 2 * (2 + 2 + 1 + 1)


def test_node_paths_keep_their_instance_names():
    print("instance names kept")
    copies = mismatch.instance_copies(CELLS, TOP, 2, SIGMA)
    assert copies.instances[0] == f"xtop in mid out vdd 0 {copies.names['xtop']}"
    assert copies.instances[1] == f"xother out back vdd 0 {copies.names['xother']} fins=3"
    assert re.search(rf"^X1 a b vdd vss {copies.names['xtop.x1']} wire_cap=0.3f$", copies.definitions, re.M)
    assert re.search(rf"^X2 b c vdd vss {copies.names['xother.x2']}$", copies.definitions, re.M)
    for line in copies.definitions.splitlines():
        assert not line.startswith("+")


def test_fins_are_read_per_device():
    print("sigma over root fins")
    many = "\n".join(f"Nw{index} a b vss vss nmos_rvt l=20n nfin=16" for index in range(1500))
    few = "\n".join(f"Nn{index} a b vss vss nmos_rvt l=20n nfin=1" for index in range(1500))
    cells = f".subckt wide a b vss\n{many}\n{few}\n.ends wide\n"
    copies = mismatch.instance_copies(cells, ["xw a b 0 wide"], 1, SIGMA)
    values = np.array(shifts(copies, "xw"))
    assert np.std(values[:1500]) == pytest.approx(SIGMA / 4, rel=0.08)
    assert np.std(values[1500:]) == pytest.approx(SIGMA, rel=0.08)
    assert abs(np.mean(values[1500:])) < 0.002


def test_fins_from_parameters():
    print("fins from parameters")
    devices = "\n".join(f"Nd{index} a b vss vss nmos_rvt l=20n nfin={{double}}" for index in range(1500))
    cells = f".subckt scaled a b vss params: fins=1\n.param double=2*fins\n{devices}\n.ends scaled\n"
    copies = mismatch.instance_copies(cells, ["xs a b 0 scaled", "xl a b 0 scaled fins=32"], 1, SIGMA)
    assert np.std(shifts(copies, "xs")) == pytest.approx(SIGMA / np.sqrt(2), rel=0.08)
    assert np.std(shifts(copies, "xl")) == pytest.approx(SIGMA / 8, rel=0.08)
    assert mismatch.evaluate("{4*(out_fins-outb_fins)}", {"out_fins": 56, "outb_fins": 26}) == 120
    assert mismatch.evaluate("0.15f", {}) == pytest.approx(0.15e-15)
    assert mismatch.evaluate("{2*unknown}", {}) is None


@pytest.mark.parametrize("fins", ["2.5", "{fins/4}", "0", "{unknown}", "x"])
def test_device_without_whole_fins_fails(fins):
    print(f"nfin={fins}")
    with pytest.raises(mismatch.NetlistError):
        mismatch.instance_copies(CELLS.replace("nfin={double}", f"nfin={fins}"), TOP, 1, SIGMA)


@pytest.mark.parametrize("broken", [
    CELLS.replace("nfin=1\n", "w=1\n"),
    CELLS.replace("Nm a a vss", "Mm a a vss"),
    CELLS.replace("nfin=1\n", "nfin=1 delvtrand=0.01\n"),
    CELLS.replace("Xbias a vdd vss bias", "Xbias a vdd vss missing"),
    CELLS.replace(".ends bias\n", ""),
])
def test_garbled_netlist_fails(broken):
    print("garbled netlist")
    with pytest.raises(mismatch.NetlistError):
        mismatch.instance_copies(broken, TOP, 1, SIGMA)


def test_identical_repeated_cell_is_read_once():
    print("repeated identical subcircuit")
    bias = CELLS[CELLS.index(".subckt bias"):CELLS.index(".ends bias") + len(".ends bias")]
    once = mismatch.instance_copies(CELLS, TOP, 1, SIGMA)
    twice = mismatch.instance_copies(CELLS + "\n" + bias + "\n", TOP, 1, SIGMA)
    assert twice.definitions == once.definitions


def test_differently_repeated_cell_fails():
    print("repeated different subcircuit")
    bias = CELLS[CELLS.index(".subckt bias"):CELLS.index(".ends bias") + len(".ends bias")]
    changed = bias.replace("nfin=1", "nfin=2", 1)
    assert changed != bias
    with pytest.raises(mismatch.NetlistError):
        mismatch.instance_copies(CELLS + "\n" + changed + "\n", TOP, 1, SIGMA)


def test_shared_cells_take_the_given_copy():
    print("shared copies")
    copies = mismatch.instance_copies(CELLS, TOP, 4, SIGMA, shared={"bias": "bias_m4"})
    assert "xtop.xbias" not in copies.names
    assert copies.definitions.count("Xbias a vdd vss bias_m4") == 2


def test_seed_must_be_whole_and_positive():
    print("seed checks")
    for seed in (0, -1, 1.5, True):
        with pytest.raises(mismatch.NetlistError):
            mismatch.instance_copies(CELLS, TOP, seed, SIGMA)


def test_lane_rings_draw_apart():
    print("lane netlist")
    text = spice.netlist() + (spice.ROOT / "cells" / "lane.spice").read_text()
    line = "xlane padp padn iref rst rstb code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 " \
           "wck qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 rep_div vdd 0 lane"
    copies = mismatch.instance_copies(text, [line], 3, SIGMA, shared={"idac": "idac_m3", "ibias": "ibias_m3"})
    assert shifts(copies, "xlane.xmo.x2a") != shifts(copies, "xlane.xrep.xmo.x2a")
    assert shifts(copies, "xlane.xmo.x2a") != shifts(copies, "xlane.xmo.x2b")
    assert "xlane.xdac" not in copies.names and "xlane.xbias" not in copies.names
    assert copies.devices > 1000


FLOP = """.subckt flop d clk q vdd vss
Nnck ckn clk vss vss nmos_rvt l=20n nfin=4
Npck ckn clk vdd vdd pmos_rvt l=20n nfin=5
Nnin d ckn a vss nmos_rvt l=20n nfin=2 delvtrand=1.0e-03
Npin d clk a vdd pmos_rvt l=20n nfin=2
Nninv b a vss vss nmos_rvt l=20n nfin=1
Npinv b a vdd vdd pmos_rvt l=20n nfin=1
Nnout b ckn q vss nmos_rvt l=20n nfin=1 delvtrand=4.0e-03
Nnback c q vss vss nmos_rvt l=20n nfin=1
Npback c q vdd vdd pmos_rvt l=20n nfin=1
Nnfeed e c vss vss nmos_rvt l=20n nfin=1
Npfeed e c vdd vdd pmos_rvt l=20n nfin=1
Nnhold e ckn q vss nmos_rvt l=20n nfin=3
Cw_ckn ckn vss 0.15f
Cw_a a vss 0.15f
.ends flop
"""


def loads(text):
    return {tuple(line.split()[1:6]): line for line in text.splitlines() if line.startswith("Nload")}


def test_clock_load_keeps_the_inverter_and_merges_gates_by_rail():
    print("clock load of a toy flop with its input held at 0 and at 1")
    cut = mismatch.clock_load(FLOP, {"d": 0}, ["clk"])
    assert "Nnck ckn clk vss vss nmos_rvt l=20n nfin=4" in cut and "Npck ckn clk" in cut
    assert "Nninv" not in cut and "Nnback" not in cut and "Nnhold" not in cut
    assert "Cw_ckn" in cut and "Cw_a" not in cut
    groups = loads(cut)
    low = ("vss", "ckn", "vss", "vss", "nmos_rvt")
    high = ("vdd", "ckn", "vdd", "vss", "nmos_rvt")
    port = ("vss", "clk", "vss", "vdd", "pmos_rvt")
    assert set(groups) == {low, high, port}
    assert "nfin=2 " in groups[low] and "delvtrand=1.000000e-03" in groups[low]
    assert "nfin=4 " in groups[high] and "delvtrand=1.000000e-03" in groups[high]
    assert groups[port].endswith("nfin=2")
    flipped = loads(mismatch.clock_load(FLOP, {"d": 1}, ["clk"]))
    assert set(flipped) == {("vdd", "ckn", "vdd", "vss", "nmos_rvt"), ("vss", "ckn", "vss", "vss", "nmos_rvt"),
                            ("vdd", "clk", "vdd", "vdd", "pmos_rvt")}
    assert "nfin=2 " in flipped[("vdd", "ckn", "vdd", "vss", "nmos_rvt")]
    assert "nfin=4 " in flipped[("vss", "ckn", "vss", "vss", "nmos_rvt")]


def test_clock_load_fails_without_a_static_level_or_an_inverter():
    print("clock load refuses what it cannot hold")
    with pytest.raises(mismatch.NetlistError):
        mismatch.clock_load(FLOP, {}, ["clk"])
    with pytest.raises(mismatch.NetlistError):
        mismatch.clock_load(FLOP, {"d": 0}, ["nothing"])
    with pytest.raises(mismatch.NetlistError):
        mismatch.clock_load(FLOP.replace("Nnhold e ckn q", "Nnhold e ckn vss"), {"d": 0}, ["clk"])
    with pytest.raises(mismatch.NetlistError):
        mismatch.clock_load(FLOP.replace("nfin=3", "nfin=x"), {"d": 0}, ["clk"])


def test_demux_clock_load_keeps_every_clock_gate_fin():
    print("demux clock load")
    text = (spice.ROOT / "cells" / "demux.spice").read_text()
    cut = mismatch.clock_load(text, {"d": 0}, ["clk", "wck"])
    fins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "N" and words[2] in ("ckn", "ckp", "wkn", "wkp") and words[4] in ("vdd", "vss") \
                and words[3] not in ("vdd", "vss"):
            fins[words[2]] = fins.get(words[2], 0) + int(re.search(r"nfin=(\d+)", line).group(1))
    kept = {}
    for line in cut.splitlines():
        if line.startswith("Nload"):
            gate = line.split()[2]
            kept[gate] = kept.get(gate, 0) + int(re.search(r"nfin=(\d+)", line).group(1))
    assert kept == fins and len(fins) == 4
    assert sum(line.startswith("N") for line in cut.splitlines()) == 8 + 16
