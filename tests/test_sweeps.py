"""Common-mode and phase-step sweep checks."""

import numpy as np
import pytest

from benches import common_mode, phase_step
from sim import spice

UI = phase_step.UI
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


# Phase-step sweep: deck parts

def test_reduced_lane_keeps_the_clock_and_word_path():
    text = phase_step.reduced_lane((phase_step.ROOT / "cells" / "lane.spice").read_text())
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    for kept in phase_step.KEEP:
        assert kept in names
    for dropped in ("xpad", "xterm", "xctle", "xbias", "xdac", "xrep", "Cw_nctle", "Cw_idac_in"):
        assert dropped not in names
    assert "Cw_ck0" in names and "Cw_hps" in names
    assert text.splitlines()[0].endswith("params: wire_cap=0.15f clock_wire_cap=0.15f")


def test_reduced_lane_loads_ck90_and_ck0_as_the_lane_does():
    text = phase_step.reduced_lane((phase_step.ROOT / "cells" / "lane.spice").read_text())
    lines = {line.split()[0]: line for line in text.splitlines()[1:-1]}
    assert lines["xse"].split()[1:4] == ["dp", "dn", "ck90"]
    assert lines["xdme"].split()[1:3] == ["ck0", "wck"] and lines["xdme"].split()[5] == "demux_clock"
    assert "Cw_se" in lines and "Cw_seb" in lines
    assert lines["xdma"].split()[-2] == "demux"
    with pytest.raises(ValueError):
        phase_step.clock_pin_line(lines["xse"])


def test_start_guess_keeps_only_the_nodes_of_the_reduced_lane():
    replica = {"xmain.qe2": 0.0, "xmain.xdme.sh0_a": 0.7, "xmain.xdme.ckn": 0.7, "xmain.xdme.WKN": 0.0,
               "xmain.xse.outn": 0.7, "xmain.se": 0.0, "xmain.xdma.sh0_a": 0.7, "xmain.qa1": 0.7}
    guess = phase_step.start_guess(replica, {})
    assert guess == {"xlane.xdme.ckn": 0.7, "xlane.xdme.WKN": 0.0, "xlane.xse.outn": 0.7, "xlane.se": 0.0,
                     "xlane.xdma.sh0_a": 0.7, "qa1": 0.7}


def test_reduced_lane_fails_without_an_instance():
    text = (phase_step.ROOT / "cells" / "lane.spice").read_text()
    with pytest.raises(ValueError):
        phase_step.reduced_lane(text.replace("xmo ", "* xmo "))
    with pytest.raises(ValueError):
        phase_step.reduced_lane("* no lane here\n")


def test_second_burst_moves_by_the_step():
    early, late = phase_step.plan(0.0), phase_step.plan(0.35)
    first = early["bursts"][0]
    assert len(first["bits"]) == 8 + phase_step.FIRST_PAYLOAD
    gap = early["bursts"][1]["start"] - first["start"] - len(first["bits"]) * UI
    assert gap == pytest.approx(16 * UI)
    assert late["bursts"][1]["start"] - early["bursts"][1]["start"] == pytest.approx(0.35 * UI)
    assert early["bursts"][1]["bits"][:8] == [1, 0] * 4
    assert early["bursts"][0]["bits"][8:] + early["bursts"][1]["bits"][8:] == \
        phase_step.stimulus.prbs7(phase_step.FIRST_PAYLOAD + phase_step.SECOND_PAYLOAD)


def test_replica_state_lands_on_the_reduced_lane():
    replica = {"main_div": 0.1, "xmain.divb": 0.6, "xmain.qa3": 0.0, "xmain.ck0": 0.7,
               "xmain.xmo.a_p": 0.5, "vbn": 0.3, "div": 0.2, "xrep.ck0": 0.1}
    idle = {"d": 0.0, "xc2c.tail": 0.1, "vbn": 0.31, "dp": 0.45}
    guess = phase_step.start_guess(replica, phase_step.idle_names(idle))
    assert guess == {"wck": 0.1, "xlane.wckb": 0.6, "qa3": 0.0, "xlane.ck0": 0.7,
                     "xlane.xmo.a_p": 0.5, "xlane.d": 0.0, "xlane.xc2c.tail": 0.1,
                     "vbn": 0.31, "dp": 0.45}


