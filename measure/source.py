#------------------------------------------------------------------------------
# source.py   ring spread under the addition-based and a single source
#------------------------------------------------------------------------------
"""Ring frequency spread under dl_bias and a single-transistor source.

The extracted dline has its bias taken out and an instance of the source put
in its place, once with dl_bias (schematic netlist) and once with
benches/source/dl_bias_single.spice. benches/source/ring.sp runs the ring
free at one band code and VCTRL at tt, ss_hot and ff_cold, and at tt with
the kit's mismatch for each fixed seed. The figures are each run's
frequency, the spread over the corners as (max - min)/f(tt), and the sigma
and (max - min) over the samples as a share of their mean, with the same
spreads of the bias current (the VBP diode's, ring parked) and its slope
on vg over the samples.

    python3 -m measure.source --out build/source
    python3 -m measure.source --out build/source --reduce
"""

import argparse
import math
import os
import re
import statistics
import sys
import time

from model import spice

ROOT = spice.ROOT
DECK = os.path.join(ROOT, "benches", "source", "ring.sp")
# Magic's netlist with every finger its own device: the kit draws one mismatch
# value per instance from that instance's w, so a joined m=4 instance would
# give all four fingers the mismatch of one.
EXTRACTED = os.path.join(ROOT, "build", "extracted", "dline.spice")
BIAS_SCHEMATIC = os.path.join(ROOT, "build", "netlist", "dl_bias.spice")
SINGLE = os.path.join(ROOT, "benches", "source", "dl_bias_single.spice")

# source name, cell, netlist
SOURCES = (
    ("addition", "dl_bias", BIAS_SCHEMATIC),
    ("single", "dl_bias_single", SINGLE),
)
CORNERS = ("tt", "ss_hot", "ff_cold")
SEEDS = tuple(range(1, 17))
MISMATCH_CORNER = "tt"

# the loop's lock point at tt on the extracted line
BAND = 5
VCTRL = 1.1026

LINE_PORTS = "REF SEL EN BEN B2 B1 B0 VCTRL REFM FB TAP TAPB CKO VDD VSS".split()
BIAS_PORTS = "BEN B2 B1 B0 VCTRL vbn vbp VDD VSS".split()
BIAS_PREFIX = "xbias_"
BIAS_OUTPUTS = ("vbn", "vbp")


class MeasureError(Exception):
    pass


def sample_name(seed):
    return f"mm{seed:02d}"


def run_names():
    return list(CORNERS) + [sample_name(seed) for seed in SEEDS]


#------------------------------------------------------------------------------
# Bias swap
#------------------------------------------------------------------------------

def _element(line):
    """(name, nets, model, params) of an element line of the extracted netlist."""
    fields = line.split()
    name = fields[0]
    if name[0] in "Cc":
        if len(fields) < 4:
            raise MeasureError(f"unreadable capacitor: {line.strip()}")
        return name, fields[1:3], None, {}
    nets = []
    model = None
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
        elif model is None and field.startswith("sky130_"):
            model = field
        elif model is None:
            nets.append(field)
        else:
            raise MeasureError(f"unreadable element: {line.strip()}")
    if model is None or not nets:
        raise MeasureError(f"no model or nets in: {line.strip()}")
    return name, nets, model, params


def _is_mos(model):
    return "fet" in model


def _is_resistor(model):
    return "res_" in model


def bias_inventory(text):
    """Fingers, total transistor width and resistor length (um) of a schematic bias."""
    fingers = 0
    width = 0.0
    length = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise MeasureError(f"unreadable bias line: {line.strip()}")
        size = dict(re.findall(r"\b(W|L|nf)=([0-9.eE+-]+)(?=\s|$)", line))
        try:
            if _is_mos(models[0]):
                fingers += int(size.get("nf", 1))
                width += float(size["W"])
            elif _is_resistor(models[0]):
                length += float(size["L"])
        except (KeyError, ValueError):
            raise MeasureError(f"bias line without its size: {line.strip()}") from None
    if fingers == 0:
        raise MeasureError("no transistor in the bias netlist")
    return fingers, width, length


