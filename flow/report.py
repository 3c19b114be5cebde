#------------------------------------------------------------------------------
# report.py   figures from the flow's reports and the corner timing
#------------------------------------------------------------------------------
import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


#------------------------------------------------------------------------------
# Timing paths
#------------------------------------------------------------------------------
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)")


def timing_paths(text):
    """Each path of an OpenSTA report_checks text, as (start, end, slack in ns)."""
    if text is None or not text.strip():
        raise ReportError("empty timing report")
    paths = []
    start = end = None
    for line in text.splitlines():
        point = POINT.match(line)
        if point:
            if point.group(1) == "Startpoint":
                if start is not None:
                    raise ReportError(f"path from {start} has no slack line")
                start, end = point.group(2), None
            else:
                end = point.group(2)
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"unread slack line: {line.strip()}")
        if start is None or end is None:
            raise ReportError(f"slack line without its path: {line.strip()}")
        value = float(match.group(1))
        # a violation under half a picosecond prints as -0.000
        if (value < 0) if match.group(2) == "MET" else (value > 0):
            raise ReportError(f"slack {value} marked {match.group(2)}")
        paths.append((start, end, value))
        start = end = None
    if start is not None:
        raise ReportError(f"path from {start} has no slack line")
    if not paths:
        raise ReportError("no timing path in the report")
    return paths


def worst_path(*texts):
    """The path of least slack over one or more reports."""
    paths = [path for text in texts for path in timing_paths(text)]
    return min(paths, key=lambda path: path[2])


def constraint_warnings(text):
    """Warnings of OpenSTA's check_setup -verbose, each with its indented list."""
    if text is None:
        raise ReportError("no check_setup report")
    warnings = 0
    for line in text.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("Warning: "):
            raise ReportError(f"unread check_setup line: {line.strip()}")
        warnings += 1
    return warnings


#------------------------------------------------------------------------------
# Routing checks
#------------------------------------------------------------------------------
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def drc_violations(report_text, log_text):
    """Violations left by detailed routing.

    The router's report lists each violation under a 'violation type:' line,
    and its log gives the count after every iteration. Both must agree.
    """
    if report_text is None:
        raise ReportError("no detailed-routing DRC report")
    if log_text is None:
        raise ReportError("no detailed-routing log")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    counts = DRC_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the routing log ends with {counts[-1]} violations, "
                          f"the report lists {listed}")
    return listed


def antenna_violations(log_text):
    """Pins that break the antenna rule in the last check after routing."""
    if log_text is None:
        raise ReportError("no detailed-routing log")
    pins = ANTENNA_PINS.findall(log_text)
    nets = ANTENNA_NETS.findall(log_text)
    if not pins or not nets:
        raise ReportError("the routing log holds no antenna check")
    if (int(pins[-1]) == 0) != (int(nets[-1]) == 0):
        raise ReportError(f"antenna check gives {nets[-1]} nets and {pins[-1]} pins")
    return int(pins[-1])


#------------------------------------------------------------------------------
# Figure lines
#------------------------------------------------------------------------------
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(text, names):
    """The 'name = number' lines of a text, each of the names exactly once."""
    if text is None:
        raise ReportError("no figure file")
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ReportError(f"unread figure line: {line.strip()}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ReportError(f"{name} is not finite: {value}")
        if name in found:
            raise ReportError(f"{name} is given twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


def read(path):
    """A report's text, or None when the file is missing."""
    path = Path(path)
    return path.read_text() if path.is_file() else None
