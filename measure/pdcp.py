#------------------------------------------------------------------------------
# pdcp.py   net charge figures of the detector and pump bench
#------------------------------------------------------------------------------
"""Charge balance and zero of net charge from the pdcp_charge bench log.

The bench runs one comparison each reference period at each VCTRL and logs a
line per comparison slot: the REF-minus-FB skew at the detector pins (ps) and
the net charge into the filter (fC).  A run starts with a line that names its
VCTRL tag and the slot layout: warm-up slots, then the slots with REF 200 ps
ahead, then those with REF 200 ps behind, then the sweep, each point held for
the same number of slots.  The 200 ps comparisons must sit within SKEW_TOLERANCE
of 200 ps at the pins, or the balance would compare unequal pulses.  The zero
of net charge is the skew at which the charge first changes sign along the
sweep, by linear interpolation; a positive zero means REF must lag FB.
"""

import argparse
import re
import sys

RUN = re.compile(r"^pdcp_run (\S+) warm (\d+) repeat (\d+) sweep (\d+)\s*$")
SLOT = re.compile(r"^slot (\d+) skew (\S+) charge (\S+)(?: integral \S+)?\s*$")

SKEW_TOLERANCE = 3.0


class MeasureError(Exception):
    pass


def read_runs(lines):
    """Runs of the log as (tag, warm, repeat, sweep, skews, charges)."""
    runs = []
    for number, line in enumerate(lines, 1):
        run = RUN.match(line)
        if run:
            tag = run.group(1)
            warm, repeat, sweep = (int(run.group(index)) for index in (2, 3, 4))
            if repeat < 1 or sweep < 2:
                raise MeasureError(f"line {number}: too few slots in run {tag}")
            runs.append((tag, warm, repeat, sweep, [], []))
            continue
        if not line.startswith("slot"):
            continue
        slot = SLOT.match(line)
        if not slot or not runs:
            raise MeasureError(f"line {number}: unreadable slot line: {line.strip()}")
        skews, charges = runs[-1][4], runs[-1][5]
        if int(slot.group(1)) != len(skews):
            raise MeasureError(f"line {number}: slot {slot.group(1)} out of order")
        try:
            skews.append(float(slot.group(2)))
            charges.append(float(slot.group(3)))
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line.strip()}") from None
    if not runs:
        raise MeasureError("no pdcp_run line in the log")
    return runs


def mean(values):
    return sum(values) / len(values)


def zero_crossing(skews, charges):
    """Skew of the first sign change of charge along the sweep."""
    for index in range(len(charges) - 1):
        first, second = charges[index], charges[index + 1]
        if first * second <= 0 and first != second:
            return skews[index] - first * (skews[index + 1] - skews[index]) / (second - first)
    raise MeasureError("the net charge does not change sign over the sweep")


def run_figures(tag, warm, repeat, sweep, skews, charges):
    """Figures of one VCTRL run."""
    slots = warm + 2 * repeat + sweep * repeat
    if len(charges) != slots:
        raise MeasureError(f"run {tag}: {len(charges)} slots, expected {slots}")
    up = mean(charges[warm:warm + repeat])
    down = mean(charges[warm + repeat:warm + 2 * repeat])
    skew_up = mean(skews[warm:warm + repeat])
    skew_down = mean(skews[warm + repeat:warm + 2 * repeat])
    if abs(skew_up + 200) > SKEW_TOLERANCE or abs(skew_down - 200) > SKEW_TOLERANCE:
        raise MeasureError(f"run {tag}: 200 ps comparisons at {skew_up:.1f} and {skew_down:.1f} ps")
    if up <= 0 or down >= 0:
        raise MeasureError(f"run {tag}: REF ahead gives {up:.3f} fC and behind {down:.3f} fC")
    start = warm + 2 * repeat
    points = range(start, slots, repeat)
    point_skews = [mean(skews[index:index + repeat]) for index in points]
    point_charges = [mean(charges[index:index + repeat]) for index in points]
    return {
        f"q_up200_fc_{tag}": up,
        f"q_dn200_fc_{tag}": down,
        f"skew_up200_ps_{tag}": skew_up,
        f"skew_dn200_ps_{tag}": skew_down,
        f"balance_pct_{tag}": 100 * (up + down) / ((up - down) / 2),
        f"zero_offset_ps_{tag}": zero_crossing(point_skews, point_charges),
        f"comparisons_per_point_{tag}": repeat,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="ngspice log of benches/blocks/pdcp_charge.sp")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            runs = read_runs(handle.readlines())
        figures = {}
        for run in runs:
            figures.update(run_figures(*run))
    except (OSError, MeasureError) as error:
        print(f"measure.pdcp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
