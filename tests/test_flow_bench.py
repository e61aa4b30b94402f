# Tests of the flow bench parsing

import pytest

from measurement import flow_bench
from measurement.waveform import MeasurementError

TIMING = """Startpoint: cycle[0]$_DFF_PN0_
tisel_setup_slack_ns 1.2345
tisel_hold_slack_ns 0.0871
"""

VIOLATION = """violation type: Short
    srcs: net:_0123_ net:_0456_
    bbox = ( 10.2, 20.4 ) - ( 10.6, 20.8) on Layer Metal2
"""


def test_slacks_are_read():
    print("flow: setup 1.2345 ns and hold 0.0871 ns from a timing log")
    assert flow_bench.slacks(TIMING) == (1.2345, 0.0871)


def test_worst_slack_is_taken_in_either_order():
    print("flow: worst setup and hold over slow and fast, both orders")
    one = {"slow": (0.5, 0.30), "fast": (2.0, 0.05)}
    other = {"fast": (2.0, 0.05), "slow": (0.5, 0.30)}
    assert flow_bench.worst(one) == (0.5, 0.05)
    assert flow_bench.worst(other) == (0.5, 0.05)
    assert flow_bench.worst({"slow": (-0.2, 0.1), "fast": (0.3, -0.01)}) == (-0.2, -0.01)


@pytest.mark.parametrize("text", ["", "tisel_setup_slack_ns 1.0\n", "tisel_setup_slack_ns 1.0\ntisel_hold_slack_ns INF\n",
                                  "tisel_setup_slack_ns 1.0\ntisel_hold_slack_ns 0.1\ntisel_hold_slack_ns 0.2\n"])
def test_missing_or_garbled_slack_fails(text):
    print(f"flow: timing log {text!r} must fail")
    with pytest.raises(MeasurementError):
        flow_bench.slacks(text)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        flow_bench.worst({})


def route_files(tmp_path, report, counts):
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
    return tmp_path / "drc.rpt", tmp_path / "route.log"


def test_route_violations_are_counted(tmp_path):
    print("flow: a clean route gives 0, two listed shorts give 2")
    assert flow_bench.route_violations(*route_files(tmp_path, "", [12, 0])) == 0
    assert flow_bench.route_violations(*route_files(tmp_path, VIOLATION * 2, [40, 2])) == 2


def test_route_report_and_log_must_agree(tmp_path):
    with pytest.raises(MeasurementError, match="ends with"):
        flow_bench.route_violations(*route_files(tmp_path, VIOLATION, [0]))


def test_missing_or_garbled_route_report_fails(tmp_path):
    report, log = route_files(tmp_path, "", [0])
    report.unlink()
    with pytest.raises(MeasurementError, match="missing"):
        flow_bench.route_violations(report, log)
    report, log = route_files(tmp_path, "something else\n", [0])
    with pytest.raises(MeasurementError, match="no violation entry"):
        flow_bench.route_violations(report, log)
    report, log = route_files(tmp_path, "", [])
    with pytest.raises(MeasurementError, match="no violation count"):
        flow_bench.route_violations(report, log)
