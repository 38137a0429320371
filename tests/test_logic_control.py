"""Logic bench, bring-up runner and reset test checks"""

import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import bringup, logic, reset  # noqa: E402
from model.ring import RingCurve  # noqa: E402


def log_text(windows=(), flags=(), registers=None, end=True, extra=()):
    """A testbench log in the form rx_logic_tb prints it."""
    registers = registers or {}
    lines = list(windows) + list(flags) + ["dump 5000.000"]
    lines += [f"register {address} {registers.get(address, 0)}" for address in range(32)]
    lines += list(extra)
    if end:
        lines.append("end 5000.100")
    return "\n".join(lines) + "\n"


# Ring tables

def test_period_table_known_values():
    frequencies = np.full(bringup.CODES, 4e9)
    frequencies[1] = 5e9
    periods = bringup.period_table(frequencies)
    assert periods[0] == 2_000_000
    assert periods[1] == 1_600_000


def test_period_table_floors_a_stopped_ring():
    frequencies = np.full(bringup.CODES, 4e9)
    frequencies[0] = 0.0
    assert bringup.period_table(frequencies)[0] == 80_000_000


@pytest.mark.parametrize("frequencies", [np.full(1000, 4e9), np.full(bringup.CODES, -1.0),
                                         np.full(bringup.CODES, np.nan)])
def test_period_table_rejects_bad_tables(frequencies):
    with pytest.raises(ValueError):
        bringup.period_table(frequencies)


def test_table_file_has_one_line_per_code(tmp_path):
    curve = RingCurve.from_file(ROOT / "tests" / "cases" / "ring_curve_tt.toml")
    bringup.write_table(tmp_path / "table.txt", curve.table())
    lines = (tmp_path / "table.txt").read_text().split()
    assert len(lines) == bringup.CODES
    assert int(lines[1023]) < int(lines[0])


# Events

def test_events_written_in_order(tmp_path):
    events = [bringup.write(100, "retrim_timeout", 12),
              bringup.bursts(200, 3, 10),
              bringup.scale(0, 1.01, 0.99, bringup.AFTER_CAL),
              bringup.finish(4096, bringup.AFTER_CAL)]
    bringup.write_events(tmp_path / "events.txt", events)
    lines = (tmp_path / "events.txt").read_text().splitlines()
    assert lines == ["0 100 2 8 12", "0 200 1 3 10000", "1 0 0 1010000000 990000000", "1 4096 3 0 0"]


@pytest.mark.parametrize("events", [
    [bringup.finish(200), bringup.finish(100)],
    [bringup.finish(0, bringup.AFTER_CAL), bringup.finish(100)],
])
def test_events_out_of_order_raise(tmp_path, events):
    with pytest.raises(ValueError):
        bringup.write_events(tmp_path / "events.txt", events)


def test_event_arguments_checked():
    with pytest.raises(ValueError):
        bringup.scale(0, 0.0, 1.0)
    with pytest.raises(ValueError):
        bringup.bursts(0, 1, 4)
    with pytest.raises(KeyError):
        bringup.write(0, "nokit", 1)


# Testbench log

def test_log_parsed():
    text = log_text(windows=["window 0 8857.000 1 0 512 1619 1618 0 1",
                             "window 1 12953.000 7 1 695 2047 2049 1 0"],
                    flags=["flag cal_done 103069.000", "code 12953.000 768"],
                    registers={3: 695, 4: 8192, 1: 0b10001})
    run = bringup.parse_log(text)
    first, second = run["windows"]
    assert (first.state, first.code, first.count, first.used) == ("search", 512, 1619, True)
    assert (second.state, second.retrim, second.count, second.dirty) == ("track", True, 2049, True)
    assert run["flags"] == {"cal_done": [103069.0]}
    assert run["codes"] == [(12953.0, 768)]
    assert run["registers"][3] == 695
    flags = bringup.status(run["registers"])
    assert flags["cal_done"] and flags["tracking"] and not flags["cal_fail"]


@pytest.mark.parametrize("text", [
    log_text(end=False),
    log_text(extra=["garbage from vvp"]),
    log_text(windows=["window 0 8857.000 1 0 512 1619 1618 0"]),
    log_text(windows=["window 0 8857.000 12 0 512 1619 1618 0 1"]),
    log_text(flags=["error cannot open table.txt"]),
    log_text().replace("register 31 0\n", ""),
    "end 10.0\n",
])
def test_bad_log_raises(text):
    with pytest.raises(bringup.LogicSimError):
        bringup.parse_log(text)


def test_status_bits_by_position():
    assert bringup.status({bringup.REGISTERS["status"]: 0b10})["cal_fail"]
    assert not bringup.status({bringup.REGISTERS["status"]: 0b10})["cal_done"]
    assert bringup.status({bringup.REGISTERS["status"]: 0b100})["retrim_failed"]


