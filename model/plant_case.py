#------------------------------------------------------------------------------
# plant_case.py   logic bench plant set from a model bench run
#------------------------------------------------------------------------------
"""Write a logic bench plant set from the model bench's plant.json.

    python3 -m model.plant_case --plant PLANT.json --corner CORNER
                                --command COMMAND --out tests/cases/plant_CORNER.json

The set is the model bench's own, vwin_ready_s included, with the command and
the run named in its source field. Any missing or garbled input fails with a
non-zero exit and writes nothing.
"""

import argparse
import json
import sys
from pathlib import Path

from model.plant import PlantError, check_params


def plant_case(plant_path, corner, command):
    """The checked plant set of one corner."""
    try:
        raw = json.loads(Path(plant_path).read_text())
    except OSError as error:
        raise PlantError(f"cannot read {plant_path}: {error}") from error
    except json.JSONDecodeError as error:
        raise PlantError(f"{plant_path} is not JSON: {error}") from error
    try:
        params = check_params(raw)
    except PlantError as error:
        raise PlantError(f"{plant_path}: {error}") from error
    if params["corner"] != corner:
        raise PlantError(f"{plant_path} is a {params['corner']} set, not {corner}")
    params["source"] = f"written by {command} from {plant_path} ({params['source']})"
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plant", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True, help="the command that runs this, for the source field")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        params = plant_case(args.plant, args.corner, args.command)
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
