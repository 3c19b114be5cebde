#------------------------------------------------------------------------------
# holdrun.py   hold transient of lf and cp at a sign-off corner
#------------------------------------------------------------------------------
"""Run benches/blocks/hold.sp through the corner's sign-off header and netlist.

The block bench's own includes are replaced by $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, which holds every listed cell with dline as extracted, and
VCTRL starts from the given lock voltage.  measure.hold reduces the
waveform.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

from measure import hold
from model import spice

DECK = os.path.join(spice.ROOT, "benches", "blocks", "hold.sp")
DATA = "hold.dat"

# A dropped .ic would start the hold from the operating point, not the lock VCTRL.
START_TOLERANCE = 0.005

BLOCK_INCLUDE = re.compile(r"^\.include\s+(build/netlist/\S+\.spice|spice/dline\.spice)\s*$")


class RunError(Exception):
    """ngspice failed, or its log shows an error."""


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def hold_deck(vstart, header, netlist, corner="", template=None):
    """The hold bench with the sign-off header and netlist, VCTRL held from vstart."""
    if template is None:
        with open(DECK) as handle:
            template = handle.read()
    lines = template.splitlines()
    if not lines:
        raise RunError("the hold deck is empty")

    replacements = {
        r"^\.include\s+build/sim/tt\.spice\s*$": f".include {header}\n.include {netlist}",
        r"^\.param\s+vstart\s*=\s*\S+\s*$": f".param vstart = {vstart:.4f}",
        r"^set\s+header\s*=\s*\S+\s*$": f"set header = {header}",
        r"^set\s+data\s*=\s*build/blocks/hold\.dat\s*$": f"set data = {DATA}",
    }
    found = dict.fromkeys(replacements, 0)
    body = []
    for line in lines[1:]:
        if BLOCK_INCLUDE.match(line.strip()):
            continue
        for pattern, new in replacements.items():
            if re.match(pattern, line.strip()):
                found[pattern] += 1
                line = new
                break
        else:
            if line.strip().lower().startswith(".include"):
                raise RunError(f"the hold deck includes {line.split()[-1]}, "
                               "which the sign-off netlist does not replace")
        body.append(line)
    for pattern, count in found.items():
        if count != 1:
            raise RunError(f"the hold deck has {count} lines matching {pattern}, not 1")

    title = f"{lines[0]} at {corner}, VCTRL from {vstart:.4f} V" if corner else lines[0]
    return "\n".join([title] + body) + "\n"


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def figures(folder, log_text, vstart):
    """droop_1ms_mv, hold_step_in_mv and hold_step_out_mv of an ended run."""
    try:
        spice.check_log("hold", log_text, os.path.join(folder, "run.log"))
    except spice.SpiceError as error:
        raise RunError(str(error)) from None
    path = hold.data_path(log_text.splitlines())
    if not os.path.isabs(path):
        path = os.path.join(folder, path)
    times, vctrl, level = hold.read_waveform(hold.read_lines(path, "waveform file"))
    if abs(vctrl[0] - vstart) > START_TOLERANCE:
        raise hold.MeasureError(f"VCTRL starts at {vctrl[0]:.4f} V, not at {vstart:.4f} V, "
                                "so the operating point dropped the .ic")
    return hold.figures(times, vctrl, level)


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(folder, vstart, header=None, netlist=None, corner=None):
    """Run the hold transient in folder and return its figures.

    header, netlist and corner default to $SIGNOFF_HEADER, $SIGNOFF_NETLIST
    and $SIGNOFF_CORNER.  RunError when ngspice fails, and
    measure.hold.MeasureError when a figure is missing.
    """
    header = header or _environment("SIGNOFF_HEADER")
    netlist = netlist or _environment("SIGNOFF_NETLIST")
    corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RunError(f"no file {path}")

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(hold_deck(vstart, os.path.abspath(header), os.path.abspath(netlist), corner))
    shutil.copyfile(os.path.join(spice.ROOT, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    for stale in (DATA, "run.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0:
        raise RunError(f"ngspice exited with {status}; see {log}")
    return figures(folder, text, vstart)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vstart", type=float, required=True, help="held VCTRL in V")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR/hold_droop)")
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        folder = args.folder or os.path.join(_environment("SIGNOFF_DIR"), "hold_droop")
        result = run(folder, args.vstart, args.header, args.netlist)
    except (RunError, hold.MeasureError) as error:
        print(f"measure.holdrun: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"measure.holdrun: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
