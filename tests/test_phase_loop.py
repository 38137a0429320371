"""Model votes, vote offsets case file and the phase training runner"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import bringup, logic, phase_loop  # noqa: E402
from model import votes  # noqa: E402

UI = votes.UI


def square_wave(bits, delay, ui=UI, step=0.5e-12):
    """A waveform of +-1 V with straight ramps a fifth of a UI long around each boundary."""
    t = np.arange(0, (len(bits) + 2) * ui, step)
    levels = 2 * np.asarray(bits, dtype=float) - 1
    centres = delay + ui * (np.arange(len(bits)) + 0.5)
    return t, np.interp(t, centres, levels), centres


# Votes

def test_runs_of_counts_each_run():
    print("votes: the run that ends with each bit")
    assert votes.runs_of([1, 0, 0, 0, 1, 1, 0]) == [1, 1, 2, 3, 1, 2, 1]


def test_offsets_on_a_known_waveform():
    print("votes: a boundary crossing at the bit edge lies spacing minus half a UI after the sample")
    bits = [1, 0, 1, 1, 0, 0, 0, 1]
    delay = 20e-12
    t, v, centres = square_wave(bits, delay)
    starts = centres - UI / 2
    samples = centres + 3e-12
    found = votes.boundaries(t, v, samples, starts, [bits], spacing=UI / 2, threshold=0.0)
    offsets = np.array(found.offsets[0])
    differs = [index for index in range(len(bits) - 1) if bits[index] != bits[index + 1]]
    assert np.all(np.isnan(np.delete(offsets, differs)))
    assert np.allclose(offsets[differs], -3e-12, atol=0.05e-12)
    assert found.runs[0] == votes.runs_of(bits)

    # only the boundaries after one-bit runs are voted on
    assert found.counted().size == 2


def test_balance_point_of_linear_trim():
    print("votes: offsets of +1.2 ps balance two codes above the mid code on 0.6 ps a code")
    delays = votes.linear_trim(0.6e-12)
    point = votes.balance_point(np.full(10, 1.2e-12), delays)
    assert point == pytest.approx(18.0, abs=0.05)
    expected = votes.balance(np.full(10, 1.2e-12), delays)
    assert expected[0] == pytest.approx(-1) and expected[-1] == pytest.approx(1)


def test_balance_point_rejects_falling_trim():
    with pytest.raises(ValueError):
        votes.balance_point(np.zeros(3), -votes.linear_trim(0.6e-12))


# Case file and testbench files

def test_case_file_reads():
    print("phase loop: the committed vote offsets read back with counted boundaries")
    found = phase_loop.load_case()
    assert len(found.bits) == 2
    assert all(len(bits) == 64 for bits in found.bits)
    assert found.spacing == pytest.approx(UI / 2)
    counted = found.counted()
    assert counted.size > 20
    assert np.all(np.abs(counted) < UI / 4)


def test_pattern_and_trim_files(tmp_path):
    found = votes.Boundaries(bits=[[1, 0, 1, 1]], offsets=[[1.5e-12, -2e-12, np.nan, np.nan]],
                             runs=[[1, 1, 1, 2]], spacing=UI / 2, threshold=0.0)
    phase_loop.write_pattern(tmp_path / "pattern.txt", found)
    assert (tmp_path / "pattern.txt").read_text().split() == \
        ["1", "4", "1", "1500", "0", "-2000", "1", "0", "1", "0"]
    phase_loop.write_trim(tmp_path / "trim.txt", votes.linear_trim(0.6e-12))
    delays = [int(value) for value in (tmp_path / "trim.txt").read_text().split()]
    assert delays[:3] == [0, 600, 1200] and len(delays) == 32
    with pytest.raises(ValueError):
        phase_loop.write_trim(tmp_path / "short.txt", np.zeros(8))


def test_trim_control_word():
    assert phase_loop.trim_control(4, override=True) == 0x24
    assert phase_loop.trim_control(31, hold=True) == 0x5f


def test_phase_lines_parsed():
    text = "phase 0 1848.010 30 253 3\nphase 1 2092.010 29 252 5\ndump 5000.000\n"
    text += "".join(f"register {address} 0\n" for address in range(32)) + "end 5000.1\n"
    run = bringup.parse_log(text)
    assert [(window.trim, window.late, window.early) for window in run["trims"]] == [(30, 253, 3), (29, 252, 5)]


def test_long_runs_pattern_balanced():
    print("logic bench: the long-runs pattern has few one-bit runs, balanced on each sampler")
    found = logic.long_runs_pattern()
    for bits, offsets in zip(found.bits, found.offsets):
        for parity in (0, 1):
            chosen = [offsets[index] for index in range(parity, len(bits) - 1, 2)
                      if bits[index] != bits[index + 1] and (index == 0 or bits[index - 1] != bits[index])]
            assert abs(sum(np.sign(chosen))) == 0
    assert found.counted().size < sum(len(bits) for bits in found.bits) / 8


def test_training_converges(tmp_path):
    print("phase loop: the RTL trains the trim from 0 to the balance of the committed offsets")
    found = phase_loop.load_case()
    delays = votes.linear_trim(phase_loop.LINEAR_STEP)
    final, trace = phase_loop.train_trim(found, delays, tmp_path, start=0, windows=24)
    assert trace[0] == 0 and len(trace) == 25
    assert abs(final - votes.balance_point(found.counted(), delays)) <= 2
