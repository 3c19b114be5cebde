#------------------------------------------------------------------------------
# test_standby_measure.py   known answers for the standby figures
#------------------------------------------------------------------------------

import math
import shutil
import subprocess

import numpy as np
import pytest

from logic.tb.measure import relock_cycles
from measure import standby
from measure.loop import MeasureError

T_REF = 20e-9
NAN = math.nan


#------------------------------------------------------------------------------
# Standby power
#------------------------------------------------------------------------------

def test_power_of_a_delivering_supply_is_positive():
    times = np.linspace(0, 1e-3, 11)
    assert standby.standby_power_mw(times, np.full(11, -0.2e-3), 1.8, 0, 1e-3) == \
        pytest.approx(0.36, rel=1e-6)


def test_power_is_the_time_weighted_mean_with_interpolated_ends():
    # 0.1 mA for the first 0.4 ms and 0.3 mA after, sampled unevenly
    times = np.array([0, 0.1e-3, 0.4e-3, 0.4001e-3, 0.9e-3, 1.2e-3])
    current = np.array([-0.1e-3, -0.1e-3, -0.1e-3, -0.3e-3, -0.3e-3, -0.3e-3])
    power = standby.standby_power_mw(times, current, 1.8, 0.2e-3, 1.0e-3)
    expected = 1.8 * (0.1e-3 * 0.2e-3 + 0.3e-3 * 0.6e-3) / 0.8e-3 * 1e3
    assert power == pytest.approx(expected, rel=1e-3)


def test_power_of_a_supply_taking_power_in_fails():
    times = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError, match="wrong sign"):
        standby.standby_power_mw(times, np.full(11, 0.2e-3), 1.8, 0, 1e-3)


def test_power_sign_of_ngspice_current(tmp_path):
    # 1.8 V into 1 kOhm: ngspice's i(vdd) must give 3.24 mW delivered
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (tmp_path / "supply.sp").write_text(
        "supply sign\nvdd vdd 0 1.8\nrload vdd 0 1k\n.control\ntran 1u 100u\n"
        "set wr_singlescale\nset wr_vecnames\nwrdata supply.dat i(vdd)\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", "supply.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    waves = standby.read_waveforms(tmp_path / "supply.dat", standby.POWER_COLUMNS)
    assert waves["ivdd"][-1] < 0
    assert standby.standby_power_mw(waves["time"], waves["ivdd"], 1.8, 10e-6, 90e-6) == \
        pytest.approx(3.24, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-6, 0.5e-3), (0.5e-3, 1.1e-3), (0.6e-3, 0.5e-3)])
def test_power_span_outside_the_run_fails(start, stop):
    times = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        standby.standby_power_mw(times, np.full(11, -0.2e-3), 1.8, start, stop)


def test_power_with_garbled_input_fails():
    times = np.linspace(0, 1e-3, 11)
    current = np.full(11, -0.2e-3)
    current[4] = NAN
    with pytest.raises(MeasureError):
        standby.standby_power_mw(times, current, 1.8, 0, 1e-3)
    with pytest.raises(MeasureError):
        standby.standby_power_mw(times, current[:10], 1.8, 0, 1e-3)
    with pytest.raises(MeasureError):
        standby.standby_power_mw(times[::-1], np.full(11, -0.2e-3), 1.8, 0, 1e-3)
    with pytest.raises(MeasureError):
        standby.standby_power_mw(times, np.full(11, -0.2e-3), NAN, 0, 1e-3)


#------------------------------------------------------------------------------
# Droop
#------------------------------------------------------------------------------

def ramp(changes, start=10e-6, span=1e-3, vstart=1.1):
    """VCTRL through the given changes in V at even steps over the span, flat outside."""
    points = np.linspace(start, start + span, len(changes) + 1)
    times = np.concatenate(([0], points, [start + span + 10e-6]))
    levels = vstart + np.concatenate(([0, 0], changes, [changes[-1]]))
    return np.linspace(0, times[-1], 4001), levels, times


def sampled(changes, start=10e-6):
    grid, levels, times = ramp(changes, start)
    return grid, np.interp(grid, times, levels)


@pytest.mark.parametrize("changes, largest, signed", [
    ([-3e-3], 3.0, -3.0),
    ([2e-3], 2.0, 2.0),
    ([-4e-3, 1e-3], 4.0, -4.0),
    ([3e-3, -1e-3], 3.0, 3.0),
    ([1e-3, -3e-3], 3.0, -3.0),
])
def test_droop_known_answer_both_ways(changes, largest, signed):
    times, vctrl = sampled(changes)
    assert standby.droop_mv(times, vctrl, 10e-6, 1.01e-3) == pytest.approx((largest, signed),
                                                                            rel=1e-3)


