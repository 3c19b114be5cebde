#------------------------------------------------------------------------------
# run.py   one logic case on Icarus with one plant parameter set
#------------------------------------------------------------------------------
"""Run one case of the logic bench and print its figures.

    python3 -m logic.tb.run --params PLANT.json --case CASE --workdir DIR

The exit status is non-zero only when the simulation cannot run or gives no
result; failed checks are counted in case_failures.
"""

import argparse
import json
import sys
from pathlib import Path

from logic.tb.measure import MeasureError, count_failures, format_figures, unknown_outputs
from model.plant import PlantError, load_params

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["mdll_clock_gate.sv", "mdll_sync.sv", "mdll_reset_sync.sv", "mdll_wrap_counter.sv",
           "mdll_sequencer.sv", "mdll_apb.sv", "mdll_logic.sv"]
TOP = "mdll_logic"
CASE_NAMES = ("cold_lock_n7", "cold_lock_n14", "relock_n14", "search_fail_slow", "search_fail_fast",
              "vhi_stuck_high", "vlo_stuck_high", "loss_of_lock", "n_written_standby", "n_written_fll", "standby_in_search",
              "reference_stop", "band_override", "enable_gated_reference", "wrap_stop_locked",
              "vhi_locked", "search_fail_standby", "disable_locked")


class SimulationError(RuntimeError):
    """The simulator did not build, crashed, or left no result."""


def build(workdir, logic_dir=None):
    """Compile the logic once into workdir/sim_build and return the runner."""
    from cocotb_tools.runner import get_runner

    logic_dir = Path(logic_dir or ROOT / "logic")
    build_dir = Path(workdir).resolve() / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[logic_dir / name for name in SOURCES], hdl_toplevel=TOP,
                     build_dir=build_dir, timescale=("1ns", "1ps"), always=True,
                     log_file=Path(workdir) / "build.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"build failed, see {workdir}/build.log: {error}") from error
    return runner


def _simulate(runner, workdir, module, name, env):
    test_dir = Path(workdir).resolve() / name
    test_dir.mkdir(parents=True, exist_ok=True)
    result = test_dir / "result.json"
    if result.exists():
        result.unlink()
    environment = {"MDLL_RESULT": str(result), **env}

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=Path(workdir).resolve() / "sim_build",
                    test_dir=test_dir, extra_env=environment, results_xml=str(test_dir / "results.xml"),
                    log_file=test_dir / "sim.log")
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{name}: simulation failed, see {test_dir}/sim.log: {error}") from error
    if not result.exists():
        raise SimulationError(f"{name}: no result, see {test_dir}/sim.log")
    try:
        return json.loads(result.read_text())
    except json.JSONDecodeError as error:
        raise SimulationError(f"{name}: garbled result {result}") from error


def run_case(runner, workdir, params_path, case):
    """Figures and checks of one case with one parameter set."""
    if case not in CASE_NAMES:
        raise SimulationError(f"no case {case}")
    load_params(params_path)
    name = f"{Path(params_path).stem}.{case}"
    result = _simulate(runner, workdir, "logic.tb.test_mdll", name,
                       {"MDLL_CASE": case, "MDLL_PARAMS": str(Path(params_path).resolve())})
    try:
        failures = count_failures(result["checks"])
    except (KeyError, MeasureError) as error:
        raise SimulationError(f"{name}: garbled checks: {error}") from error
    return {"case_failures": failures, **result.get("figures", {})}, result["checks"]


def run_reset(runner, workdir):
    """Number of top-level outputs holding X or Z after reset, and their values."""
    result = _simulate(runner, workdir, "logic.tb.test_reset", "reset", {})
    try:
        return unknown_outputs(result["outputs"]), result["outputs"]
    except (KeyError, MeasureError) as error:
        raise SimulationError(f"reset: garbled result: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--case", required=True, choices=CASE_NAMES)
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args(argv)

    try:
        load_params(args.params)
        Path(args.workdir).mkdir(parents=True, exist_ok=True)
        runner = build(args.workdir)
        figures, checks = run_case(runner, args.workdir, args.params, args.case)
    except (PlantError, SimulationError) as error:
        print(f"logic.tb.run: {error}", file=sys.stderr)
        return 1
    for check in checks:
        if not check["passed"]:
            print(f"# failed: {check['name']} {check['detail']}", file=sys.stderr)
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
