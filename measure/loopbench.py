#------------------------------------------------------------------------------
# loopbench.py   corner presets and the closed transistor loop
#------------------------------------------------------------------------------
"""Loop bench: find the corner's band and lock VCTRL, then run the loop.

A short delay-line run at the corner measures the free-running ring of every
band at the preset point (VCTRL at half the supply).  The band is the one the
band search would leave, the highest band still at or below N times the
reference there, and stepped by one where its VCTRL for the target lies
outside the window.  Two more runs in that band find the VCTRL for the target
by interpolation in log frequency.  The transistor loop deck,
benches/loop.sp, then runs with that band, VCTRL 10 mV above the found point
and 200 ps of phase error, through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and measure.loop takes its figures.  The control pins come
from logic/*.sv under Icarus through d_cosim, compiled into the run folder
with the testbench benches/cosim/mdll_logic_cosim.sv, which places the
sequencer in ALIGN with the band found; a run can take them from sources
instead (run_loop's logic argument).
"""

import argparse
import glob
import math
import os
import re
import shutil
import subprocess
import sys

from flow.power import PowerError, read_logic_power
from measure import loop

BANDS = 8
WINDOW = (0.45, 1.25)
RATIO = 14
FREF = 50e6
START_OFFSET = 0.010
FREQUENCY_LINE = re.compile(r"^ring_f_b(\d)_v(\d+)_hz\s*=\s*(\S+)\s*$")
ROOT = os.getcwd()
COSIM_TOP = "mdll_logic_cosim"

# The logic's power from make logic-power, with PCLK running and the bus idle,
# the larger of its two lock figures.
LOGIC_POWER = os.path.join(ROOT, "build", "logic_power", "power.txt")
LOGIC_LOCK_MODE = "lock_pclk_on"
COSIM_PREFIX = "mdll_logic_cosim:"


class BenchError(Exception):
    pass


# Band choice

def choose_band(preset_hz, target_hz):
    """Highest band whose preset-point frequency is at or below the target."""
    if len(preset_hz) != BANDS:
        raise BenchError(f"{len(preset_hz)} band frequencies, not {BANDS}")
    for value in preset_hz:
        if not (value > 0 and math.isfinite(value)):
            raise BenchError(f"band frequency {value} is not a frequency")
    chosen = 0
    for band, value in enumerate(preset_hz):
        if value <= target_hz:
            chosen = band
    return chosen


def vctrl_for(points, target_hz):
    """VCTRL for the target from (vctrl, frequency) points, linear in log f.

    The two points nearest the target in log frequency set the line, so a
    point far down the curve does not bend the estimate.
    """
    usable = [(v, f) for v, f in points if f > 0 and math.isfinite(f)]
    if len(usable) < 2:
        raise BenchError("fewer than two ring frequencies to interpolate")
    usable.sort(key=lambda point: abs(math.log(point[1] / target_hz)))
    (v1, f1), (v2, f2) = usable[0], usable[1]
    if f1 == f2 or v1 == v2:
        raise BenchError("two equal points, no slope")
    slope = (math.log(f2) - math.log(f1)) / (v2 - v1)
    if slope <= 0:
        raise BenchError(f"frequency falls with VCTRL ({slope:.3g} /V)")
    return v1 + math.log(target_hz / f1) / slope


# Ring frequency deck

LINE_DECK = """* free-running delay line at the corner, tap loads only
.include {header}
.include {netlist}

.subckt ring_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends ring_tap_load

vdd   vdd   0 {{vdd}}
vref  ref   0 0
vsel  sel   0 0
ven   ens   0 pwl(0 0 0.2n 0 0.25n {{vdd}})
ren   ens   en 100
eb2   b2    0 vdd 0 0
eb1   b1    0 vdd 0 0
eb0   b0    0 vdd 0 0
vctrl vctrl 0 0.9

xdut  ref sel en vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline
xtap  tap  vdd 0 ring_tap_load
xtapb tapb vdd 0 ring_tap_load
xcko  cko  vdd 0 ring_tap_load
xfb   fb   vdd 0 ring_tap_load
xrefm refm vdd 0 ring_tap_load

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

.control
set num_threads=1
{points}
.endc
.end
"""

