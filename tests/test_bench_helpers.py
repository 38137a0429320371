"""Unit bench decks built on the shared stimulus"""

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import demux_bench, realign, sampler_bench  # noqa: E402
from sim import spice  # noqa: E402

PS = 1e-12
SOURCE = re.compile(r"^(v\w+) \S+ 0 pwl\((.*)\)\s*$", re.I | re.M)


def sources(deck):
    """Every PWL source of a deck as times in seconds and levels as written."""
    found = {}
    for name, body in SOURCE.findall(deck):
        fields = body.split()
        if len(fields) % 2:
            raise ValueError(f"{name}: odd number of PWL fields")
        times = np.array([float(field[:-1]) * PS if field.endswith("p") else float(field)
                          for field in fields[0::2]])
        found[name.lower()] = (times, fields[1::2])
    return found


def rising_at(times, levels, high):
    """Centres of the ramps that end at the high level."""
    return [(times[index] + times[index - 1]) / 2 for index in range(1, len(levels))
            if levels[index] == high and levels[index - 1] != high]


def check_increasing(found):
    for name, (times, _) in found.items():
        assert times[0] == 0 and np.all(np.diff(times) > 0), f"{name}: PWL times must rise from 0"


def test_sampler_deck_clocks():
    text, _, _ = sampler_bench.deck("tt")
    found = sources(text)
    print(f"bench decks: sampler has {len(found)} PWL sources")
    check_increasing(found)
    ck0 = rising_at(*found["vsrc0"], "{vdd*1}")
    ck180 = rising_at(*found["vsrc180"], "{vdd*1}")
    assert np.allclose(ck0[:3], (200 + 250 * np.arange(3)) * PS, atol=1e-16), ck0
    assert np.allclose(ck180[:3], (325 + 250 * np.arange(3)) * PS, atol=1e-16), ck180


@pytest.mark.parametrize("shift", [-60 * PS, 0.0, 60 * PS])
def test_demux_deck_word_clock_shift(shift):
    text = demux_bench.deck("tt", 18, shift)
    found = sources(text)
    print(f"bench decks: demux with wck moved {shift / PS:+.0f} ps")
    check_increasing(found)
    ck0 = rising_at(*found["vsrc0"], "{vdd*1}")
    word = rising_at(*found["vsrcw0"], "{vdd*1}")
    assert np.allclose(np.array(word) - np.array(ck0), shift, atol=1e-16)
    assert len(ck0) == 19


def test_realign_deck_data():
    bits, times = realign.burst(realign.BURST_START, 8)
    text = realign.deck("tt", 695, times, bits, 4e-9)
    found = sources(text)
    print(f"bench decks: realign data of {len(bits)} bits")
    check_increasing(found)
    vdd = spice.corners()["tt"]["vdd"]
    data, inverse = found["vdata"], found["vdatab"]
    first_rise = rising_at(data[0], [float(level) for level in data[1]], vdd)[0]
    assert first_rise == pytest.approx(realign.BURST_START, abs=1e-16)
    assert float(data[1][0]) == 0 and float(inverse[1][0]) == pytest.approx(vdd)


def test_run_or_sparse_reruns_only_a_failed_operating_point(tmp_path, monkeypatch):
    from sim import spice
    calls = []

    def fake_run(deck, folder, name="run", timeout=None):
        calls.append(deck)
        if deck == "klu":
            (tmp_path / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spice.SpiceError("ngspice exited 1")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    decks = {".options klu": "klu", spice.SPARSE: "sparse"}
    assert spice.run_or_sparse(decks.get, ".options klu", tmp_path, "front", "test") == "done"
    assert calls == ["klu", "sparse"]


def test_run_or_sparse_passes_on_any_other_failure(tmp_path, monkeypatch):
    from sim import spice

    def fake_run(deck, folder, name="run", timeout=None):
        (tmp_path / f"{name}.log").write_text("Error: no such model nokit\n")
        raise spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError):
        spice.run_or_sparse(lambda solver: "deck", ".options klu", tmp_path, "front", "test")
