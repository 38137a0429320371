"""IBIS receiver view and its measurements"""

import json
import pathlib
import shutil
import tomllib

import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel

from benches import ibis
from views import ibis_gen

VIEWS = pathlib.Path(__file__).resolve().parent.parent / "views"
IBS = VIEWS / ibis_gen.IBIS_FILE
RECORD = VIEWS / ibis_gen.RECORD_FILE
PIN_NAMES = ("padp(padp)", "padn(padn)")


@pytest.fixture(scope="module")
def committed():
    for path in (IBS, RECORD):
        assert path.exists(), f"{path} is missing; run make ibis"
    print(f"parsing {IBS.name} with pyibis-ami")
    model = IBISModel(str(IBS))
    with open(RECORD, "rb") as handle:
        record = tomllib.load(handle)
    return model, record, IBS.read_text()


# Committed view

def test_parser_reads_the_view_without_errors_or_warnings(committed):
    model, _, _ = committed
    assert model.ibis_parsing_errors == "Success!"
    assert model.model_dict["warnings"] == []


def test_pins_name_the_receiver_model(committed):
    model, record, _ = committed
    pins = model.comp_.pins
    assert sorted(pins) == sorted(PIN_NAMES)
    for name in PIN_NAMES:
        assert pins[name][0] == record["model"]["name"]
    assert model.get_pins_qualified(is_tx=False) == list(PIN_NAMES)


def test_receiver_model_type_and_c_comp_match_the_record(committed):
    model, record, _ = committed
    receiver = model.get_model(record["model"]["name"])
    assert receiver.mtype == record["model"]["model_type"] == "Input"
    assert receiver.ccomp == pytest.approx(record["model"]["c_comp"], rel=1e-5)


def test_c_comp_columns_follow_the_corners(committed):
    _, record, _ = committed
    corners = record["corners"]
    values = [corners[name]["c_comp"] for name in ("tt", "ss", "ff")]
    typ, low, high = record["model"]["c_comp"]
    assert typ == pytest.approx(corners["tt"]["c_comp"], rel=1e-5)
    assert low == pytest.approx(min(values), rel=1e-5)
    assert high == pytest.approx(max(values), rel=1e-5)


def test_termination_matches_the_record(committed):
    model, record, text = committed
    name = record["termination"]["model"]
    assert model.get_model(name).mtype == "Series"
    series = ibis_gen.read_keyword_columns(text, name, "R Series")
    assert series == pytest.approx(record["termination"]["r_series"], rel=1e-5)
    corners = record["corners"]
    assert series == pytest.approx([corners[corner]["r_diff"] for corner in ("tt", "ss", "ff")], rel=1e-5)
    assert ibis_gen.read_table(text, "[Series Pin Mapping]") == [["padp", "padn", name]]


def test_diff_pin_and_thresholds_match_the_record(committed):
    model, record, text = committed
    rows = ibis_gen.read_table(text, "[Diff Pin]")
    assert len(rows) == 1 and rows[0][:2] == ["padp", "padn"]
    assert ibis_gen.ibis_number(rows[0][2]) == pytest.approx(record["diff_pin"]["vdiff"])
    receiver = model.get_model(record["model"]["name"])._subDict
    assert receiver["vinl"] == pytest.approx(record["model"]["vinl"])
    assert receiver["vinh"] == pytest.approx(record["model"]["vinh"])
    assert receiver["vinh"] - receiver["vinl"] == pytest.approx(record["diff_pin"]["vdiff"])


def test_algorithmic_model_names_files_beside_the_view(committed):
    model, _, _ = committed
    receiver = model.get_model(model.mod)
    assert [(entry.os, entry.bits, entry.dll, entry.ami) for entry in receiver.ami_executables] == [
        ("linux", "64", ibis_gen.AMI_LIBRARY, ibis_gen.AMI_FILE)]
    assert model.dll_path == VIEWS / ibis_gen.AMI_LIBRARY


def test_parser_needs_neither_the_library_nor_the_ami_file(tmp_path):
    assert IBS.exists(), f"{IBS} is missing; run make ibis"
    shutil.copy(IBS, tmp_path / IBS.name)
    model = IBISModel(str(tmp_path / IBS.name))
    assert model.ibis_parsing_errors == "Success!"
    assert not (tmp_path / ibis_gen.AMI_LIBRARY).exists()


