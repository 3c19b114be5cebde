#------------------------------------------------------------------------------
# test_flow_report.py   report reading of the flow bench
#------------------------------------------------------------------------------
import os

import pytest

from flow.bench import check_fresh, measure
from flow.report import (ReportError, antenna_violations, constraint_warnings, drc_violations,
                         figures, timing_paths, worst_path)


def path_text(start, end, slack):
    mark = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by REFD)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by REFD)
Path Group: REFD
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock REFD (rise edge)
   1.357    1.357   clock network delay (propagated)
   0.876    2.233 v {start}/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    2.233 v {end}/D (sky130_fd_sc_hd__dfrtp_1)
            2.233   data arrival time

  20.000   20.000   clock REFD (rise edge)
  -0.284   20.823   library setup time
           20.823   data required time
-----------------------------------------------------------
           20.823   data required time
           -2.233   data arrival time
-----------------------------------------------------------
{slack:12.3f}   slack ({mark})


"""


SLOW = (path_text("wrap_counter.count[0]$_DFF_PN0_", "wrap_counter.count[9]$_DFF_PN0_", 0.584)
        + path_text("wrap_sync.q[9]$_DFF_PN0_", "sequencer.pulse_count[3]$_DFFE_PN0P_", -38.611)
        + path_text("PRESETn", "refd_reset.meta$_DFF_PN0_", 0.891))
FAST = (path_text("wrap_sync.q[9]$_DFF_PN0_", "sequencer.pulse_count[0]$_DFFE_PN0P_", -7.25)
        + path_text("PCLK", "registers.status_q[0]$_DFFE_PN0P_", 3.5))


#------------------------------------------------------------------------------
# Timing paths
#------------------------------------------------------------------------------
def test_known_slacks():
    assert timing_paths(SLOW) == [
        ("wrap_counter.count[0]$_DFF_PN0_", "wrap_counter.count[9]$_DFF_PN0_", 0.584),
        ("wrap_sync.q[9]$_DFF_PN0_", "sequencer.pulse_count[3]$_DFFE_PN0P_", -38.611),
        ("PRESETn", "refd_reset.meta$_DFF_PN0_", 0.891)]


def test_rounded_violation_reads_as_zero():
    text = path_text("a", "b", 0.5).replace("0.500   slack (MET)", "-0.000   slack (VIOLATED)")
    assert worst_path(text)[2] == 0


def test_worst_of_several_paths_in_both_orders():
    first = path_text("a", "b", 0.250)
    second = path_text("c", "d", 0.125)
    assert worst_path(first + second) == ("c", "d", 0.125)
    assert worst_path(second + first) == ("c", "d", 0.125)


def test_worst_over_two_reports_in_both_orders():
    assert worst_path(SLOW, FAST)[2] == -38.611
    assert worst_path(FAST, SLOW)[2] == -38.611
    assert worst_path(FAST)[2] == -7.25


@pytest.mark.parametrize("text", [
    None,
    "",
    "No paths found.\n",
    SLOW.replace("   slack (VIOLATED)", "   slack"),
    SLOW.replace("-38.611   slack (VIOLATED)", "slack (VIOLATED)"),
    SLOW.replace("-38.611   slack (VIOLATED)", "-38.611   slack (MET)"),
    SLOW.replace("0.584   slack (MET)", "0.584   slack (VIOLATED)"),
    SLOW.replace("-38.611   slack (VIOLATED)", "nan   slack (VIOLATED)"),
    SLOW[:SLOW.rindex("slack")],
    "Endpoint: a\n   0.5   slack (MET)\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        worst_path(text)


CHECK_SETUP = """Warning: There are 2 input ports missing set_input_delay.
  EARLY
  LATE
Warning: There are 3 unconstrained endpoints.
  PRDATA[0]
  PRDATA[1]
  PSLVERR