def test_codes_by_corner():
    assert phase_step.parse_codes("669", ["tt"]) == {"tt": 669}
    assert phase_step.parse_codes("tt=669,ss=615", ["tt", "ss", "ff"]) == {"tt": 669, "ss": 615}
    assert phase_step.parse_codes("", ["tt"]) == {}
    for text, corners in (("669", ["tt", "ss"]), ("xx=3", ["tt"]), ("tt=1024", ["tt"]),
                          ("tt=-1", ["tt"]), ("tt669", ["tt"])):
        with pytest.raises(ValueError):
            phase_step.parse_codes(text, corners)


# Phase-step sweep: clock measurements

def test_alternating_clocks_have_no_break():
    ck0 = np.arange(10) * 2 * UI
    ck180 = ck0 + UI
    assert phase_step.alternation_breaks(ck0, ck180, -UI, 20 * UI) == 0


def test_extra_edge_on_either_clock_breaks_alternation():
    ck0 = np.arange(10) * 2 * UI
    ck180 = ck0 + UI
    assert phase_step.alternation_breaks(np.sort(np.append(ck0, 5.5 * UI)), ck180, -UI, 20 * UI) == 1
    assert phase_step.alternation_breaks(ck0, np.sort(np.append(ck180, 6.5 * UI)), -UI, 20 * UI) == 1
    assert phase_step.alternation_breaks(ck0, np.delete(ck180, 3), -UI, 20 * UI) == 1
    # only the window counts
    assert phase_step.alternation_breaks(ck0, np.delete(ck180, 3), 8 * UI, 20 * UI) == 0


def test_alternation_needs_edges_and_a_window():
    with pytest.raises(ValueError):
        phase_step.alternation_breaks([1e-9], [], 0, 2e-9)
    with pytest.raises(ValueError):
        phase_step.alternation_breaks([1e-9, 2e-9], [1.5e-9], 2e-9, 1e-9)


def test_narrowest_pulse_is_the_worst_of_both_clocks():
    t = np.linspace(0, 1e-9, 10001)
    wide = np.where((t > 0.1e-9) & (t < 0.3e-9), VDD, 0.0)
    narrow = np.where((t > 0.1e-9) & (t < 0.15e-9), VDD, 0.0)
    widths, worst = phase_step.narrowest(t, {"ck0": wide, "ck180": narrow}, VDD / 2, 0.0, 1e-9)
    assert worst == pytest.approx(50e-12, abs=0.3e-12)
    assert widths["ck0"] == pytest.approx(200e-12, abs=0.3e-12)
    _, worst = phase_step.narrowest(t, {"ck0": narrow, "ck180": wide}, VDD / 2, 0.0, 1e-9)
    assert worst == pytest.approx(50e-12, abs=0.3e-12)


def test_narrowest_pulse_keeps_to_its_window():
    t = np.linspace(0, 1e-9, 10001)
    wave = np.where(((t > 0.1e-9) & (t < 0.15e-9)) | ((t > 0.5e-9) & (t < 0.7e-9)), VDD, 0.0)
    widths, _ = phase_step.narrowest(t, {"ck0": wave}, VDD / 2, 0.3e-9, 1e-9)
    assert widths["ck0"] == pytest.approx(200e-12, abs=0.3e-12)
    with pytest.raises(ValueError):
        phase_step.narrowest(t, {"ck0": wave}, VDD / 2, 0.75e-9, 1e-9)


# Phase-step sweep: a whole run on ideal waveforms

STEP = 1e-12
RISE = 5e-12
SETTLE = 30e-12
TAU = 10e-12


def square(t, highs, low=0.0, high=VDD):
    """Logic wave with linear edges, high over each (start, stop)."""
    level = np.full(t.size, low)
    for start, stop in highs:
        rising = np.clip((t - start) / RISE + 0.5, 0, 1)
        falling = np.clip((t - stop) / RISE + 0.5, 0, 1)
        level += (high - low) * (rising - falling)
    return level