def test_committed_view_is_the_generator_output_of_its_record(committed):
    _, record, text = committed
    for corner in ("tt", "ss", "ff"):
        figures = record["corners"][corner]
        line = next(line for line in text.splitlines() if line.startswith(f"| {corner} "))
        assert f"{figures['c_comp'] * 1e15:.2f}fF" in line.replace(" fF", "fF")
        assert f"{figures['r_diff']:.2f} ohm" in line


# Bench measurements

def test_capacitance_of_a_known_admittance():
    frequency = np.geomspace(1e8, 4e9, 20)
    susceptance = 2 * np.pi * frequency * 200e-15
    assert ibis.capacitance(frequency, susceptance) == pytest.approx(np.full(20, 200e-15))


@pytest.mark.parametrize("frequency, susceptance", [
    ([1e9, 2e9], [1e-3]),
    ([1e9, np.nan], [1e-3, 2e-3]),
    ([2e9, 1e9], [1e-3, 2e-3]),
    ([0, 1e9], [0, 1e-3]),
    ([], []),
])
def test_capacitance_refuses_garbled_input(frequency, susceptance):
    with pytest.raises(ValueError):
        ibis.capacitance(frequency, susceptance)


def test_value_at_interpolates_and_refuses_points_outside():
    assert ibis.value_at([1e9, 3e9], [100e-15, 300e-15], 2e9) == pytest.approx(200e-15)
    with pytest.raises(ValueError):
        ibis.value_at([1e9, 3e9], [1, 2], 4e9)


def test_span_over_a_band():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert ibis.span(x, [5.0, 1.0, 7.0, -3.0], 1.0, 3.0) == (1.0, 7.0)
    with pytest.raises(ValueError):
        ibis.span(x, [1, 2, 3, 4], 0.5, 3.0)
    with pytest.raises(ValueError):
        ibis.span(x, [1, 2, 3, 4], 3.0, 2.0)


def test_larger_in_both_orders():
    assert ibis.larger(208e-15, 210e-15) == 210e-15
    assert ibis.larger(210e-15, 208e-15) == 210e-15
    with pytest.raises(ValueError):
        ibis.larger(float("nan"), 1.0)


def test_slope_resistance_of_a_resistor():
    voltage = np.linspace(-0.25, 0.25, 51)
    resistance, residual = ibis.slope_resistance(voltage, voltage / 115.0 + 1e-6)
    assert resistance == pytest.approx(115.0)
    assert residual < 1e-9


def test_slope_resistance_sees_a_bent_curve():
    voltage = np.linspace(-0.25, 0.25, 51)
    _, residual = ibis.slope_resistance(voltage, voltage / 100.0 + 0.01 * voltage ** 2)
    assert residual > 1e-3


@pytest.mark.parametrize("voltage, current", [
    ([-0.1, 0.0, 0.1], [1e-3, 0.0, -1e-3]),
    ([-0.1, 0.0, 0.1], [0.0, 0.0, 0.0]),
    ([-0.1, 0.1], [-1e-3, 1e-3]),
    ([-0.1, 0.0, 0.1], [-1e-3, np.nan, 1e-3]),
    ([-0.1, 0.0, 0.1], [-1e-3, 1e-3]),
])
def test_slope_resistance_refuses_garbled_input(voltage, current):
    with pytest.raises(ValueError):
        ibis.slope_resistance(voltage, current)


def sweep(current_of, low=-0.75, high=1.5, step=0.01):
    voltage = np.round(np.arange(low, high + step / 2, step), 9)
    return voltage, current_of(voltage)


def test_clamp_tables_keep_a_grounded_resistor_in_the_gnd_clamp():
    voltage, current = sweep(lambda v: v / 1e6)
    ground, power = ibis.clamp_tables(voltage, current, 0.7)
    assert ground[0] == pytest.approx((-0.75, -0.75e-6))
    assert ground[-1] == pytest.approx((0.75, 0.75e-6))
    assert len(ground) == 61
    assert [row[0] for row in power] == pytest.approx(list(np.arange(-0.75, 0.0001, 0.025)))
    assert max(abs(row[1]) for row in power) < 1e-15


