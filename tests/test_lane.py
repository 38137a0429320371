"""Lane bench checks."""

import math
import re

import numpy as np
import pytest

from benches import lane


def test_agreement_is_percent_of_the_transistors():
    assert lane.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(0.2, 0.1) == pytest.approx(100.0)
    assert lane.agreement_pct(0.1, 0.2) == pytest.approx(50.0)


def test_agreement_refuses_a_closed_or_missing_figure():
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, -0.05)
    with pytest.raises(ValueError):
        lane.agreement_pct(math.nan, 0.1)
    with pytest.raises(ValueError):
        lane.agreement_pct(0.1, math.inf)
    with pytest.raises((TypeError, ValueError)):
        lane.agreement_pct(None, 0.1)


def test_model_figures_in_lane_units():
    figures = lane.model_figures({"eye_height_v": 0.25, "margin_ui": 0.31, "eye_width_ui": 0.9})
    assert figures == {"model_eye_height_mv": pytest.approx(250.0), "model_margin_ui": pytest.approx(0.31)}


def test_model_figures_refuse_a_missing_figure():
    with pytest.raises(RuntimeError):
        lane.model_figures({"eye_height_v": 0.25})
    with pytest.raises(RuntimeError):
        lane.model_figures({"eye_height_v": math.nan, "margin_ui": 0.3})


def test_cpu_minutes_grow_with_work():
    before = lane.cpu_minutes()
    total = 0
    for index in range(2_000_000):
        total += index
    assert lane.cpu_minutes() > before


def test_cpu_minutes_count_a_finished_child():
    import subprocess
    import sys

    before = lane.cpu_minutes()
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    spent = lane.cpu_minutes() - before
    assert 0.5 / 60 < spent < 3.0 / 60


UI = lane.UI