def test_droop_counts_from_the_interpolated_start():
    times, vctrl = sampled([-3e-3], start=0)
    start = times[7] + 0.5 * (times[8] - times[7])
    expected = -3.0 * (1 - start / 1e-3)
    largest, signed = standby.droop_mv(times, vctrl, start, 1e-3)
    assert signed == pytest.approx(expected, rel=1e-3)
    assert largest == pytest.approx(-expected, rel=1e-3)


def test_droop_outside_the_run_or_garbled_fails():
    times, vctrl = sampled([-3e-3])
    with pytest.raises(MeasureError):
        standby.droop_mv(times, vctrl, 10e-6, times[-1] + 1e-6)
    vctrl[100] = NAN
    with pytest.raises(MeasureError):
        standby.droop_mv(times, vctrl, 10e-6, 1.01e-3)


#------------------------------------------------------------------------------
# Wake
#------------------------------------------------------------------------------

def record(after, before=(1.0, -2.0, 0.5), wake=10.5 * T_REF):
    """REF edges every T_REF and the errors in ps, the wake request between two edges."""
    errors = list(before) + list(after)
    times = T_REF * np.arange(11 - len(before), 11 + len(after))
    return times, np.array(errors, dtype=float), wake


SETTLING = [NAN, NAN, NAN, 100, 60, 30, 21, 19, 10, 5] + [0.0] * 12


def test_wake_known_answer():
    times, errors, wake = record(SETTLING)
    assert standby.wake_cycles(times, errors, wake, 0.0) == 7


def test_wake_counts_edges_after_the_request_only():
    times, errors, wake = record(SETTLING, before=(300, -300, 500))
    assert standby.wake_cycles(times, errors, wake, 0.0) == 7


def test_wake_limit_is_inclusive_and_relative_to_the_settled_phase():
    after = [NAN, 45, 25.5, 25, 5] + [5.0] * 12
    times, errors, wake = record(after)
    assert standby.wake_cycles(times, errors, wake, 5.0) == 3
    assert standby.wake_cycles(times, errors, wake, 5.0, limit_ps=19) == 4


@pytest.mark.parametrize("late", [25.0, -25.0, NAN])
def test_wake_late_miss_moves_the_count(late):
    after = [NAN, 30, 10, 0, 0, late] + [0.0] * 12
    times, errors, wake = record(after)
    assert standby.wake_cycles(times, errors, wake, 0.0) == 6


def test_wake_without_a_miss_counts_zero():
    times, errors, wake = record([0.0] * 12)
    assert standby.wake_cycles(times, errors, wake, 0.0) == 0


def test_wake_counts_as_the_logic_bench_does():
    after = [NAN, NAN, 140, 95, 61, 38, 27, 23.5, 18, 14, 3] + [3.0] * 24
    times, errors, wake = record(after)
    logic = relock_cycles([None if math.isnan(e) else e * 1e-12 for e in after])
    assert standby.wake_cycles(times, errors, wake, 3.0) == logic == 8


def test_wake_that_never_settles_fails():
    times, errors, wake = record([NAN, 80, 60, 40] * 5)
    with pytest.raises(MeasureError, match="does not settle"):
        standby.wake_cycles(times, errors, wake, 0.0)


def test_wake_run_too_short_after_settling_fails():
    after = SETTLING[:10] + [0.0] * (standby.MIN_JUDGED - 4)
    times, errors, wake = record(after)
    with pytest.raises(MeasureError, match="fewer than"):
        standby.wake_cycles(times, errors, wake, 0.0)
    times, errors, wake = record(SETTLING[:7] + [0.0] * standby.MIN_JUDGED)
    assert standby.wake_cycles(times, errors, wake, 0.0) == 7


def test_wake_with_garbled_input_fails():
    times, errors, wake = record(SETTLING)
    with pytest.raises(MeasureError):
        standby.wake_cycles(times[:-1], errors, wake, 0.0)
    with pytest.raises(MeasureError):
        standby.wake_cycles(times[::-1], errors, wake, 0.0)
    bad = errors.copy()
    bad[5] = math.inf
    with pytest.raises(MeasureError):
        standby.wake_cycles(times, bad, wake, 0.0)
    with pytest.raises(MeasureError):
        standby.wake_cycles(times, errors, wake, NAN)
    with pytest.raises(MeasureError):
        standby.wake_cycles(times, errors, wake, 0.0, limit_ps=0)
    with pytest.raises(MeasureError, match="no REF edge"):
        standby.wake_cycles(times, errors, times[-1] + T_REF, 0.0)
    with pytest.raises(MeasureError):
        standby.wake_cycles([], [], wake, 0.0)


