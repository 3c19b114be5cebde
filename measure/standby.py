#------------------------------------------------------------------------------
# standby.py   standby power, hold droop and wake cycles
#------------------------------------------------------------------------------
"""Figures of the standby bench from its transistor waveforms.

The clock-stop figures are given in ring periods, the mean CKO period over
the locked cycles before the entry, and every edge is taken at VDD/2.

The supply current is ngspice's i(vdd), the current into the source's
positive terminal, so a supply that delivers power reads negative.  A wake
is counted the way the logic bench counts relock_cycles: one entry for every
REF rising edge after the wake request, and the count runs to the last edge
whose phase error is missing or lies more than the limit from the settled
phase.
"""

import argparse
import math
import sys

import numpy as np

from measure import hold
from measure.loop import MeasureError, falling_edges, read_waveforms, rising_edges

# in-limit edges that must follow the count before it is judged settled
MIN_JUDGED = 10

POWER_COLUMNS = ("time", "ivdd")
VCTRL_COLUMNS = ("time", "vctrl")
PHASE_COLUMNS = ("time", "ref", "fb")
CLOCK_COLUMNS = ("time", "cko", "clkout", "outen", "ringen", "lock")


#------------------------------------------------------------------------------
# Power and droop
#------------------------------------------------------------------------------

def _span(times, values, start, stop, what):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError(f"{what}: time and value lists of unequal length or too short")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError(f"{what}: span {start} to {stop} is not a number")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"{what}: span {start:.9g} to {stop:.9g} s lies outside the "
                           f"waveform ({times[0]:.9g} to {times[-1]:.9g} s)")
    return times, values


def standby_power_mw(times, supply_current, vdd, start, stop):
    """Mean power that the supply delivers over [start, stop], in mW."""
    times, current = _span(times, supply_current, start, stop, "supply current")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd} V is not a supply")
    try:
        mean = hold.window_mean(times, current, start, stop)
    except hold.MeasureError as error:
        raise MeasureError(str(error)) from None
    power = -mean * vdd * 1e3
    if power <= 0:
        raise MeasureError(f"the supply takes in {-power:.4g} mW, so i(vdd) has the wrong sign "
                           "or is not the supply's current")
    return power


def droop_mv(times, vctrl, start, stop):
    """(largest |V(t) - V(start)|, its signed value) over [start, stop], in mV."""
    times, vctrl = _span(times, vctrl, start, stop, "VCTRL")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    change = np.interp(grid, times, vctrl) - np.interp(start, times, vctrl)
    worst = int(np.argmax(np.abs(change)))
    return float(abs(change[worst])) * 1e3, float(change[worst]) * 1e3


#------------------------------------------------------------------------------
# Wake
#------------------------------------------------------------------------------

def wake_cycles(ref_times, error_ps, wake_time, settled_ps, limit_ps=20):
    """Reference cycles from the wake request until the phase error stays within limit_ps.

    error_ps holds one entry for each REF edge in ref_times, NaN where the
    detector saw no window.  Edges up to wake_time are not counted.  The
    count fails when the last edge is out of the limit, or when fewer than
    MIN_JUDGED edges within it follow the count.
    """
    times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(error_ps, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size == 0:
        raise MeasureError("REF edges and phase errors of unequal length, or none")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("REF edge times are not finite and increasing")
    if np.any(np.isinf(errors)):
        raise MeasureError("a phase error is infinite")
    for name, value in (("wake time", wake_time), ("settled phase", settled_ps),
                        ("limit", limit_ps)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} {value} is not a number")
    if limit_ps <= 0:
        raise MeasureError(f"limit {limit_ps} ps is not positive")

    after = errors[times > wake_time]
    if after.size == 0:
        raise MeasureError("no REF edge after the wake request")
    missed = np.isnan(after) | (np.abs(after - settled_ps) > limit_ps)
    if missed[-1]:
        raise MeasureError(f"the phase error does not settle within {limit_ps:g} ps of "
                           f"{settled_ps:g} ps by the end of the run")
    count = int(np.nonzero(missed)[0][-1]) + 1 if missed.any() else 0
    judged = after.size - count
    if judged < MIN_JUDGED:
        raise MeasureError(f"the run ends {judged} cycles after the count of {count}, "
                           f"fewer than the {MIN_JUDGED} needed to judge it settled")
    return count


def cycle_errors_ps(times, ref, fb, vdd, ratio=14, fref=50e6):
    """Every REF rising edge and its FB-minus-REF error in ps, NaN without an FB edge near it."""
    ref_edges = rising_edges(times, ref, vdd / 2)
    fb_edges = rising_edges(times, fb, vdd / 2)
    window = 0.5 / (ratio * fref)
    errors = np.full(ref_edges.size, np.nan)
    for index, edge in enumerate(ref_edges):
        if fb_edges.size:
            nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
            if abs(nearest - edge) <= window:
                errors[index] = (nearest - edge) * 1e12
    return ref_edges, errors


#------------------------------------------------------------------------------
# Clock stop
#------------------------------------------------------------------------------

def _wave(times, values, what):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise MeasureError(f"{what}: time and value lists of unequal length or too short")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return times, values


def _finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name.replace('_', ' ')} {value} is not a number")


