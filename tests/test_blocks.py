"""Block measurement checks."""

import time

import numpy as np
import pytest

from benches import blocks
from model import link
from model.ring import RingCurve

UI = 125e-12
PS = 1e-12

CELL = """* a cell
.subckt pair a b vdd vss params: wire_cap=0.15f
Nm1 a b vss vss nmos_rvt l=20n nfin=1   $ one fin
Nm2 b a vss vss nmos_rvt l=20n nfin=100   $ wide
Cw_a a vss {wire_cap*cap_scale}
.ends pair
"""


def test_mismatched_copy_draws_sigma_over_root_fins():
    print("delvtrand draws")
    shifts = {1: [], 100: []}
    for seed in range(1, 401):
        text = blocks.mismatched(CELL, "pair", seed)
        assert f".subckt pair_m{seed} " in text and f".ends pair_m{seed}" in text
        for line in text.splitlines():
            if line.startswith("N"):
                fins = 1 if "nfin=1 " in line else 100
                shifts[fins].append(float(line.split("delvtrand=")[1]))
            else:
                assert "delvtrand" not in line
    assert np.std(shifts[1]) == pytest.approx(0.015, rel=0.1)
    assert np.std(shifts[100]) == pytest.approx(0.0015, rel=0.1)
    assert abs(np.mean(shifts[1])) < 0.003


def test_mismatched_copy_is_fixed_by_its_seed():
    print("seeded copies")
    assert blocks.mismatched(CELL, "pair", 3) == blocks.mismatched(CELL, "pair", 3)
    assert blocks.mismatched(CELL, "pair", 3) != blocks.mismatched(CELL, "pair", 4).replace("m4", "m3")


