"""Crossed-corner runner"""

import json
import math
import sys

import pytest

from benches import crossed_corners as crossed
from sim import spice

RING_OUTPUT = """ring_sweep ss_cold: coarse codes in /tmp/x
  code  128: 1.9017 GHz, 0.071 mW
  code  256: 2.3322 GHz, 0.086 mW
  code  384: 2.7959 GHz, 0.101 mW
  code  512: 3.4579 GHz, 0.122 mW
  code  640: 4.0407 GHz, 0.142 mW
  code 1023: 5.4170 GHz, 0.189 mW
ring_sweep ss_cold: fine codes 629 to 632
  code  631: 4.0020 GHz, 0.141 mW
code_4ghz = 631
freq_at_code_ghz = 4.00200
step_pct = 0.1080
power_mw = 0.1410
monotonic = 1
"""

REALIGN_OUTPUT = """realign ss_cold: code 631, runs in /tmp/y
start_ss_cold_started = 1
start_ss_cold_first_edge_ps = 98.000
start_ss_cold_freq_ghz = 4.002
start_ss_cold_swing_fraction = 0.990
step_0.50_narrowest_ck0_ps = 112.000
step_0.50_ck0_count_burst2 = 31
step_0.50_narrowest_ck180_ps = 105.100
step_0.50_ck180_count_burst2 = 30
step_0.50_capture_transition = 3
realign_failures = 1
"""


def test_figure_lines_parse_and_progress_lines_do_not():
    print("crossed corners: figure lines")
    text = "sampler bench at tt:\nsampler.clk_cap_ff = 1.25\nnote = pending\n  code  384: 2.5 GHz\nx = -3e-2\n"
    assert crossed.parse_figures(text) == {"sampler.clk_cap_ff": 1.25, "x": -0.03}
    assert crossed.parse_figures("garbled output\n") == {}


def test_ring_figures_place_4ghz_in_the_range():
    print("crossed corners: ring sweep figures")
    found = crossed.derive("ring", crossed.parse_figures(RING_OUTPUT), RING_OUTPUT, "ss_cold")
    assert found["reaches_4ghz"] == 1
    assert found["codes_from_end"] == 392
    assert found["low_code_ghz"] == pytest.approx(1.9017)
    assert found["top_code_ghz"] == pytest.approx(5.4170)

    # Near the top end the margin counts from 1023
    high = crossed.derive("ring", {"code_4ghz": 1000.0}, "", "ss_cold")
    assert high["codes_from_end"] == 23
    low = crossed.derive("ring", {"code_4ghz": 23.0}, "", "ss_cold")
    assert low["codes_from_end"] == 23


def test_ring_that_never_reaches_4ghz_has_no_code():
    print("crossed corners: 4 GHz out of range")
    text = "  code  384: 4.4 GHz, 0.1 mW\n  code 1023: 7.0 GHz, 0.2 mW\nring_sweep: 4 GHz is outside the coarse sweep\n"
    found = crossed.derive("ring", crossed.parse_figures(text), text, "ff_hot")
    assert found["reaches_4ghz"] == 0
    assert "codes_from_end" not in found
    assert crossed.nearest_code(crossed.ring_curve(text)) == 384


def test_nearest_code_in_both_orders_and_without_runs():
    print("crossed corners: nearest code")
    assert crossed.nearest_code({100: 3.9, 200: 4.3}) == 100
    assert crossed.nearest_code({100: 3.5, 200: 4.1}) == 200
    assert crossed.nearest_code({100: math.nan, 200: 3.0}) == 200
    assert crossed.nearest_code({100: math.nan}) is None
    assert crossed.nearest_code({}) is None


def test_realign_figures_take_the_worse_clock():
    print("crossed corners: realign figures")
    found = crossed.derive("realign", crossed.parse_figures(REALIGN_OUTPUT), REALIGN_OUTPUT, "ss_cold")
    assert found["started"] == 1
    assert found["swing_fraction"] == pytest.approx(0.99)
    assert found["count_difference"] == 1
    assert found["narrowest_ps"] == pytest.approx(105.1)
    assert found["capture_transition"] == 3

    # Swap the clocks: the difference changes sign and the narrower pulse is still taken
    swapped = REALIGN_OUTPUT.replace("ck0", "tmp").replace("ck180", "ck0").replace("tmp", "ck180")
    found = crossed.derive("realign", crossed.parse_figures(swapped), swapped, "ss_cold")
    assert found["count_difference"] == -1
    assert found["narrowest_ps"] == pytest.approx(105.1)

    # Another corner's start-up is not this corner's
    other = crossed.derive("realign", crossed.parse_figures(REALIGN_OUTPUT), REALIGN_OUTPUT, "ff_hot")
    assert "started" not in other