def held(t, changes):
    """Logic wave that takes each (time, value) from its time on, 0 before the first."""
    level = np.zeros(t.size)
    for time, value in changes:
        level[t >= time] = VDD * value
    return level


def lowpass(values, tau):
    """First-order low-pass on the STEP grid, so the eye closes at its crossings."""
    result = np.empty(values.size)
    state = values[0]
    for index, value in enumerate(values):
        state += (value - state) * STEP / tau
        result[index] = state
    return result


def ideal_run(schedule, stop, late=0.0):
    """Waveforms of a lane that samples every bit late UI after its centre, on a grid of one UI from burst 1."""
    t = np.arange(0, stop, STEP)
    first = schedule["bursts"][0]["start"]
    bit_at = {}
    for burst in schedule["bursts"]:
        for index, bit in enumerate(burst["bits"]):
            bit_at[int(round((burst["start"] - first) / UI)) + index] = bit
    points = np.array(phase_step.stimulus.corner_points(schedule))
    level = lowpass(np.interp(t, points[:, 0], points[:, 1]), TAU)
    wave = {"dp": 0.45 + 0.1 * level, "dn": 0.55 - 0.1 * level}

    # ring edges at every bit centre after the low-pass delay, ck0 on even slots
    slots = np.arange(-2, int((stop - first) / UI) - 1)
    edges = first + TAU * np.log(2) + (slots + 0.5 + late) * UI
    ck0, ck180 = edges[slots % 2 == 0], edges[slots % 2 == 1]
    wave["ck0"] = square(t, [(edge, edge + UI) for edge in ck0])
    wave["ck180"] = square(t, [(edge, edge + UI) for edge in ck180])
    decide = {name: [bit_at.get(int(slot), 0) for slot in slots[slots % 2 == parity]]
              for name, parity in (("a", 0), ("b", 1))}
    wave["sa"] = held(t, [(edge + SETTLE, bit) for edge, bit in zip(ck0, decide["a"])])
    wave["sb"] = held(t, [(edge + SETTLE, bit) for edge, bit in zip(ck180, decide["b"])])

    # word clock after every eighth ck0 edge, words as the lane's demux presents them
    words = [(index, ck0[index] + 20e-12) for index in range(8, len(ck0), 8)]
    wave["wck"] = square(t, [(time, time + 4 * UI) for _, time in words])
    for bit in range(8):
        wave[f"qa{bit}"] = held(t, [(time + 50e-12, decide["a"][index - 8 + bit]) for index, time in words])
        wave[f"qb{bit}"] = held(t, [(time + 50e-12, decide["b"][index - 8 + bit]) for index, time in words])
    return t, wave


@pytest.fixture(name="ideal")
def ideal_fixture():
    schedule = phase_step.plan(0.0)
    return schedule, *ideal_run(schedule, schedule["end"] + phase_step.TAIL)


def test_ideal_run_is_clean(ideal):
    schedule, t, wave = ideal
    figures = phase_step.measure_run(t, wave, schedule, VDD)
    for name in ("ck0_count_error_1", "ck0_count_error_2", "ck180_count_error_1", "ck180_count_error_2",
                 "alternation_breaks_1", "alternation_breaks_2", "errors_after_fourth"):
        assert figures[name] == 0, name
    assert figures["bits_compared"] == 2 * (16 - 4)
    for name in ("ck0", "ck180"):
        for index in (1, 2):
            assert figures[f"narrowest_{name}_ps_{index}"] == pytest.approx(125, abs=1)
    assert figures["centring_ui"] == pytest.approx(0, abs=0.02)
    assert phase_step.failed(figures) == []


def test_late_sampling_shows_in_the_centring():
    schedule = phase_step.plan(0.0)
    t, wave = ideal_run(schedule, schedule["end"] + phase_step.TAIL, late=0.2)
    figures = phase_step.measure_run(t, wave, schedule, VDD)
    assert figures["centring_ui"] == pytest.approx(0.2, abs=0.02)
    assert figures["errors_after_fourth"] == 0


def test_wrong_word_bit_counts_in_its_burst(ideal):
    schedule, t, wave = ideal
    for bit in range(8):
        flipped = dict(wave)
        flipped[f"qa{bit}"] = VDD - wave[f"qa{bit}"]
        figures = phase_step.measure_run(t, flipped, schedule, VDD)
        if figures["errors_after_fourth"]:
            break
    assert figures["errors_after_fourth"] >= 1
    assert phase_step.failed(figures)


