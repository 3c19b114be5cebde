#------------------------------------------------------------------------------
# measure.py   figures and failure counts of the logic bench
#------------------------------------------------------------------------------
"""Figures of the logic bench, kept apart from cocotb so that they can be tested alone."""

import math
import re


class MeasureError(ValueError):
    """An input that cannot give a figure: missing, empty or garbled."""


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


#------------------------------------------------------------------------------
# Figure lines
#------------------------------------------------------------------------------
def parse_figures(text):
    """Dictionary of the 'name = number' lines of a run. Any other non-blank line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"not a figure line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"not a number: {line!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"not a finite number: {line!r}")
        figures[match.group(1)] = value
    if not figures:
        raise MeasureError("no figure lines")
    return figures


def format_figures(figures):
    """'name = number' lines, integers without a decimal point."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{name} is not a number: {value!r}")
        lines.append(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------
def count_failures(checks):
    """Number of failed checks in a list of {'name', 'passed', ...} records."""
    if not isinstance(checks, list) or not checks:
        raise MeasureError("a case must report at least one check")
    failed = 0
    for check in checks:
        if not isinstance(check, dict) or "name" not in check or "passed" not in check:
            raise MeasureError(f"garbled check record: {check!r}")
        if not isinstance(check["passed"], bool):
            raise MeasureError(f"check {check['name']} has no pass or fail: {check['passed']!r}")
        failed += not check["passed"]
    return failed


def unknown_outputs(values):
    """Number of outputs whose value holds an X or a Z bit."""
    if not values:
        raise MeasureError("no output values")
    count = 0
    for name, value in values.items():
        if not isinstance(value, str) or not value or not re.fullmatch(r"[01xXzZuUwW\-]+", value):
            raise MeasureError(f"output {name} has no logic value: {value!r}")
        count += bool(re.search(r"[^01]", value))
    return count


def top_outputs(source, module):
    """Output port names of a SystemVerilog module, in declaration order."""
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\);", source, re.S)
    if not match:
        raise MeasureError(f"module {module} not found")
    header = re.sub(r"//[^\n]*", "", match.group(1))
    names = re.findall(r"\boutput\s+(?:logic|wire|reg)?\s*(?:\[[^\]]+\]\s*)?([A-Za-z_]\w*)", header)
    if not names:
        raise MeasureError(f"module {module} has no outputs")
    return names


#------------------------------------------------------------------------------
# Lock figures
#------------------------------------------------------------------------------
def lock_time_us(start_s, lock_edges):
    """Microseconds from start_s to the first rise of LOCK after it.

    lock_edges is a list of (time_s, level) pairs in time order.
    """
    if not lock_edges:
        raise MeasureError("no LOCK samples")
    previous = None
    for time, level in lock_edges:
        if level not in (0, 1):
            raise MeasureError(f"LOCK level {level!r} at {time}")
        if previous is not None and time < previous[0]:
            raise MeasureError("LOCK samples are not in time order")
        if time >= start_s and level == 1 and previous is not None and previous[1] == 0:
            return (time - start_s) * 1e6
        previous = (time, level)
    raise MeasureError("LOCK never rose after the start")


def relock_cycles(errors_s, tolerance_s=20e-12, settle_count=16):
    """Reference cycles from the first entry until the error stays within tolerance_s of its settled value.

    errors_s holds one entry a reference cycle from the wake request on, the
    detector's error in seconds or None where no window was measured. The
    settled value is the median of the last settle_count entries.
    """
    if len(errors_s) < 2 * settle_count:
        raise MeasureError(f"{len(errors_s)} cycles are too few to settle")
    tail = errors_s[-settle_count:]
    if any(e is None for e in tail):
        raise MeasureError("no measured window at the end of the record")
    settled = sorted(tail)[settle_count // 2]
    last_miss = -1
    for index, error in enumerate(errors_s):
        if error is None or abs(error - settled) > tolerance_s:
            last_miss = index
    if last_miss >= len(errors_s) - settle_count:
        raise MeasureError("the error does not settle within the record")
    return last_miss + 1


#------------------------------------------------------------------------------
# Exits from LOCKED
#------------------------------------------------------------------------------
EXIT_SIGNALS = ("LOCK", "OUTEN")
RING_SIGNALS = ("RINGEN", "INJEN", "EN")


def _check_events(events):
    if not events:
        raise MeasureError("no output edges")
    previous = None
    for event in events:
        if not isinstance(event, (tuple, list)) or len(event) != 3:
            raise MeasureError(f"garbled edge record: {event!r}")
        time, name, level = event
        if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time):
            raise MeasureError(f"edge time is not a number: {event!r}")
        if name not in EXIT_SIGNALS + RING_SIGNALS:
            raise MeasureError(f"edge of an unknown signal: {event!r}")
        if level not in (0, 1):
            raise MeasureError(f"edge level {level!r} of {name} at {time}")
        if previous is not None and time < previous:
            raise MeasureError("edges are not in time order")
        previous = time


def exit_margins_ns(events):
    """For each fall of LOCK, the time from the later of the LOCK and OUTEN falls to
    the first fall of RINGEN, INJEN or EN after the LOCK rise before it.

    events is a list of (time_ns, name, level) in time order, one per change of
    LOCK, OUTEN, RINGEN, INJEN or EN. A negative margin is an exit in which the
    ring stopped or lost its injection before LOCK and OUTEN were low.
    """
    _check_events(events)
    margins = []
    lock_rise = None
    for time, name, level in events:
        if name != "LOCK":
            continue
        if level == 1:
            lock_rise = time
            continue
        if lock_rise is None:
            raise MeasureError(f"LOCK falls at {time} without a rise before it")
        outen_fall = next((t for t, n, v in events if n == "OUTEN" and v == 0 and t >= lock_rise),
                          None)
        if outen_fall is None:
            raise MeasureError(f"OUTEN never falls after the LOCK rise at {lock_rise}")
        stop = next((t for t, n, v in events if n in RING_SIGNALS and v == 0 and t > lock_rise),
                    None)
        if stop is None:
            raise MeasureError(f"the ring is never stopped after the exit at {time}")
        margins.append(stop - max(time, outen_fall))
        lock_rise = None
    return margins


def fall_cycle(levels):
    """Reference cycles from the first entry to the first low level of LOCK.

    levels holds LOCK once a reference cycle, from the cycle of the fault on,
    and must start high.
    """
    if not levels:
        raise MeasureError("no LOCK levels")
    for index, level in enumerate(levels):
        if isinstance(level, bool) or level not in (0, 1):
            raise MeasureError(f"LOCK level {level!r} at cycle {index}")
    if levels[0] != 1:
        raise MeasureError("LOCK is not high when the fault starts")
    if 0 not in levels:
        raise MeasureError("LOCK never falls")
    return levels.index(0)