def test_compile_without_sources_raises(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(bringup.LogicSimError):
        bringup.compile_logic(tmp_path / "build", tmp_path / "rtl")


# Bench checks

def test_toggles_found_only_within_the_limit():
    assert logic.toggles([5, 5, 6, 6, 5, 5]) == [(5, 6)]
    assert logic.toggles([5, 6, 7, 8]) == []
    assert logic.toggles([5] + [6] * (logic.TOGGLE_WINDOWS + 1) + [5]) == []


def test_expected_target_follows_the_main_error():
    replica = RingCurve.from_file(ROOT / "tests" / "cases" / "ring_curve_tt.toml")
    slow = replica.scaled(0.99)
    assert logic.expected_target(slow, replica, 695) > bringup.IDEAL_SUM
    assert logic.expected_target(replica, slow, 695) < bringup.IDEAL_SUM
    assert logic.expected_target(replica, replica, 695) == pytest.approx(bringup.IDEAL_SUM)
    shift = logic.expected_target(slow, replica, 695) - bringup.IDEAL_SUM
    assert shift == pytest.approx(0.01 * bringup.IDEAL_SUM * float(replica.frequency(695)) / 4e9)


def test_check_bringup_finds_a_far_code():
    curve = RingCurve.from_file(ROOT / "tests" / "cases" / "ring_curve_tt.toml")
    nearest = curve.nearest_code(4e9)
    good = {"code": nearest, "target": bringup.IDEAL_SUM, "cal_done": True, "cal_fail": False}
    assert logic.check_bringup(good, curve, curve, "run") == []
    assert logic.check_bringup(dict(good, code=nearest + 2), curve, curve, "run")
    assert logic.check_bringup(dict(good, target=bringup.IDEAL_SUM + 9), curve, curve, "run")
    assert logic.check_bringup(dict(good, cal_fail=True), curve, curve, "run")


def test_missing_data_bench_is_a_failing_case(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "benches.logic_data", None)
    outcomes = logic.data_cases(tmp_path)
    assert len(outcomes) == 1
    assert outcomes[0]["name"] == "logic_data" and not outcomes[0]["passed"]


@pytest.mark.parametrize("returned", [[], None, [{"name": "x", "passed": "yes", "detail": ""}],
                                      [{"name": "x", "passed": True}]])
def test_garbled_data_cases_are_a_failing_case(tmp_path, monkeypatch, returned):
    import types
    module = types.ModuleType("benches.logic_data")
    module.run_cases = lambda folder: returned
    monkeypatch.setitem(sys.modules, "benches.logic_data", module)
    outcomes = logic.data_cases(tmp_path)
    assert [(outcome["name"], outcome["passed"], outcome["error"]) for outcome in outcomes] == [
        ("logic_data", False, True)]


def test_data_case_that_could_not_run_is_an_error(tmp_path, monkeypatch):
    import types
    module = types.ModuleType("benches.logic_data")
    module.run_cases = lambda folder: [{"name": "a", "passed": False, "detail": "could not run: vvp"},
                                       {"name": "b", "passed": True, "detail": "fine"}]
    monkeypatch.setitem(sys.modules, "benches.logic_data", module)
    outcomes = logic.data_cases(tmp_path)
    assert [outcome["error"] for outcome in outcomes] == [True, False]


# Reset test

RESET_LOG = """check asserted 67.300
unknown asserted code 3
check released 267.400
checked 1088
unknown 1
"""


def test_reset_log_parsed():
    outcome = reset.parse_log(RESET_LOG)
    assert outcome["checked"] == 1088
    assert outcome["unknown"] == [("asserted", "code", 3)]


@pytest.mark.parametrize("text", [
    RESET_LOG.replace("unknown 1\n", ""),
    RESET_LOG.replace("unknown 1", "unknown 2"),
    RESET_LOG.replace("check released 267.400\n", ""),
    RESET_LOG.replace("checked 1088", "checked 0"),
    RESET_LOG + "vvp: something else\n",
])
def test_bad_reset_log_raises(text):
    with pytest.raises(reset.ResetTestError):
        reset.parse_log(text)


def test_reset_test_finds_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = (rtl / "fll.sv").read_text()
    reset_line = "      state <= IDLE;\n      code <= CODE_MID;\n"
    assert reset_line in source
    (rtl / "fll.sv").write_text(source.replace(reset_line, "      state <= IDLE;\n", 1))
    outcome = reset.run(tmp_path / "build", rtl)
    names = {name for _, name, _ in outcome["unknown"]}
    assert "code" in names and "reg_rdata@3" in names


def test_reset_test_of_the_product_runs(tmp_path):
    outcome = reset.run(tmp_path)
    assert outcome["checked"] > 1000