def test_judge_minimum_maximum_and_missing():
    print("crossed corners: verdicts")
    floor = crossed.Check("input", "input.sp", "return_loss_db", "rl", 10, None, "spec")
    assert floor.judge(10.5) == "pass" and floor.judge(9.5) == "FAIL"
    ceiling = crossed.Check("sampler", "sampler_bench.py", "d", "d", None, 60, "function")
    assert ceiling.judge(59) == "pass" and ceiling.judge(61) == "FAIL"
    band = crossed.Check("channel", "channel.sp", "l", "l", 7.9, 8.1, "spec")
    assert [band.judge(v) for v in (7.8, 8.0, 8.2)] == ["FAIL", "pass", "FAIL"]
    assert band.judge(None) == "missing" and band.judge(math.nan) == "missing"
    stretch = crossed.Check("input", "input.sp", "r", "r", 12, None, "stretch")
    assert stretch.judge(11) == "not met" and stretch.judge(13) == "met"
    report = crossed.Check("ctle", "ctle.sp", "t", "t")
    assert report.judge(150) == "" and report.judge(None) == "missing"


def test_spec_rows_come_from_the_locked_limits():
    print("crossed corners: locked rows")
    assert crossed.spec_row("channel_loss") == (7.9, 8.1)
    assert crossed.spec_row("return_loss") == (10, None)
    assert crossed.spec_row("ctle_boost") == (5, None)
    with pytest.raises(KeyError):
        crossed.spec_row("boost", {"spec": [{"name": "ctle_boost", "min": 5}]})


def job(corner, bench, code=0, **figures):
    done = crossed.Job(corner, bench)
    done.returncode = code
    done.figures = figures
    return done


def test_a_failed_bench_fails_the_corner_even_with_passing_figures():
    print("crossed corners: bench exit status")
    rows = [crossed.Check("channel", "channel.sp", "loss_4ghz_db", "loss", 7.9, 8.1, "spec")]
    finished = {("ss_cold", bench): job("ss_cold", bench) for bench in crossed.BENCHES}
    finished[("ss_cold", "channel")] = job("ss_cold", "channel", loss_4ghz_db=8.0)
    _, ok = crossed.verdicts(finished, ["ss_cold"], rows)
    assert ok
    finished[("ss_cold", "demux")] = job("ss_cold", "demux", code=1)
    _, ok = crossed.verdicts(finished, ["ss_cold"], rows)
    assert not ok
    del finished[("ss_cold", "demux")]
    _, ok = crossed.verdicts(finished, ["ss_cold"], rows)
    assert not ok


def test_a_missing_figure_fails():
    print("crossed corners: missing figure")
    rows = [crossed.Check("ctle", "ctle.sp", "tail_vds_mv", "tail")]
    finished = {("ff_hot", bench): job("ff_hot", bench) for bench in crossed.BENCHES}
    table, ok = crossed.verdicts(finished, ["ff_hot"], rows)
    assert not ok and table[("ff_hot", 0)] == (None, "missing")
    finished[("ff_hot", "ctle")] = job("ff_hot", "ctle", tail_vds_mv=140.0)
    _, ok = crossed.verdicts(finished, ["ff_hot"], rows)
    assert ok


def test_next_job_waits_for_cores_and_for_the_ring():
    print("crossed corners: scheduling")
    ring = crossed.Job("ss_cold", "ring", cores=2)
    align = crossed.Job("ss_cold", "realign", cores=2, after="ring")
    demux = crossed.Job("ss_cold", "demux", cores=1)
    assert crossed.next_job([align, ring, demux], {}, 2) is ring
    assert crossed.next_job([align, ring, demux], {}, 1) is demux
    assert crossed.next_job([align], {}, 2) is None
    assert crossed.next_job([align], {("ss_cold", "ring"): ring}, 2) is align
    assert crossed.next_job([align], {("ff_hot", "ring"): ring}, 2) is None


def test_plan_never_asks_for_more_cores_than_given():
    print("crossed corners: plan")
    jobs = crossed.plan(["ss_cold", "ff_hot"], 1)
    assert len(jobs) == 2 * len(crossed.BENCHES)
    assert max(job.cores for job in jobs) == 1
    assert max(job.cores for job in crossed.plan(["ss_cold"], 8)) == 2