def two_bursts(amplitudes, offsets, late=(0.0, 0.0), length=40, gap=16, rise=30e-12):
    """NRZ of two bursts sampled off the bit centre by the given offsets in UI.

    Every transition into an odd bit of a burst comes late by that burst's entry of late, in UI.
    """
    from sim.stimulus import prbs7

    pattern = [1, 0] * (lane.PREAMBLE // 2) + prbs7(length - lane.PREAMBLE)
    bits, starts, levels, slices, samples = [], [], [], [], []
    delays = []
    for index, (amplitude, offset) in enumerate(zip(amplitudes, offsets)):
        first = index * (length + gap)
        slices.append((len(bits), len(bits) + length))
        for position, bit in enumerate(pattern):
            start = (first + position) * UI
            bits.append(bit)
            starts.append(start)
            levels.append(amplitude * (2 * bit - 1))
            samples.append(start + (0.5 + offset) * UI)
            delays.append(late[index] * UI if position % 2 else 0.0)
    knots_t, knots_v = [], []
    for start, level, delay in zip(starts, levels, delays):
        if delay and knots_v:
            knots_t.append(start - rise / 2 + delay)
            knots_v.append(knots_v[-1])
        knots_t += [start + rise / 2 + delay, start + UI - rise / 2]
        knots_v += [level, level]
    t = np.arange(knots_t[0] - UI, knots_t[-1] + UI, 0.25e-12)
    v = np.interp(t, knots_t, knots_v)
    return t, v, np.array(starts), np.array(bits), slices, np.array(samples)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_burst_eyes_take_the_worst_burst(order):
    amplitudes = np.array([0.20, 0.15])[list(order)]
    offsets = np.array([0.10, -0.20])[list(order)]
    t, v, starts, bits, slices, samples = two_bursts(amplitudes, offsets)
    eyes, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert len(eyes) == 2
    assert worst["eye_height_mv"] == pytest.approx(300.0, abs=1.0)
    assert worst["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert worst["centring_ui"] == pytest.approx(0.20, abs=0.01)
    assert worst["sampling_margin_ui"] == pytest.approx(0.30, abs=0.01)


def test_burst_eyes_margin_goes_negative_outside_the_eye():
    # Late edges close burst 2's eye from its start to 0.075 UI, so the centre moves to 0.5375 UI.
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, -0.45], late=(0.0, 0.15))
    eyes, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert eyes[1]["width_ui"] == pytest.approx(0.925, abs=0.005)
    assert eyes[1]["centre"] / UI == pytest.approx(0.5375, abs=0.005)
    assert worst["eye_width_ui"] == pytest.approx(0.925, abs=0.005)
    assert worst["sampling_margin_ui"] == pytest.approx(-0.025, abs=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sampling_edge_spread_takes_the_worst_burst(order):
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    spread = [0.04, 0.12]
    shift = [0.02, -0.06]
    for index, (begin, end) in enumerate(slices):
        burst = [spread[order[index]], shift[order[index]]]
        judged = np.arange(begin + lane.FIRST_JUDGED, end)
        samples[judged] += UI * (burst[1] + burst[0] / 2 * np.where(judged % 2, 1, -1))
    _, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert worst["sampling_edge_spread_ui"] == pytest.approx(0.06, abs=0.002)
    assert worst["sampling_edge_mean_ui"] == pytest.approx(-0.06, abs=0.005)
    assert worst["centring_ui"] == pytest.approx(0.12, abs=0.01)


def test_burst_eyes_ignore_samples_before_the_fifth_bit():
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    samples[slices[0][0] + lane.FIRST_JUDGED - 1] += 0.4 * UI
    _, worst = lane.burst_eyes(t, v, starts, bits, slices, samples)
    assert worst["centring_ui"] == pytest.approx(0.0, abs=0.01)
    assert worst["sampling_edge_spread_ui"] == pytest.approx(0.0, abs=0.005)


def test_burst_eyes_refuse_a_burst_without_samples():
    t, v, starts, bits, slices, samples = two_bursts([0.2, 0.2], [0.0, 0.0])
    keep = samples < starts[slices[1][0]]
    with pytest.raises(ValueError):
        lane.burst_eyes(t, v, starts, bits, slices, samples[keep])


def gap_case(periods):
    """Two bursts of four bits with a free-running clock of the given period in each gap."""
    ui = lane.UI
    starts = np.concatenate([np.arange(4) * ui, 24 * ui + np.arange(4) * ui,
                             48 * ui + np.arange(4) * ui])
    slices = [(0, 4), (4, 8), (8, 12)]
    crossings = np.array([0.0, 3 * ui, 4 * ui, 24 * ui, 27 * ui, 28 * ui, 48 * ui])
    edges = []
    for (_, last), period in zip(slices[:-1], periods):
        begin = starts[last - 1] + ui
        edges += list(begin + 0.3 * ui + period * np.arange(12))
    return np.array(sorted(edges)), crossings, starts, slices


@pytest.mark.parametrize("periods", [(250e-12, 251e-12), (251e-12, 250e-12)])
def test_gap_period_takes_the_worst_gap(periods):
    edges, crossings, starts, slices = gap_case(periods)
    assert lane.gap_period(edges, crossings, starts, slices) == pytest.approx(251e-12, rel=1e-9)


def test_gap_period_is_the_clock_period_not_half():
    edges, crossings, starts, slices = gap_case((260e-12, 260e-12))
    assert lane.gap_period(edges, crossings, starts, slices) == pytest.approx(260e-12, rel=1e-9)


def test_gap_period_refuses_a_gap_without_edges():
    edges, crossings, starts, slices = gap_case((250e-12, 250e-12))
    with pytest.raises(ValueError):
        lane.gap_period(edges[edges < 20 * lane.UI], crossings, starts, slices)


def test_gap_period_refuses_a_single_burst():
    edges, crossings, starts, slices = gap_case((250e-12, 250e-12))
    with pytest.raises(RuntimeError):
        lane.gap_period(edges, crossings, starts, slices[:1])


def test_tail_covers_the_last_bit_in_the_worst_word_phase():
    # channel 5.8 UI, pad-to-word latency 17.7 UI, bit start to burst end 1 UI
    worst_read = (5.8 + 17.7 - 1) * UI + lane.WORD_READ_DELAY
    assert lane.schedule_tail() > worst_read + 0.25e-9
    assert lane.schedule_tail() == pytest.approx(3.5e-9, rel=1e-9)


def test_schedule_tail_adds_the_long_channel_flight_time():
    host = lane.schedule_tail(lane.HOST)
    long = lane.schedule_tail(lane.Front("long"))
    assert host == pytest.approx(lane.WORD_PERIOD + 1.5e-9)
    assert long - host == pytest.approx(0.70e-9, abs=0.03e-9)


# Energy by block

def block_currents(scale=1.0):
    """Constant supply current of each block, 0.1 mA apart, in amperes."""
    return {block: scale * 1e-4 * (index + 1) for index, block in enumerate(lane.SUPPLY_PORTS)}


def energy_case(total_scale=1.0, changed=None):
    t = np.linspace(0.0, 10e-9, 4001)
    amps = block_currents()
    if changed:
        amps.update(changed)
    supplies = {block: np.full(t.size, value) for block, value in amps.items()}
    total = np.full(t.size, total_scale * sum(block_currents().values()))
    return t, supplies, total


def test_block_energies_of_known_currents():
    print("energy by block: constant currents over 32 UI at 0.7 V")
    t, supplies, total = energy_case()
    figures = lane.block_energies(t, supplies, total, 0.7, 2e-9, 6e-9)
    for index, block in enumerate(lane.SUPPLY_PORTS):
        expected = 1e12 * 1e-4 * (index + 1) * 0.7 * UI
        assert figures[f"energy_{block}_pj_per_bit"] == pytest.approx(expected, rel=1e-9), block
    assert figures["energy_ctle1_pj_per_bit"] == pytest.approx(0.00875, rel=1e-9)
    assert figures["energy_blocks_pj_per_bit"] == pytest.approx(0.00875 * 66, rel=1e-9)
    assert list(figures)[-1] == "energy_blocks_pj_per_bit"


@pytest.mark.parametrize("total_scale", [1.012, 1 / 1.012])
def test_block_energies_fail_when_the_sum_misses_the_total(total_scale):
    print(f"energy by block: whole supply {total_scale:.4f} times the blocks")
    t, supplies, total = energy_case(total_scale)
    with pytest.raises(ValueError, match="more than 1% apart"):
        lane.block_energies(t, supplies, total, 0.7, 2e-9, 6e-9)


@pytest.mark.parametrize("total_scale", [1.008, 1 / 1.008])
def test_block_energies_pass_within_one_percent(total_scale):
    t, supplies, total = energy_case(total_scale)
    figures = lane.block_energies(t, supplies, total, 0.7, 2e-9, 6e-9)
    assert figures["energy_blocks_pj_per_bit"] == pytest.approx(0.00875 * 66, rel=1e-9)


def test_block_energies_catch_a_swapped_sign():
    print("energy by block: the bias current read with its sign swapped")
    t, supplies, total = energy_case(changed={"bias": -1.1e-3})
    with pytest.raises(ValueError):
        lane.block_energies(t, supplies, total, 0.7, 2e-9, 6e-9)


def test_block_energies_refuse_a_missing_or_garbled_current():
    print("energy by block: a block missing, an unknown one and a NaN")
    t, supplies, total = energy_case()
    missing = {block: wave for block, wave in supplies.items() if block != "divider"}
    with pytest.raises(ValueError, match="divider"):
        lane.block_energies(t, missing, total, 0.7, 2e-9, 6e-9)
    with pytest.raises(ValueError, match="termination"):
        lane.block_energies(t, dict(supplies, termination=supplies["ring"]), total, 0.7, 2e-9, 6e-9)
    holed = dict(supplies, ring=supplies["ring"].copy())
    holed["ring"][2000] = np.nan
    with pytest.raises(ValueError):
        lane.block_energies(t, holed, total, 0.7, 2e-9, 6e-9)
    with pytest.raises(ValueError):
        lane.block_energies(t, supplies, np.zeros(t.size), 0.7, 2e-9, 6e-9)


def test_block_figures_follow_the_whole_energy():
    figures = {"errors_after_fourth": 0, "energy_pj_per_bit": 0.4, "centring_ui": 0.02}
    placed = lane.after_figure(figures, "energy_pj_per_bit", {"energy_ring_pj_per_bit": 0.01})
    assert list(placed) == ["errors_after_fourth", "energy_pj_per_bit", "energy_ring_pj_per_bit", "centring_ui"]
    with pytest.raises(KeyError):
        lane.after_figure(figures, "energy_total", {})


# Block group supplies of the lane top

def lane_cards(text):
    """Cards of the lane subcircuit, continuation lines joined."""
    body = re.search(r"^\.subckt\s+lane\b.*?^\.ends\s+lane\b", text, re.M | re.S).group(0)
    cards = []
    for line in body.splitlines()[1:-1]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return [card.split() for card in cards if not card.startswith("+")]


def test_every_block_group_has_its_own_supply_port():
    print("lane top: a supply port for each block group, no source and no vdd inside")
    text = lane.lane_top()
    ports = lane.supply_ports(text)
    assert sorted(ports) == sorted(lane.SUPPLY_PORTS.values())
    assert "vdd" not in re.search(r"^\.subckt lane .*?params:", text, re.M | re.S).group(0).split()
    cards = lane_cards(text)
    assert not any(fields[0][0].lower() in "vie" for fields in cards)
    fed = set()
    for fields in (fields for fields in cards if fields[0][0].lower() == "x"):
        assert "vdd" not in fields, fields[0]
        nets = set(ports).intersection(fields)
        if fields[0] in ("xpad", "xterm"):
            assert not nets
        else:
            assert len(nets) == 1, fields[0]
            fed |= nets
    assert fed == set(ports)
    assert not any(fields[0][0].lower() in "rcl" and set(ports).intersection(fields[1:3]) for fields in cards)


def test_merged_supplies_put_every_block_back_on_vdd():
    merged = lane.lane_top(supplies=False)
    header = re.search(r"^\.subckt lane .*?params:", merged, re.M | re.S).group(0).replace("+", "").split()
    assert header[-3:] == ["vdd", "vss", "params:"]
    assert "vdd_" not in merged and "block group supplies" not in merged
    for fields in lane_cards(merged):
        if fields[0][0].lower() == "x" and fields[0] not in ("xpad", "xterm"):
            assert "vdd" in fields, fields[0]
    assert merged.count(".subckt") == lane.lane_top().count(".subckt") == 2


def test_merged_supplies_refuse_a_missing_or_unknown_port():
    text = lane.lane_top()
    with pytest.raises(ValueError, match="vdd_ring"):
        lane.merged_supplies(text.replace("vdd_generator vdd_ring vdd_clock", "vdd_generator vdd_clock", 1))
    with pytest.raises(ValueError, match="vdd_spare"):
        lane.merged_supplies(text.replace("vdd_replica vss", "vdd_replica vdd_spare vss", 1))


def test_lane_deck_feeds_and_saves_every_group():
    from sim import spice, stimulus

    print("lane deck: a source from ground for each group, every current saved, their sum written")
    schedule = stimulus.schedule(lead_in=lane.LEAD_IN, step=0.5)
    body, analysis = lane.lane_deck(spice.header("tt"), "", 460, schedule, 20e-9, 0.7)
    sources = [line.split() for line in body.splitlines() if line.lower().startswith("vdd_")]
    assert sorted(fields[1] for fields in sources) == sorted(lane.SUPPLY_PORTS.values())
    assert all(fields[2] == "0" and fields[3] == "{vdd}" and len(fields) == 4 for fields in sources)
    instance = next(line.split() for line in body.splitlines() if line.startswith("xlane "))
    assert "vdd" not in instance
    end = instance.index("lane")
    assert instance[end - 1 - len(sources):end] == lane.supply_ports(lane.lane_top()) + ["0"]
    assert ".options klu" in analysis.splitlines()
    saved = re.search(r"^save (.*)$", analysis, re.M).group(1).split()
    written = re.search(r"^wrdata lane.dat (.*)$", analysis, re.M).group(1).split()
    currents = list(lane.supply_vectors().values())
    assert saved == list(lane.lane_vectors().values()) + currents
    assert written == saved + ["ivdd"]
    total = re.search(r"^let ivdd = (.*)$", analysis, re.M).group(1).split(" + ")
    assert total == currents and "i(vdd_clock)" in total


def test_ngspice_names_and_signs_a_group_source(tmp_path):
    from sim import spice

    print("ngspice: branch current of a group's source and of their sum")
    deck = "\n".join([
        "Group supply naming",
        ".subckt lane vdd_ring vdd_bias vss",
        "Rring vdd_ring vss 1k",
        "Rbias vdd_bias vss 2k",
        ".ends lane",
        "Vdd_ring vdd_ring 0 0.7",
        "Vdd_bias vdd_bias 0 0.7",
        "xlane vdd_ring vdd_bias 0 lane",
        ".tran 1p 10p",
        ".control",
        "run",
        f"let ivdd = {lane.supply_vectors()['ring']} + {lane.supply_vectors()['bias']}",
        f"wrdata supply.dat ivdd {lane.supply_vectors()['ring']}",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "supply")
    data = spice.read_wrdata(tmp_path / "supply.dat", ["ivdd", "ring"])
    assert np.allclose(data["ring"], -0.7e-3, rtol=1e-9)
    assert np.allclose(data["ivdd"], -1.05e-3, rtol=1e-9)
