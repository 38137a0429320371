"""Lane over mismatch seeds: log parsing and measurements."""

import pathlib

import numpy as np
import pytest

from benches import lane_mismatch as lm
from sim import measure

CASES = pathlib.Path(__file__).parent / "cases"
UI = lm.UI
LOG = (CASES / "ring_mismatch_log.out").read_text()


# Seeds and codes

def test_seed_lists_and_ranges():
    assert lm.seed_numbers("1-8") == list(range(1, 9))
    assert lm.seed_numbers("1,3 5") == [1, 3, 5]
    assert lm.seed_numbers(" 2-3, 7 ") == [2, 3, 7]


@pytest.mark.parametrize("text", ["", "0", "8-1", "1-x", "1 1", "2,2-3", "a"])
def test_seed_lists_refused(text):
    with pytest.raises(ValueError):
        lm.seed_numbers(text)


def test_codes_are_each_seeds_last_bring_up():
    # seed 2 was brought up again on its refined curve, from 590 to 588
    assert lm.codes_from_log(LOG, [1, 2, 3], "ff") == {1: 560, 2: 588, 3: 540}
    assert lm.codes_from_log(LOG, [3], "ff") == {3: 540}


def test_missing_seed_fails():
    with pytest.raises(ValueError, match="seed 4"):
        lm.codes_from_log(LOG, [1, 2, 3, 4], "ff")


def test_garbled_bring_up_line_fails():
    garbled = LOG.replace("seed 3: bring-up gives code 540,", "seed 3: bring-up gives code 5x0,")
    with pytest.raises(ValueError, match="does not parse"):
        lm.codes_from_log(garbled, [1], "ff")
    cut = LOG.replace("seed 1: bring-up gives code 560, target 7612, cal_done 1, cal_fail 0",
                      "seed 1: bring-up gives code 560, target 76")
    with pytest.raises(ValueError, match="does not parse"):
        lm.codes_from_log(cut, [1], "ff")


def test_unfinished_or_failed_bring_up_fails():
    unfinished = LOG.replace("seed 3: at code 540 main", "seed 3: at code 541 main")
    with pytest.raises(ValueError, match="seed 3"):
        lm.codes_from_log(unfinished, [3], "ff")
    refining = LOG.split("seed 2: bring-up gives code 588")[0]
    with pytest.raises(ValueError, match="seed 2"):
        lm.codes_from_log(refining, [2], "ff")
    failing = LOG.replace("code 540, target 7701, cal_done 1, cal_fail 0", "code 540, target 7701, cal_done 1, cal_fail 1")
    with pytest.raises(ValueError, match="cal_fail 1"):
        lm.codes_from_log(failing, [3], "ff")
    crashed = LOG + "seed 1: FAILED: ngspice exited 1\n"
    with pytest.raises(ValueError, match="failed"):
        lm.codes_from_log(crashed, [1], "ff")


def test_log_of_another_corner_or_no_log_fails():
    with pytest.raises(ValueError, match="corner"):
        lm.codes_from_log(LOG, [1], "tt")
    with pytest.raises(ValueError):
        lm.codes_from_log("", [1], "ff")


# Rising and falling split

def burst(bits, start=0.0):
    starts = start + UI * np.arange(len(bits))
    return starts, np.array(bits)


def test_split_known_answer_and_sign():
    # Edges 0.1 UI late after rising transitions and 0.05 UI early after falling ones
    bits = [1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0]
    starts, bits = burst(bits)
    centre = 0.5 * UI
    samples = []
    for index in range(len(bits)):
        boundary = index
        while boundary > 0 and bits[boundary] == bits[boundary - 1]:
            boundary -= 1
        samples.append(starts[index] + centre + (0.1 if bits[boundary] else -0.05) * UI)
    rising, falling = lm.transition_split(samples, starts, bits, [(0, len(bits))], [centre])
    assert rising == pytest.approx(0.1)
    assert falling == pytest.approx(-0.05)

    # Swapping the sent bits swaps the two means
    rising, falling = lm.transition_split(samples, starts, 1 - bits, [(0, len(bits))], [centre])
    assert rising == pytest.approx(-0.05)
    assert falling == pytest.approx(0.1)


def test_split_classes_a_run_by_the_transition_that_began_it():
    starts, bits = burst([1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1])
    centre = 0.4 * UI
    samples = starts + centre
    # bits 6 and 7 continue the run from the falling transition at bit 5, and their edges lie 0.2 UI late
    samples[6:8] += 0.2 * UI
    rising, falling = lm.transition_split(samples, starts, bits, [(0, len(bits))], [centre])
    assert falling == pytest.approx(0.4 / 3) and rising == pytest.approx(0.0)


def test_split_per_burst_centre():
    first, bits = burst([1, 0, 1, 0, 1, 0, 1, 0, 0, 1])
    second = first + 20 * UI
    starts = np.concatenate([first, second])
    both = np.concatenate([bits, bits])
    samples = np.concatenate([first + 0.3 * UI, second + 0.7 * UI])
    rising, falling = lm.transition_split(samples, starts, both, [(0, 10), (10, 20)], [0.3 * UI, 0.7 * UI])
    assert rising == pytest.approx(0.0, abs=1e-12) and falling == pytest.approx(0.0, abs=1e-12)


