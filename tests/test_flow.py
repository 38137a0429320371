"""Flow bench report parsers"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

UNITS = """\
 time 1{unit}
 capacitance 1fF
 resistance 1kohm
"""

TIMING = UNITS + """\
worst slack max {setup}
worst slack min {hold}
Design area 1498 um^2 43% utilization.
Cell type report:                       Count       Area
  Fill cell                              2210     120.42
  Tap cell                                380       8.31
  Tie cell                                  1       0.04
  Buffer                                  650      48.10
  Inverter                               1300      57.20
  Sequential cell                        1153     437.08
  Multi-Input combinational cell         5400     585.00
  Total                                 11094    1256.15
"""

DERATES = """\
current_design rx_logic
create_clock -name refclk -period 2000.0000 [get_ports {refclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# Route violations

def test_route_violations_takes_last_iteration():
    print("route: last iteration's count")
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=6)) == 6


def test_route_violations_without_count_fails():
    print("route: no count")
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_violations_cut_short_fails():
    print("route: log ends before routing completes")
    text = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# Slack and units

def test_slack_in_picoseconds_reads_as_nanoseconds():
    print("slack: ps report")
    report = TIMING.format(unit="ps", setup="-123.4000", hold="15.0000")
    assert flow.worst_slack(report, "max") == pytest.approx(-0.1234)
    assert flow.worst_slack(report, "min") == pytest.approx(0.015)


def test_slack_in_nanoseconds_is_not_scaled():
    print("slack: ns report")
    report = TIMING.format(unit="ns", setup="0.2500", hold="-0.0100")
    assert flow.worst_slack(report, "max") == pytest.approx(0.25)
    assert flow.worst_slack(report, "min") == pytest.approx(-0.01)


@pytest.mark.parametrize("setup", ["INF", "abc", "-inf"])
def test_unparsed_slack_fails(setup):
    print(f"slack: {setup}")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(TIMING.format(unit="ps", setup=setup, hold="1.0"), "max")


def test_missing_slack_fails():
    print("slack: missing")
    report = TIMING.format(unit="ps", setup="1.0", hold="1.0").replace("worst slack min 1.0\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report, "min")


def test_missing_time_unit_fails():
    print("slack: no unit")
    report = TIMING.format(unit="ps", setup="1.0", hold="1.0").replace(" time 1ps\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report, "max")


def test_worst_picks_smaller_slack_in_either_order():
    print("worst: both orders")
    assert flow.worst([0.12, -0.03]) == -0.03
    assert flow.worst([-0.03, 0.12]) == -0.03
    assert flow.worst([0.40, 0.07]) == 0.07
    assert flow.worst([0.07, 0.40]) == 0.07


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


# Stage times

def test_stage_times_reads_last_time_line():
    print("stage times: minutes and hours")
    log = ("Elapsed time: 0:05.14[h:]min:sec. CPU time: user 4.38 sys 0.22 (89%). Peak memory: 101680KB.\n"
           "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 3000.25 sys 12.75 (81%). Peak memory: 4KB.\n")
    assert flow.stage_times(log) == pytest.approx((3723.5, 3013.0))
    assert flow.stage_times(log.splitlines()[0]) == pytest.approx((5.14, 4.60))


def test_stage_times_without_time_line_fails():
    print("stage times: missing")
    with pytest.raises(flow.FlowError):
        flow.stage_times("[INFO DRT-0198] Complete detail routing.\n")


# Area and cells

def test_area_and_cells():
    print("area and cells")
    report = TIMING.format(unit="ps", setup="1.0", hold="1.0")
    assert flow.design_area(report) == (1498.0, 43.0)
    assert flow.cell_count(report) == 11094 - 2210 - 380


def test_missing_area_or_total_fails():
    print("area and cells: missing")
    report = TIMING.format(unit="ps", setup="1.0", hold="1.0")
    with pytest.raises(flow.FlowError):
        flow.design_area(report.replace("Design area", "Area"))
    with pytest.raises(flow.FlowError):
        flow.cell_count(report.replace("  Total", "  Sum"))


# Derate

def test_derate_read_from_written_constraints():
    print("derate: 5 percent")
    assert flow.derate_pct(DERATES) == pytest.approx(5.0)


def test_derate_takes_smaller_side_in_either_order():
    print("derate: smaller side")
    assert flow.derate_pct(DERATES.replace("1.0500", "1.0300")) == pytest.approx(3.0)
    assert flow.derate_pct(DERATES.replace("0.9500", "0.9700")) == pytest.approx(3.0)


def test_derate_per_delay_kind():
    print("derate: cell and net lines")
    text = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9800\n"
            "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0500\n")
    assert flow.derate_pct(text) == pytest.approx(2.0)


@pytest.mark.parametrize("text", [
    "current_design rx_logic\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late high\n",
    "set_timing_derate 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_garbled_derate_fails(text):
    print(f"derate: {text.splitlines()[-1]}")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_flow_tools_sleep_when_idle(monkeypatch):
    print("environment of the flow's tools")
    monkeypatch.setenv("OMP_WAIT_POLICY", "ACTIVE")
    environment = flow.flow_environment()
    assert environment["OMP_WAIT_POLICY"] == "PASSIVE"
    assert environment["TMPDIR"] == "/tmp"
