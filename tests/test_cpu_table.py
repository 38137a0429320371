"""CPU table of a sign-off folder"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import cpu_table  # noqa: E402


def write_log(folder, relative, text, name="run.log"):
    path = folder / relative / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def signoff_folder(tmp_path):
    write_log(tmp_path, "spec/lane/tt", "lane: start\ncpu_minutes = 3.0\nlane: more\ncpu_minutes = 12.5\n",
              "command.log")
    write_log(tmp_path, "spec/lane/ss", "cpu_minutes = 7.25\n")
    write_log(tmp_path, "spec/logic", "logic: 22 cases\ncpu_minutes = 1.5\n")
    write_log(tmp_path, "spec/channel/ff", "loss_4ghz_db = 8.0\n")
    write_log(tmp_path, "faults/circuit_ctle/run/spec/ctle/ss", "cpu_minutes = 0.01\n")
    return tmp_path


def test_last_figure_of_a_log_counts():
    assert cpu_table.log_minutes("cpu_minutes = 1\nx\ncpu_minutes = 2.5\n") == 2.5
    assert cpu_table.log_minutes("lane_cpu_minutes = 4\n") is None


def test_negative_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        cpu_table.log_minutes("cpu_minutes = -1\n")
    with pytest.raises(ValueError):
        cpu_table.log_minutes("cpu_minutes = 1.2.3\n")


def test_labels_of_spec_and_fault_runs():
    assert cpu_table.run_label(pathlib.Path("spec/lane/ss/run.log")) == ("spec", "lane", "ss")
    assert cpu_table.run_label(pathlib.Path("spec/flow/run.log")) == ("spec", "flow", "-")
    assert cpu_table.run_label(pathlib.Path("faults/f1/spec/model/ff/run.log")) == ("fault f1", "model", "ff")
    assert cpu_table.run_label(pathlib.Path("faults/f2/run/spec/flow/tt/command.log")) == ("fault f2", "flow", "tt")
    assert cpu_table.run_label(pathlib.Path("other/lane/tt/run.log")) is None


def test_totals_by_part_and_missing_figures(tmp_path):
    rows = cpu_table.collect(signoff_folder(tmp_path))
    summed, missing = cpu_table.totals(rows)
    assert summed["spec"] == pytest.approx(12.5 + 7.25 + 1.5)
    assert summed["faults"] == pytest.approx(0.01)
    assert missing == {"spec": 1}


def test_table_names_a_run_without_figure(tmp_path):
    lines = cpu_table.table(cpu_table.collect(signoff_folder(tmp_path)))
    assert any("| spec | channel | ff | not printed" in line for line in lines)
    assert "| spec | lane | tt | 12.5 |" in lines


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_table.collect(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        cpu_table.collect(tmp_path)


def test_command_line_fails_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "sim" / "cpu_table.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no spec folder" in done.stderr