RING_DECK = """* free-running ring of mdll_core at the corner
.include {header}
.include {netlist}
.include {root}/spice/mdll_core.spice

vdd   vdd    0 {{vdd}}
vref  refsrc 0 pulse(0 {{vdd}} 5n 0.5n 0.5n 9.5n 20n)
rref  refsrc refin 100
cref  refin  0     1p
ven   ens    0 pwl(0 0 0.2n 0 0.25n {{vdd}})
ren   ens    en 100
vhi   hi     0 {{vdd}}
vlo   lo     0 0
eb2   b2     0 vdd 0 0
eb1   b1     0 vdd 0 0
eb0   b0     0 vdd 0 0
vctrl vctrl  0 0.9

* N = 14, injection, pump and detector off, VCTRL held by the source
xdut refin hi en hi lo lo hi hi lo lo b2 b1 b0
+ lo lo lo lo lo hi refd wrap early late vlo vhi vctrl clkout vdd 0 mdll_core
cclk  clkout 0 0.5p
crefd refd   0 20f
cwrap wrap   0 10f

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

.control
set num_threads=1
{points}
.endc
.end
"""

RING_POINT = """alter eb0 gain = {b0}
alter eb1 gain = {b1}
alter eb2 gain = {b2}
alter vctrl dc = {vctrl:.4f}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
meas tran t1 when v({node})={threshold:.4f} rise=1 td=10n
meas tran t2 when v({node})={threshold:.4f} rise=11 td=10n
let ring_f = 10/(t2 - t1)
echo ring_f_b{band}_v{index}_hz = $&ring_f
destroy all
"""


def ring_deck(points, vdd, low_hz, high_hz, core):
    """Deck measuring each (band, vctrl) point over 10 periods after 8 ns.

    The run is long enough for a ring at low_hz and its step fine enough for
    one at high_hz.  With core, the ring is mdll_core's own, with every load of
    the loop; without, the delay line alone, which is faster to simulate and
    serves to choose the band.
    """
    step = 1 / (50 * high_hz)
    stop = 8e-9 + 11 / low_hz
    text = "".join(
        RING_POINT.format(b0=band & 1, b1=(band >> 1) & 1, b2=(band >> 2) & 1, vctrl=vctrl,
                          step=step, stop=stop, threshold=vdd / 2, band=band, index=index,
                          node="xdut.fb" if core else "fb")
        for index, (band, vctrl) in enumerate(points))
    template = RING_DECK if core else LINE_DECK
    return template.format(header=_environment("SIGNOFF_HEADER"),
                           netlist=_environment("SIGNOFF_NETLIST"), root=ROOT, points=text)


def read_frequencies(text, points):
    """Ring frequency of each (band, vctrl) point, in the deck's order."""
    found = {}
    for line in text.splitlines():
        match = FREQUENCY_LINE.match(line.strip())
        if match:
            found[int(match.group(2))] = (int(match.group(1)), float(match.group(3)))
    values = []
    for index, (band, _) in enumerate(points):
        if index not in found or found[index][0] != band:
            raise BenchError(f"no ring frequency for point {index} (band {band})")
        value = found[index][1]
        if not (value > 0 and math.isfinite(value)):
            raise BenchError(f"ring frequency of point {index} is {value}")
        values.append(value)
    return values


def run_ngspice(workdir, name, deck):
    """Run a deck in the folder with the project's ngspice settings."""
    shutil.copyfile(os.path.join(ROOT, ".spiceinit"), os.path.join(workdir, ".spiceinit"))
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError(f"ngspice failed on {path} (exit {status}), see {log}")
    return text


def measure_points(workdir, name, points, vdd, low_hz, high_hz, core=True):
    text = run_ngspice(workdir, name, ring_deck(points, vdd, low_hz, high_hz, core))
    return read_frequencies(text, points)


def find_presets(workdir, ratio=RATIO, fref=FREF):
    """Band and free-running VCTRL for N times the reference at this corner."""
    vdd = float(_environment("SIGNOFF_VDD"))
    target = ratio * fref
    preset = vdd / 2

    # band from the delay line alone
    scan = [(band, preset) for band in range(BANDS)]
    # band 0 of the extracted line runs near 200 MHz at ss_hot
    line_hz = measure_points(workdir, "line_bands", scan, vdd, target / 5, target * 2,
                             core=False)
    band = choose_band(line_hz, target)

    # VCTRL from mdll_core's own ring, stepping the band if the window ends
    curve = []
    for _ in range(2):
        start = measure_points(workdir, f"ring_band{band}", [(band, preset)], vdd,
                               target / 1.5, target * 1.5)[0]
        guess = preset + math.log(target / start) / 0.6
        probe = min(max(guess, WINDOW[0]), WINDOW[1])
        value = measure_points(workdir, f"ring_band{band}_probe", [(band, probe)], vdd,
                               target / 1.5, target * 1.5)[0]
        curve = [(preset, start), (probe, value)]
        vctrl = vctrl_for(curve, target)
        if vctrl > WINDOW[1] and band < BANDS - 1:
            band += 1
        elif vctrl < WINDOW[0] and band > 0:
            band -= 1
        else:
            break

    check = measure_points(workdir, f"ring_band{band}_final", [(band, vctrl)], vdd,
                           target / 1.5, target * 1.5)
    vctrl = vctrl_for(curve + [(vctrl, check[0])], target)
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        raise BenchError(f"band {band} needs VCTRL {vctrl:.3f} V, outside the window")
    return band, vctrl