def swap_bias(text, cell, line_cell, inventory):
    """The extracted dline with its bias replaced by one instance of cell.

    The bias is every element on a net named xbias_*, the nets reached from
    them through resistors (the segments of each drawn resistor), and every
    transistor with a drain or source on vbn or vbp. A wiring capacitor from
    a bias net to a kept net goes to VSS in its place, so the ring's nodes
    keep their load. The removed fingers, their width and the resistor length
    must match inventory, those of the schematic bias.
    """
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise MeasureError("the extracted line is not one .subckt")
    ports = lines[heads[0]].split()[2:]
    if ports != LINE_PORTS:
        raise MeasureError(f"dline ports are {' '.join(ports)}, not {' '.join(LINE_PORTS)}")

    body = []
    for line in lines[heads[0] + 1:ends[0]]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            raise MeasureError("continuation lines are not read")
        body.append((stripped, _element(stripped)))

    every_net = {net for _, (_, nets, _, _) in body for net in nets}
    for net in BIAS_OUTPUTS:
        if net not in every_net:
            raise MeasureError(f"no net {net} in the extracted line")
    bias = {net for net in every_net if net.startswith(BIAS_PREFIX)}
    if not bias:
        raise MeasureError(f"no {BIAS_PREFIX}* net in the extracted line")

    # resistor segments
    fixed = set(ports) | set(BIAS_OUTPUTS)
    grown = True
    while grown:
        grown = False
        for _, (_, nets, model, _) in body:
            if model is None or not _is_resistor(model):
                continue
            pair = nets[:2]
            if any(net in bias for net in pair):
                for net in pair:
                    if net not in bias and net not in fixed:
                        bias.add(net)
                        grown = True

    kept = []
    moved = []
    removed_fingers = 0
    removed_width = 0.0
    removed_length = 0.0
    for stripped, (name, nets, model, params) in body:
        if model is None:
            inside = [net in bias for net in nets]
            if all(inside):
                continue
            if any(inside):
                other = nets[inside.index(False)]
                if other != "VSS":
                    value = stripped.split()[3]
                    moved.append(f"{name} {other} VSS {value}")
                continue
            kept.append(stripped)
            continue
        terminals = nets[:3] if _is_mos(model) else nets[:2]
        on_bias = any(net in bias for net in terminals)
        if _is_mos(model) and (nets[0] in BIAS_OUTPUTS or nets[2] in BIAS_OUTPUTS):
            on_bias = True
        if not on_bias:
            kept.append(stripped)
            continue
        try:
            if _is_mos(model):
                count = int(params.get("m", 1))
                removed_fingers += count
                removed_width += count * float(params["w"])
            elif _is_resistor(model):
                removed_length += float(params["l"])
        except (KeyError, ValueError):
            raise MeasureError(f"bias element without its size: {stripped}") from None

    fingers, width, length = inventory
    if removed_fingers != fingers:
        raise MeasureError(f"{removed_fingers} bias fingers found in the extracted line, "
                           f"the schematic has {fingers}")
    if abs(removed_width - width) > 0.05:
        raise MeasureError(f"{removed_width:.2f} um of bias transistor found in the extracted "
                           f"line, the schematic has {width:.2f} um")
    if abs(removed_length - length) > 0.05:
        raise MeasureError(f"{removed_length:.2f} um of bias resistor found in the extracted "
                           f"line, the schematic has {length:.2f} um")
    for line in kept + moved:
        if any(net.startswith(BIAS_PREFIX) for net in line.split()[1:]):
            raise MeasureError(f"bias net left in: {line}")

    out = [f"* extracted dline with its bias replaced by {cell}, written by measure/source.py",
           f".subckt {line_cell} {' '.join(ports)}"]
    out += kept
    out += moved
    out.append(f"xbias {' '.join(BIAS_PORTS)} {cell}")
    out.append(f".ends {line_cell}")
    return "\n".join(out) + "\n"


def mismatch_header(text):
    """A corner header with the kit's mismatch switched on."""
    found = re.findall(r"\bMC_MM_SWITCH=0\b", text)
    if len(found) != 1:
        raise MeasureError(f"the header sets MC_MM_SWITCH=0 {len(found)} times, not once")
    return re.sub(r"\bMC_MM_SWITCH=0\b", "MC_MM_SWITCH=1", text)


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def read_value(text, name, where):
    """The one value of name in a run's log, a positive finite number."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$")
    values = []
    for line in text.splitlines():
        stripped = line.strip()
        match = pattern.match(stripped)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MeasureError(f"{where}: unreadable line: {stripped}") from None
        elif stripped.startswith(name):
            raise MeasureError(f"{where}: unreadable line: {stripped}")
    if len(values) != 1:
        raise MeasureError(f"{where}: {len(values)} values of {name}, not 1")
    value = values[0]
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: {name} = {value} is not a positive number")
    return value


def read_run(text, where):
    return {"f": read_value(text, "f_ring_mhz", where),
            "ibias": read_value(text, "ibias_ua", where),
            "vg": read_value(text, "vg_v", where)}


def corner_spread(values, nominal="tt"):
    """(max - min) over the corners in % of the nominal corner's value."""
    if nominal not in values:
        raise MeasureError(f"no run at {nominal}")
    if len(values) < 2:
        raise MeasureError("a spread needs two corners")
    every = list(values.values())
    return 100 * (max(every) - min(every)) / values[nominal]


