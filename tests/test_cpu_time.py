"""CPU time of a deck's own run"""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import cpu_time  # noqa: E402

TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(pid, name, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 8
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_proc(tmp_path, processes):
    for pid, (name, parent, user, system) in processes.items():
        folder = tmp_path / str(pid)
        folder.mkdir()
        (folder / "stat").write_text(stat_line(pid, name, parent, user, system))
    return tmp_path


def test_parse_reads_user_and_system_time():
    name, parent, seconds = cpu_time.parse_stat(stat_line(7, "ngspice", 3, 3 * TICKS, 2 * TICKS))
    assert (name, parent) == ("ngspice", 3)
    assert seconds == pytest.approx(5.0)


def test_name_with_spaces_and_brackets():
    name, parent, seconds = cpu_time.parse_stat(stat_line(9, "a (b) c", 4, TICKS, 0))
    assert (name, parent, seconds) == ("a (b) c", 4, pytest.approx(1.0))


def test_finds_the_simulator_through_a_shell(tmp_path):
    proc = fake_proc(tmp_path, {30: ("python3", 20, 1, 1), 20: ("sh", 10, 0, 0),
                                10: ("ngspice", 1, 60 * TICKS, 30 * TICKS), 1: ("init", 0, 0, 0)})
    assert cpu_time.simulator_seconds(30, proc) == pytest.approx(90.0)


def test_nearest_simulator_counts_not_a_later_one(tmp_path):
    proc = fake_proc(tmp_path, {30: ("ngspice", 20, 2 * TICKS, 0), 20: ("ngspice", 1, 9 * TICKS, 0)})
    assert cpu_time.simulator_seconds(30, proc) == pytest.approx(2.0)


def test_no_simulator_fails(tmp_path):
    proc = fake_proc(tmp_path, {30: ("python3", 20, 0, 0), 20: ("sh", 10, 0, 0), 10: ("bash", 5, 0, 0),
                                5: ("sshd", 1, 0, 0), 1: ("init", 0, 0, 0)})
    with pytest.raises(LookupError):
        cpu_time.simulator_seconds(30, proc)


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        cpu_time.parse_stat("12 ngspice S 1")


def test_missing_process_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_time.simulator_seconds(99, tmp_path)


def test_deck_prints_its_cpu(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("CPU of a run\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n"
                    f"shell {sys.executable} {ROOT / 'sim' / 'cpu_time.py'}\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    lines = [line for line in log.splitlines() if line.startswith("cpu_minutes = ")]
    assert len(lines) == 1
    assert 0 <= float(lines[0].split("=")[1]) < 1


def test_process_minutes_counts_a_waited_child():
    before = cpu_time.process_minutes()
    subprocess.run([sys.executable, "-c", "import time\nstart = time.process_time()\n"
                    "while time.process_time() - start < 0.6: pass"], check=True)
    assert cpu_time.process_minutes() - before >= 0.5 / 60
