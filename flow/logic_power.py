#------------------------------------------------------------------------------
# logic_power.py   power of the routed logic in lock and standby
#------------------------------------------------------------------------------
"""Power of the routed logic in lock and standby at three Liberty corners.

    python3 -m flow.logic_power [--work build/flow] [--out build/logic_power]

Writes OUT/power.txt, and exits non-zero when a step fails. flow/README.md
gives the method.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from flow.bench import check_fresh
from flow.power import PowerError, format_table, parse_report_power, read_table
from flow.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
RESULTS = Path("results") / "sky130hd" / "mdll_logic" / "base"

# corner    Liberty, the nearest of the kit to the corner
LIBERTIES = {
    "tt":      "tt_025C_1v80",
    "ss_hot":  "ss_100C_1v60",
    "ff_cold": "ff_n40C_1v95",
}

# mode                 state     PCLK in the window
MODES = {
    "lock":            ("lock",    "stopped"),
    "standby":         ("standby", "stopped"),
    "lock_pclk_on":    ("lock",    "running"),
    "standby_pclk_on": ("standby", "running"),
}

WINDOW_CYCLES = 100
# antenna diodes that the router inserts
DIODE_PIN = re.compile(r"^ANTENNA_\d+/DIODE$")
CLOCK_MODEL_MODE = "lock_pclk_on"
CLOCK_MODEL_TOLERANCE = 0.01
REF_PERIOD_PS = 20000
TOP = "power_top"
SCOPE = "power_top/dut"


class FlowPowerError(RuntimeError):
    """A step of the power run that failed or left no result."""


#------------------------------------------------------------------------------
# Activity
#------------------------------------------------------------------------------
def _vcd_runner():
    from cocotb_tools.runner import Icarus

    # cocotb gives vvp -none, which suppresses every dump, unless it writes its
    # own FST of the whole run. The window's VCD needs -vcd instead.
    class VcdIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if arg == "-none" else arg for arg in command]
                    for command in super()._test_command()]

    return VcdIcarus()


def build(netlist, workdir):
    runner = _vcd_runner()
    sources = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v",
               netlist, ROOT / "flow" / "power_top.v"]
    for source in sources:
        if not Path(source).is_file():
            raise FlowPowerError(f"no {source}")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, timescale=("1ns", "1ps"),
                     always=True, log_file=workdir / "build.log")
    except (Exception, SystemExit) as error:
        raise FlowPowerError(f"netlist simulation did not build, see {workdir}/build.log: {error}")
    return runner


def vcd_span_ps(path):
    """First and last time stamps of a VCD written with a 1 ps precision."""
    first = last = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("$timescale"):
                scale = line.split()[1:2] or [next(handle).strip()]
                if scale[0] != "1ps":
                    raise FlowPowerError(f"{path}: time scale {scale[0]}, not 1ps")
            elif line.startswith("#"):
                stamp = int(line[1:])
                first = stamp if first is None else first
                last = stamp
    if first is None:
        raise FlowPowerError(f"{path}: no time stamp")
    return first, last


def simulate(runner, build_dir, folder, mode, params):
    state, pclk = MODES[mode]
    test_dir = folder / mode
    test_dir.mkdir(parents=True, exist_ok=True)
    result, vcd = test_dir / "result.json", test_dir / "window.vcd"
    for stale in (result, vcd):
        stale.unlink(missing_ok=True)

    environment = {"MDLL_RESULT": str(result), "MDLL_PARAMS": str(Path(params).resolve()),
                   "MDLL_POWER_MODE": state, "MDLL_POWER_PCLK": pclk,
                   "MDLL_WINDOW_CYCLES": str(WINDOW_CYCLES)}
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module="flow.power_case", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                    build_dir=build_dir, test_dir=test_dir, extra_env=environment,
                    plusargs=[f"+vcd={vcd}"], results_xml=str(test_dir / "results.xml"),
                    log_file=test_dir / "sim.log")
    except (Exception, SystemExit) as error:
        raise FlowPowerError(f"{mode}: simulation failed, see {test_dir}/sim.log: {error}")
    try:
        outcome = json.loads(result.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowPowerError(f"{mode}: no result, see {test_dir}/sim.log: {error}")

    failed = [f"{check['name']} {check['detail']}" for check in outcome["checks"]
              if not check["passed"]]
    if failed:
        raise FlowPowerError(f"{mode}: failed checks: " + "; ".join(failed))
    if not vcd.is_file():
        raise FlowPowerError(f"{mode}: no VCD, see {test_dir}/sim.log")

    # The VCD must span exactly the window
    first, last = vcd_span_ps(vcd)
    if (first, last) != (outcome["figures"]["window_start_ps"], outcome["figures"]["window_end_ps"]) \
            or last - first != WINDOW_CYCLES * REF_PERIOD_PS:
        raise FlowPowerError(f"{mode}: VCD spans {first} to {last} ps, not the window "
                             f"{outcome['figures']}")
    return vcd, outcome["figures"]


#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
def report_power(results, liberty, vcd, log, clocks="virtual"):
    environment = dict(os.environ, MDLL_LIBERTY=str(liberty), MDLL_RESULTS=str(results),
                       MDLL_SDC_FILE=str(ROOT / "flow" / "power.sdc"), MDLL_POWER_CLOCKS=clocks,
                       MDLL_VCD=str(vcd), MDLL_VCD_SCOPE=SCOPE)
    with open(log, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "power.tcl")],
                                env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text()
    if status != 0:
        raise FlowPowerError(f"openroad exited with {status}, see {log}")
    return text


def check_clock_model(virtual, ports):
    """Raise unless the VCD's clock trees give the power of propagated clocks.

    Run on a window where every clock runs at its power.sdc period, this
    catches a tree left out of the VCD or annotated at the wrong rate.
    """
    if not math.isclose(virtual, ports, rel_tol=CLOCK_MODEL_TOLERANCE):
        raise FlowPowerError(f"{virtual * 1e6:.1f} uW with the VCD's clock activity against "
                             f"{ports * 1e6:.1f} uW with propagated clocks")


def annotated_pins(text):
    """Pins annotated from the VCD, read from report_activity_annotation.

    A pin left unannotated would be given an estimated activity, so any fails,
    except the DIODE pin of an antenna diode that the router adds: the cell
    has no output and no internal power, and its net's activity is annotated
    at the net's driver.
    """
    counts = {}
    unannotated = []
    listing = False
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("vcd", "unannotated") and fields[1].isdigit():
            counts[fields[0]] = int(fields[1])
            listing = False
        elif line.strip() == "Unannotated pins:":
            listing = True
        elif listing and len(fields) == 1:
            unannotated.append(fields[0])
        else:
            listing = False
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowPowerError("report_activity_annotation has no vcd or unannotated count")
    diodes = [pin for pin in unannotated if DIODE_PIN.match(pin)]
    if (counts["vcd"] == 0 or len(unannotated) != counts["unannotated"]
            or len(diodes) != counts["unannotated"]):
        others = [pin for pin in unannotated if pin not in diodes]
        raise FlowPowerError(f"{counts['vcd']} pins annotated from the VCD and "
                             f"{counts['unannotated']} left unannotated"
                             + (f" ({', '.join(others[:5])})" if others else ""))
    return counts["vcd"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of the plant sets plant_CORNER.json")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    results = work / RESULTS
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    table = out / "power.txt"
    table.unlink(missing_ok=True)

    rows = []
    try:
        check_fresh(work)
        for name in ("6_final.v", "6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowPowerError(f"no {results / name}, run make flow first")

        start = time.monotonic()
        runner = build(results / "6_final.v", out)
        print(f"# netlist simulation built in {time.monotonic() - start:.0f} s", file=sys.stderr)

        # Each corner's activity comes from its own plant set
        for corner, liberty in LIBERTIES.items():
            params = Path(args.cases) / f"plant_{corner}.json"
            path = CELLS / "lib" / f"sky130_fd_sc_hd__{liberty}.lib"
            if not path.is_file():
                raise FlowPowerError(f"no Liberty {path}")
            for mode in MODES:
                start = time.monotonic()
                vcd, figures = simulate(runner, out / "sim_build", out / corner, mode, params)
                simulated = time.monotonic() - start

                start = time.monotonic()
                text = report_power(results, path, vcd, out / corner / f"{mode}.power.log")
                values = parse_report_power(text)
                pins = annotated_pins(text)
                rows.append((corner, liberty, mode, values))
                if mode == CLOCK_MODEL_MODE:
                    text = report_power(results, path, vcd, out / corner / f"{mode}.ports.log",
                                        clocks="ports")
                    check_clock_model(values["total"], parse_report_power(text)["total"])
                print(f"# {corner} {mode}: lock after {figures['lock_time_us']} us, "
                      f"{values['total'] * 1e6:.1f} uW, {pins} pins from the VCD, "
                      f"simulation {simulated:.0f} s, report_power {time.monotonic() - start:.0f} s",
                      file=sys.stderr)
    except (OSError, FlowPowerError, PowerError, ReportError) as error:
        print(f"flow.logic_power: {error}", file=sys.stderr)
        return 1

    table.write_text(format_table(rows, f"python3 -m flow.logic_power --work {work}, "
                                        f"{WINDOW_CYCLES} REFD cycles a window; do not edit"))
    read_table(table)
    print(table.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