# Loop deck

CONTROLS_LINE = r"^\.include benches/cosim/controls_logic\.sp$"


def loop_deck(band, vctrl_lock, step_ps, step_cycle, cycles, logic=True):
    """benches/loop.sp with the corner's presets, cell paths, optional step and
    its control pins from the logic or from sources, inlined."""
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        text = handle.read()
    replacements = [
        (r"^\.param band2=\S+ band1=\S+ band0=\S+$",
         f".param band2={(band >> 2) & 1} band1={(band >> 1) & 1} band0={band & 1}"),
        (r"^\.param vctrl_lock=\S+$", f".param vctrl_lock={vctrl_lock:.4f}"),
        (r"^\.param step_cycle=\S+ step_shift=\S+$",
         f".param step_cycle={step_cycle} step_shift={step_ps * 1e-12:.4g}"),
        (r"^\.param cycles=\S+$", f".param cycles={cycles}"),
        (r"^\.include spice/mdll_core\.spice$", f".include {ROOT}/spice/mdll_core.spice"),
    ]
    # dline must come from $SIGNOFF_NETLIST, which is the extracted view once drawn
    if re.search(r"^\.include\s+\S*dline\.spice\s*$", text, flags=re.MULTILINE | re.IGNORECASE):
        raise BenchError("benches/loop.sp includes dline itself")
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"benches/loop.sp has no line matching {pattern}")

    controls = "logic" if logic else "sources"
    path = os.path.join(ROOT, "benches", "cosim", f"controls_{controls}.sp")
    try:
        with open(path) as handle:
            control_text = handle.read()
    except OSError as error:
        raise BenchError(f"no control pins for the loop deck: {error}") from None
    if logic:
        control_text, count = re.subn(r'"\+band=\d+"', f'"+band={band}"', control_text)
        if count != 1:
            raise BenchError("benches/cosim/controls_logic.sp sets the band "
                             f"{count} times, not once")
    # ngspice's .if leaves the kit's unused models in and fails on their
    # parameters, so the chosen controls are inlined instead
    text, count = re.subn(CONTROLS_LINE, lambda _: control_text.rstrip("\n"), text, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/loop.sp does not include benches/cosim/controls_logic.sp")
    head = (f"* loop run at {_environment('SIGNOFF_CORNER')}, band {band}, "
            f"VCTRL lock {vctrl_lock:.4f} V, controls from {controls}\n"
            f".include {_environment('SIGNOFF_HEADER')}\n"
            f".include {_environment('SIGNOFF_NETLIST')}\n")
    return head + text.split("\n", 1)[1]


# Control logic

def logic_sources(root=None):
    """The testbench and every logic/*.sv, the shipped logic unchanged."""
    root = root or ROOT
    sources = sorted(glob.glob(os.path.join(root, "logic", "*.sv")))
    if not sources:
        raise BenchError(f"no logic sources in {os.path.join(root, 'logic')}")
    return [os.path.join(root, "benches", "cosim", f"{COSIM_TOP}.sv")] + sources


def compile_logic(workdir, extra=(), top=COSIM_TOP):
    """Compile the logic for d_cosim into the run folder, as top.vvp."""
    target = os.path.abspath(os.path.join(workdir, f"{top}.vvp"))
    command = ["iverilog", "-g2012", "-s", top, "-o", target]
    command += [os.path.abspath(path) for path in extra] + logic_sources()
    log = os.path.join(workdir, "iverilog.log")
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"iverilog cannot run: {error}") from None
    if status != 0 or not os.path.isfile(target):
        raise BenchError(f"iverilog failed on the logic (exit {status}), see {log}")
    return target


