#------------------------------------------------------------------------------
# test_model_agree.py   step agreement read from loop waveforms
#------------------------------------------------------------------------------

import numpy as np
import pytest

from model import bench
from test_model_loop import F_REF, synthetic_plant

VDD = 1.8
RAMP = 40e-12
HIGH = 700e-12


def square_wave(time, edges, width):
    """Rising edges at edges (mid-supply), each high for width, with linear ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        fall = np.clip((edge + width - time) / RAMP + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(rise, fall))
    return VDD * wave


def write_loop(folder, ref_edges, fb_edges):
    time = np.arange(0, ref_edges[-1] + 2e-9, 5e-12)
    refm = square_wave(time, ref_edges, 10e-9)
    fb = square_wave(time, fb_edges, HIGH)
    columns = np.column_stack((time, refm, fb, np.zeros_like(time), np.zeros_like(time)))
    path = folder / "loop.dat"
    with open(path, "w") as handle:
        handle.write("time v(xdut.refm) v(xdut.fb) v(clkout) i(vdd)\n")
        np.savetxt(handle, columns, fmt="%.12e")
    return path


def loop_edges(plant, gain_scale=1.0):
    found = {"pdcp": {"pulse_icp_up_a": 176e-6, "pulse_icp_dn_a": 176e-6}}
    scaled = dict(plant, c_f=plant["c_f"] / gain_scale)
    loop, _, v, _ = bench.build_loop(scaled, 14, band=6, vlock=0.85, pump=(176e-6, 176e-6))
    ref = np.arange(61) / F_REF + 5e-9
    ref[35:] += 200e-12
    _, _, spans, _ = loop.run(ref, v)
    return found, ref, ref[:-1] + spans + 115e-12


def test_spans_read_from_waveforms(tmp_path):
    plant = synthetic_plant(0.5 * 176e-6 / F_REF / 0.17)
    found, ref, fb = loop_edges(plant)
    write_loop(tmp_path, ref, fb)
    edges, spans = bench.transistor_step(tmp_path, VDD)
    assert edges == pytest.approx(ref, abs=0.05e-12)
    assert spans == pytest.approx(fb - ref[:-1], abs=0.05e-12)
    assert bench.compare_step(plant, found, edges, spans, 6, 0.85)["step_err_pct"] < 2


def test_double_gain_transistor_loop_fails_the_row(tmp_path):
    plant = synthetic_plant(0.5 * 176e-6 / F_REF / 0.17)
    found, ref, fb = loop_edges(plant, gain_scale=2.0)
    write_loop(tmp_path, ref, fb)
    edges, spans = bench.transistor_step(tmp_path, VDD)
    assert bench.compare_step(plant, found, edges, spans, 6, 0.85)["step_err_pct"] > 20


def test_missing_fb_edge_fails(tmp_path):
    plant = synthetic_plant(1e-11)
    _, ref, fb = loop_edges(plant)
    write_loop(tmp_path, ref, np.delete(fb, 40))
    with pytest.raises(bench.BenchError):
        bench.transistor_step(tmp_path, VDD)


def test_missing_or_garbled_loop_file_fails(tmp_path):
    with pytest.raises(bench.SpiceError):
        bench.transistor_step(tmp_path, VDD)
    (tmp_path / "loop.dat").write_text("time v(xdut.refm)\n0 0\n1 1\n2 0\n")
    with pytest.raises(bench.SpiceError):
        bench.transistor_step(tmp_path, VDD)
