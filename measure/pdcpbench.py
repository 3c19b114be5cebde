#------------------------------------------------------------------------------
# pdcpbench.py   static phase error, one run per VCTRL point
#------------------------------------------------------------------------------
"""pdcp bench: benches/pdcp.sp at each VCTRL point, then measure.spe.

Each point is a run of its own, with its own settling run and edge
calibration, so the three can go side by side on cores that are free.
Every run of a sample includes the same header and netlist, and so holds
the same mismatch, which the equal edge figures of the three runs show.
"""

import argparse
import os
import re
import sys

from measure import spe
from model import blocks, spice

DECK = os.path.join(spice.ROOT, "benches", "pdcp.sp")
POINTS = dict(zip(spe.TAGS, (0.5, 0.9, 1.2)))
EDGES = ("refm_rise_ps", "fb_rise_ps")

# the three runs' calibration edges are the same run, so they agree closely
EDGE_AGREE_PS = 0.01


class BenchError(Exception):
    pass


def side_by_side(runs, cores=None, load=None):
    """Runs to start at once: the cores that the load average leaves free, at least one."""
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    if load is None:
        load = os.getloadavg()[0]
    return max(1, min(runs, cores - int(round(load))))


def point_deck(template, header, netlist, tag):
    return spice.fill(template, {
        "HEADER": header, "NETLIST": netlist, "TAG": tag,
        "VCTRL": f"{POINTS[tag]:g}", "DEAD_PS": f"{spe.DEAD_PS:g}"})


def edge_figures(logs):
    """refm_rise_ps and fb_rise_ps, which every run must print alike."""
    figures = {}
    for name in EDGES:
        values = []
        for tag, text in logs.items():
            found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
            if len(found) != 1:
                raise BenchError(f"run {tag} printed {len(found)} values of {name}, not 1")
            try:
                values.append(float(found[0]))
            except ValueError:
                raise BenchError(f"run {tag}: unreadable {name} = {found[0]}") from None
        if max(values) - min(values) > EDGE_AGREE_PS:
            raise BenchError(f"{name} differs between the runs ({min(values):g} to "
                             f"{max(values):g} ps), so they do not hold one sample")
        figures[name] = values[0]
    return figures


def figures_of(logs):
    lines = []
    for tag in spe.TAGS:
        if tag not in logs:
            raise BenchError(f"no run {tag}")
        lines += logs[tag].splitlines()
    try:
        found = spe.spe_figures(spe.read_runs(lines))
    except spe.MeasureError as error:
        raise BenchError(str(error)) from None
    return {**edge_figures(logs), **found}


def run(folder, header, netlist, parallel=None):
    with open(DECK) as handle:
        template = handle.read()
    jobs = [spice.Job(tag, point_deck(template, header, netlist, tag), os.path.join(folder, tag))
            for tag in spe.TAGS]
    if parallel is None:
        parallel = side_by_side(len(jobs))
    print(f"measure.pdcpbench: {len(jobs)} runs, {parallel} side by side", file=sys.stderr)
    return spice.run_jobs(jobs, parallel=parallel)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parallel", type=int, help="runs at once (default: free cores, up to 3)")
    args = parser.parse_args(argv)
    try:
        corner = blocks.Corner()
        figures = figures_of(run(corner.folder, corner.header, corner.netlist, args.parallel))
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"measure.pdcpbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if name in EDGES else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