#------------------------------------------------------------------------------
# Phase errors from waveforms and the command line
#------------------------------------------------------------------------------

def clock(times, edges, high, vdd=1.8, rise=50e-12):
    """Square wave rising at edges, high for high seconds, with linear edges."""
    wave = np.zeros_like(times)
    for edge in edges:
        up = np.clip((times - edge) / rise + 0.5, 0, 1)
        down = np.clip((times - edge - high) / rise + 0.5, 0, 1)
        wave = np.maximum(wave, vdd * (up - down))
    return wave


def phase_waves(offsets_ps):
    """REF every T_REF, and FB at each REF edge plus its offset (None: ring parked)."""
    times = np.arange(0, T_REF * (len(offsets_ps) + 1), 5e-12)
    ref_edges = T_REF * (0.5 + np.arange(len(offsets_ps)))
    fb_edges = [edge + offset * 1e-12 for edge, offset in zip(ref_edges, offsets_ps)
                if offset is not None]
    return times, clock(times, ref_edges, T_REF / 2), clock(times, fb_edges, 0.5e-9)


def test_cycle_errors_sign_and_missing_windows():
    times, ref, fb = phase_waves([None, None, 150, -40, 12])
    edges, errors = standby.cycle_errors_ps(times, ref, fb, 1.8)
    assert edges == pytest.approx(T_REF * (0.5 + np.arange(5)), abs=1e-13)
    assert np.isnan(errors[:2]).all()
    assert errors[2:] == pytest.approx([150, -40, 12], abs=0.5)


