"""Newton start from a neighbouring code"""

import pytest

from sim import spice


def fake_deck(code, start):
    return f"* code {code}\n{start or ''}\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_first_run_needs_no_neighbour(monkeypatch, tmp_path):
    print("neighbour start: a deck that runs needs no neighbour")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": "log")
    assert spice.run_from_neighbour(fake_deck, 423, tmp_path) == ("log", None)


def test_failed_run_starts_from_the_nearest_converging_code(monkeypatch, tmp_path):
    print("neighbour start: a failed run starts from the nearest code whose operating point converges")
    runs = []

    def run(deck, folder, name="run"):
        runs.append(deck)
        if ".nodeset" not in deck:
            raise spice.SpiceError("timestep too small")
        return "log"

    def operating_point(body, folder, name="op"):
        if "code 422" in body:
            raise spice.SpiceError("no convergence")
        assert ".control" not in body
        return {"a": 0.25, "b": 0.5}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "operating_point", operating_point)
    log, other = spice.run_from_neighbour(fake_deck, 423, tmp_path)
    assert (log, other) == ("log", 424)
    assert ".nodeset v(a)=0.25 v(b)=0.5" in runs[-1] and "* code 423" in runs[-1]


def test_no_converging_neighbour_fails(monkeypatch, tmp_path):
    print("neighbour start: no converging neighbour is a failure")

    def fail(*args, **kwargs):
        raise spice.SpiceError("no convergence")

    monkeypatch.setattr(spice, "run", fail)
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