def check_cosim(log, band):
    """The logic must have taken its settings and entered ALIGN with the band."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(COSIM_PREFIX)]
    if not lines:
        raise BenchError("the loop log has no line of the logic testbench, so d_cosim did not run it")
    errors = [line for line in lines if line.startswith(f"{COSIM_PREFIX} error:")]
    if errors:
        raise BenchError(f"the logic testbench failed: {errors[0]}")
    entries = [line for line in lines if line.startswith(f"{COSIM_PREFIX} ALIGN with band ")]
    if len(entries) != 1:
        raise BenchError(f"the logic entered ALIGN {len(entries)} times from the testbench, not once")
    found = re.match(rf"^{COSIM_PREFIX} ALIGN with band (\d+) at ", entries[0])
    if not found or int(found.group(1)) != band:
        raise BenchError(f"the logic entered ALIGN as '{entries[0]}', not with band {band}")


def run_loop(workdir, band, vctrl_lock, step_ps=0.0, step_cycle=1000, cycles=35, logic=True):
    """Run the transistor loop; the folder then holds loop.dat, vctrl.dat,
    flags.dat and logic.dat."""
    deck = loop_deck(band, vctrl_lock, step_ps, step_cycle, cycles, logic)
    if logic:
        compile_logic(workdir)
    log = run_ngspice(workdir, "loop", deck)
    for name in ("loop.dat", "vctrl.dat", "flags.dat", "logic.dat"):
        if not os.path.isfile(os.path.join(workdir, name)):
            raise BenchError(f"the loop run wrote no {name}")
    if logic:
        check_cosim(log, band)
    check_start(os.path.join(workdir, "vctrl.dat"), vctrl_lock + START_OFFSET)
    check_pump_start(log, pump_ic(deck))
    return workdir


def check_start(path, expected, tolerance=0.005):
    """The run must start from the preset VCTRL, which a failed operating point drops."""
    try:
        start = loop.read_waveforms(path, loop.VCTRL_COLUMNS)["vctrl"][0]
    except loop.MeasureError as error:
        raise BenchError(str(error)) from None
    if abs(start - expected) > tolerance:
        raise BenchError(f"the loop run started at VCTRL {start:.4f} V, not the preset "
                         f"{expected:.4f} V, so its operating point dropped the .ic")


PUMP_HOLD = {name: re.compile(rf"^vhv{name}\s+hv{name}\s+0\s+(\S+)\s*$", re.MULTILINE)
             for name in ("g", "x")}
PUMP_START = re.compile(r"^pump_ref_start\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def pump_ic(deck):
    """(VG, VX) at which the deck holds the pump reference through its start."""
    values = []
    for name in ("g", "x"):
        found = PUMP_HOLD[name].findall(deck)
        if len(found) != 1:
            raise BenchError(f"the loop deck holds the pump reference's V{name.upper()} "
                             f"{len(found)} times, not once")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise BenchError(f"unreadable hold of the pump reference: {found[0]}") from None
    return tuple(values)


def check_pump_start(log, expected, tolerance=0.01):
    """The pump reference must start where the deck holds it."""
    found = PUMP_START.findall(log)
    if len(found) != 1:
        raise BenchError(f"the loop log has {len(found)} pump_ref_start lines, not 1")
    try:
        start = [float(value) for value in found[0]]
    except ValueError:
        raise BenchError(f"unreadable pump_ref_start line: {' '.join(found[0])}") from None
    for name, value, want in zip(("VG", "VX"), start, expected):
        if not (math.isfinite(value) and abs(value - want) <= tolerance):
            raise BenchError(f"the pump reference's {name} started at {value:.4f} V, not "
                             f"{want:.4f} V, where the deck holds it")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        workdir = args.workdir or _environment("SIGNOFF_DIR")
        logic_mw = read_logic_power(LOGIC_POWER, _environment("SIGNOFF_CORNER"), LOGIC_LOCK_MODE)
        band, vctrl = find_presets(workdir)
        print(f"preset_band = {band}")
        print(f"preset_vctrl_v = {vctrl:.4f}")
        sys.stdout.flush()
        run_loop(workdir, band, vctrl)
    except (BenchError, PowerError) as error:
        print(f"measure.loopbench: {error}", file=sys.stderr)
        return 1
    return loop.main(["--data", os.path.join(workdir, "loop.dat"),
                      "--logic-power", f"{logic_mw:.6g}"])


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
