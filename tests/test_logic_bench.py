#------------------------------------------------------------------------------
# test_logic_bench.py   measurement code of the logic bench
#------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from logic.tb.measure import (MeasureError, count_failures, exit_margins_ns, fall_cycle,
                              format_figures, lock_time_us, parse_figures, relock_cycles,
                              top_outputs, unknown_outputs)

ROOT = Path(__file__).resolve().parents[1]


#------------------------------------------------------------------------------
# Figure lines
#------------------------------------------------------------------------------
def test_figures_round_trip():
    text = format_figures({"case_failures": 2, "lock_time_us": 14.476, "band": 3})
    assert parse_figures(text) == {"case_failures": 2, "lock_time_us": 14.476, "band": 3}


@pytest.mark.parametrize("text", ["", "failures = ", "failures = two", "failures: 2",
                                  "failures = 2\nTraceback (most recent call last):",
                                  "lock_time_us = nan"])
def test_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        parse_figures(text)


#------------------------------------------------------------------------------
# Failure count
#------------------------------------------------------------------------------
def test_failure_count_known_answer():
    checks = [{"name": "a", "passed": True}, {"name": "b", "passed": False},
              {"name": "c", "passed": False}, {"name": "d", "passed": True}]
    assert count_failures(checks) == 2
    assert count_failures(checks[::-1]) == 2


@pytest.mark.parametrize("checks", [[], None, [{"name": "a"}], [{"name": "a", "passed": "yes"}],
                                    ["a"]])
def test_missing_or_garbled_checks_fail(checks):
    with pytest.raises(MeasureError):
        count_failures(checks)


#------------------------------------------------------------------------------
# Reset test
#------------------------------------------------------------------------------
def test_unknown_outputs_counts_ports_not_bits():
    values = {"LOCK": "0", "PRDATA": "0000x0z0", "EN": "z", "B2": "1", "PREADY": "1"}
    assert unknown_outputs(values) == 2
    assert unknown_outputs({"LOCK": "0", "EN": "1"}) == 0


@pytest.mark.parametrize("values", [{}, {"LOCK": ""}, {"LOCK": None}, {"LOCK": "2"}])
def test_unknown_outputs_refuses_missing_values(values):
    with pytest.raises(MeasureError):
        unknown_outputs(values)


def test_top_outputs_of_the_logic():
    names = top_outputs((ROOT / "logic" / "mdll_logic.sv").read_text(), "mdll_logic")
    assert names[:3] == ["PRDATA", "PREADY", "PSLVERR"]
    assert {"EN", "RINGEN", "N0", "B2", "ACQDN", "HOLD", "OUTEN", "LOCK"} <= set(names)
    assert "REFD" not in names and "WRAP" not in names
    assert len(names) == 22


def test_top_outputs_missing_module_fails():
    with pytest.raises(MeasureError):
        top_outputs("module other (input logic a);\nendmodule\n", "mdll_logic")
    with pytest.raises(MeasureError):
        top_outputs("module mdll_logic (input logic a);\nendmodule\n", "mdll_logic")


#------------------------------------------------------------------------------
# Lock time and relock
#------------------------------------------------------------------------------
def test_lock_time_takes_the_first_rise_after_the_start():
    samples = [(0.0, 0), (1e-6, 1), (2e-6, 0), (5e-6, 0), (14.5e-6, 1), (15e-6, 1), (16e-6, 0)]
    assert lock_time_us(1.5e-6, samples) == pytest.approx(13.0)
    # a fall is not a lock
    assert lock_time_us(0.0, samples) == pytest.approx(1.0)


def test_lock_time_without_lock_fails():
    with pytest.raises(MeasureError):
        lock_time_us(0.0, [(0.0, 0), (1e-6, 0)])
    with pytest.raises(MeasureError):
        lock_time_us(0.0, [])
    with pytest.raises(MeasureError):
        lock_time_us(0.0, [(0.0, 0), (1e-6, "x")])


def test_relock_cycles_known_answer():
    settled = 5e-12
    errors = [None] * 6 + [150e-12, 90e-12, 40e-12, 26e-12] + [settled] * 40
    assert relock_cycles(errors) == 10


def test_relock_cycles_takes_the_last_excursion_in_both_orders():
    base = [None] * 4 + [5e-12] * 50
    early_big = list(base)
    early_big[8] = 300e-12
    early_big[20] = 30e-12
    late_big = list(base)
    late_big[8] = 30e-12
    late_big[20] = 300e-12
    assert relock_cycles(early_big) == 21
    assert relock_cycles(late_big) == 21
    # the sign of an excursion does not matter
    late_big[20] = -300e-12
    assert relock_cycles(late_big) == 21


def test_relock_cycles_unsettled_or_short_fails():
    with pytest.raises(MeasureError):
        relock_cycles([5e-12] * 10)
    with pytest.raises(MeasureError):
        relock_cycles([5e-12] * 40 + [None] * 16)
    with pytest.raises(MeasureError):
        relock_cycles([5e-12] * 40 + [200e-12, 5e-12] * 8)


