"""Ring mismatch bench checks."""

import re

import numpy as np
import pytest

from benches import ring_mismatch as bench
from sim import measure

CODES = np.arange(1024)


def sweep(header=None, footer=None):
    current = 20e-6 + 5e-9 * CODES
    return {"codes": CODES.copy(),
            "header_current": current if header is None else header,
            "footer_current": -current if footer is None else footer}


def test_dac_current_is_the_geometric_mean():
    print("DAC current")
    header = 30e-6 + 1e-9 * CODES
    footer = 1.2 * header
    current = bench.dac_current(sweep(header, -footer))
    assert current == pytest.approx(np.sqrt(1.2) * header)


@pytest.mark.parametrize("broken", [
    {"codes": CODES[:-1]},
    {"codes": CODES[::-1].copy()},
    {"header_current": np.full(1024, np.nan)},
    {"footer_current": np.concatenate([[1e-6], -np.ones(1023) * 1e-6])},
    {"header_current": np.zeros(1024)},
])
def test_dac_current_refuses_a_garbled_sweep(broken):
    print("garbled DAC sweep")
    data = sweep()
    data.update(broken)
    with pytest.raises(ValueError):
        bench.dac_current(data)
    data = sweep()
    del data["footer_current"]
    with pytest.raises(ValueError):
        bench.dac_current(data)


def test_slope_and_prediction_follow_the_power_law():
    print("power law")
    current = 10e-6 * (1 + CODES / 1000)
    frequency = 4e9 * (current / current[500]) ** 0.8
    alpha = bench.slope((frequency[300], frequency[700]), (current[300], current[700]))
    assert alpha == pytest.approx(0.8, rel=1e-9)
    assert bench.slope((frequency[700], frequency[300]), (current[700], current[300])) == pytest.approx(0.8)
    table = bench.predicted(frequency[300], current, 300, alpha)
    assert table == pytest.approx(frequency, rel=1e-9)
    assert bench.nearest_code(table) == 500
    with pytest.raises(ValueError):
        bench.slope((1e9, 2e9), (1e-6, 1e-6))
    with pytest.raises(ValueError):
        bench.slope((1e9, -2e9), (1e-6, 2e-6))


def test_refined_curve_takes_the_slope_of_two_runs():
    print("refined curve")
    current = 10e-6 * (1 + CODES / 1000)
    truth = 3.9e9 * (current / current[500]) ** 1.2
    curve, alpha = bench.refined({500: truth[500], 540: truth[540]}, current, 0.6, 540)
    assert alpha == pytest.approx(1.2)
    assert curve == pytest.approx(truth)
    alone, alpha = bench.refined({540: truth[540]}, current, 0.6, 540)
    assert alpha == 0.6 and alone[540] == truth[540]


def test_steps_backward_and_edge_codes():
    print("DAC steps")
    current = 20e-6 * (1 + 0.001 * CODES)
    current[600] = current[599] * 0.999
    steps = bench.step_pct(current, 1.0)
    assert steps[0] == pytest.approx(0.1, rel=1e-6)
    assert steps[599] == pytest.approx(-0.1, rel=1e-6)
    assert steps[600] > 0.19
    assert bench.step_pct(current, 0.5)[0] == pytest.approx(0.05, rel=1e-3)
    assert bench.backward_steps(current) == 1
    assert bench.in_use_step(steps, 650) == pytest.approx(steps[600])
    assert bench.in_use_step(steps, 700) == pytest.approx(np.max(np.abs(steps[636:764])))
    assert bench.in_use_step(steps, 800) < 0.1
    assert bench.edge_distance(10) == 10 and bench.edge_distance(1000) == 23
    with pytest.raises(ValueError):
        bench.edge_distance(1024)


def test_worst_and_sigma():
    print("worst and sigma")
    assert bench.worst([0.1, -0.3]) == -0.3
    assert bench.worst([-0.3, 0.1]) == -0.3
    assert bench.worst([0.4, -0.3]) == 0.4
    assert bench.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2))
    with pytest.raises(ValueError):
        bench.worst([])
    with pytest.raises(ValueError):
        bench.sigma([1.0])


