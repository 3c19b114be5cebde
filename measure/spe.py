#------------------------------------------------------------------------------
# spe.py   static phase error of the pdcp bench
#------------------------------------------------------------------------------
"""Static phase error from the zero of net charge of the pdcp deck."""

import argparse
import math
import os
import re
import sys

TAGS = ("v0p50", "v0p90", "v1p20")

# A charge below the slope of the sweep times this many ps counts as none.
DEAD_PS = 0.5

RUN = re.compile(r"^pdcp_run (\S+) vctrl (\S+) warm (\d+) sweep (\d+)\s*$")
SLOT = re.compile(r"^slot (\d+) skew (\S+) dv (\S+)\s*$")


class MeasureError(Exception):
    pass


def read_runs(lines):
    """Runs of the log as {tag: (warm, sweep, skews, steps)}."""
    runs = {}
    current = None
    for number, line in enumerate(lines, 1):
        run = RUN.match(line)
        if run:
            current = run.group(1)
            if current in runs:
                raise MeasureError(f"line {number}: run {current} logged twice")
            warm, sweep = int(run.group(3)), int(run.group(4))
            runs[current] = (warm, sweep, [], [])
            continue
        if not line.startswith("slot"):
            continue
        slot = SLOT.match(line)
        if not slot or current is None:
            raise MeasureError(f"line {number}: unreadable slot line: {line.strip()}")
        skews, steps = runs[current][2], runs[current][3]
        if int(slot.group(1)) != len(skews):
            raise MeasureError(f"line {number}: slot {slot.group(1)} out of order")
        try:
            skew, step = float(slot.group(2)), float(slot.group(3))
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line.strip()}") from None
        if not (math.isfinite(skew) and math.isfinite(step)):
            raise MeasureError(f"line {number}: not a finite number: {line.strip()}")
        skews.append(skew)
        steps.append(step)
    for tag in TAGS:
        if tag not in runs:
            raise MeasureError(f"no run {tag} in the log")
    return runs


def crossing(x0, q0, x1, q1, level):
    return x0 + (level - q0) * (x1 - x0) / (q1 - q0)


def zero_offset(skews, steps):
    """Offset of zero net charge, or the far edge of a dead zone (ps)."""
    if len(skews) < 3:
        raise MeasureError(f"{len(skews)} sweep points, at least 3 needed")
    points = sorted(zip(skews, steps))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("two sweep points at the same offset")
    x = [point[0] for point in points]
    q = [point[1] for point in points]

    # REF ahead must charge VCTRL up
    slope = (q[0] - q[-1]) / (x[-1] - x[0])
    if slope <= 0:
        raise MeasureError(f"the net charge does not fall as REF moves behind FB "
                           f"({q[0]:g} uV at {x[0]:g} ps, {q[-1]:g} uV at {x[-1]:g} ps)")
    floor = DEAD_PS * slope
    state = [1 if value >= floor else -1 if value <= -floor else 0 for value in q]
    if state[0] != 1 or state[-1] != -1:
        raise MeasureError("no sign change of the net charge inside the sweep")
    last_up = max(index for index, value in enumerate(state) if value == 1)
    first_down = min(index for index, value in enumerate(state) if value == -1)
    if first_down < last_up:
        raise MeasureError("the net charge changes sign more than once")

    if first_down == last_up + 1:
        return crossing(x[last_up], q[last_up], x[first_down], q[first_down], 0.0)

    # dead zone, counted at its far edge
    near = crossing(x[last_up], q[last_up], x[last_up + 1], q[last_up + 1], floor)
    far = crossing(x[first_down - 1], q[first_down - 1], x[first_down], q[first_down], -floor)
    return near if abs(near) > abs(far) else far


def spe_figures(runs):
    """Zero of each run and the worst of them.

    A run may stop after any pair of offsets that brackets the zero, so it
    holds the point at zero and one or more whole pairs.
    """
    figures = {}
    counts = {}
    for tag in TAGS:
        warm, sweep, skews, steps = runs[tag]
        used = len(skews) - warm
        if used < 3 or used > sweep or used % 2 == 0:
            raise MeasureError(f"run {tag}: {len(skews)} slots, not {warm} warm-up slot(s) "
                               f"and whole pairs of at most {sweep} comparisons")
        figures[f"zero_offset_ps_{tag}"] = zero_offset(skews[warm:], steps[warm:])
        counts[f"comparisons_{tag}"] = used
    worst = max(abs(figures[f"zero_offset_ps_{tag}"]) for tag in TAGS)
    return {"spe_ps": worst, **figures, **counts}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", action="append",
                        help="deck log, once for each run (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        paths = args.log
        if not paths:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set")
            paths = [os.path.join(folder, "run.log")]
        lines = []
        for path in paths:
            if not os.path.isfile(path):
                raise MeasureError(f"no log {path}")
            with open(path) as handle:
                lines += handle.readlines()
        figures = spe_figures(read_runs(lines))
    except MeasureError as error:
        print(f"measure.spe: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