def test_clamp_tables_put_a_diode_to_vdd_in_the_power_clamp():
    vdd = 0.7
    voltage, current = sweep(lambda v: np.where(v > 0.8, 1e-3 * (v - 0.8), 0.0))
    ground, power = ibis.clamp_tables(voltage, current, vdd)
    assert max(abs(row[1]) for row in ground) < 1e-15
    rows = {round(table_voltage, 6): value for table_voltage, value in power}
    # A table voltage of -0.5 V is a pad at 1.2 V, 0.4 V past the knee, with current into the pad
    assert rows[-0.5] == pytest.approx(0.4e-3)
    assert rows[0.0] == pytest.approx(0.0, abs=1e-15)


def test_clamp_tables_refuse_a_short_or_garbled_sweep():
    voltage, current = sweep(lambda v: v / 1e6, high=1.2)
    with pytest.raises(ValueError):
        ibis.clamp_tables(voltage, current, 0.7)
    voltage, current = sweep(lambda v: v / 1e6)
    current[10] = np.nan
    with pytest.raises(ValueError):
        ibis.clamp_tables(voltage, current, 0.7)
    with pytest.raises(ValueError):
        ibis.clamp_tables(voltage[::-1], current[::-1], 0.7)


def test_largest_leakage_in_a_range():
    voltage = np.array([-0.5, 0.0, 0.5, 1.0])
    assert ibis.largest_leakage(voltage, [-3e-9, 1e-12, -2e-12, 4e-9], 0.0, 0.7) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        ibis.largest_leakage(voltage, [0, 0, 0, 0], 2.0, 3.0)


# Generator

def synthetic_runs(c_comp, r_diff=(100.0, 115.0, 85.0), gain=(0.81, 0.89, 0.78)):
    corners = {}
    for index, (name, vdd, temp) in enumerate((("tt", 0.7, 25), ("ss", 0.665, 105), ("ff", 0.735, 0))):
        voltage, current = sweep(lambda v: 1e-10 * np.sinh(4 * (v - 0.3)))
        corners[name] = {
            "corner": name, "vdd": vdd, "temp": temp, "c_comp": c_comp[index],
            "c_comp_padp": c_comp[index], "c_comp_padn": c_comp[index],
            "c_comp_band": [0.99 * c_comp[index], c_comp[index]], "r_diff": r_diff[index],
            "pad_resistance_nyquist": r_diff[index] / 2, "common_mode_low": 600.0, "common_mode_nyquist": 26.0,
            "ctle_gain_low": gain[index], "leakage_operating": 4e-11, "leakage_sweep": 1.5e-9,
            "sweep": {"v": voltage.tolist(), "ipadp": current.tolist(), "ipadn": current.tolist()},
        }
    return {"bench": "benches/ibis.py", "band": [1e8, 4e9], "nyquist": 4e9, "pad_common_mode_drop": 0.25,
            "corners": corners}


@pytest.mark.parametrize("c_comp", [(208e-15, 238e-15, 178e-15), (208e-15, 178e-15, 238e-15)])
def test_generator_columns_in_both_orders(c_comp):
    values = ibis_gen.model_values(synthetic_runs(c_comp))
    assert values["c_comp"] == pytest.approx([208e-15, 178e-15, 238e-15])
    assert values["r_series"] == pytest.approx([100.0, 115.0, 85.0])
    assert values["temperature_range"] == [25, 105, 0]
    assert values["voltage_range"] == [0.7, 0.665, 0.735]


def test_generator_refers_the_sampler_offset_by_the_lowest_gain():
    values = ibis_gen.model_values(synthetic_runs((2e-13, 2e-13, 2e-13), gain=(0.5, 1.0, 2.0)))
    assert values["vdiff"] == pytest.approx(0.026)
    assert values["vinh"] - values["vinl"] == pytest.approx(0.026)
    assert (values["vinh"] + values["vinl"]) / 2 == pytest.approx(0.45)


