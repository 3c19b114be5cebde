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
