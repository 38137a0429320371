"""Doubled wire-load table"""

import pytest

from benches import wire_loads

LANE = """lane: corner tt
code = {code}
trim = 16
sampling_edge_mean_ui = 0.01
sampling_edge_spread_ui = 0.04
centring_ui = {centring}
errors_after_fourth = 0
bits_compared = 127
eye_height_mv = 300
clock_path_delay_ui = 0.5
clock_path_spread_ui = 0.13
main_ring_gap_ghz = {frequency}
lane_cpu_minutes = 28
"""


def write(tmp_path, name, **values):
    path = tmp_path / name
    path.write_text(LANE.format(**values))
    return path


def test_moves_are_doubled_minus_standard(tmp_path):
    standard = wire_loads.read_figures(write(tmp_path, "a", code=669, centring=0.07, frequency=4.0))
    doubled = wire_loads.read_figures(write(tmp_path, "b", code=705, centring=0.05, frequency=3.996))
    change = wire_loads.moves(standard, doubled)
    assert change["code_move"] == 36
    assert change["frequency_move_pct"] == pytest.approx(-0.1)
    assert change["centring_move_ui"] == pytest.approx(-0.02)
    reverse = wire_loads.moves(doubled, standard)
    assert reverse["code_move"] == -36
    assert reverse["centring_move_ui"] == pytest.approx(0.02)


def test_table_names_both_runs(tmp_path):
    figures = wire_loads.read_figures(write(tmp_path, "a", code=669, centring=0.07, frequency=4.0))
    text = wire_loads.table({"tt": (figures, figures, figures)}, "run one", "run two", "run three")
    assert "run one" in text and "run two" in text and "run three" in text
    assert "| Code found | 669 | 669 | 669 |" in text
    assert "| Phase trim | 16 | 16 | 16 |" in text


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "short"
    path.write_text("code = 669\ncentring_ui = 0.07\n")
    with pytest.raises(ValueError, match="main_ring_gap_ghz"):
        wire_loads.read_figures(path)


def test_garbled_figure_fails(tmp_path):
    path = write(tmp_path, "a", code="six", centring=0.07, frequency=4.0)
    with pytest.raises(ValueError, match="code"):
        wire_loads.read_figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_loads.read_figures(tmp_path / "absent")