def test_generated_synthetic_view_parses(tmp_path):
    runs = synthetic_runs((208e-15, 238e-15, 178e-15))
    values = ibis_gen.model_values(runs)
    path = tmp_path / ibis_gen.IBIS_FILE
    path.write_text(ibis_gen.ibis_text(values, runs))
    model = IBISModel(str(path))
    assert model.get_model(ibis_gen.RECEIVER_MODEL).ccomp == pytest.approx([208e-15, 178e-15, 238e-15], rel=1e-5)
    assert ibis_gen.read_keyword_columns(path.read_text(), ibis_gen.TERMINATION_MODEL, "R Series") == [100, 115, 85]
    assert all(len(line) <= 80 for line in path.read_text().splitlines())


def test_generator_refuses_missing_or_garbled_runs(tmp_path):
    path = tmp_path / "runs.json"
    with pytest.raises(ibis_gen.GeneratorError):
        ibis_gen.load_runs(path)
    path.write_text("{not json")
    with pytest.raises(ibis_gen.GeneratorError):
        ibis_gen.load_runs(path)
    runs = synthetic_runs((2e-13, 2e-13, 2e-13))
    del runs["corners"]["ss"]
    path.write_text(json.dumps(runs))
    with pytest.raises(ibis_gen.GeneratorError):
        ibis_gen.load_runs(path)
    runs = synthetic_runs((2e-13, 2e-13, 2e-13))
    del runs["corners"]["ff"]["r_diff"]
    path.write_text(json.dumps(runs))
    with pytest.raises(ibis_gen.GeneratorError):
        ibis_gen.load_runs(path)


def test_generator_refuses_pads_that_disagree():
    runs = synthetic_runs((2e-13, 2e-13, 2e-13))
    sweep_ff = runs["corners"]["ff"]["sweep"]
    sweep_ff["ipadn"] = [2 * value for value in sweep_ff["ipadn"]]
    with pytest.raises(ibis_gen.GeneratorError):
        ibis_gen.model_values(runs)


# View readers

def test_ibis_number_with_scale_and_unit():
    assert ibis_gen.ibis_number("16mV") == pytest.approx(0.016)
    assert ibis_gen.ibis_number("208.2fF") == pytest.approx(208.2e-15)
    assert ibis_gen.ibis_number("-1.5e-3") == pytest.approx(-1.5e-3)
    assert ibis_gen.ibis_number("85") == 85.0
    for text in ("", "ohm", "1.2.3", "NA"):
        with pytest.raises(ValueError):
            ibis_gen.ibis_number(text)


VIEW = """[IBIS Ver] 7.0
[Model] one
Model_type Series
[R Series] 100 115 85 | comment
[Model] two
Model_type Series
[R Series] 50 NA
[End]
"""


def test_read_keyword_columns_reads_its_own_model():
    assert ibis_gen.read_keyword_columns(VIEW, "one", "R Series") == [100, 115, 85]
    with pytest.raises(ValueError):
        ibis_gen.read_keyword_columns(VIEW, "two", "R Series")
    with pytest.raises(ValueError):
        ibis_gen.read_keyword_columns(VIEW, "three", "R Series")
    with pytest.raises(ValueError):
        ibis_gen.read_keyword_columns(VIEW, "one", "L Series")


def test_read_table_stops_at_the_next_keyword():
    text = "[Diff Pin] inv_pin vdiff\n| note\npadp padn 16mV 0ns NA NA\n[Model] x\n"
    assert ibis_gen.read_table(text, "[Diff Pin]") == [["padp", "padn", "16mV", "0ns", "NA", "NA"]]
    with pytest.raises(ValueError):
        ibis_gen.read_table(text, "[Series Pin Mapping]")


# Bench exit status

def test_bench_exits_non_zero_when_a_run_fails(monkeypatch, tmp_path, capsys):
    def failing_run(deck, folder, name="run", timeout=None):
        raise ibis.spice.SpiceError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(ibis.spice, "run", failing_run)
    monkeypatch.setattr("sys.argv", ["ibis.py", "--corners", "tt", "--folder", str(tmp_path)])
    assert ibis.main() == 1
    assert "ibis bench: FAIL" in capsys.readouterr().out
    assert not (tmp_path / "ibis_runs.json").exists()


def test_bench_refuses_an_unknown_corner(monkeypatch, tmp_path):
    monkeypatch.setattr("sys.argv", ["ibis.py", "--corners", "nocorner", "--folder", str(tmp_path)])
    assert ibis.main() == 2
