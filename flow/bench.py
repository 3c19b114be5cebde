#------------------------------------------------------------------------------
# bench.py   stock flow of the logic, routing checks and corner slack
#------------------------------------------------------------------------------
"""Flow bench: run flow/run.sh, then read its routing checks, slack and area.

    python3 -m flow.bench [--work DIR] [--skip-run]

With --skip-run the bench reads the run that make flow left in DIR, and
fails when a source of the flow is newer than that run's routed design.
Prints route_violations, the worst setup and hold slack at the slow and fast
corners in ns, the area figures and the count of check_setup warnings over
both corners, as 'name = number' lines, and the worst path of each check on a
line of its own. Exits non-zero when the flow fails or
a report is missing or unread.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.report import (ReportError, antenna_violations, constraint_warnings, drc_violations,
                         figures, read, worst_path)

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
AREA_FIGURES = ("cell_count", "design_area_um2", "core_area_um2", "die_area_um2")


def run_flow(work):
    """flow/run.sh into work, with its output kept in work.log beside it."""
    log = Path(str(work) + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(log, "w") as output:
        status = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        raise ReportError(f"flow/run.sh exited with {status} (log {log}):\n" + "\n".join(tail))


def flow_inputs():
    """Files whose change calls for a new flow run."""
    return sorted(ROOT.glob("logic/*.sv")) + [ROOT / "flow" / name for name in
                                              ("config.mk", "constraint.sdc", "padding.tcl",
                                               "post_cts.tcl", "sta.tcl", "run.sh")]


def check_fresh(work, inputs=None):
    """Raise unless the routed design in work is newer than every flow input."""
    routed = work / "results" / "sky130hd" / "mdll_logic" / "base" / "6_final.odb"
    if not routed.is_file():
        raise ReportError(f"no routed design {routed}; make flow writes it")
    newer = [str(path) for path in (flow_inputs() if inputs is None else inputs)
             if path.stat().st_mtime > routed.stat().st_mtime]
    if newer:
        raise ReportError(f"{routed} is older than " + ", ".join(newer) + "; run make flow again")


def measure(work):
    """Figures and worst paths from a finished run."""
    reports = work / "reports" / "sky130hd" / "mdll_logic" / "base"
    route_log = read(work / "logs" / "sky130hd" / "mdll_logic" / "base" / "5_2_route.log")

    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    if read(reports / "drt_antennas.log") is None:
        raise ReportError("no antenna report after routing")
    antenna = antenna_violations(route_log)
    values = {"route_violations": drc + antenna}

    paths = {}
    warnings = 0
    for corner in CORNERS:
        warnings += constraint_warnings(read(work / "sta" / corner / "check_setup.rpt"))
        for check, report in (("setup", "setup.rpt"), ("hold", "hold.rpt")):
            path = worst_path(read(work / "sta" / corner / report))
            values[f"{check}_slack_{corner}_ns"] = path[2]
            paths[f"{check} {corner}"] = path

    area = figures(read(work / "sta" / "slow" / "area.rpt"), AREA_FIGURES)
    if area != figures(read(work / "sta" / "fast" / "area.rpt"), AREA_FIGURES):
        raise ReportError("the two corners read different areas")
    values.update(area)
    values["constraint_warnings"] = warnings
    return values, paths, (drc, antenna)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--skip-run", action="store_true",
                        help="read the reports of an earlier run only")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()

    try:
        if args.skip_run:
            check_fresh(work)
        else:
            run_flow(work)
        values, paths, (drc, antenna) = measure(work)
    except (OSError, ReportError) as error:
        print(f"flow.bench: {error}", file=sys.stderr)
        return 1

    # Reports beside the sign-off run's own files
    if os.environ.get("SIGNOFF_DIR"):
        for corner in CORNERS:
            shutil.copytree(work / "sta" / corner, Path(os.environ["SIGNOFF_DIR"]) / corner,
                            dirs_exist_ok=True)

    for name, value in values.items():
        if name.endswith("_ns"):
            shown = f"{value:.3f}"
        elif name.endswith("_um2"):
            shown = f"{value:.1f}"
        else:
            shown = int(value)
        print(f"{name} = {shown}")
    # no '=' on a path line, so that it never reads as a figure
    print(f"routing: {drc} DRC and {antenna} antenna violations")
    for check, (start, end, slack) in paths.items():
        print(f"worst {check} path: {start} to {end}, slack {slack:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