"""


def test_constraint_warnings_counted():
    assert constraint_warnings(CHECK_SETUP) == 2
    assert constraint_warnings("") == 0


@pytest.mark.parametrize("text", [None, CHECK_SETUP + "Error: no design\n"])
def test_missing_or_garbled_check_setup_fails(text):
    with pytest.raises(ReportError):
        constraint_warnings(text)


#------------------------------------------------------------------------------
# Routing checks
#------------------------------------------------------------------------------
DRC_REPORT = """violation type: Short
	srcs: net:_0123_ net:_0456_
	bbox = ( 10.5, 20.3 ) - ( 10.6, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net:_0789_ net:VGND
	bbox = ( 30.1, 40.2 ) - ( 30.2, 40.3 ) on Layer met2
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 1361.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def test_known_routing_counts():
    assert drc_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert antenna_violations(ROUTE_LOG) == 3


def test_clean_routing_reads_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n" \
          "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert drc_violations("", log) == 0
    assert antenna_violations(log) == 0


@pytest.mark.parametrize("report, log", [
    (None, ROUTE_LOG),
    (DRC_REPORT, None),
    (DRC_REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
    ("", ROUTE_LOG),
    (DRC_REPORT + DRC_REPORT, ROUTE_LOG),
])
def test_missing_or_disagreeing_drc_fails(report, log):
    with pytest.raises(ReportError):
        drc_violations(report, log)


@pytest.mark.parametrize("log", [
    None,
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n",
])
def test_missing_or_garbled_antenna_fails(log):
    with pytest.raises(ReportError):
        antenna_violations(log)


#------------------------------------------------------------------------------
# Figure lines
#------------------------------------------------------------------------------
AREA = "cell_count = 3957\ndesign_area_um2 = 29713.4\ncore_area_um2 = 56123.0\n" \
       "die_area_um2 = 61234.5\n"
NAMES = ("cell_count", "design_area_um2", "core_area_um2", "die_area_um2")


def test_known_figures():
    assert figures(AREA, NAMES) == {"cell_count": 3957, "design_area_um2": 29713.4,
                                    "core_area_um2": 56123.0, "die_area_um2": 61234.5}


@pytest.mark.parametrize("text", [
    None,
    "",
    AREA.replace("cell_count = 3957\n", ""),
    AREA.replace("3957", "many"),
    AREA.replace("29713.4", "nan"),
    AREA + "cell_count = 3957\n",
    AREA + "Error: read_db failed\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ReportError):
        figures(text, NAMES)


#------------------------------------------------------------------------------
# Bench on a finished run
#------------------------------------------------------------------------------
def write_run(work, slow=SLOW, fast=FAST, drc=DRC_REPORT):
    reports = work / "reports" / "sky130hd" / "mdll_logic" / "base"
    logs = work / "logs" / "sky130hd" / "mdll_logic" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    for corner, text in (("slow", slow), ("fast", fast)):
        (work / "sta" / corner).mkdir(parents=True)
        (work / "sta" / corner / "setup.rpt").write_text(text)
        (work / "sta" / corner / "hold.rpt").write_text(path_text("x", "y", 0.05))
        (work / "sta" / corner / "area.rpt").write_text(AREA)
        (work / "sta" / corner / "check_setup.rpt").write_text(CHECK_SETUP if corner == "fast" else "")


def test_bench_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    values, paths, counts = measure(tmp_path)
    assert values["route_violations"] == 5
    assert counts == (2, 3)
    assert values["setup_slack_slow_ns"] == -38.611
    assert values["setup_slack_fast_ns"] == -7.25
    assert values["hold_slack_slow_ns"] == 0.05
    assert paths["setup slow"][1] == "sequencer.pulse_count[3]$_DFFE_PN0P_"
    assert values["die_area_um2"] == 61234.5
    assert values["constraint_warnings"] == 2


def test_bench_missing_report_fails(tmp_path):
    write_run(tmp_path, drc=None)
    with pytest.raises(ReportError):
        measure(tmp_path)


def test_bench_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sta" / "fast" / "hold.rpt").unlink()
    with pytest.raises(ReportError):
        measure(tmp_path)


#------------------------------------------------------------------------------
# Reading an earlier run
#------------------------------------------------------------------------------
def routed_run(tmp_path):
    routed = tmp_path / "flow" / "results" / "sky130hd" / "mdll_logic" / "base" / "6_final.odb"
    routed.parent.mkdir(parents=True)
    routed.write_text("")
    return tmp_path / "flow", routed


def test_run_newer_than_its_sources_is_read(tmp_path):
    source = tmp_path / "mdll_logic.sv"
    source.write_text("")
    work, routed = routed_run(tmp_path)
    os.utime(source, (1000, 1000))
    os.utime(routed, (2000, 2000))
    check_fresh(work, [source])


def test_run_older_than_a_source_or_missing_fails(tmp_path):
    source = tmp_path / "mdll_logic.sv"
    source.write_text("")
    with pytest.raises(ReportError):
        check_fresh(tmp_path / "flow", [source])
    work, routed = routed_run(tmp_path)
    os.utime(routed, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(ReportError):
        check_fresh(work, [source])
