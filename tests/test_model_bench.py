#------------------------------------------------------------------------------
# test_model_bench.py   figures that the model bench prints or leaves out
#------------------------------------------------------------------------------

import math

import pytest

from model import bench
from model.loop import ModelError
from model.plant import Controls, Plant


def failing(error):
    def run():
        raise error
    return run


def test_failed_measurement_is_left_out_and_the_rest_printed(capsys):
    missed = bench.Missed()
    assert missed.attempt("detector transfer", failing(ModelError("flag never set"))) is None
    assert missed.attempt("sum", lambda a, b: a + b, 2, 3) == 5
    bench.print_figures({"bw_n7_mhz": 2.5, "rj_ps": math.nan, "peak_n7_db": 0.75}, missed)
    out, err = capsys.readouterr()
    assert out.splitlines() == ["bw_n7_mhz = 2.5", "peak_n7_db = 0.75"]
    assert missed.names == ["detector transfer", "rj_ps"]
    assert "flag never set" in err
    assert not missed.run_failed


def test_run_that_cannot_run_marks_the_bench_failed():
    missed = bench.Missed()
    missed.attempt("cold lock and relock", failing(bench.RunError("case exited with 1")))
    assert missed.run_failed
    assert missed.names == ["cold lock and relock"]


def test_unexpected_error_is_not_swallowed():
    missed = bench.Missed()
    with pytest.raises(ZeroDivisionError):
        missed.attempt("plant parameters", lambda: 1 / 0)


@pytest.mark.parametrize("early, late", [(70e-12, 150e-12), (150e-12, 70e-12)])
def test_block_figures_name_each_flag_with_its_ratio(early, late):
    found = {"filter": None, "flags": {"early_n14": early, "late_n14": late, "late_n7": 90e-12}}
    figures = bench.block_figures(found, None)
    assert figures == pytest.approx({"flag_early_n14_ps": early * 1e12,
                                     "flag_late_n14_ps": late * 1e12,
                                     "flag_late_n7_ps": 90.0})


def plant_found(flags):
    grid = bench.blocks.VCTRL_GRID
    curves = [[(250e6 + 70e6 * band) * (1 + 0.5 * (v - 0.45)) for v in grid] for band in range(8)]
    filt = {"c_f": 10e-12, "preset_v": 0.9, "leak_v": grid, "leak_curve_a": [1e-14] * len(grid)}
    pdcp = {"pulse_icp_up_a": 180e-6, "pulse_icp_dn_a": 150e-6, "pd_offset_s": -5e-12}
    acq = {"acq_step_up_mv": 5.2, "acq_step_dn_mv": 4.1}
    return {"curves": curves, "filter": filt, "pdcp": pdcp, "flags": flags, "acq": acq}


class FakeCorner:
    name = "tt"


def test_plant_flag_is_the_mean_of_both_flags_at_n14():
    flags = {"early_n14": 60e-12, "late_n14": 140e-12, "early_n7": 1e-9, "late_n7": 1e-9}
    plant = bench.plant_parameters(FakeCorner(), plant_found(flags))
    assert plant["flag_s"] == pytest.approx(100e-12)
    assert plant["pd_offset_s"] == pytest.approx(-5e-12)


@pytest.mark.parametrize("flags", [{"late_n14": 140e-12}, {"early_n14": 60e-12}, {}])
def test_plant_without_both_flags_has_no_threshold(flags):
    plant = bench.plant_parameters(FakeCorner(), plant_found(flags))
    assert plant["flag_s"] is None


def test_plant_takes_unequal_acquisition_steps_from_the_acquisition_run():
    plant = bench.plant_parameters(FakeCorner(), plant_found({}))
    assert plant["acq_dv_up_v"] == pytest.approx(5.2e-3)
    assert plant["acq_dv_dn_v"] == pytest.approx(4.1e-3)


def test_plant_without_acquisition_run_has_no_step():
    found = plant_found({})
    found["acq"] = None
    plant = bench.plant_parameters(FakeCorner(), found)
    assert plant["acq_dv_up_v"] is None and plant["acq_dv_dn_v"] is None


def test_plant_without_detector_transfer_is_none():
    found = plant_found({"early_n14": 60e-12, "late_n14": 140e-12})
    found["pdcp"] = None
    assert bench.plant_parameters(FakeCorner(), found) is None


