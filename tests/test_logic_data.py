"""Data-path bench helpers"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import logic_data as bench  # noqa: E402


def test_payload_endings():
    for zeros in (0, 6):
        bits = bench.payload(bench.phase_ending(zeros))
        print(f"logic_data: payload ending in {zeros} zeros: {''.join(map(str, bits[-8:]))}")
        assert bench.trailing_zeros(bits) == zeros
        assert bits[-zeros - 1] == 1
    with pytest.raises(ValueError):
        bench.phase_ending(7)
    with pytest.raises(ValueError):
        bench.payload(127)


def test_burst_layout():
    bits = bench.burst(0)
    assert len(bits) == 64
    assert bits[:8] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert bench.longest_run(bits[8:]) <= 7


def test_train_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.train([bench.burst(0), bench.burst(1)], [])
    with pytest.raises(ValueError):
        bench.train([bench.burst(0), bench.burst(1)], [-1.0])
    with pytest.raises(ValueError):
        bench.train([[1, 0, 2]], [])


def test_realignment_moves_phase_not_count():
    # A burst 0.3 UI late stretches slot 19 to 1.3 UI, one 0.6 UI late cuts slot 20 to 0.6 UI
    late = bench.ring_slots(bench.train([bench.burst(0)], [], lead_in=20.3), tail=16)
    assert late["first_slots"] == [20]
    assert late["starts"][19] == pytest.approx(19.0)
    assert late["starts"][20] == pytest.approx(20.3)
    later = bench.ring_slots(bench.train([bench.burst(0)], [], lead_in=20.6), tail=16)
    assert later["first_slots"] == [21]
    assert later["starts"][21] == pytest.approx(20.6)
    assert later["starts"][20] == pytest.approx(20.0)
    print(f"logic_data: burst slot starts at {late['starts'][20]} and {later['starts'][21]} UI")


def test_fast_ring_gains_slots_in_idle():
    slots = bench.ring_slots(bench.train([bench.burst(0)], [], lead_in=1000.0), fast=0.004, tail=16)
    assert slots["first_slots"] == [1004]
    slow = bench.ring_slots(bench.train([bench.burst(0)], [], lead_in=1000.0), tail=16)
    assert slow["first_slots"] == [1000]


def test_gap_follows_last_transition():
    # The ring free-runs from the burst's last edge, so a second burst 16 UI on keeps its offset
    first, second = bench.burst(bench.phase_ending(6)), bench.burst(5)
    slots = bench.ring_slots(bench.train([first, second], [16.0], lead_in=35.0), fast=0.004, tail=16)
    assert slots["first_slots"] == [35, 115]
    with pytest.raises(ValueError):
        bench.ring_slots([{"start": 10.0, "bits": first}, {"start": 40.0, "bits": second}])


def test_word_clock_and_raw_words():
    slots = bench.ring_slots(bench.train([bench.burst(0)], [], lead_in=16.25), tail=16)
    timing = bench.demux_words(slots)
    assert timing["words"][0] == 0
    assert timing["words"][1] & 0xff == 0x55
    assert timing["rises"][0] == pytest.approx(16.25 * 125.0)
    assert timing["rises"][1] == pytest.approx(32.25 * 125.0)
    assert timing["falls"][0] == pytest.approx((16.25 + 32.25) / 2 * 125.0)
    assert bench.split_demux(0x0055) == (0x0f, 0x00)
    assert bench.split_demux(0x00aa) == (0x00, 0x0f)
    with pytest.raises(ValueError):
        bench.split_demux(1 << 16)


def test_pack_order():
    assert bench.pack([1] + [0] * 15 + [0, 1]) == [0x0001, 0x0002]


@pytest.mark.parametrize("places, expected", [
    ([], 0), ([30], 3), ([10], 2), ([8], 1), ([57], 2), ([61], 1), ([20, 26], 4), ([15, 40, 41], 7)])
def test_checker_errors_known_flips(places, expected):
    # A flip at bit m is seen at m, m + 6 and m + 7 wherever those lie in bits 15 to 63
    bits = bench.flipped(bench.burst(29), places)
    print(f"logic_data: flips {places} give {bench.checker_errors(bits)} errors")
    assert bench.checker_errors(bits) == expected


def test_flip_outside_payload_raises():
    with pytest.raises(ValueError):
        bench.flipped(bench.burst(0), [3])


def test_instance_names(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("burst_detect find (.clk(a));\nelastic #(.DEPTH_LOG2(4)) fifo (\n"
                      "  .wclk(a));\nprbs check (.clk(b));\n")
    assert bench.instance_names(source) == {"burst_detect": "find", "elastic": "fifo", "prbs": "check"}
    source.write_text("burst_detect find (.clk(a));\n")
    with pytest.raises(RuntimeError):
        bench.instance_names(source)


def log_lines():
    rows = [f"R {cycle} 0 0000 0 0 0 0 0 0 0 0 0000 1 7" for cycle in range(3)]
    reads = [f"G {address} 0" for address in range(16, 21)]
    return rows + ["S 0 5"] + reads + ["E 512 0 0"]


def test_parse_log(tmp_path):
    log = tmp_path / "good.log"
    log.write_text("\n".join(log_lines()) + "\n")
    result = bench.parse_log(log)
    assert len(result["rows"]) == 3 and result["starts"] == [5]
    assert result["registers"]["drops"] == 0


def test_parse_log_rejects_garbled_and_short(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(log_lines()).replace("R 1 0 0000", "R 1 0 zz00") + "\n")
    with pytest.raises(ValueError):
        bench.parse_log(garbled)
    short = tmp_path / "short.log"
    short.write_text("\n".join(log_lines()[:4]) + "\n")
    with pytest.raises(ValueError):
        bench.parse_log(short)
    with pytest.raises(FileNotFoundError):
        bench.parse_log(tmp_path / "missing.log")


def test_compare_runs_finds_merge_and_loss():
    words = [[1, 2, 3, 4], [5, 6, 7, 8]]
    assert bench.compare_runs(words, words) == []
    assert bench.compare_runs([[1, 2, 3, 4, 5, 6, 7, 8]], words)
    assert bench.compare_runs([[1, 2, 3, 4], [5, 6, 8]], words)
    assert bench.compare_runs([[1, 2, 3, 4], [5, 6, 6, 8]], words)