def ring_period(times, cko, vdd, start, stop):
    """Mean period of CKO's rising edges within [start, stop]."""
    times, cko = _wave(times, cko, "CKO")
    _finite(supply=vdd, start=start, stop=stop)
    edges = rising_edges(times, cko, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"CKO rises {edges.size} times from {start * 1e9:.3f} to "
                           f"{stop * 1e9:.3f} ns, fewer than the 3 that give a period")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def clkout_standby_max_v(times, clkout, vdd, outen_fall, wake_time, period):
    """CLKOUT's highest level through standby, up to the wake request.

    The span starts one ring period after OUTEN falls, or a quarter period
    after CLKOUT's last fall if that comes later, so that the last whole pulse
    (clock_stop judges when it ends) is not read as a level.  A CLKOUT that
    never falls after OUTEN is read from one period after OUTEN's fall.
    """
    times, clkout = _wave(times, clkout, "CLKOUT")
    _finite(supply=vdd, OUTEN_fall=outen_fall, wake_time=wake_time, ring_period=period)
    if period <= 0 or vdd <= 0:
        raise MeasureError(f"ring period {period} s or supply {vdd} V is not positive")
    start = outen_fall + period
    falls = falling_edges(times, clkout, vdd / 2)
    falls = falls[(falls > outen_fall) & (falls < wake_time)]
    if falls.size:
        start = max(start, falls[-1] + period / 4)
    if not times[0] <= start < wake_time <= times[-1]:
        raise MeasureError(f"standby span {start * 1e9:.3f} to {wake_time * 1e9:.3f} ns is "
                           f"empty or outside the waveform")
    inside = (times > start) & (times < wake_time)
    ends = np.interp([start, wake_time], times, clkout)
    return float(max(ends.max(), clkout[inside].max(initial=-math.inf)))


def clkout_stop_periods(times, clkout, vdd, outen_fall, wake_time, period):
    """Ring periods from OUTEN's fall to CLKOUT's last fall before the wake request.

    A CLKOUT still high at the wake request has not stopped, and the figure is
    then the whole span to the request.  A negative figure says CLKOUT stopped
    before OUTEN fell.
    """
    times, clkout = _wave(times, clkout, "CLKOUT")
    _finite(supply=vdd, OUTEN_fall=outen_fall, wake_time=wake_time, ring_period=period)
    if period <= 0:
        raise MeasureError(f"ring period {period} s is not positive")
    if not times[0] <= outen_fall < wake_time <= times[-1]:
        raise MeasureError(f"OUTEN's fall at {outen_fall * 1e9:.3f} ns and the wake request "
                           f"at {wake_time * 1e9:.3f} ns are out of order or outside the "
                           "waveform")
    if np.interp(wake_time, times, clkout) >= vdd / 2:
        return float((wake_time - outen_fall) / period)
    falls = falling_edges(times, clkout, vdd / 2)
    falls = falls[falls <= wake_time]
    if falls.size == 0:
        raise MeasureError("CLKOUT never falls before the wake request")
    return float((falls[-1] - outen_fall) / period)