def write_waves(path, times, *columns, header="time v(ref) v(fb)"):
    rows = [header] + [" ".join(f"{value:.9e}" for value in row)
                       for row in zip(times, *columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_wake_command_line(tmp_path, capsys):
    offsets = [None, None, 120, 70, 30, 12] + [2] * 12
    times, ref, fb = phase_waves(offsets)
    data = write_waves(tmp_path / "wake.dat", times, ref, fb)
    status = standby.main(["wake", "--data", str(data), "--vdd", "1.8", "--wake", "1e-9",
                           "--settled-ps", "2"])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert out.strip() == "wake_cycles = 5"


def test_droop_command_line(tmp_path, capsys):
    times, vctrl = sampled([-4e-3, 1e-3])
    data = write_waves(tmp_path / "vctrl.dat", times, vctrl, header="time v(vctrl)")
    status = standby.main(["droop", "--data", str(data), "--start", "10e-6", "--stop", "1.01e-3"])
    out, err = capsys.readouterr()
    assert status == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert list(printed) == ["droop_1ms_mv", "droop_signed_mv"]
    assert float(printed["droop_1ms_mv"]) == pytest.approx(4.0, rel=1e-3)
    assert float(printed["droop_signed_mv"]) == pytest.approx(-4.0, rel=1e-3)


@pytest.mark.parametrize("content", [None, "time i(vdd)\n0 -1e-4\n1e-4 x\n2e-4 -1e-4\n",
                                     "time i(vdd) v(vdd)\n0 -1e-4 1.8\n1e-4 -1e-4 1.8\n"
                                     "2e-4 -1e-4 1.8\n"])
def test_power_command_line_missing_or_garbled_file_fails(tmp_path, capsys, content):
    data = tmp_path / "supply.dat"
    if content is not None:
        data.write_text(content)
    status = standby.main(["power", "--data", str(data), "--vdd", "1.8", "--start", "0",
                           "--stop", "2e-4"])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert err.startswith("measure.standby: ")


#------------------------------------------------------------------------------
# Clock stop
#------------------------------------------------------------------------------

VDD = 1.8
RING = T_REF / 14
SWING = 40e-12


def levels(start_level, changes, stop, swing=SWING):
    """Times and values of a signal starting at start_level and moving to each
    (time, level) of changes along a linear edge of swing centred on the time."""
    times, values, level = [0.0], [start_level], start_level
    for when, value in changes:
        times += [when - swing / 2, when + swing / 2]
        values += [level, value]
        level = value
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def square(first, count, high=RING / 2, period=RING):
    """(time, level) changes of count ring periods rising from first."""
    changes = []
    for index in range(count):
        changes += [(first + index * period, VDD), (first + index * period + high, 0.0)]
    return changes


def test_ring_period_is_the_mean_rising_period():
    times, cko = levels(0.0, square(1e-9, 20, period=RING), 40e-9)
    assert standby.ring_period(times, cko, VDD, 0.5e-9, 30e-9) == pytest.approx(RING, rel=1e-9)
    times, cko = levels(0.0, square(1e-9, 20, period=2 * RING), 70e-9)
    assert standby.ring_period(times, cko, VDD, 0.5e-9, 70e-9) == \
        pytest.approx(2 * RING, rel=1e-9)


def test_ring_period_with_too_few_edges_fails():
    times, cko = levels(0.0, square(1e-9, 2), 10e-9)
    with pytest.raises(MeasureError, match="fewer than"):
        standby.ring_period(times, cko, VDD, 0.0, 10e-9)


def test_standby_level_of_a_clock_stopped_low_and_high():
    outen_fall, wake = 10e-9, 60e-9
    # last fall 0.6 ring periods after OUTEN, then a 0.5 V bump in standby
    changes = square(1e-9, 5) + [(outen_fall + 0.1 * RING, VDD), (outen_fall + 0.6 * RING, 0.0),
                                 (30e-9, 0.5), (30.2e-9, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(0.5, abs=1e-9)
    # the same bump after the wake request does not count
    changes[-2:] = [(61e-9, 0.5), (61.2e-9, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(0.0, abs=1e-9)
    # a last pulse that ends 1.3 ring periods after OUTEN is not a level
    changes = square(1e-9, 5) + [(outen_fall + 0.8 * RING, VDD), (outen_fall + 1.3 * RING, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(0.0, abs=1e-9)
    # a bump 2 periods after that last fall is
    changes += [(outen_fall + 3.3 * RING, 0.4), (outen_fall + 3.5 * RING, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(0.4, abs=1e-9)
    # stopped high
    times, clkout = levels(0.0, square(1e-9, 5) + [(outen_fall - 0.3 * RING, VDD)], 80e-9)
    assert standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(VDD, abs=1e-9)


def test_stop_time_in_ring_periods():
    outen_fall, wake = 10e-9, 60e-9
    changes = square(1e-9, 6) + [(outen_fall + 0.2 * RING, VDD), (outen_fall + 0.7 * RING, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(0.7, abs=1e-6)
    assert standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, 2 * RING) == \
        pytest.approx(0.35, abs=1e-6)
    # a runt that crosses VDD/2 late in standby is the last fall
    times, clkout = levels(0.0, changes + [(40e-9, 1.2), (40.3e-9, 0.0)], 80e-9)
    # the runt's fall from 1.2 V crosses 0.9 V a quarter of its edge early
    stop = standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, RING)
    assert stop == pytest.approx((40.3e-9 - SWING / 4 - outen_fall) / RING, abs=1e-6)


def test_clock_stopped_high_reads_the_whole_span():
    outen_fall, wake = 10e-9, 60e-9
    times, clkout = levels(0.0, square(1e-9, 6) + [(outen_fall - 0.2 * RING, VDD)], 80e-9)
    assert standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx((wake - outen_fall) / RING, rel=1e-9)


def test_clock_stopped_before_outen_reads_negative():
    outen_fall, wake = 10e-9, 60e-9
    changes = square(1e-9, 4) + [(outen_fall - 1.5 * RING, VDD), (outen_fall - 1.2 * RING, 0.0)]
    times, clkout = levels(0.0, changes, 80e-9)
    assert standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, RING) == \
        pytest.approx(-1.2, abs=1e-6)


@pytest.mark.parametrize("short_high, short_low", [(0.3, 0.4), (0.4, 0.3)])
def test_shortest_phases_both_orders(short_high, short_low):
    changes = square(1e-9, 5)
    first = 1e-9 + 5 * RING
    changes += [(first, VDD), (first + short_high * RING, 0.0),
                (first + (short_high + 0.5) * RING, VDD), (first + (short_high + 1.0) * RING, 0.0),
                (first + (short_high + 1.0 + short_low) * RING, VDD),
                (first + (short_high + 1.5 + short_low) * RING, 0.0)]
    times, clkout = levels(0.0, changes, 30e-9)
    high, low = standby.clkout_min_phases(times, clkout, VDD, 0.5e-9, 30e-9, RING)
    assert high == pytest.approx(short_high, abs=1e-6)
    assert low == pytest.approx(short_low, abs=1e-6)
    high, low = standby.clkout_min_phases(times, clkout, VDD, 0.5e-9, 30e-9, RING / 2)
    assert (high, low) == pytest.approx((2 * short_high, 2 * short_low), abs=1e-6)


def test_phases_cut_by_the_span_do_not_count():
    times, clkout = levels(0.0, square(1e-9, 10), 30e-9)
    # starts 0.1 periods before a fall and ends 0.2 periods after a rise
    start = 1e-9 + 3 * RING + 0.4 * RING
    stop = 1e-9 + 8 * RING + 0.2 * RING
    high, low = standby.clkout_min_phases(times, clkout, VDD, start, stop, RING)
    assert (high, low) == pytest.approx((0.5, 0.5), abs=1e-6)


def test_runt_across_half_supply_counts_as_phases():
    changes = square(1e-9, 6)
    # a dip to 0.3 V of about 0.1 ring periods in the middle of a high phase
    middle = 1e-9 + 3 * RING + 0.25 * RING
    changes = sorted(changes + [(middle, 0.3), (middle + 0.1 * RING, VDD)])
    times, clkout = levels(0.0, changes, 30e-9)
    high, low = standby.clkout_min_phases(times, clkout, VDD, 0.5e-9, 30e-9, RING)
    # each edge of the 1.5 V dip crosses 0.9 V 4 ps from its centre, inside the dip
    assert low == pytest.approx(0.1 - 8e-12 / RING, abs=1e-6)
    assert high == pytest.approx(0.15 + 4e-12 / RING, abs=1e-6)


def test_phases_without_a_whole_low_phase_fail():
    times, clkout = levels(0.0, [(2e-9, VDD), (3e-9, 0.0)], 10e-9)
    with pytest.raises(MeasureError, match="whole"):
        standby.clkout_min_phases(times, clkout, VDD, 0.0, 10e-9, RING)


@pytest.mark.parametrize("break_it", ["nan", "short", "unequal", "backwards", "empty"])
def test_clock_figures_with_garbled_input_fail(break_it):
    times, clkout = levels(0.0, square(1e-9, 10), 30e-9)
    if break_it == "nan":
        clkout[5] = NAN
    elif break_it == "short":
        times, clkout = times[:2], clkout[:2]
    elif break_it == "unequal":
        clkout = clkout[:-1]
    elif break_it == "backwards":
        times[4], times[5] = times[5], times[4]
    else:
        times, clkout = np.array([]), np.array([])
    for call in (lambda: standby.ring_period(times, clkout, VDD, 0.0, 30e-9),
                 lambda: standby.clkout_standby_max_v(times, clkout, VDD, 5e-9, 20e-9, RING),
                 lambda: standby.clkout_stop_periods(times, clkout, VDD, 5e-9, 20e-9, RING),
                 lambda: standby.clkout_min_phases(times, clkout, VDD, 0.0, 30e-9, RING)):
        with pytest.raises(MeasureError):
            call()


@pytest.mark.parametrize("outen_fall, wake", [(25e-9, 20e-9), (5e-9, 40e-9), (NAN, 20e-9)])
def test_clock_spans_out_of_order_or_outside_fail(outen_fall, wake):
    times, clkout = levels(0.0, square(1e-9, 10), 30e-9)
    with pytest.raises(MeasureError):
        standby.clkout_standby_max_v(times, clkout, VDD, outen_fall, wake, RING)
    with pytest.raises(MeasureError):
        standby.clkout_stop_periods(times, clkout, VDD, outen_fall, wake, RING)


# A run of the standby deck: locked from 100 ns, STANDBY entered at 140 ns,
# wake requested at 300 ns and the ring running again from 340 ns.
LOCK_RISE = 100.3e-9
ENTRY = 140.3e-9
WAKE = 300e-9
RESTART = 340e-9
END = 400e-9


def clock_run(repaired):
    """Waveform dict of a run with today's exit (RINGEN 10 ns before OUTEN) or
    the repaired one (OUTEN and LOCK a reference cycle before RINGEN)."""
    ringen_fall = 130.8e-9 if not repaired else 150.3e-9
    outen_fall = 140.3e-9 if not repaired else 130.3e-9
    park = ringen_fall + 0.2e-9
    cko = [change for change in square(20e-9, int((park - 20e-9) / RING) + 1)
           if change[0] < park]
    if cko[-1][1] == 0.0:
        cko.append((park, VDD))
    cko += square(RESTART, int((END - 1e-9 - RESTART) / RING))
    # CLKOUT follows CKO 0.1 ns late until OUTEN is taken on a low CKO
    clkout, held = [], False
    for when, level in cko:
        if when > RESTART:
            held = False
        elif when > outen_fall and level == VDD:
            held = True
        if not held:
            clkout.append((when + 0.1e-9, level))
    times = np.arange(0, END, 2e-12)
    wave = {"time": times}
    for name, start, changes in (
            ("cko", 0.0, cko), ("clkout", 0.0, clkout),
            ("outen", 0.0, [(60e-9, VDD), (outen_fall, 0.0), (RESTART - 5e-9, VDD)]),
            ("ringen", 0.0, [(15e-9, VDD), (ringen_fall, 0.0), (RESTART - 1e-9, VDD)]),
            ("lock", 0.0, [(LOCK_RISE, VDD), (outen_fall, 0.0), (380.3e-9, VDD)])):
        points, values = levels(start, changes, END)
        wave[name] = np.interp(times, points, values)
    return wave, outen_fall


def test_clock_figures_of_todays_exit():
    wave, outen_fall = clock_run(repaired=False)
    figures = standby.clock_figures(wave, VDD, ENTRY + 0.1e-9, WAKE, T_REF)
    assert figures["ring_period_ps"] == pytest.approx(RING * 1e12, rel=1e-6)
    assert figures["outen_fall_ns"] == pytest.approx(140.3, abs=1e-6)
    assert figures["ringen_fall_ns"] == pytest.approx(130.8, abs=1e-6)
    assert figures["clkout_standby_max_v"] == pytest.approx(VDD, abs=1e-9)
    assert figures["clkout_stop_periods"] == pytest.approx((WAKE - outen_fall) / RING, rel=1e-6)
    # the ring parks at 131.0 ns, 0.2 periods into a low phase of CKO
    assert figures["clkout_min_low_periods"] == pytest.approx(0.2, abs=1e-6)
    assert figures["clkout_min_high_periods"] == pytest.approx(0.5, abs=1e-6)


def test_clock_figures_of_the_repaired_exit():
    wave, outen_fall = clock_run(repaired=True)
    figures = standby.clock_figures(wave, VDD, ENTRY + 20e-9, WAKE, T_REF)
    assert figures["outen_fall_ns"] == pytest.approx(130.3, abs=1e-6)
    assert figures["clkout_standby_max_v"] == pytest.approx(0.0, abs=1e-9)
    # CLKOUT's last fall is the first CKO fall after OUTEN's, plus 0.1 ns
    falls = [when for when, level in square(20e-9, 200) if level == 0.0 and when > outen_fall]
    assert figures["clkout_stop_periods"] == \
        pytest.approx((falls[0] + 0.1e-9 - outen_fall) / RING, abs=1e-6)
    assert 0 < figures["clkout_stop_periods"] < 1
    assert figures["clkout_min_high_periods"] == pytest.approx(0.5, abs=1e-6)
    assert figures["clkout_min_low_periods"] == pytest.approx(0.5, abs=1e-6)


def test_clock_figures_without_lock_fail():
    wave, _ = clock_run(repaired=False)
    wave["lock"] = np.zeros_like(wave["lock"])
    with pytest.raises(MeasureError, match="LOCK"):
        standby.clock_figures(wave, VDD, ENTRY, WAKE, T_REF)


def test_clock_command_line(tmp_path, capsys):
    wave, outen_fall = clock_run(repaired=False)
    data = write_waves(tmp_path / "clock.dat", wave["time"],
                       *[wave[name] for name in standby.CLOCK_COLUMNS[1:]],
                       header="time v(xdut.cko) v(clkout) v(outen_i) v(ringen_i) v(lock)")
    status = standby.main(["clock", "--data", str(data), "--vdd", "1.8", "--entry",
                           str(ENTRY + 0.1e-9), "--wake", str(WAKE)])
    out, err = capsys.readouterr()
    assert status == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["clkout_standby_max_v"]) == pytest.approx(VDD, abs=1e-6)

    data.write_text(data.read_text().replace("e-", "x-", 1))
    assert standby.main(["clock", "--data", str(data), "--vdd", "1.8", "--entry",
                         str(ENTRY), "--wake", str(WAKE)]) == 1
    assert standby.main(["clock", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8",
                         "--entry", str(ENTRY), "--wake", str(WAKE)]) == 1
