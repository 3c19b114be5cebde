#------------------------------------------------------------------------------
# hold.py   standby droop and hold steps from the hold bench
#------------------------------------------------------------------------------
"""Droop and hold steps of VCTRL from the hold bench's waveform file.

The bench writes time, VCTRL and HOLD (wrdata with a header line) and names
the file in its log as "hold_data PATH".  Each step is the change of VCTRL's
mean over a short window on each side of a HOLD edge.  The droop runs over
1 ms of hold from the end of the entry window, so the entry step is not in it.
"""

import argparse
import math
import sys

import numpy as np

HOLD_SPAN = 1e-3
BEFORE = (-1.0e-6, -0.1e-6)
SETTLED_IN = (5.0e-6, 6.0e-6)
SETTLED_OUT = (2.0e-6, 3.0e-6)
MIN_SWING = 0.5

COLUMNS = ("time", "v(vctrl)", "v(hold)")


class MeasureError(Exception):
    pass


def data_path(log_lines):
    """The waveform file named by the bench log."""
    for line in log_lines:
        fields = line.split()
        if len(fields) == 2 and fields[0] == "hold_data":
            return fields[1]
    raise MeasureError("no hold_data line in the log")


def read_waveform(lines):
    """Time, VCTRL and HOLD columns of a wrdata file with its header."""
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError("empty waveform file")
    names = [name.lower() for name in lines[0].split()]
    try:
        index = [names.index(column) for column in COLUMNS]
    except ValueError:
        raise MeasureError(f"header does not name {', '.join(COLUMNS)}: {lines[0].strip()}") from None
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(fields[position]) for position in index]
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: not finite: {line.strip()}")
        if columns[0] and values[0] < columns[0][-1]:
            raise MeasureError(f"line {number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError("fewer than two time points")
    return columns


def crossing(times, values, level, start, rising):
    """Interpolated time of the first crossing of level after start."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        first, second = values[index - 1], values[index]
        if (rising and first < level <= second) or (not rising and first > level >= second):
            share = (level - first) / (second - first)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.9g} s lies outside the waveform")
    return float(np.interp(when, times, values))


def window_mean(times, values, start, stop):
    """Time-weighted mean over [start, stop], by the trapezoidal rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.9g} to {stop:.9g} s lies outside the waveform")
    times = np.asarray(times)
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, times, values), grid)) / (stop - start)


def figures(times, vctrl, hold):
    """droop_1ms_mv, hold_step_in_mv and hold_step_out_mv."""
    low, high = min(hold), max(hold)
    if high - low < MIN_SWING:
        raise MeasureError(f"HOLD swings {high - low:.3g} V, no HOLD edge")
    level = (low + high) / 2
    rise = crossing(times, hold, level, times[0], rising=True)
    if rise is None:
        raise MeasureError("no rising HOLD edge")
    fall = crossing(times, hold, level, rise, rising=False)
    if fall is None:
        raise MeasureError("no falling HOLD edge after the rising one")
    droop_start = rise + SETTLED_IN[1]
    if fall - droop_start < HOLD_SPAN:
        raise MeasureError(f"hold lasts {1e3 * (fall - rise):.4g} ms, shorter than "
                           f"{1e3 * (HOLD_SPAN + SETTLED_IN[1]):.4g} ms")

    def mean(edge, window):
        return window_mean(times, vctrl, edge + window[0], edge + window[1])

    step_in = mean(rise, SETTLED_IN) - mean(rise, BEFORE)
    step_out = mean(fall, SETTLED_OUT) - mean(fall, BEFORE)
    droop = value_at(times, vctrl, droop_start + HOLD_SPAN) - value_at(times, vctrl, droop_start)
    return {
        "droop_1ms_mv": 1e3 * droop,
        "hold_step_in_mv": 1e3 * step_in,
        "hold_step_out_mv": 1e3 * step_out,
    }


def read_lines(path, what):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the {what} {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("log", nargs="?", help="bench log naming the waveform file")
    source.add_argument("--data", help="waveform file written by the bench")
    args = parser.parse_args(argv)
    try:
        path = args.data if args.data else data_path(read_lines(args.log, "log"))
        result = figures(*read_waveform(read_lines(path, "waveform file")))
    except MeasureError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