def test_ring_frequency_of_a_clock():
    print("ring frequency")
    t = np.arange(0, 2.4e-9, 1e-13)
    for frequency in (4e9, 3.8e9):
        v = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t)
        assert bench.ring_frequency(t, v, 0.7) == pytest.approx(frequency, rel=1e-5)
    with pytest.raises(ValueError):
        bench.ring_frequency(t, np.zeros_like(t), 0.7)


def test_temperature_from_the_header():
    print("temperature")
    assert bench.temperature("* ss\n.temp 105\n.param vdd=0.665\n") == pytest.approx(378.15)
    assert bench.temperature("* ff\n.TEMP 0\n") == pytest.approx(273.15)
    with pytest.raises(ValueError):
        bench.temperature("* no temperature\n.param vdd=0.7\n")


def seed_result(seed, main, replica, code=512, prediction=0.0, cal_fail=False, cal_done=True, spacing=62.5e-12):
    current = 20e-6 * (1 + 0.0002 * CODES)
    return {"seed": seed, "code": code, "main": main, "replica": replica, "c0_main": main,
            "c0_replica": replica, "current": current, "alpha": 1.0, "cal_fail": cal_fail,
            "cal_done": cal_done, "prediction_pct": prediction, "refinements": 0, "runs": 2,
            "spacing": spacing}


def test_summary_takes_the_worst_seed_in_either_order():
    print("summary")
    seeds = [seed_result(1, 4.004e9, 4.0e9 * 1.01, code=100, prediction=-0.05, spacing=61.25e-12),
             seed_result(2, 3.99e9, 3.99e9 / 1.02, code=900, prediction=0.02, cal_fail=True, spacing=63.75e-12)]
    for order in (seeds, seeds[::-1]):
        figures = bench.summary(order, 300.0)
        assert figures["frequency_error_pct"] == pytest.approx(0.25)
        assert figures["main_replica_worst_pct"] == pytest.approx(2.0)
        assert figures["ratio_per_kelvin_pct"] == pytest.approx(2.0 / 300)
        assert figures["retrim_temperature_k"] == pytest.approx(15.0)
        assert figures["dac_edge_codes"] == 100
        assert figures["calibration_failures"] == 1
        assert figures["prediction_error_pct"] == pytest.approx(0.05)
        assert figures["dac_backward_steps"] == 0
        assert figures["dac_step_max_pct"] == pytest.approx(100 * 0.0002 / (1 + 0.0002 * 0), rel=1e-3)
        assert figures["ck90_spacing_min_ui"] == pytest.approx(0.49)
        assert figures["ck90_spacing_max_ui"] == pytest.approx(0.51)


def test_seed_netlist_keeps_the_sweep_copies(tmp_path):
    print("seed netlist")
    from sim import spice
    _, cells = spice.signoff_inputs("tt")
    definitions, top, cell_of = bench.seed_netlist(cells, 2)
    assert cell_of["xlane.xdac"] == "idac_m2" and cell_of["xlane.xbias"] == "ibias_m2"
    assert ".subckt idac_m2 " in definitions and ".subckt ibias_m2 " in definitions
    assert top.startswith("xlane padp padn iref ") and top.endswith(" vdd 0 lane_m2_xlane")
    assert cell_of["xlane.xctle"] == "ctle_m2_xlane_xctle"
    drawn, top, cell_of = bench.seed_netlist(cells, 0)
    assert drawn == "" and top.endswith(" lane") and cell_of["xlane.xdac"] == "idac"


def test_period_drift_of_a_slowing_clock():
    print("period drift")
    t = np.arange(0, 2.4e-9, 1e-13)
    steady = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    assert abs(bench.period_drift(t, steady, 0.7)) < 1e-5
    for rate in (0.02, -0.02):
        phase = 2 * np.pi * 4e9 * (t - rate / 2 * t ** 2 / 2.4e-9)
        drift = bench.period_drift(t, 0.35 + 0.35 * np.sin(phase), 0.7)
        assert np.sign(drift) == np.sign(rate) and 0.005 < abs(drift) < 0.02
    with pytest.raises(ValueError):
        bench.period_drift(t[:3000], steady[:3000], 0.7)