def test_jobs_run_within_the_cores(monkeypatch, tmp_path):
    print("crossed corners: jobs in parallel")
    script = ("import time, sys; time.sleep(0.3); "
              "print('progress'); print('figure = 2.5'); sys.exit({status})")

    def fake(job, folder, finished):
        status = 1 if job.bench == "demux" else 0
        return [sys.executable, "-c", script.format(status=status)]

    monkeypatch.setattr(crossed, "command", fake)
    jobs = crossed.plan(["ss_cold"], 2)
    finished = crossed.run_jobs(jobs, 2, tmp_path)
    assert set(finished) == {("ss_cold", bench) for bench in crossed.BENCHES}
    assert finished[("ss_cold", "demux")].returncode == 1
    assert finished[("ss_cold", "channel")].returncode == 0
    assert finished[("ss_cold", "channel")].figures["figure"] == 2.5
    assert (tmp_path / "ss_cold" / "channel" / "bench.log").exists()

    # Two-core jobs never overlap anything on two cores
    spans = {key: (job.started, job.started + job.wall_seconds) for key, job in finished.items()}
    ring = spans[("ss_cold", "ring")]
    for key, (start, stop) in spans.items():
        if key != ("ss_cold", "ring"):
            assert stop <= ring[0] + 0.05 or start >= ring[1] - 0.05, key


def test_deck_keeps_its_title_and_takes_the_corner():
    print("crossed corners: deck text")
    text = crossed.deck_text("channel", "ff_rc_high")
    lines = text.splitlines()
    assert lines[0] == "Host channel insertion loss at 4 GHz"
    assert lines[1] == "* ff_rc_high"
    assert ".param res_scale=1.15" in text and ".param vdd=0.735" in text
    assert f".include {crossed.ROOT / 'benches' / 'channel.spice'}" in text
    assert ".include benches/channel.spice" not in text
    with pytest.raises(spice.SpiceError):
        crossed.deck_text("input", "nokit")


def records_for(figure=15.5):
    return {"ss_cold": {"when": "run", "cells": "abc", "cpu_min": 1.0, "exits": {"input": 0},
                        "figures": {"input.return_loss_db": figure}}}


def test_document_keeps_its_records(tmp_path):
    print("crossed corners: document records")
    path = tmp_path / "crossed.md"
    rows = crossed.checks()
    crossed.write_doc(records_for(), rows, path)
    text = path.read_text()
    assert crossed.read_records(text) == records_for()
    row = next(line for line in text.splitlines() if "Return loss, 100 MHz to 4 GHz" in line)
    assert row.split(" | ")[3:5] == ["at least 10 (spec)", "15.50"]
    assert "generated by `benches/crossed_corners.py`" in text

    # A figure under its limit is marked as a failure in the table
    crossed.write_doc(records_for(9.0), rows, path)
    assert "**9.00 FAIL**" in path.read_text()


@pytest.mark.parametrize("damage", ["garbled", "twice", "missing", "corner", "text", "field"])
def test_damaged_document_records_fail(damage):
    print(f"crossed corners: damaged records, {damage}")
    good = f"<!-- {crossed.DATA_MARK} {json.dumps(records_for())} -->"
    text = {
        "garbled": good.replace('"figures": {', '"figures": {{'),
        "twice": good + "\n" + good,
        "missing": "# Crossed corners\n",
        "corner": good.replace("ss_cold", "nokit"),
        "text": good.replace("15.5", '"high"'),
        "field": good.replace('"cells": "abc", ', ""),
    }[damage]
    with pytest.raises(ValueError):
        crossed.read_records(text)


def test_a_value_just_over_its_limit_never_prints_as_the_limit():
    print("crossed corners: cell format")
    step = next(check for check in crossed.checks() if check.figure == "step_pct")
    record = {"figures": {"DAC.step_pct": 0.1004}}
    assert crossed.cell(record, step, False) == "**0.1004 FAIL**"
    record = {"figures": {"DAC.step_pct": 0.0996}}
    assert crossed.cell(record, step, False) == "0.0996"


def test_flags_and_exact_limits_read_plainly():
    print("crossed corners: flags")
    started = next(check for check in crossed.checks() if check.figure == "started")
    assert started.limit() == "yes"
    assert crossed.cell({"figures": {"ring.started": 1.0}}, started, False) == "yes"
    assert crossed.cell({"figures": {"ring.started": 0.0}}, started, False) == "**no FAIL**"
    assert crossed.cell({"figures": {}}, started, True) == "**missing**"
    assert crossed.cell(None, started, False) == "not run"
    wrong = next(check for check in crossed.checks() if check.figure == "demux.word_errors")
    assert wrong.limit() == "exactly 0"
    assert wrong.judge(1) == "FAIL" and wrong.judge(-1) == "FAIL" and wrong.judge(0) == "pass"
