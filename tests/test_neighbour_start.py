"""Newton start from a neighbouring code"""

import pytest

from sim import spice


def fake_deck(code, start):
    return f"* code {code}\n{start or ''}\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_first_run_needs_no_neighbour(monkeypatch, tmp_path):
    print("neighbour start: a deck that runs needs no neighbour")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": "log")
    assert spice.run_from_neighbour(fake_deck, 423, tmp_path) == ("log", None)


# ngspice 45's own lines, from tiny decks with no real operating point
OPERATING_POINT_LOG = """Transient solution failed -
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "n"
tran simulation(s) aborted
"""
FIRST_POINT_LOG = """doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "n"
tran simulation(s) aborted
"""
LATE_STEP_LOG = """doAnalyses: TRAN:  Timestep too small; time = 7.28603e-12, timestep = 2.10071e-25: trouble with node "n"
tran simulation(s) aborted
"""
STEPPED_THEN_LATE_LOG = """DC solution failed -
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
""" + LATE_STEP_LOG


def failing_run(first_log, runs):
    """A stand-in for spice.run whose run from scratch fails with the given log."""

    def run(deck, folder, name="run"):
        runs.append(deck)
        if ".nodeset" not in deck:
            (folder / f"{name}.log").write_text(first_log)
            raise spice.SpiceError(f"ngspice reported a failure in {folder / (name + '.log')}")
        return "log"

    return run


def neighbour_point(body, folder, name="op"):
    if "code 422" in body:
        raise spice.SpiceError("no convergence")
    assert ".control" not in body
    return {"a": 0.25, "b": 0.5}


@pytest.mark.parametrize("first_log", [OPERATING_POINT_LOG, FIRST_POINT_LOG])
def test_failed_start_runs_from_the_nearest_converging_code(monkeypatch, tmp_path, capsys, first_log):
    print("neighbour start: a failed operating point or first time point starts from the nearest "
          "code whose operating point converges")
    runs = []
    monkeypatch.setattr(spice, "run", failing_run(first_log, runs))
    monkeypatch.setattr(spice, "operating_point", neighbour_point)
    log, other = spice.run_from_neighbour(fake_deck, 423, tmp_path)
    assert (log, other) == ("log", 424)
    assert ".nodeset v(a)=0.25 v(b)=0.5" in runs[-1] and "* code 423" in runs[-1]
    shown = capsys.readouterr().out
    assert "code 423: the operating point failed from scratch" in shown
    assert "initial timepoint" in shown or "Transient op failed" in shown


@pytest.mark.parametrize("first_log", [LATE_STEP_LOG, STEPPED_THEN_LATE_LOG, "Error: unknown subckt idac\n"])
def test_other_failures_are_raised_unchanged(monkeypatch, tmp_path, capsys, first_log):
    print("neighbour start: a failure after the first time point, or of another kind, is not retried")
    runs = []
    monkeypatch.setattr(spice, "run", failing_run(first_log, runs))

    def no_operating_point(*args, **kwargs):
        raise AssertionError("no neighbour should be run")

    monkeypatch.setattr(spice, "operating_point", no_operating_point)
    with pytest.raises(spice.SpiceError, match="ngspice reported a failure in") as raised:
        spice.run_from_neighbour(fake_deck, 423, tmp_path)
    assert len(runs) == 1 and "failed from scratch" not in capsys.readouterr().out
    assert str(raised.value) == f"ngspice reported a failure in {tmp_path / 'run.log'}"


def test_failure_without_a_log_is_raised_unchanged(monkeypatch, tmp_path):
    print("neighbour start: a failure that left no log is not retried")

    def run(deck, folder, name="run"):
        raise spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="ngspice exited 1"):
        spice.run_from_neighbour(fake_deck, 423, tmp_path)


def test_start_failure_lines():
    print("neighbour start: the failed start is found in ngspice's own lines, and only there")
    assert spice.start_failure(OPERATING_POINT_LOG) == "Transient op failed, timestep too small"
    assert spice.start_failure(FIRST_POINT_LOG).startswith("Timestep too small; initial timepoint")
    assert spice.start_failure(LATE_STEP_LOG) is None
    assert spice.start_failure(STEPPED_THEN_LATE_LOG) is None
    assert spice.start_failure("") is None


def test_no_converging_neighbour_fails(monkeypatch, tmp_path):
    print("neighbour start: no converging neighbour is a failure")

    def fail(*args, **kwargs):
        raise spice.SpiceError("no convergence")

    monkeypatch.setattr(spice, "run", failing_run(OPERATING_POINT_LOG, []))
    monkeypatch.setattr(spice, "operating_point", fail)
    with pytest.raises(spice.SpiceError, match="within two codes"):
        spice.run_from_neighbour(fake_deck, 0, tmp_path)


def test_node_cards_eight_to_a_line():
    print("neighbour start: nodeset cards")
    text = spice.node_cards(".nodeset", {f"n{k}": 0.1 * k for k in range(9)})
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert lines[1] == ".nodeset v(n8)=0.8"



def test_node_cards_to_a_given_precision():
    print("neighbour start: node cards at 6 digits by default and at 12 when asked")
    values = {"a": 0.123456789012, "b": -0.5}
    assert spice.node_cards(".ic", values) == ".ic v(a)=0.123457 v(b)=-0.5\n"
    assert spice.node_cards(".ic", values, digits=12) == ".ic v(a)=0.123456789012 v(b)=-0.5\n"


@pytest.mark.parametrize("digits", [0, 18, 6.0, "12", True])
def test_node_cards_refuse_a_bad_precision(digits):
    print(f"neighbour start: node cards refuse {digits!r} digits")
    with pytest.raises(ValueError):
        spice.node_cards(".ic", {"a": 0.1}, digits=digits)
