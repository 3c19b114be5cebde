#------------------------------------------------------------------------------
# plant_case.py   logic bench plant set from a model bench run
#------------------------------------------------------------------------------
"""Write a logic bench plant set from the model bench's plant.json and the vwin bench.

    python3 -m model.plant_case --plant PLANT.json --vwin VWIN.txt --corner CORNER
                                --command COMMAND --out tests/cases/plant_CORNER.json

The set is the model bench's own, with vwin_ready_s taken from the ready_us
line of the vwin bench at the same corner. Any missing or garbled input fails
with a non-zero exit and writes nothing.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from model.plant import PlantError, check_params

READY = re.compile(r"^\s*ready_us\s*=\s*(\S+)\s*$")


def ready_seconds(path):
    """Seconds from EN to VLO and VHI valid, from the one ready_us line of a vwin bench."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlantError(f"cannot read {path}: {error}") from error
    values = [READY.match(line).group(1) for line in lines if READY.match(line)]
    if len(values) != 1:
        raise PlantError(f"{path}: expected one ready_us line, found {len(values)}")
    try:
        ready_us = float(values[0])
    except ValueError as error:
        raise PlantError(f"{path}: ready_us is not a number: {values[0]!r}") from error
    if not math.isfinite(ready_us) or ready_us < 0:
        raise PlantError(f"{path}: ready_us must be finite and not negative: {ready_us}")
    return ready_us * 1e-6


def plant_case(plant_path, vwin_path, corner, command):
    """The checked plant set of one corner."""
    try:
        raw = json.loads(Path(plant_path).read_text())
    except OSError as error:
        raise PlantError(f"cannot read {plant_path}: {error}") from error
    except json.JSONDecodeError as error:
        raise PlantError(f"{plant_path} is not JSON: {error}") from error
    params = check_params(raw)
    if params["corner"] != corner:
        raise PlantError(f"{plant_path} is a {params['corner']} set, not {corner}")
    params["vwin_ready_s"] = ready_seconds(vwin_path)
    title = Path(vwin_path).read_text().splitlines()[0].lstrip("# ").strip()
    params["source"] = (f"written by {command} from {plant_path} ({params['source']}), "
                        f"with vwin_ready_s from ready_us in {vwin_path} ({title})")
    return check_params(params)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plant", required=True)
    parser.add_argument("--vwin", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True, help="the command that runs this, for the source field")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        params = plant_case(args.plant, args.vwin, args.corner, args.command)
    except PlantError as error:
        print(f"model.plant_case: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=2) + "\n")
    print(f"vwin_ready_us = {params['vwin_ready_s'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
