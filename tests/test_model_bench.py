#------------------------------------------------------------------------------
# test_model_bench.py   figures that the model bench prints or leaves out
#------------------------------------------------------------------------------

import math

import pytest

from model import bench
from model.loop import ModelError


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
    pdcp = {"pulse_icp_up_a": 180e-6, "pulse_icp_dn_a": 150e-6, "acq_dv_up_v": 4e-3,
            "acq_dv_dn_v": 4e-3, "pd_offset_s": -5e-12}
    return {"curves": curves, "filter": filt, "pdcp": pdcp, "flags": flags}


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


def test_plant_without_detector_transfer_is_none():
    found = plant_found({"early_n14": 60e-12, "late_n14": 140e-12})
    found["pdcp"] = None
    assert bench.plant_parameters(FakeCorner(), found) is None