def test_bringup_on_predicted_tables(tmp_path):
    print("bring-up in Icarus on two predicted tables")
    from benches import bringup
    current = 20e-6 * (1 + 0.001 * CODES)
    main = bench.predicted(4e9, current, 500, 1.0)
    replica = 1.02 * main
    result = bench.bringup_run(main, replica, tmp_path, bringup.compile_logic(tmp_path))
    assert result["cal_done"] and not result["cal_fail"]
    assert abs(result["code"] - 500) <= 1


class Immediate:
    """Runner stand-in that runs every job at once in this process."""

    def __init__(self):
        self.cpu = {}

    def submit(self, part, function, *args, priority=0):
        from concurrent.futures import Future
        result = Future()
        result.set_result(function(*args))
        return result

    def call(self, part, function, *args, priority=0):
        return function(*args)


def test_seed_pipeline_on_synthetic_rings(tmp_path, monkeypatch):
    print("one seed through the pipeline, rings from a formula")
    from concurrent.futures import Future
    from benches import bringup
    current = 20e-6 * (1 + 0.0005 * CODES)

    def rings(header, cells, code, folder, vdd, seed, state):
        main = 4.1e9 * (current[code] / current[500]) ** 0.9
        return main, main / 1.01, 0.001, {"node": float(code)}, 62.5e-12

    monkeypatch.setattr(bench, "rings_run", rings)
    monkeypatch.setattr(bench.dac, "sweep", lambda *args: {"codes": CODES, "header_current": current,
                                                           "footer_current": current})
    factor = Future()
    factor.set_result(0.99)
    drawn = {"code": 520, "alpha_main": 0.8, "alpha_replica": 0.8, "settling": factor,
             "anchor": (384, 4.1e9 * (current[384] / current[500]) ** 0.9), "current": current}
    first = bench.first_code(current, drawn)
    result = bench.seed_run(Immediate(), "", "", tmp_path, 0.7, 1, drawn, {},
                            bringup.compile_logic(tmp_path / "logic"))
    assert abs(result["main"] / 4e9 - 1) < 0.0005
    assert result["refinements"] <= 1 and result["cal_done"] and not result["cal_fail"]
    assert result["c0_main"] == pytest.approx(0.99 * 4.1e9 * (current[first] / current[500]) ** 0.9)
    assert result["end"] == {"node": float(result["code"])} and result["factor"] == 0.99
    figures = bench.summary([result, dict(result, seed=2)], 300.0)
    assert figures["main_replica_worst_pct"] == pytest.approx(1.0)
    assert figures["frequency_error_pct"] < 0.05


def test_first_code_follows_the_seed_dac():
    print("first code from a seed's DAC")
    current = 20e-6 * (1 + 0.001 * CODES)
    drawn = {"anchor": (300, 3.9e9), "current": current, "alpha_main": 1.0}
    code = bench.first_code(current, drawn)
    assert abs(current[code] / current[300] - 4.0 / 3.9) < 0.001
    stronger = bench.first_code(1.02 * current, drawn)
    assert stronger < code and abs(1.02 * current[stronger] / current[300] - 4.0 / 3.9) < 0.001


def test_period_change_between_windows():
    print("period change")
    assert bench.period_change(4.0e9, 3.996e9) == pytest.approx(0.001001, rel=1e-4)
    assert bench.period_change(3.996e9, 4.0e9) == pytest.approx(-0.001, rel=1e-4)
    with pytest.raises(ValueError):
        bench.period_change(0.0, 4e9)