def sample_spread(values):
    """(mean, sigma in % of the mean, (max - min) in % of the mean)."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("a spread needs two samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, 100 * sigma / mean, 100 * (max(values) - min(values)) / mean


def slope(values, along):
    """Least-squares slope of values on along."""
    values = list(values)
    along = list(along)
    if len(values) != len(along) or len(values) < 2:
        raise MeasureError("a slope needs two pairs of values")
    spread = statistics.variance(along)
    if spread == 0:
        raise MeasureError("a slope needs values that move")
    return statistics.covariance(along, values) / spread


def figures(found):
    """Record lines from found[source][run] = {"f": MHz, "ibias": uA, "vg": V}."""
    lines = []
    for source, _, _ in SOURCES:
        runs = found.get(source, {})
        missing = [run for run in run_names() if run not in runs]
        if missing:
            raise MeasureError(f"{source}: no run {' '.join(missing)}")
        for run in run_names():
            lines.append((f"f_{source}_{run}_mhz", runs[run]["f"]))
        for corner in CORNERS:
            lines.append((f"ibias_{source}_{corner}_ua", runs[corner]["ibias"]))
    for source, _, _ in SOURCES:
        runs = found[source]
        samples = [runs[sample_name(seed)] for seed in SEEDS]
        mean, sigma, span = sample_spread(run["f"] for run in samples)
        lines += [
            (f"corner_spread_{source}_pct",
             corner_spread({corner: runs[corner]["f"] for corner in CORNERS})),
            (f"mm_mean_{source}_mhz", mean),
            (f"mm_sigma_{source}_pct", sigma),
            (f"mm_range_{source}_pct", span),
            (f"ibias_corner_spread_{source}_pct",
             corner_spread({corner: runs[corner]["ibias"] for corner in CORNERS})),
            (f"ibias_mm_sigma_{source}_pct", sample_spread(run["ibias"] for run in samples)[1]),
            (f"ibias_vg_slope_{source}_ua_per_mv",
             slope((run["ibias"] for run in samples), (1e3 * run["vg"] for run in samples))),
        ]
    return lines


def read_logs(folder):
    """found[source][run] from the run.log of every run under folder."""
    found = {}
    for source, _, _ in SOURCES:
        found[source] = {}
        for run in run_names():
            path = os.path.join(folder, source, run, "run.log")
            if not os.path.isfile(path):
                raise MeasureError(f"no log {path}")
            with open(path, errors="replace") as handle:
                text = handle.read()
            try:
                spice.check_log(f"{source} {run}", text, path)
            except spice.SpiceError as error:
                raise MeasureError(str(error)) from None
            found[source][run] = read_run(text, path)
    return found


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

def prepare(folder):
    """Line netlists and mismatch header under folder, and the jobs."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    for path in [EXTRACTED, DECK] + [netlist for _, _, netlist in SOURCES]:
        if not os.path.isfile(path):
            raise MeasureError(f"no file {path}")
    with open(EXTRACTED) as handle:
        extracted = handle.read()
    with open(BIAS_SCHEMATIC) as handle:
        inventory = bias_inventory(handle.read())
    with open(DECK) as handle:
        template = handle.read()

    headers = {}
    for corner in CORNERS:
        path = os.path.join(ROOT, "build", "sim", f"{corner}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"no corner header {path}")
        headers[corner] = path
    with open(headers[MISMATCH_CORNER]) as handle:
        mismatch = mismatch_header(handle.read())
    mismatch_path = os.path.join(folder, f"{MISMATCH_CORNER}_mismatch.spice")
    with open(mismatch_path, "w") as handle:
        handle.write(mismatch)

    bits = {"B2": (BAND >> 2) & 1, "B1": (BAND >> 1) & 1, "B0": BAND & 1}
    jobs = []
    for source, cell, netlist in SOURCES:
        line_cell = f"dline_{source}"
        line_path = os.path.join(folder, f"{line_cell}.spice")
        with open(line_path, "w") as handle:
            handle.write(swap_bias(extracted, cell, line_cell, inventory))
        for run in run_names():
            if run in CORNERS:
                header, seed = headers[run], 1
            else:
                header, seed = mismatch_path, int(run[2:])
            text = spice.fill(template, {
                "HEADER": header, "BIAS": netlist, "LINE": line_path,
                "LINE_CELL": line_cell, "SEED": seed, "VCTRL": f"{VCTRL:g}", **bits})
            jobs.append(spice.Job(f"{source} {run}", text, os.path.join(folder, source, run)))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--parallel", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--reduce", action="store_true",
                        help="reduce the logs already in the run folder")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not args.reduce:
            jobs = prepare(args.out)
            print(f"measure.source: {len(jobs)} runs, {args.parallel} at a time", file=sys.stderr)
            spice.run_jobs(jobs, parallel=args.parallel)
        lines = figures(read_logs(args.out))
    except (MeasureError, spice.SpiceError, OSError) as error:
        print(f"measure.source: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if name.endswith(("_mhz", "_ua")) else f"{name} = {value:.4g}")
    if not args.reduce:
        print(f"run_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
