#------------------------------------------------------------------------------
# test_logic_power.py   report_power reading and the logic power table
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

from flow.logic_power import FlowPowerError, annotated_pins, check_clock_model, vcd_span_ps
from flow.power import PowerError, format_table, parse_report_power, read_logic_power, read_table

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "report_power_tt.txt").read_text()

# Total line of the typed report, in watts
KNOWN = {"internal": 1.0e-3, "switching": 2.5e-4, "leakage": 5.0e-9, "total": 1.250005e-3}


def report_with_total(total_line):
    return "\n".join(total_line if line.startswith("Total") else line
                     for line in REPORT.splitlines())


#------------------------------------------------------------------------------
# report_power
#------------------------------------------------------------------------------
def test_known_report():
    values = parse_report_power(REPORT)
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-6)


def test_columns_in_both_orders():
    swapped = report_with_total("Total                2.500000e-04 1.000000e-03 5.000000e-09 "
                                "1.250005e-03 100.0%")
    values = parse_report_power(swapped)
    assert values["internal"] == pytest.approx(2.5e-4)
    assert values["switching"] == pytest.approx(1.0e-3)


def test_total_off_by_two_fails():
    doubled = report_with_total("Total                1.000000e-03 2.500000e-04 5.000000e-09 "
                                "2.500010e-03 100.0%")
    with pytest.raises(PowerError):
        parse_report_power(doubled)


@pytest.mark.parametrize("text", [
    None,
    "",
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")),
    report_with_total("Total                1.000000e-03 2.500000e-04 5.000000e-09"),
    report_with_total("Total                1.000000e-03 2.500000e-04 5.0000x0e-09 1.250005e-03"),
    report_with_total("Total                nan nan nan nan"),
    report_with_total("Total                inf 2.500000e-04 5.000000e-09 inf"),
    report_with_total("Total                -1.000000e-03 2.500000e-04 5.000000e-09 "
                      "-7.499950e-04"),
    REPORT + REPORT,
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(PowerError):
        parse_report_power(text)


def test_annotation_counts():
    assert annotated_pins(REPORT) == 9183


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("unannotated     0", "unannotated    12"),
    REPORT.replace("vcd          9183", "vcd             0"),
    REPORT.replace("vcd          9183\n", ""),
])
def test_missing_or_partial_annotation_fails(text):
    with pytest.raises(FlowPowerError):
        annotated_pins(text)


DIODES = REPORT.replace("unannotated     0",
                        "unannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n ANTENNA_12/DIODE")


def test_antenna_diodes_alone_may_stay_unannotated():
    assert annotated_pins(DIODES) == 9183


@pytest.mark.parametrize("text", [
    DIODES.replace("ANTENNA_12/DIODE", "_0412_/Q"),
    DIODES.replace("unannotated     2", "unannotated     3"),
    DIODES.replace(" ANTENNA_12/DIODE\n", "\n"),
])
def test_other_unannotated_pins_fail(text):
    with pytest.raises(FlowPowerError):
        annotated_pins(text)


#------------------------------------------------------------------------------
# VCD window
#------------------------------------------------------------------------------
def test_known_window():
    assert vcd_span_ps(CASES / "power_window_vcd.txt") == (20000, 60000)


def test_window_of_other_scale_or_empty_fails(tmp_path):
    text = (CASES / "power_window_vcd.txt").read_text()
    coarse = tmp_path / "coarse.vcd"
    coarse.write_text(text.replace("\t1ps", "\t1ns"))
    empty = tmp_path / "empty.vcd"
    empty.write_text(text.split("#20000")[0])
    for path in (coarse, empty):
        with pytest.raises(FlowPowerError):
            vcd_span_ps(path)


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------
LOCK = {"internal": 1.0689e-3, "switching": 3.041e-4, "leakage": 1.2e-11, "total": 1.373e-3}
STANDBY = {"internal": 9.924e-4, "switching": 2.812e-4, "leakage": 1.2e-11, "total": 1.2736e-3}


def write_table(path, rows):
    path.write_text(format_table(rows, "a test"))
    return path


@pytest.fixture
def table(tmp_path):
    return write_table(tmp_path / "power.txt", [("tt", "tt_025C_1v80", "lock", LOCK),
                                                ("tt", "tt_025C_1v80", "standby", STANDBY)])


def test_known_rows_in_mw(table):
    assert read_logic_power(table, "tt", "lock") == pytest.approx(1.373, rel=1e-4)
    assert read_logic_power(table, "tt", "standby") == pytest.approx(1.2736, rel=1e-4)


def test_rows_in_both_orders(tmp_path):
    path = write_table(tmp_path / "power.txt", [("tt", "tt_025C_1v80", "standby", STANDBY),
                                                ("tt", "tt_025C_1v80", "lock", LOCK)])
    assert read_logic_power(path, "tt", "lock") == pytest.approx(1.373, rel=1e-4)
    assert read_logic_power(path, "tt", "standby") == pytest.approx(1.2736, rel=1e-4)


def test_table_columns(table):
    rows = read_table(table)
    assert rows[("tt", "lock")]["liberty"] == "tt_025C_1v80"
    assert rows[("tt", "lock")]["switching_uw"] == pytest.approx(304.1, abs=1e-3)
    assert table.read_text().startswith("# generated by a test")


def test_missing_file_or_row_fails(table, tmp_path):
    with pytest.raises(PowerError):
        read_logic_power(tmp_path / "none.txt", "tt", "lock")
    with pytest.raises(PowerError):
        read_logic_power(table, "ss_hot", "lock")
    with pytest.raises(PowerError):
        read_logic_power(table, "tt", "lock_pclk_on")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("1373.000", "1373.0x0"),
    lambda text: text.replace("1373.000", "nan"),
    lambda text: text.replace("1373.000", "inf"),
    lambda text: text.replace("1373.000", "-1373.000"),
    lambda text: text.replace(" 1373.000", ""),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("switching_uw", "dynamic_uw"),
    lambda text: text + text.splitlines()[2] + "\n",
    lambda text: "",
])
def test_garbled_table_fails(table, edit):
    table.write_text(edit(table.read_text()))
    with pytest.raises(PowerError):
        read_logic_power(table, "tt", "lock")


def test_clock_model_agreement():
    check_clock_model(1.571026e-3, 1.571045e-3)
    for virtual, ports in ((1.571e-3, 0.785e-3), (0.785e-3, 1.571e-3), (1.54e-3, 1.571e-3)):
        with pytest.raises(FlowPowerError):
            check_clock_model(virtual, ports)