def test_cut_loads_cut_every_demux_and_generator_and_refuse_a_netlist_without_them():
    print("demux clock loads and idle generators in the ring deck")
    from sim import spice
    _, cells = spice.signoff_inputs("tt")
    definitions, _, _ = bench.seed_netlist(cells, 1)
    levels = {}
    for net in ("b1", "d2", "b3", "d4", "b5", "t1d", "t3d", "t5d", "spare2b", "spare4b", "spare5d",
                "tspare1b", "tspare5b", "x1_out", "x3_out", "x2_mid", "x4_mid"):
        levels[net] = 0.0
    for net in ("d1", "b2", "d3", "b4", "d5", "t1b", "t3b", "t5b", "spare2d", "spare4d", "spare5b",
                "tspare1d", "tspare5d", "x2_out", "x4_out", "x1_mid", "x3_mid"):
        levels[net] = 0.7
    for instance in ("x1d", "x1b", "x2d", "x2b", "x3d", "x3b", "x4d", "x4b", "x5d", "x5b", "xspare2d", "xspare4d",
                     "xspare5d", "xspare2b", "xspare4b", "xspare5b", "xtap1d", "xtap1b", "xtap3d", "xtap3b",
                     "xtap5d", "xtap5b", "xtapspare1d", "xtapspare1b", "xtapspare5d", "xtapspare5b"):
        levels[f"{instance}.vp"], levels[f"{instance}.vn"] = 0.7, 0.0
    for index in range(1, 6):
        levels[f"k{index}_p"], levels[f"k{index}_n"] = 0.7, 0.0
    for index in range(1, 5):
        levels[f"x{index}_p"], levels[f"x{index}_n"] = 0.7, 0.0
    cut = bench.cut_loads(cells + definitions, levels, 0.7)
    assert cut.count("* pass devices of each clock net") == 4
    assert cut.count("* output drivers as drawn") == 2
    assert "Nnsh0_i" not in cut and "Nload0" in cut and "Nbias1" in cut
    assert "Nmn_x1_drv hps x1_mid x1_drv_n vss nmos_rvt" in cut and "Nmn_x1_mid x1_mid vss x1_mid_n" in cut
    with pytest.raises(ValueError):
        bench.cut_loads(".subckt other a b\n.ends other\n", levels, 0.7)
    levels["x1_out"] = 0.35
    with pytest.raises(ValueError):
        bench.cut_loads(cells + definitions, levels, 0.7)


def test_idle_levels_come_from_the_main_generator():
    print("idle levels")
    assert bench.idle_levels({"xmain.xgen.d1": 0.7, "xrep.xgen.hps": 0.0}) == {"d1": 0.7}
    with pytest.raises(ValueError):
        bench.idle_levels({"xrep.xgen.hps": 0.0})


def test_codes_next_to_a_run_are_read_off_a_two_point_curve():
    print("codes read off the curve")
    assert bench.near_enough({500: 1, 530: 1}, 531)
    assert bench.near_enough({500: 1, 530: 1}, 499)
    assert not bench.near_enough({500: 1, 530: 1}, 532)
    assert not bench.near_enough({530: 1}, 531)


def test_seed_read_off_its_curve_is_run_when_it_may_be_worst():
    print("worst seed confirmed by a run, in either order")
    run = {"seed": 1, "main": 4.0012e9, "end": {}}
    close = {"seed": 2, "main": 3.9994e9, "end": None}
    far = {"seed": 3, "main": 4.0001e9, "end": None}
    for order in ([run, close, far], [far, close, run]):
        assert bench.unconfirmed_rival(order)["seed"] == 2
    assert bench.unconfirmed_rival([run, far]) is None
    worse = dict(close, main=3.998e9)
    assert bench.unconfirmed_rival([run, worse])["seed"] == 2
    assert bench.unconfirmed_rival([worse, run])["seed"] == 2


# Burst measurements

UI = 125e-12
STEP = 0.1e-12