def test_mismatched_copy_refuses_garbled_cells():
    print("garbled cells")
    with pytest.raises(ValueError):
        blocks.mismatched(CELL, "missing", 1)
    with pytest.raises(ValueError):
        blocks.mismatched(CELL.replace("nfin=100", "nfin={4*fins}"), "pair", 1)
    with pytest.raises(ValueError):
        blocks.mismatched(CELL.replace("nfin=1 ", "w=1 "), "pair", 1)
    with pytest.raises(ValueError):
        blocks.mismatched(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty", 1)


@pytest.mark.parametrize("threshold", [-0.0071, 0.0032])
def test_decision_threshold_on_a_ramp(threshold):
    print(f"sampler threshold at {threshold * 1e3} mV")
    inputs = np.linspace(-0.032, 0.032, 65)
    decisions = inputs > threshold
    found = blocks.decision_threshold(inputs, decisions)
    assert found == pytest.approx(threshold, abs=0.0005)


def test_decision_threshold_refuses_a_ramp_that_misses_the_offset():
    print("ramp outside the offset")
    inputs = np.linspace(-0.032, 0.032, 65)
    with pytest.raises(ValueError):
        blocks.decision_threshold(inputs, np.zeros(65, dtype=bool))
    with pytest.raises(ValueError):
        blocks.decision_threshold(inputs, np.ones(65, dtype=bool))
    with pytest.raises(ValueError):
        blocks.decision_threshold(inputs[::-1], inputs[::-1] > 0)
    with pytest.raises(ValueError):
        blocks.decision_threshold(inputs, (inputs > 0)[:-1])


def test_path_pattern_holds_every_run_of_both_polarities():
    print("clock-path pattern")
    plan = {"ui": UI, "bursts": [{"start": 0.0, "bits": blocks.path_pattern()}]}
    found = link.transitions(plan)[blocks.LOCK_TRANSITIONS:]
    for sense in (1, -1):
        runs = {min(run, 7) for _, direction, run in found if direction == sense}
        assert runs == set(range(1, 8))


def synthetic_path(bits, offset, channel_delay=700 * PS, ramp=30 * PS):
    """dp - dn with linear edges at each boundary, and a clock edge offset(direction, run) after each."""
    plan = {"ui": UI, "bursts": [{"start": 0.2e-9, "bits": list(bits)}],
            "end": 0.2e-9 + len(bits) * UI}
    t = np.arange(0.0, plan["end"] + channel_delay + 1e-9, 0.5 * PS)
    level = np.full(t.size, -0.2)
    ck0 = np.zeros(t.size)
    for time, direction, run in link.transitions(plan):
        crossing = time + channel_delay
        step = np.clip((t - crossing + ramp / 2) / ramp, 0, 1) * 0.4 * direction
        level = level + step
        edge = crossing + offset(direction, min(run, 7))
        ck0[(t >= edge) & (t < edge + 20 * PS)] = 0.7
    ck180 = np.zeros(t.size)
    ck180[-40:-20] = 0.7
    data = {"x": t, "dp": level / 2, "dn": -level / 2, "ck0": ck0, "ck180": ck180}
    return plan, data


def test_delay_table_by_run_and_direction():
    print("delay table from a synthetic run")

    def offset(direction, run):
        return (50 + 2 * run + (5 if direction > 0 else 0)) * PS

    plan, data = synthetic_path(blocks.path_pattern(), offset)
    table = blocks.delay_table(plan, data, 0.7)
    for run in range(1, 8):
        assert table.rising[run - 1] == pytest.approx(offset(1, run), abs=0.6 * PS)
        assert table.falling[run - 1] == pytest.approx(offset(-1, run), abs=0.6 * PS)


def test_delay_table_needs_every_run():
    print("delay table without runs of seven")
    bits = list(blocks.path_pattern())
    short = bits[:8] + [1, 1, 0, 0, 1, 1, 1, 0, 0, 0]

    def offset(direction, run):
        return 60 * PS

    plan, data = synthetic_path(short, offset)
    with pytest.raises(RuntimeError):
        blocks.delay_table(plan, data, 0.7)


def test_runner_needs_a_core():
    print("runner cores")
    with pytest.raises(ValueError):
        blocks.Runner(0)
    with pytest.raises(ValueError):
        blocks.Runner(1.5)


def test_worst_offsets_pick_the_largest_magnitude():
    print("worst seed offsets")
    for seeds, worst in (([0.003, -0.005], -0.005), ([-0.003, 0.005], 0.005)):
        sample = blocks.Blocks(corner="tt", vdd=0.7, pulse=None, ring=None, delay=None,
                               sampler_offset=0.0, sampler_offsets=seeds, c2c_offset=0.0,
                               c2c_offsets=seeds[::-1], code_4ghz=0, delay_code=0, spacing=62.5e-12, linearity={},
                               sigma_one_fin=0.015, sources={}, cpu_seconds={})
        assert sample.worst_sampler_offset() == worst
        assert sample.worst_c2c_offset() == worst


def test_offsets_without_seeds_have_no_worst():
    print("worst offset of no seeds")
    sample = blocks.Blocks(corner="tt", vdd=0.7, pulse=None, ring=None, delay=None,
                           sampler_offset=0.001, sampler_offsets=[], c2c_offset=0.001,
                           c2c_offsets=[], code_4ghz=0, delay_code=0, spacing=62.5e-12, linearity={},
                           sigma_one_fin=0.015, sources={}, cpu_seconds={})
    with pytest.raises(ValueError):
        sample.worst_sampler_offset()
    with pytest.raises(ValueError):
        sample.worst_c2c_offset()


def test_model_bench_refuses_blocks_without_seeds():
    print("model figures without seeds")
    from benches import model
    for sampler_seeds, c2c_seeds in (([], [0.004, -0.002]), ([0.004, -0.002], [])):
        sample = blocks.Blocks(corner="tt", vdd=0.7, pulse=None, ring=None, delay=None,
                               sampler_offset=0.0, sampler_offsets=sampler_seeds, c2c_offset=0.0,
                               c2c_offsets=c2c_seeds, code_4ghz=0, delay_code=0, spacing=62.5e-12, linearity={},
                               sigma_one_fin=0.015, sources={}, cpu_seconds={})
        with pytest.raises(ValueError, match="seeds"):
            model.figures_of(sample)


def test_seed_count_gives_fixed_seeds():
    print("seed lists")
    assert blocks.seed_list(0) == ()
    assert blocks.seed_list(3) == (1, 2, 3)
    assert blocks.seed_list(blocks.SEED_COUNT) == tuple(range(1, 17))


@pytest.mark.parametrize("seeds", [-1, 1.5, "16", True, None, [1, 2]])
def test_measure_refuses_bad_seeds_before_any_run(seeds, tmp_path):
    print(f"measure with seeds={seeds!r}")
    folder = tmp_path / "blocks"
    with pytest.raises(ValueError, match="seeds"):
        blocks.measure("* tt\n", "", 0.7, folder, cores=1, seeds=seeds)
    assert not folder.exists()


def curve_through(codes, frequencies):
    return RingCurve(list(codes), list(frequencies))


def test_straddling_codes_follow_the_curve():
    print("codes either side of 4 GHz")
    codes = [256, 512, 666, 667, 768, 1023]
    curve = curve_through(codes, [3e9 + code * 1.5e6 for code in codes])
    assert blocks.straddling_codes(curve) == (666, 667)
    assert blocks.straddling_codes(curve, 3e9 + 512 * 1.5e6 - 1e3) == (511, 512)
    assert blocks.straddling_codes(curve, 3e9 + 512 * 1.5e6 + 1e3) == (512, 513)
    assert blocks.straddling_codes(curve, 9e9) == (1022, 1023)
    assert blocks.straddling_codes(curve, 1e9) == (0, 1)


def test_straddled_needs_neighbours_on_either_side():
    print("straddled codes")
    assert blocks.straddled({668: 3.9968e9, 669: 4.0015e9})
    assert blocks.straddled({669: 4.0015e9, 668: 3.9968e9, 700: 4.1e9})
    assert not blocks.straddled({667: 3.9925e9, 668: 3.9968e9})
    assert not blocks.straddled({668: 3.9968e9, 670: 4.006e9})
    assert not blocks.straddled({667: 4.001e9, 668: 3.999e9})
    assert not blocks.straddled({})


def test_runner_starts_waiting_jobs_by_priority():
    print("runner priorities")
    runner = blocks.Runner(1)
    finished = []
    try:
        first = runner.submit("a", time.sleep, 0.5, priority=3)
        jobs = [(name, runner.submit(name, time.sleep, 0.0, priority=priority))
                for name, priority in (("late", 5), ("early", 1), ("middle", 2), ("also_middle", 2))]
        first.add_done_callback(lambda _: finished.append("a"))
        for name, job in jobs:
            job.add_done_callback(lambda _, name=name: finished.append(name))
        for _, job in jobs:
            job.result(timeout=60)
    finally:
        runner.close()
    assert finished == ["a", "early", "middle", "also_middle", "late"]
    assert set(runner.cpu) == {"a", "late", "early", "middle", "also_middle"}


def test_runner_passes_on_a_failed_job():
    print("runner failure")
    runner = blocks.Runner(1)
    try:
        with pytest.raises(ValueError):
            runner.call("bad", int, "not a number")
        assert runner.call("good", int, "7") == 7
    finally:
        runner.close()



def test_clock_core_with_clock_pin_demuxes():
    print("clock core with the demuxes' clock-pin loads")
    whole = blocks.clock_core().splitlines()
    pins = blocks.clock_core("demux_clock").splitlines()
    assert [line.split()[-2] for line in whole if line.startswith("xdm")] == ["demux", "demux", "demux"]
    assert [line for line in pins if line.startswith("xdm")] == [
        "xdma ck0 div vdd vss demux_clock wire_cap={wire_cap}",
        "xdmb ck0 div vdd vss demux_clock wire_cap={wire_cap}",
        "xdme ck0 div vdd vss demux_clock wire_cap={wire_cap}"]
    assert [line for line in pins if line.startswith("xse")] == [
        "xse ck90 vdd vss sampler_clock wire_cap={clock_wire_cap}"]
    assert [line for line in whole if not line.startswith(("xdm", "xse", "Cw_se"))] == [
        line for line in pins if not line.startswith(("xdm", "xse", "Cw_se"))]
    assert "$" not in "".join(pins)
    with pytest.raises(ValueError):
        blocks.clock_core("demux_front")


def test_clock_pin_core_keeps_only_the_nodes_it_holds():
    print("reset-state nodes in a clock core with clock-pin demuxes")
    nodes = ["xmain.ck0", "xmain.xdma.ckn", "xmain.xdmb.WKN", "xmain.xdma.sh0_a", "xmain.xdmb.wd3_c",
             "xmain.qa0", "xmain.qb7", "xmain.xdme.sh0_a", "xmain.qe3", "xmain.xdme.ckn", "xmain.xse.pin",
             "xmain.xse.lq", "xmain.se", "xmain.xgen.n1", "main_div"]
    kept = [node for node in nodes if blocks.kept_in_core(node, "demux_clock")]
    assert kept == ["xmain.ck0", "xmain.xdma.ckn", "xmain.xdmb.WKN", "xmain.xdme.ckn", "xmain.xse.pin",
                    "xmain.xgen.n1", "main_div"]
    assert all(blocks.kept_in_core(node, "demux") for node in nodes)


def test_model_cpu_minutes_count_waited_children():
    print("CPU minutes of the bench and its children")
    import subprocess
    import sys
    from benches import model
    before = model.cpu_minutes()
    work = ("import resource, time\n"
            "end = time.process_time() + 0.6\n"
            "while time.process_time() < end:\n"
            "    pass\n"
            "usage = resource.getrusage(resource.RUSAGE_SELF)\n"
            "print(usage.ru_utime + usage.ru_stime)\n")
    child = float(subprocess.run([sys.executable, "-c", work], capture_output=True, text=True,
                                 check=True).stdout)
    added = 60 * (model.cpu_minutes() - before)
    assert child >= 0.6
    assert added == pytest.approx(child, rel=0.25)


def test_sampler_ramp_keeps_the_millivolt_grid():
    print("sampler ramp grid")
    slope = blocks.RAMP_SPAN / (blocks.RAMP_PERIODS * blocks.CLOCK_PERIOD)
    assert slope * blocks.CLOCK_PERIOD == pytest.approx(1e-3, abs=1e-12)
    edges = blocks.RAMP_START + blocks.CLOCK_PERIOD / 2 + blocks.CLOCK_PERIOD * np.arange(blocks.RAMP_PERIODS)
    inputs = -blocks.RAMP_SPAN / 2 + slope * (edges - blocks.RAMP_START)
    halves = inputs * 1e3 + 0.5
    assert np.allclose(halves, np.round(halves), atol=1e-9)
    assert blocks.RAMP_SPAN / 2 > 0.0119 + 0.003


def test_sampler_offsets_retry_on_a_wider_ramp(monkeypatch, tmp_path):
    print("sampler offset outside the narrow ramp")
    calls = []

    def ramp(header, cells, common_mode, folder, vdd, seeds, span, periods):
        calls.append((folder, span, periods))
        if len(calls) == 1:
            raise blocks.RampMissError("outside")
        return 0.001, [0.02]

    monkeypatch.setattr(blocks, "sampler_ramp_run", ramp)
    assert blocks.sampler_offset_run("", "", 0.5, tmp_path, 0.7, (1,)) == (0.001, [0.02])
    assert calls == [(tmp_path, blocks.RAMP_SPAN, blocks.RAMP_PERIODS),
                     (tmp_path / "wide", 2 * blocks.RAMP_SPAN, 2 * blocks.RAMP_PERIODS)]


def test_sampler_offsets_fail_outside_the_wide_ramp(monkeypatch, tmp_path):
    print("sampler offset outside both ramps")

    def ramp(*args):
        raise blocks.RampMissError("outside")

    monkeypatch.setattr(blocks, "sampler_ramp_run", ramp)
    with pytest.raises(blocks.RampMissError):
        blocks.sampler_offset_run("", "", 0.5, tmp_path, 0.7, (1,))


def test_front_takes_the_datasheet_code_for_each_channel():
    host, long = blocks.Front(), blocks.Front("long")
    assert (host.boost, long.boost) == (blocks.BOOST_CODES["host"], blocks.BOOST_CODES["long"])
    assert host.channel_lines()[-1] == "xchannel txp txn padp padn channel"
    assert long.channel_lines()[-1] == "xchannel txp txn padp padn channel_long"
    assert host.channel_lines()[0].startswith(".include ")


def test_front_writes_a_scaled_trace_into_the_deck():
    front = blocks.Front(1.25)
    lines = front.channel_lines()
    assert lines[0] == ".subckt channel_125 inp inn outp outn"
    assert lines[-1] == "xchannel txp txn padp padn channel_125"
    assert front.boost == blocks.boost_for_loss(10.0)


def test_front_boost_lines_follow_the_code_bits():
    for code, levels in ((0, ("0", "0")), (1, ("{vdd}", "0")), (2, ("0", "{vdd}")), (3, ("{vdd}", "{vdd}"))):
        lines = blocks.Front(boost=code).boost_lines()
        assert lines[1:] == [f"Vboost0 boost0 0 {levels[0]}", f"Vboost1 boost1 0 {levels[1]}"]


@pytest.mark.parametrize("bad", [-1, 4, 1.0, True, "1"])
def test_front_refuses_a_bad_boost_code(bad):
    with pytest.raises(ValueError, match="boost code"):
        blocks.Front(boost=bad)


def test_boost_table_rises_with_loss_and_ends():
    codes = [blocks.boost_for_loss(loss) for loss in (8.0, 10.0, 13.0, 16.0)]
    assert codes == sorted(codes)
    assert codes[0] == blocks.BOOST_CODES["host"] and codes[-1] == blocks.BOOST_CODES["long"]
    with pytest.raises(ValueError, match="no boost code"):
        blocks.boost_for_loss(20.0)
