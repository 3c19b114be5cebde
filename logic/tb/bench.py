#------------------------------------------------------------------------------
# bench.py   every logic case at every parameter set, and the reset test
#------------------------------------------------------------------------------
"""Logic bench: run every case with every plant parameter set, then the reset test.

    python3 -m logic.tb.bench [--workdir DIR] [--logic DIR]

Prints failures (failed checks counted), one line per case with a failed
check, and reset_unknown_outputs. The exit status is non-zero only when a
simulation cannot run.
"""

import argparse
import sys
from pathlib import Path

from logic.tb.run import CASE_NAMES, ROOT, SimulationError, build, run_case, run_reset
from model.plant import PlantError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--logic", default=str(ROOT / "logic"),
                        help="folder of the SystemVerilog sources")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args(argv)

    parameter_sets = sorted(Path(args.cases).glob("plant_*.json"))
    failures = 0
    misses = []
    try:
        if not parameter_sets:
            raise SimulationError(f"no plant_*.json in {args.cases}")
        Path(args.workdir).mkdir(parents=True, exist_ok=True)
        runner = build(args.workdir, args.logic)
        for params in parameter_sets:
            for case in CASE_NAMES:
                figures, checks = run_case(runner, args.workdir, params, case)
                failures += figures["case_failures"]
                shown = ", ".join(f"{k} {v}" for k, v in figures.items() if k != "case_failures")
                print(f"# {params.stem} {case}: {figures['case_failures']} failed {shown}",
                      file=sys.stderr)
                failed = [check for check in checks if not check["passed"]]
                if failed:
                    detail = "; ".join(f"{c['name']} ({c['detail']})" for c in failed)
                    # no '=' on a miss line, so that it never reads as a figure
                    misses.append(f"missed {params.stem} {case}: " + detail.replace("=", ":"))
        unknown, _ = run_reset(runner, args.workdir)
    except (PlantError, SimulationError) as error:
        print(f"logic.tb.bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    for line in misses:
        print(line)
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