#------------------------------------------------------------------------------
# Standby droop from the hold transient
#------------------------------------------------------------------------------

def held(droop_mv, vstart=1.1):
    return {"droop_1ms_mv": droop_mv, "hold_step_in_mv": -1.3, "hold_step_out_mv": 0.3,
            "vstart_v": vstart}


def complete_plant(droop_mv):
    found = plant_found({"early_n14": 60e-12, "late_n14": 140e-12})
    found["hold"] = held(droop_mv)
    plant = bench.plant_parameters(FakeCorner(), found)
    plant["vwin_ready_s"] = 1.4e-6
    return plant


@pytest.mark.parametrize("droop_mv, leak_a", [(-2.0, 20e-12), (1.5, -15e-12)])
def test_leak_is_the_current_of_the_transient_droop(droop_mv, leak_a):
    assert complete_plant(droop_mv)["leak_a"] == pytest.approx(leak_a, rel=1e-9)


@pytest.mark.parametrize("droop_mv", [-2.0, 1.5])
def test_plant_in_standby_for_1ms_moves_vctrl_by_the_droop(droop_mv):
    plant = Plant(complete_plant(droop_mv))
    start = plant.vctrl
    standby = Controls(en=1, hold=1, band=4)
    for _ in range(round(1e-3 * bench.F_REF)):
        plant.edge(standby)
    assert 1e3 * (plant.vctrl - start) == pytest.approx(droop_mv, rel=1e-6)


def test_plant_without_the_hold_transient_has_no_leak():
    plant = bench.plant_parameters(FakeCorner(), plant_found({"early_n14": 60e-12,
                                                             "late_n14": 140e-12}))
    assert plant["leak_a"] is None


def test_without_the_hold_transient_only_cold_lock_runs(tmp_path, capsys):
    class Corner:
        name = "tt"
        folder = str(tmp_path)

    missed = bench.Missed()
    plant = complete_plant(-2.0)
    path, written, cases = bench.logic_plant(Corner(), plant, missed)
    assert (path, written, cases) == (str(tmp_path / "plant.json"), plant, bench.LOGIC_CASES)
    assert missed.names == []

    plant["leak_a"] = None
    path, written, cases = bench.logic_plant(Corner(), plant, missed)
    assert path == str(tmp_path / "plant_cold.json")
    assert cases == ("cold_lock_n7", "cold_lock_n14")
    assert written["leak_a"] == 0.0 and plant["leak_a"] is None
    assert missed.names == ["relock_cycles"] and not missed.run_failed


def test_block_figures_print_the_transient_droop_and_its_leak():
    found = plant_found({})
    found["filter"].update({"pump_v": [0.5, 1.2], "icp_up_a": [1.8e-4, 1.8e-4],
                            "icp_dn_a": [1.8e-4, 1.8e-4]})
    found["hold"] = held(1.8, vstart=1.1)
    plant = bench.plant_parameters(FakeCorner(), found)
    figures = bench.block_figures(found, plant)
    assert figures["hold_vctrl_v"] == pytest.approx(1.1)
    assert figures["droop_1ms_mv"] == pytest.approx(1.8)
    assert figures["hold_step_in_mv"] == pytest.approx(-1.3)
    assert figures["hold_step_out_mv"] == pytest.approx(0.3)
    assert figures["leak_fa"] == pytest.approx(-18000.0)


def test_block_figures_without_the_hold_transient_leave_the_droop_out():
    found = plant_found({})
    found["filter"] = None
    figures = bench.block_figures(found, None)
    assert "droop_1ms_mv" not in figures and "leak_fa" not in figures


class FakeJob:
    folder = "/nonexistent/hold_droop"
    vstart = 1.1

    def __init__(self, error=None):
        self.error = error


def test_hold_run_that_could_not_run_marks_the_bench_failed():
    missed = bench.Missed()
    job = FakeJob(bench.SpiceError("hold_droop: ngspice exited with 1"))
    assert missed.attempt("hold transient", bench.hold_figures, job, "") is None
    assert missed.run_failed


def test_hold_run_without_its_figure_leaves_it_out():
    missed = bench.Missed()
    assert missed.attempt("hold transient", bench.hold_figures, FakeJob(), "no data\n") is None
    assert missed.names == ["hold transient"] and not missed.run_failed