#------------------------------------------------------------------------------
# Exits from LOCKED
#------------------------------------------------------------------------------
def lock_span(rise, lock_fall, outen_fall, stops):
    events = [(rise, "LOCK", 1), (rise, "OUTEN", 1), (lock_fall, "LOCK", 0),
              (outen_fall, "OUTEN", 0)]
    events += [(time, name, 0) for name, time in stops.items()]
    return sorted(events, key=lambda event: event[0])


def test_exit_margin_known_answer():
    events = [(0.0, "EN", 1), (10.0, "RINGEN", 1), (10.0, "INJEN", 1)]
    events += lock_span(100.0, 200.0, 200.0, {"RINGEN": 230.0})
    assert exit_margins_ns(events) == [pytest.approx(30.0)]


def test_exit_margin_takes_the_later_fall_in_both_orders():
    outen_late = lock_span(100.0, 200.0, 210.0, {"RINGEN": 250.0})
    lock_late = lock_span(100.0, 210.0, 200.0, {"RINGEN": 250.0})
    assert exit_margins_ns(outen_late) == [pytest.approx(40.0)]
    assert exit_margins_ns(lock_late) == [pytest.approx(40.0)]


def test_exit_margin_takes_the_first_ring_stop_in_both_orders():
    injen_first = lock_span(100.0, 200.0, 200.0, {"INJEN": 220.0, "RINGEN": 250.0})
    ringen_first = lock_span(100.0, 200.0, 200.0, {"RINGEN": 220.0, "INJEN": 250.0})
    assert exit_margins_ns(injen_first) == [pytest.approx(20.0)]
    assert exit_margins_ns(ringen_first) == [pytest.approx(20.0)]


def test_exit_margin_is_negative_when_the_ring_stops_first():
    events = lock_span(100.0, 200.0, 200.0, {"RINGEN": 190.0})
    assert exit_margins_ns(events) == [pytest.approx(-10.0)]


def test_exit_margins_one_per_exit():
    events = lock_span(100.0, 200.0, 200.0, {"INJEN": 230.0})
    events += [(300.0, "INJEN", 1)] + lock_span(400.0, 500.0, 510.0, {"RINGEN": 525.0})
    assert exit_margins_ns(events) == [pytest.approx(30.0), pytest.approx(15.0)]


@pytest.mark.parametrize("events", [
    [],
    [(100.0, "LOCK", 1), (200.0, "LOCK", 0), (230.0, "RINGEN", 0)],
    [(100.0, "LOCK", 1), (100.0, "OUTEN", 1), (200.0, "LOCK", 0), (200.0, "OUTEN", 0)],
    [(200.0, "LOCK", 0), (200.0, "OUTEN", 0), (230.0, "RINGEN", 0)],
    [(100.0, "LOCK", 1), (200.0, "LOCK", "x"), (200.0, "OUTEN", 0), (230.0, "RINGEN", 0)],
    [(100.0, "LOCK", 1), (200.0, "LOCK", 0), (200.0, "OUTEN", 0), (230.0, "CKO", 0)],
    [(100.0, "LOCK", 1), (200.0, "LOCK", 0), (190.0, "OUTEN", 0), (230.0, "RINGEN", 0)],
    [(100.0, "LOCK", 1), (float("nan"), "LOCK", 0), (200.0, "OUTEN", 0), (230.0, "RINGEN", 0)],
    [(100.0, "LOCK")],
])
def test_exit_margin_missing_or_garbled_fails(events):
    with pytest.raises(MeasureError):
        exit_margins_ns(events)


def test_fall_cycle_known_answer():
    assert fall_cycle([1, 1, 1, 1, 1, 1, 1, 0, 0, 0]) == 7
    assert fall_cycle([1, 0]) == 1
    # a rise after the fall does not move it
    assert fall_cycle([1, 1, 1, 0, 1, 1]) == 3


@pytest.mark.parametrize("levels", [[], [0, 0, 0], [1, 1, 1], [1, "x", 0], [1, None, 0],
                                    [1, 2, 0], [True, False]])
def test_fall_cycle_missing_or_garbled_fails(levels):
    with pytest.raises(MeasureError):
        fall_cycle(levels)


#------------------------------------------------------------------------------
# Planted fault
#------------------------------------------------------------------------------
def test_sar_fault_applies_to_a_copy(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "logic", tmp_path / "logic",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "sar_bit_order.patch"
    with open(patch) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=handle, check=True)
    clean = (ROOT / "logic" / "mdll_sequencer.sv").read_text()
    faulty = (tmp_path / "logic" / "mdll_sequencer.sv").read_text()
    assert clean != faulty
    assert "band      <= 3'b001;" in faulty


#------------------------------------------------------------------------------
# Case list
#------------------------------------------------------------------------------
def test_every_case_is_run_by_the_bench():
    from logic.tb.run import CASE_NAMES
    from logic.tb.test_mdll import CASES

    assert set(CASE_NAMES) == set(CASES)
    assert {"vhi_stuck_high", "vlo_stuck_high", "wrap_stop_locked", "vhi_locked",
            "search_fail_standby", "disable_locked"} <= set(CASE_NAMES)