def test_slipped_stream_is_caught(ideal):
    schedule, t, wave = ideal
    slipped = dict(wave)
    for bit in range(7):
        slipped[f"qb{bit}"] = wave[f"qb{bit + 1}"]
    figures = phase_step.measure_run(t, slipped, schedule, VDD)
    assert figures["errors_after_fourth"] > 0


def test_runt_on_one_clock_is_caught(ideal):
    schedule, t, wave = ideal
    second = schedule["bursts"][1]["start"]
    for name in ("ck0", "ck180"):
        runt = dict(wave)
        # a 30 ps glitch low in the middle of a high phase
        edges = phase_step.measure.edges(t, wave[name], VDD / 2, +1)
        edge = edges[edges > second + 6 * UI][0]
        runt[name] = wave[name] - square(t, [(edge + 40e-12, edge + 70e-12)])
        figures = phase_step.measure_run(t, runt, schedule, VDD)
        assert figures[f"narrowest_{name}_ps_2"] == pytest.approx(30, abs=1)
        assert figures[f"narrowest_{name}_ps_1"] == pytest.approx(125, abs=1)
        assert figures["alternation_breaks_2"] == 1
        assert figures[f"{name}_count_error_2"] == 1
        assert figures["alternation_breaks_1"] == 0
        assert phase_step.failed(figures)


def test_missing_or_short_waveforms_fail(ideal):
    schedule, t, wave = ideal
    partial = {name: value for name, value in wave.items() if name != "qb3"}
    with pytest.raises(ValueError):
        phase_step.measure_run(t, partial, schedule, VDD)
    cut = t < schedule["end"] - 4 * UI
    with pytest.raises(ValueError):
        phase_step.measure_run(t[cut], {name: value[cut] for name, value in wave.items()}, schedule, VDD)
    garbled = dict(wave)
    garbled["ck0"] = np.full(t.size, np.nan)
    with pytest.raises(ValueError):
        phase_step.measure_run(t, garbled, schedule, VDD)


def test_page_lists_failed_runs_and_corners_not_run(tmp_path):
    figures = {"ck0_count_error_1": 0, "ck0_count_error_2": 0, "ck180_count_error_1": 0,
               "ck180_count_error_2": 0, "alternation_breaks_1": 0, "alternation_breaks_2": 1,
               "narrowest_ck0_ps_1": 110.0, "narrowest_ck180_ps_1": 100.0, "narrowest_ck0_ps_2": 40.0,
               "narrowest_ck180_ps_2": 120.0, "errors_after_fourth_1": 0,
               "errors_after_fourth_2": 3, "errors_after_fourth": 3, "bits_compared": 24, "centring_ui": 0.05}
    result = {"corner": "tt", "code": 669, "code_source": "given on the command line", "fine": False,
              "levels": {"0": {"dp": 0.4, "dn": 0.6}, "1": {"dp": 0.6, "dn": 0.4}}, "digest": "old",
              "cpu_seconds": 300.0,
              "runs": [{"step": 0.5, "figures": figures, "reasons": phase_step.failed(figures),
                        "cpu_seconds": 150.0},
                       {"step": 0.55, "error": "SpiceError: timestep too small", "cpu_seconds": 150.0}]}
    page = tmp_path / "page.md"
    phase_step.write_doc(page, {"tt": result}, "new")
    text = page.read_text()
    assert "| 0.50 UI | +0 / +0 | +0 / +0 | 0 / 1 | 110.0 / 100.0 | 40.0 / 120.0 | 0 / 3 | 24 | 0.050 | 150 |" in text
    assert "3 bits wrong; ck0 and ck180 out of turn in burst 2" in text
    assert "run failed: SpiceError: timestep too small" in text
    assert "2 of the 2 steps ran and 0 runs pass" in text
    assert "must be run again" in text
    assert "### ss\n\nNot run." in text and "### ff\n\nNot run." in text
    assert "Fine steps\n\nNot run at any corner." in text
