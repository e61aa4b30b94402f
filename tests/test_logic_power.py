# Tests of the logic power parsing

import pytest

from measurement import logic_power
from measurement.waveform import MeasurementError

HEADER = """$timescale 1ps $end
$scope module tisel_ctrl_cosim $end
$scope module ctrl $end
$var wire 1 ! clk $end
$var wire 1 " enable $end
$var wire 8 # tspc_q [7:0] $end
$var wire 20 $ taps [19:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
"""

CHANGES = """#0
$dumpvars
bz $
bz #
1"
z!
$end
#1
0"
#5000
1!
b101 #
b11111000001111100000 $
#10000
0!
"""

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.000000e-04 2.000000e-05 1.000000e-08 1.200100e-04  60.0%
Combinational          4.000000e-05 4.000000e-05 0.000000e+00 8.000000e-05  40.0%
----------------------------------------------------------------
Total                  1.400000e-04 6.000000e-05 1.000000e-08 2.000100e-04 100.0%
                              70.0%      30.0%       0.0%
"""


def test_inputs_are_read_in_port_order(tmp_path):
    print("logic power: four input changes from a d_cosim VCD, clk first and taps last")
    path = tmp_path / "ctrl_inputs.vcd"
    path.write_text(HEADER + CHANGES)
    changes = logic_power.read_inputs(path)
    assert [time for time, _ in changes] == [0, 1, 5000, 10000]
    assert changes[0][1] == "z1" + "z" * 8 + "z" * 20
    assert changes[1][1] == "z0" + "z" * 8 + "z" * 20
    assert changes[2][1] == "10" + "00000101" + "11111000001111100000"
    assert changes[3][1] == "00" + "00000101" + "11111000001111100000"


@pytest.mark.parametrize("broken", [HEADER.replace("$var wire 1 ! clk $end\n", "") + CHANGES,
                                    HEADER.replace("tspc_q [7:0]", "tspc_r [7:0]") + CHANGES,
                                    HEADER + CHANGES.replace("b101 #", "b10q1 #"),
                                    HEADER + CHANGES.replace("1!", "1%"),
                                    HEADER + CHANGES.replace("#5000", "#5k"),
                                    HEADER.replace("$enddefinitions $end\n", "") + CHANGES,
                                    HEADER])
def test_garbled_inputs_fail(tmp_path, broken):
    print("logic power: a garbled or empty VCD must fail")
    path = tmp_path / "ctrl_inputs.vcd"
    path.write_text(broken)
    with pytest.raises(MeasurementError):
        logic_power.read_inputs(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        logic_power.read_inputs(tmp_path / "ctrl_inputs.vcd")


def test_total_power_is_read():
    print("logic power: 0.20001 mW from the Total line")
    assert logic_power.total_power(REPORT) == pytest.approx(2.0001e-4, rel=1e-9)


@pytest.mark.parametrize("text", ["", REPORT.replace("Total ", "Sum "), REPORT + REPORT.splitlines()[6] + "\n",
                                  REPORT.replace("2.000100e-04 100.0%", "4.000200e-04 100.0%"),
                                  REPORT.replace("6.000000e-05 1.000000e-08 2", "6.0000q0e-05 1.000000e-08 2")])
def test_missing_or_garbled_power_report_fails(text):
    print("logic power: a report without one sound Total line must fail")
    with pytest.raises(MeasurementError):
        logic_power.total_power(text)


def test_unknown_process_fails():
    with pytest.raises(MeasurementError, match="no Liberty"):
        logic_power.liberty("sf")


def test_replayed_codes_must_match_the_rtl():
    print("logic power: codes 603 and -12 replayed against the RTL's log")
    rows = [{"code": 603}, {"code": -12}]
    output = "replay: code 603 at 225000 ps\nreplay: code -12 at 425000 ps\nreplay: 10 input changes applied\n"
    assert logic_power.check_codes(output, rows) == 2
    with pytest.raises(MeasurementError, match="gave codes"):
        logic_power.check_codes(output.replace("-12", "12"), rows)
    with pytest.raises(MeasurementError, match="gave codes"):
        logic_power.check_codes(output.replace("-12", "x"), rows)
    with pytest.raises(MeasurementError, match="gave codes"):
        logic_power.check_codes(output.splitlines()[0], rows)
    with pytest.raises(MeasurementError, match="no code"):
        logic_power.check_codes(output, [])


def test_inputs_must_cover_the_interval():
    print("logic power: inputs to 224 ns cover 25 to 225 ns, inputs to 200 ns do not")
    changes = [(0, "0" * 30), (224_000, "1" + "0" * 29)]
    logic_power.check_interval(changes, 25_000, 225_000)
    with pytest.raises(MeasurementError, match="end at"):
        logic_power.check_interval(changes[:1] + [(200_000, "0" * 30)], 25_000, 225_000)
    with pytest.raises(MeasurementError, match="empty"):
        logic_power.check_interval(changes, 225_000, 25_000)