def test_split_needs_both_transitions_and_good_centres():
    starts, bits = burst([1, 0, 1, 0, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        lm.transition_split(starts[5:] + UI / 2, starts, bits, [(0, 8)], [UI / 2])
    starts, bits = burst([1, 0, 1, 0, 1, 0, 1, 0])
    with pytest.raises(ValueError):
        lm.transition_split(starts + UI / 2, starts, bits, [(0, 8)], [1.2 * UI])
    with pytest.raises(ValueError):
        lm.transition_split(starts + UI / 2, starts, bits, [(0, 8)], [])


# Open time of the ring's own path

def pulse_train(t, first, width, period, count, vdd, edge=2e-12):
    """Trapezoid pulses of the given width at vdd/2."""
    v = np.zeros_like(t)
    for index in range(count):
        rise = first + index * period
        v = np.maximum(v, np.interp(t, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2,
                                        rise + width + edge / 2], [0, vdd, vdd, 0], left=0, right=0))
    return v


def test_open_time_known_answer():
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.2e-12)
    # hps 70 ps from 20 ps into each UI and hps_late 40 ps half a UI later overlap by 7.5 ps, leaving 22.5 ps open
    hps = pulse_train(t, 120e-12, 70e-12, UI, 12, vdd)
    late = pulse_train(t, 120e-12 + UI / 2, 40e-12, UI, 12, vdd)
    windows = [(100e-12 + index * UI, 100e-12 + (index + 1) * UI) for index in range(2, 8)]
    opened = measure.open_times(t, [hps, late], vdd / 2, windows)
    assert opened == pytest.approx(np.full(6, 22.5e-12), abs=0.3e-12)

    # The two lines are read alike, so swapping them changes nothing
    assert measure.open_times(t, [late, hps], vdd / 2, windows) == pytest.approx(opened)

    # A late pulse wider than the rest of the UI closes the path
    wide = pulse_train(t, 120e-12 + UI / 2, 120e-12, UI, 12, vdd)
    assert measure.open_times(t, [hps, wide], vdd / 2, windows) == pytest.approx(np.zeros(6), abs=0.3e-12)


def test_open_time_with_the_lines_idle_is_the_whole_window():
    vdd = 0.7
    t = np.arange(0, 1e-9, 1e-12)
    low = np.zeros_like(t)
    assert measure.open_times(t, [low, low], vdd / 2, [(0.2e-9, 0.2e-9 + UI)]) == pytest.approx([UI])
    high = np.full_like(t, vdd)
    assert measure.open_times(t, [low, high], vdd / 2, [(0.2e-9, 0.2e-9 + UI)]) == pytest.approx([0.0])


def test_open_time_refuses_windows_outside_the_run():
    t = np.arange(0, 1e-9, 1e-12)
    low = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.open_times(t, [low, low], 0.7 / 2, [(0.95e-9, 0.95e-9 + UI)])
    with pytest.raises(ValueError):
        measure.open_times(t, [low, low], 0.7 / 2, [])


def test_select_pulses_in_the_preamble_only():
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.2e-12)
    hps = pulse_train(t, 120e-12, 70e-12, UI, 12, vdd)
    windows = [(100e-12 + index * UI, 100e-12 + (index + 1) * UI) for index in range(2, 8)]
    widths = lm.select_pulses(t, hps, vdd, windows)
    assert len(widths) == 6
    assert widths == pytest.approx(np.full(6, 70e-12), abs=0.3e-12)
    with pytest.raises(ValueError):
        lm.select_pulses(t, np.zeros_like(t), vdd, windows)


# Worst seeds

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_seed_in_either_order(order):
    figures = {
        1: {"errors_at_samplers": 0, "bits_compared": 110, "centring_ui": 0.08, "ck90_after_ck0_ui": 0.46,
            "ck180_after_ck0_ui": 1.03, "rise_fall_split_ui": -0.04, "hps_late_ps": 90.0, "open_ui": 0.20},
        2: {"errors_at_samplers": 40, "bits_compared": 120, "centring_ui": 0.05, "ck90_after_ck0_ui": 0.53,
            "ck180_after_ck0_ui": 0.99, "rise_fall_split_ui": 0.02, "hps_late_ps": 110.0, "open_ui": 0.05},
    }
    worst = lm.worst_seeds({seed: figures[seed] for seed in order})
    assert worst["errors_at_samplers"] == ([2], 40)
    assert worst["bits_compared"] == ([1], 110)
    assert worst["centring_ui"] == ([1], 0.08)
    assert worst["ck90_after_ck0_ui"] == ([1], 0.46)
    assert worst["ck180_after_ck0_ui"] == ([1], 1.03)
    assert worst["rise_fall_split_ui"] == ([1], -0.04)
    assert worst["hps_late_ps"] == ([2], 110.0)
    assert worst["open_ui"] == ([2], 0.05)


def test_worst_names_every_seed_of_a_tie():
    results = {3: {"open_ui": 0.0, "rise_fall_split_ui": 0.02}, 1: {"open_ui": 0.0, "rise_fall_split_ui": -0.02},
               2: {"open_ui": 0.1, "rise_fall_split_ui": 0.01}}
    worst = lm.worst_seeds(results)
    assert worst["open_ui"] == ([1, 3], 0.0)
    assert worst["rise_fall_split_ui"] == ([1, 3], -0.02)
    assert "| Open (UI) | 0.000 | 1, 3 |" in lm.worst_table(worst)


def test_page_keeps_other_corners(tmp_path):
    page = tmp_path / "page.md"
    lm.write_page(page, "ff", ["## Corner ff", "", "ff text"])
    lm.write_page(page, "tt", ["## Corner tt", "", "tt text"])
    lm.write_page(page, "ff", ["## Corner ff", "", "new ff text"])
    text = page.read_text()
    assert text.startswith(lm.TITLE)
    assert "tt text" in text and "new ff text" in text and "\nff text" not in text
    assert text.index("## Corner tt") < text.index("## Corner ff")
