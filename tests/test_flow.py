import pathlib

import pytest

from figures import flow
from figures.flow import ReportError

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_drc_markers_are_counted():
    assert flow.drc_violations(case("flow_drc.rpt")) == 3


def test_an_empty_drc_report_is_clean():
    assert flow.drc_violations("") == 0
    assert flow.drc_violations("\n\n") == 0


def test_a_drc_report_without_records_fails():
    with pytest.raises(ReportError):
        flow.drc_violations(case("flow_drc_garbled.rpt"))


def test_antenna_violations_count_pins():
    assert flow.antenna_violations(case("flow_antennas.log")) == 5


def test_an_antenna_log_without_its_pin_count_fails():
    with pytest.raises(ReportError):
        flow.antenna_violations(case("flow_antennas_truncated.log"))
    with pytest.raises(ReportError):
        flow.antenna_violations("")


def test_setup_and_hold_slack_keep_their_sides():
    setup, hold = flow.worst_slacks(case("flow_timing.log"))
    assert setup == pytest.approx(0.3709)
    assert hold == pytest.approx(-0.0125)


def test_missing_or_unconstrained_slack_fails():
    with pytest.raises(ReportError):
        flow.worst_slacks(case("flow_timing_unconstrained.log"))
    with pytest.raises(ReportError):
        flow.worst_slacks("worst slack max 0.3709\n")
    with pytest.raises(ReportError):
        flow.worst_slacks("worst slack max 0.37x\nworst slack min 0.1\n")


def test_receive_current_from_the_power_total():
    power = flow.total_power(case("flow_power.json"))
    volts = flow.nominal_voltage(case("flow_liberty.lib"))
    assert power == pytest.approx(1.95e-4)
    assert volts == pytest.approx(1.95)
    assert flow.supply_current_ua(power, volts) == pytest.approx(100.0, rel=1e-6)


def test_a_truncated_power_report_fails():
    with pytest.raises(ReportError):
        flow.total_power(case("flow_power_truncated.json"))
    with pytest.raises(ReportError):
        flow.total_power('{"Total": {"total": 0.0}}')


def test_a_liberty_without_nominal_voltage_fails():
    with pytest.raises(ReportError):
        flow.nominal_voltage("library (x) {\n nom_temperature : 25.0;\n}\n")


def test_vcd_annotation_is_read():
    assert flow.annotated_pins(case("flow_vcd.log")) == 2459


def test_a_vcd_clock_off_the_sdc_fails():
    with pytest.raises(ReportError):
        flow.annotated_pins(case("flow_vcd_period.log"))
    with pytest.raises(ReportError):
        flow.annotated_pins("Annotated 0 pin activities.\n")


def test_flow_variables_must_all_be_printed():
    text = "RESULTS_DIR: /tmp/work/results\nSLOW_LIB_FILES: /pdk/slow.lib\n"
    assert flow.flow_variables(text, ["RESULTS_DIR"]) == {"RESULTS_DIR": "/tmp/work/results"}
    with pytest.raises(ReportError):
        flow.flow_variables(text, ["RESULTS_DIR", "FAST_LIB_FILES"])