def clkout_min_phases(times, clkout, vdd, start, stop, period):
    """(shortest high, shortest low) phase of CLKOUT within [start, stop], in ring periods.

    Only phases that start and end inside the span count.
    """
    times, clkout = _wave(times, clkout, "CLKOUT")
    _finite(supply=vdd, start=start, stop=stop, ring_period=period)
    if period <= 0:
        raise MeasureError(f"ring period {period} s is not positive")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty or "
                           "outside the waveform")
    rises = rising_edges(times, clkout, vdd / 2)
    falls = falling_edges(times, clkout, vdd / 2)
    edges = sorted([(edge, True) for edge in rises if start <= edge <= stop]
                   + [(edge, False) for edge in falls if start <= edge <= stop])
    high, low = [], []
    for (begin, rising), (end, _) in zip(edges, edges[1:]):
        (high if rising else low).append((end - begin) / period)
    if not high or not low:
        raise MeasureError(f"CLKOUT has {len(high)} whole high and {len(low)} whole low "
                           f"phases from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(min(high)), float(min(low))


def clock_figures(clock, vdd, entry, wake_time, tref):
    """Clock-stop figures of a run from its CKO, CLKOUT, OUTEN, RINGEN and LOCK.

    entry is the STANDBY entry.  The locked cycles run from LOCK's last rise
    before the entry to the first fall of LOCK or RINGEN after it, and the
    phases are judged from two reference cycles before the first of the
    entry, OUTEN's fall and RINGEN's fall to the end of the run.
    """
    times = np.asarray(clock["time"], dtype=float)
    _finite(supply=vdd, entry=entry, wake_time=wake_time, reference_period=tref)
    if not (vdd > 0 and tref > 0):
        raise MeasureError(f"supply {vdd} V or reference period {tref} s is not positive")
    level = vdd / 2

    lock_rises = rising_edges(times, clock["lock"], level)
    lock_rises = lock_rises[lock_rises < entry]
    if lock_rises.size == 0:
        raise MeasureError(f"LOCK never rises before the entry at {entry * 1e9:.3f} ns")
    locked = lock_rises[-1]
    ends = []
    for name in ("lock", "ringen", "outen"):
        edges = falling_edges(times, clock[name], level)
        edges = edges[(edges > locked) & (edges < wake_time)]
        if edges.size == 0:
            raise MeasureError(f"{name.upper()} does not fall between LOCK's rise at "
                               f"{locked * 1e9:.3f} ns and the wake request")
        ends.append(edges[0])
    lock_fall, ringen_fall, outen_fall = ends

    period = ring_period(times, clock["cko"], vdd, locked, min(lock_fall, ringen_fall))
    start = min(entry, outen_fall, ringen_fall) - 2 * tref
    high, low = clkout_min_phases(times, clock["clkout"], vdd, start, times[-1], period)
    return {
        "ring_period_ps": period * 1e12,
        "outen_fall_ns": outen_fall * 1e9,
        "ringen_fall_ns": ringen_fall * 1e9,
        "clkout_standby_max_v": clkout_standby_max_v(times, clock["clkout"], vdd, outen_fall,
                                                     wake_time, period),
        "clkout_stop_periods": clkout_stop_periods(times, clock["clkout"], vdd, outen_fall,
                                                   wake_time, period),
        "clkout_min_high_periods": high,
        "clkout_min_low_periods": low,
    }


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="figure", required=True)

    power = commands.add_parser("power", help="standby_power_mw from time and i(vdd)")
    power.add_argument("--data", required=True, help="wrdata file of time and i(vdd)")
    power.add_argument("--vdd", type=float, required=True)
    power.add_argument("--start", type=float, required=True, help="s")
    power.add_argument("--stop", type=float, required=True, help="s")

    droop = commands.add_parser("droop", help="droop_1ms_mv from time and VCTRL")
    droop.add_argument("--data", required=True, help="wrdata file of time and VCTRL")
    droop.add_argument("--start", type=float, required=True, help="s")
    droop.add_argument("--stop", type=float, required=True, help="s")

    wake = commands.add_parser("wake", help="wake_cycles from time, REF and FB")
    wake.add_argument("--data", required=True, help="wrdata file of time, REF and FB")
    wake.add_argument("--vdd", type=float, required=True)
    wake.add_argument("--wake", type=float, required=True, help="wake request time in s")
    wake.add_argument("--settled-ps", type=float, required=True)
    wake.add_argument("--limit-ps", type=float, default=20.0)
    wake.add_argument("--ratio", type=int, default=14)
    wake.add_argument("--fref", type=float, default=50e6)

    stop = commands.add_parser("clock", help="clock-stop figures from CKO, CLKOUT, OUTEN, "
                               "RINGEN and LOCK")
    stop.add_argument("--data", required=True,
                      help="wrdata file of time, CKO, CLKOUT, OUTEN, RINGEN and LOCK")
    stop.add_argument("--vdd", type=float, required=True)
    stop.add_argument("--entry", type=float, required=True, help="STANDBY entry in s")
    stop.add_argument("--wake", type=float, required=True, help="wake request time in s")
    stop.add_argument("--fref", type=float, default=50e6)
    args = parser.parse_args(argv)

    try:
        if args.figure == "power":
            waves = read_waveforms(args.data, POWER_COLUMNS)
            figures = {"standby_power_mw": standby_power_mw(
                waves["time"], waves["ivdd"], args.vdd, args.start, args.stop)}
        elif args.figure == "droop":
            waves = read_waveforms(args.data, VCTRL_COLUMNS)
            largest, signed = droop_mv(waves["time"], waves["vctrl"], args.start, args.stop)
            figures = {"droop_1ms_mv": largest, "droop_signed_mv": signed}
        elif args.figure == "clock":
            waves = read_waveforms(args.data, CLOCK_COLUMNS)
            figures = clock_figures(waves, args.vdd, args.entry, args.wake, 1 / args.fref)
        else:
            waves = read_waveforms(args.data, PHASE_COLUMNS)
            edges, errors = cycle_errors_ps(waves["time"], waves["ref"], waves["fb"],
                                            args.vdd, args.ratio, args.fref)
            figures = {"wake_cycles": wake_cycles(edges, errors, args.wake, args.settled_ps,
                                                  args.limit_ps)}
    except (MeasureError, ValueError) as error:
        print(f"measure.standby: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