def select_train(t, rises, width):
    """Pulses of vdd 0.7 V from each rise for width, with 2 ps linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip(np.minimum(t - rise + 1e-12, rise + width + 1e-12 - t) / 2e-12, 0, 1))
    return 0.7 * v


def test_open_time_of_a_known_pulse_train():
    print("open time of hps and hps_late")
    t = np.arange(0, 1e-9, STEP)
    rises = 0.1e-9 + UI * np.arange(6)
    hps = select_train(t, rises, 40e-12)
    late = select_train(t, rises + 30e-12, 40e-12)
    assert measure.open_time(t, [hps, late], 0.35, rises[2], rises[2] + UI) == pytest.approx(55e-12, abs=0.05e-12)
    assert measure.open_time(t, [hps], 0.35, rises[2], rises[2] + UI) == pytest.approx(85e-12, abs=0.05e-12)
    assert measure.open_time(t, [late, hps], 0.35, rises[2] - 10e-12, rises[2] + 20e-12) \
        == pytest.approx(10e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        measure.open_time(t, [hps, late], 0.35, 0.9e-9, 1.1e-9)
    with pytest.raises(ValueError):
        measure.open_time(t, [hps, late], 0.35, 0.5e-9, 0.5e-9)
    garbled = hps.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.open_time(t, [garbled, late], 0.35, rises[2], rises[2] + UI)


def preamble_waves(widths, delay=70e-12):
    """hps and hps_late for one burst of eight preamble bits, hps_late 20 ps behind hps."""
    t = np.arange(0, 2.5e-9, STEP)
    starts = 0.3e-9 + UI * np.arange(12)
    hps = select_train(t, starts[:8] + delay, 40e-12)
    late = np.zeros_like(t)
    for start, width in zip(starts[:8], widths):
        late = np.maximum(late, select_train(t, [start + delay + 20e-12], width))
    return t, hps, late, starts


def test_preamble_open_finds_the_narrowest_ui_in_either_order():
    print("preamble open time, worst UI first and last")
    widths = [45e-12] * 8
    t, hps, late, starts = preamble_waves(widths)
    opening = bench.preamble_open(t, hps, late, 0.35, starts, [(0, 12)], UI)
    assert opening == pytest.approx(np.full(8, 60e-12), abs=0.05e-12)
    for place in (0, 7):
        narrow = list(widths)
        narrow[place] = 100e-12
        t, hps, late, starts = preamble_waves(narrow)
        opening = bench.preamble_open(t, hps, late, 0.35, starts, [(0, 12)], UI)
        assert np.argmin(opening) == place
        assert opening.min() == pytest.approx(5e-12, abs=0.05e-12)


def test_preamble_open_refuses_a_missing_pulse_or_short_burst():
    print("preamble open time without hps")
    t, hps, late, starts = preamble_waves([45e-12] * 8)
    with pytest.raises(ValueError):
        bench.preamble_open(t, np.zeros_like(t), late, 0.35, starts, [(0, 12)], UI)
    with pytest.raises(ValueError):
        bench.preamble_open(t, hps, late, 0.35, starts, [(0, 6)], UI)
    t, hps, late, starts = preamble_waves([45e-12] * 8, delay=300e-12)
    with pytest.raises(ValueError):
        bench.preamble_open(t, hps, late, 0.35, starts, [(0, 12)], UI)


def test_widest_pulse_in_either_order():
    print("widest select pulse")
    t = np.arange(0, 1.5e-9, STEP)
    for widths in ((40e-12, 90e-12), (90e-12, 40e-12)):
        v = np.maximum(select_train(t, [0.2e-9], widths[0]), select_train(t, [0.6e-9], widths[1]))
        assert bench.widest(t, v, 0.35, [(0.1e-9, 1.0e-9)]) == pytest.approx(90e-12, abs=0.05e-12)
        assert bench.widest(t, v, 0.35, [(0.1e-9, 0.3e-9)]) == pytest.approx(widths[0], abs=0.05e-12)
    with pytest.raises(ValueError):
        bench.widest(t, v, 0.35, [(1.1e-9, 1.4e-9)])
    with pytest.raises(ValueError):
        bench.widest(t, np.zeros_like(t), 0.35, [(0.1e-9, 1.0e-9)])


def clock_trains(drop0=(), extra0=()):
    """ck0 and ck180 rising edges every 2 UI over two bursts of 16 bits, ck180 a UI after ck0."""
    starts = np.concatenate([1e-9 + UI * np.arange(16), 4e-9 + UI * np.arange(16)])
    ck0 = 0.9e-9 + 0.5 * UI + 2 * UI * np.arange(30)
    ck0 = np.sort(np.concatenate([np.delete(ck0, list(drop0)), list(extra0)]))
    ck180 = 0.9e-9 + 1.5 * UI + 2 * UI * np.arange(30)
    return ck0, ck180, starts, [(0, 16), (16, 32)]


def test_clock_edge_errors_count_a_lost_or_extra_edge_once():
    print("clock edge errors")
    ck0, ck180, starts, slices = clock_trains()
    assert bench.clock_edge_errors(ck0, ck180, starts, slices) == 0
    ck0, ck180, starts, slices = clock_trains(drop0=[5])
    assert bench.clock_edge_errors(ck0, ck180, starts, slices) == 1
    ck0, ck180, starts, slices = clock_trains(drop0=[5, 20])
    assert bench.clock_edge_errors(ck0, ck180, starts, slices) == 2
    ck0, ck180, starts, slices = clock_trains(extra0=[1.9e-9])
    assert bench.clock_edge_errors(ck0, ck180, starts, slices) == 1
    ck0, ck180, starts, slices = clock_trains(drop0=[1])
    assert bench.clock_edge_errors(ck0, ck180, starts, slices) == 1
    with pytest.raises(ValueError):
        bench.clock_edge_errors(ck0[:1], ck180[:0], starts, slices)


def burst_result(seed, wrong=0, edges=0, hps=60e-12, late=70e-12, opening=40e-12, compared=24):
    return {"seed": seed, "code": 500, "burst": {"wrong_bits": wrong, "clock_edge_errors": edges,
                                                 "hps_width": hps, "hps_late_width": late,
                                                 "path_open": opening, "bits_compared": compared}}


def test_burst_summary_takes_the_worst_seed_in_either_order():
    print("burst figures over the seeds")
    seeds = [burst_result(1, wrong=3, hps=92e-12, opening=10e-12, compared=20),
             burst_result(2, edges=5, late=215e-12)]
    for order in (seeds, seeds[::-1]):
        figures = bench.burst_summary(order)
        assert figures["burst_wrong_bits"] == 3
        assert figures["burst_clock_edge_errors"] == 5
        assert figures["burst_failing_seeds"] == 2
        assert figures["burst_hps_width_ps"] == pytest.approx(92)
        assert figures["burst_hps_late_width_ps"] == pytest.approx(215)
        assert figures["burst_path_open_ui"] == pytest.approx(0.08)
        assert figures["burst_bits_compared"] == 20
    assert bench.burst_summary([burst_result(1), burst_result(2)])["burst_failing_seeds"] == 0
    with pytest.raises(ValueError):
        bench.burst_summary([])
    with pytest.raises(ValueError):
        bench.burst_summary([{"seed": 1, "code": 500}])


def test_burst_figures_refuse_missing_waveforms():
    print("burst waveforms missing")
    t = np.arange(0, 1e-9, STEP)
    wave = {name: np.zeros_like(t) for name in bench.BURST_VECTORS if name != "hpl"}
    with pytest.raises(ValueError):
        bench.burst_figures(t, wave, bench.burst_plan(), 0.7)


def test_burst_lane_keeps_the_seed_draws(tmp_path):
    print("reduced lane of a seed")
    from sim import mismatch, spice
    _, cells = spice.signoff_inputs("tt")
    definitions, top, _ = bench.seed_netlist(cells, 3)
    reduced = bench.burst_lane(definitions, top)
    assert ".subckt reduced_lane dp dn vbn vbp rst rstb" in reduced
    assert "xdme ck0 wck vdd vss demux_m3_xlane_xdme_clock " in reduced
    assert ".subckt demux_m3_xlane_xdme_clock clk wck vdd vss params:" in reduced
    assert reduced.count("delvtrand=") > 5
    for instance in ("xgen", "xmo", "xck", "xsa", "xsb", "xse", "xdma", "xdmb", "xdiv", "xc2c"):
        assert f"_m3_xlane_{instance} " in reduced
    assert "xctle" not in reduced and "xrep" not in reduced and " demux_clock " not in reduced
    again = mismatch.instance_copies(cells + "\n" + bench.lane.lane_top(supplies=False), [top.replace(
        mismatch.instance_cell(top), "lane")], 3, bench.SIGMA, {"idac": "idac_m3", "ibias": "ibias_m3"})
    generator = bench.blocks.subckt_text(definitions, "hpsg_m3_xlane_xgen")
    assert generator == bench.blocks.subckt_text(again.definitions, "hpsg_m3_xlane_xgen")
    assert "delvtrand=" in generator
    plain = re.sub(r"^(\.subckt demux_m3\S*) (.*) params: ", r"\1 \2 ", definitions, flags=re.M)
    assert plain.count(" params:") < definitions.count(" params:")
    signoff = bench.burst_lane(plain, top)
    assert ".subckt demux_m3_xlane_xdme_clock clk wck vdd vss wire_cap=0.15f\n" in signoff
    with pytest.raises(ValueError):
        bench.burst_lane(definitions, "xlane a b lane_m9_xlane")
