#------------------------------------------------------------------------------
# fingers.py   join the parallel fingers of an extracted netlist
#------------------------------------------------------------------------------
"""Write Magic's extracted netlist with parallel fingers as one device each.

Magic extracts every finger of a multi-finger transistor as a device of its
own, which doubles ngspice's device evaluations in the loop runs. Fingers
with the same terminals, model, W and L become one instance with m equal to
their count. Each finger's drain and source areas are first turned to the
orientation of the group's first finger and then averaged, so the total
junction area on every net is kept. Capacitors, resistors and every other
line pass through unchanged.

    python3 layout/fingers.py build/extracted/dline.spice build/extracted/dline_joined.spice
"""

import sys

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_device(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or "fet" not in fields[5]:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} in: {line.strip()}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
        try:
            float(params[key])
        except ValueError:
            raise NetlistError(f"{key}={params[key]} is not a number in: {line.strip()}")
    if "m" in params or "nf" in params or "mult" in params:
        raise NetlistError(f"device already multiplied: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def join(lines):
    """Lines of one netlist with its parallel fingers joined."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")

    groups = {}
    order = []
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.append(None)
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        key = (frozenset((drain, source)), gate, bulk, model, float(params["w"]), float(params["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    joined = []
    for key in order:
        fingers = groups[key]
        name, drain, gate, source, bulk, model, params = fingers[0]
        total = dict.fromkeys(GEOMETRY, 0.0)
        for _, finger_drain, _, _, _, _, finger in fingers:
            same = finger_drain == drain
            total["ad"] += float(finger["ad" if same else "as"])
            total["pd"] += float(finger["pd" if same else "ps"])
            total["as"] += float(finger["as" if same else "ad"])
            total["ps"] += float(finger["ps" if same else "pd"])
        count = len(fingers)
        geometry = " ".join(f"{key}={total[key] / count:.6g}" for key in ("ad", "pd", "as", "ps"))
        joined.append(f"{name} {drain} {gate} {source} {bulk} {model} {geometry} "
                      f"w={params['w']} l={params['l']} m={count}")

    if out.count(None) != 1:
        raise NetlistError("one subcircuit per file is read")
    at = out.index(None)
    return out[:at] + joined + out[at + 1:]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED.spice JOINED.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        result = join(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"fingers.py: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: {argv[1]} with parallel fingers joined by layout/fingers.py\n")
        handle.write("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv)
