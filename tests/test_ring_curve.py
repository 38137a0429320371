"""Ring curve case file and the logic bench's step"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import logic, ring_curve  # noqa: E402
from model.ring import RingCurve  # noqa: E402

COMMAND = "python3 benches/ring_curve.py --corner tt --folder runs/curve"


def exponential(step=0.0008, at=460):
    """Replica frequencies rising by a fixed fraction a code, 4 GHz at one code."""
    return {code: 4e9 * (1 + step) ** (code - at) for code in ring_curve.CODES}


def test_case_file_reads_back(tmp_path):
    print("ring curve: the case file reads back as the curve it was written from")
    text, nearest, step = ring_curve.case_text("tt", COMMAND, "abc1234", exponential())
    path = tmp_path / "ring_curve_tt.toml"
    path.write_text(text)
    curve = RingCurve.from_file(path)
    assert nearest == 460 and curve.nearest_code(4e9) == 460
    assert step == pytest.approx(0.08, abs=0.002)
    assert float(curve.frequency(1023)) == pytest.approx(4e9 * 1.0008 ** 563, rel=1e-5)


def test_case_file_names_its_run():
    print("ring curve: the header says it is generated, by which command and from which run")
    text, _, _ = ring_curve.case_text("tt", COMMAND, "abc1234", exponential())
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert "Generated" in header[0] and COMMAND in header[1]
    assert any("schematic" in line and "tt" in line and "abc1234" in line for line in header)


@pytest.mark.parametrize("change", [{460: 3.9e9}, {128: float("nan")}, {1023: 1e9}])
def test_curve_that_does_not_rise_fails(change):
    print(f"ring curve: a replica curve edited at {list(change)} is refused")
    found = exponential()
    found.update(change)
    with pytest.raises(ValueError):
        ring_curve.case_text("tt", COMMAND, "abc1234", found)


def test_step_of_the_curve():
    print("logic bench: the step above the code nearest 4 GHz")
    table = 4e9 * 1.0008 ** (np.arange(1024) - 460)
    assert logic.curve_step(table) == pytest.approx(0.0008)
    assert logic.curve_step(table * 1.002) == pytest.approx(0.0008)
    coarse = 4e9 * 1.002 ** (np.arange(1024) - 460)
    assert logic.curve_step(coarse) == pytest.approx(0.002)


def test_step_of_a_curve_that_falls_or_ends_fails():
    print("logic bench: no step at a falling curve or at the top code")
    falling = 4e9 * 0.999 ** (np.arange(1024) - 460)
    with pytest.raises(ValueError):
        logic.curve_step(falling)
    with pytest.raises(ValueError):
        logic.curve_step(np.linspace(3e9, 4e9, 1024))
