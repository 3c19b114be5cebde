#------------------------------------------------------------------------------
# area.py   block areas estimated from their devices
#------------------------------------------------------------------------------
"""Estimate each block's area from its devices, scaled by the drawn line.

Every transistor of a netlist is given the footprint of its active area, a
gate length and one contacted diffusion a finger, with a halo of spacing
around it.  Resistors, PNPs and MIM
capacitors are drawn as arrays at their own pitch, so each is given its
footprint at that pitch: a resistor its body, two heads and the spacing
beside it, the PNP its drawn cell, a MIM capacitor its plate and spacing.
The drawn dline fixes how much wiring, wells and spacing surround the
transistors: its bounding box, less its arrayed parts, over its transistor
footprints.  Every other block's estimate is that factor times its
transistor footprints plus its arrayed parts.
"""

import argparse
import math
import re
import sys

DIFFUSION_UM = 0.29
HALO_UM = 0.75
RESISTOR_HEAD_UM = 1.0
RESISTOR_SPACE_UM = 1.4
MIM_SPACE_UM = 0.5
PNP_CELL_UM2 = 3.72 * 3.72

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class AreaError(Exception):
    pass


# Netlist reading

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(text):
    """Device lines of each .subckt, by its name in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise AreaError("a .subckt line without a name")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            found[current].append(line)
    return found


def number(text, line):
    try:
        value = float(text.strip("'"))
    except ValueError:
        raise AreaError(f"unreadable value {text} in: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise AreaError(f"value {text} is not a size in: {line}")
    return value


def device_area(line):
    """(footprint in um2, whether it is drawn as an array), or None for a subcircuit."""
    words = line.split()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    values = dict(PARAMETER.findall(line))
    copies = 1.0
    for key in ("m", "mult", "MF"):
        if key in values:
            copies *= number(values[key], line)

    def size(key):
        if key not in values:
            raise AreaError(f"no {key} in: {line}")
        return number(values[key], line)

    if "fet" in model:
        fingers = size("nf") if "nf" in values else 1.0
        if fingers < 1:
            raise AreaError(f"nf below 1 in: {line}")
        width, length = size("W"), size("L")
        run = fingers * (length + DIFFUSION_UM) + DIFFUSION_UM
        return copies * (run + 2 * HALO_UM) * (width / fingers + 2 * HALO_UM), False
    if "res_" in model:
        width, length = size("W"), size("L")
        return copies * (width + RESISTOR_SPACE_UM) * (length + 2 * RESISTOR_HEAD_UM), True
    if "cap_mim" in model:
        width, length = size("W"), size("L")
        return copies * (width + MIM_SPACE_UM) * (length + MIM_SPACE_UM), True
    if "pnp" in model:
        return copies * PNP_CELL_UM2, True
    raise AreaError(f"no footprint for {model} in: {line}")


def footprints(cells, name, depth=0):
    """(transistor footprint, arrayed parts) of a subcircuit and those it holds, in um2."""
    if depth > 20:
        raise AreaError(f"subcircuits nest too deep at {name}")
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    devices = plates = 0.0
    for line in cells[name]:
        area = device_area(line)
        if area is not None:
            if area[1]:
                plates += area[0]
            else:
                devices += area[0]
            continue
        words = line.split()
        child = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
        inner = footprints(cells, child, depth + 1)
        devices += inner[0]
        plates += inner[1]
    return devices, plates


# Estimate

def layout_factor(drawn_um2, devices_um2, arrays_um2):
    """Drawn area per unit of transistor footprint, from the drawn block."""
    if devices_um2 <= 0:
        raise AreaError("the drawn block has no transistor footprint")
    rest = drawn_um2 - arrays_um2
    if rest <= devices_um2:
        raise AreaError(f"the drawn area {drawn_um2:.1f} um2 is not above its transistors "
                        f"({devices_um2:.1f} um2) and arrayed parts ({arrays_um2:.1f} um2)")
    return rest / devices_um2


def estimate(devices_um2, arrays_um2, factor):
    return factor * devices_um2 + arrays_um2


def drawn_area(gds):
    """Bounding-box area of a GDS's top cell in um2 (KLayout's module)."""
    try:
        import klayout.db as db
    except ImportError:
        raise AreaError("the klayout module is needed to read the drawn area") from None
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise AreaError(f"cannot read {gds}: {error}") from None
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drawn", nargs=3, required=True, metavar=("CELL", "NETLIST", "GDS"),
                        help="the drawn block, its schematic netlist and its GDS")
    parser.add_argument("--block", nargs=2, action="append", required=True,
                        metavar=("CELL", "NETLIST"), help="a block to estimate")
    args = parser.parse_args(argv)

    try:
        cell, netlist, gds = args.drawn
        with open(netlist) as handle:
            devices, plates = footprints(subcircuits(handle.read()), cell.lower())
        drawn = drawn_area(gds)
        factor = layout_factor(drawn, devices, plates)
        print(f"{cell}_drawn_um2 = {drawn:.1f}")
        print(f"layout_factor = {factor:.3f}")
        total = drawn
        for name, path in args.block:
            with open(path) as handle:
                devices, plates = footprints(subcircuits(handle.read()), name.lower())
            area = estimate(devices, plates, factor)
            total += area
            print(f"{name}_estimate_um2 = {area:.1f}")
        print(f"analog_total_um2 = {total:.1f}")
    except (AreaError, OSError) as error:
        print(f"measure.area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
