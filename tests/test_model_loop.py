#------------------------------------------------------------------------------
# test_model_loop.py   per-edge loop, gain, bandwidth and step agreement
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import bench, blocks
from model.loop import (Loop, ModelError, Ring, jitter_transfer, jitter_transfer_linear,
                        loop_gain, modulation_grid, peaking_db, reference_spur_dbc,
                        step_response, tracking_bandwidth, tracking_transfer)

F_REF = 50e6
GRID = [round(0.45 + 0.1 * i, 2) for i in range(9)]


def exponential_ring(ratio, kn=0.5, centre=0.85):
    """Ring with constant Kn that runs at N f_ref at centre."""
    v = np.array(GRID)
    return Ring(v, ratio * F_REF * np.exp(kn * (v - centre)))


def linear_loop(gain, ratio=14, kn=0.5, icp=176e-6, offset=0.0):
    c_f = kn * icp / F_REF / gain
    return Loop(exponential_ring(ratio, kn), ratio, F_REF, icp, icp, c_f, pd_offset=offset)


#------------------------------------------------------------------------------
# Gain and bandwidth
#------------------------------------------------------------------------------

def test_gain_of_known_curve():
    ring = exponential_ring(14, kn=0.5)
    for v in (0.5, 0.85, 1.2):
        assert ring.kn(v) == pytest.approx(0.5, rel=1e-3)
    assert loop_gain(0.5, 176e-6, 20e-9, 10e-12) == pytest.approx(0.176)


def test_bandwidth_known_answer():
    gain = 0.17
    bandwidth = tracking_bandwidth(gain, F_REF)
    assert bandwidth == pytest.approx(1.487e6, rel=2e-3)
    assert tracking_transfer(gain, bandwidth, F_REF) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert tracking_bandwidth(0.01, F_REF) == pytest.approx(0.01 * F_REF / (2 * math.pi), rel=0.01)
    assert tracking_bandwidth(2 * gain, F_REF) > 1.9 * bandwidth


def test_bandwidth_refuses_unstable_gain():
    with pytest.raises(ModelError):
        tracking_bandwidth(1.2, F_REF)
    with pytest.raises(ModelError):
        tracking_bandwidth(0.0, F_REF)


#------------------------------------------------------------------------------
# Jitter transfer
#------------------------------------------------------------------------------

def test_transfer_of_first_order_loop_matches_closed_form():
    loop = linear_loop(0.17)
    f_mods, gains = jitter_transfer(loop, modulation_grid(F_REF, points=25))
    expected = jitter_transfer_linear(0.17, 14, f_mods, F_REF)
    assert np.max(np.abs(gains - expected)) < 0.01
    assert gains[0] == pytest.approx(1.0, abs=0.01)


def test_peaking_known_answer_and_double_gain():
    grid = modulation_grid(F_REF, points=40)
    peak = peaking_db(jitter_transfer(linear_loop(0.17), grid)[1])
    assert peak == pytest.approx(0.55, abs=0.05)
    assert peaking_db(jitter_transfer(linear_loop(0.34), grid)[1]) > 1.0


def test_reference_spur_of_static_error():
    loop = linear_loop(0.17, offset=14e-12)
    assert reference_spur_dbc(loop) == pytest.approx(20 * math.log10(700e6 * 14e-12), abs=0.3)


#------------------------------------------------------------------------------
# Lock point, both orders
#------------------------------------------------------------------------------

def test_lock_point_follows_the_band_search():
    v = np.array(GRID)
    bands = [f0 * np.exp(0.5 * (v - 0.85)) for f0 in (300e6, 450e6, 600e6, 690e6, 800e6)]
    # highest band at or below 700 MHz at the preset is band 3
    band, vlock = blocks.lock_point(bands, 14, preset_v=0.85)
    assert band == 3
    assert vlock == pytest.approx(0.85 + 2 * math.log(700 / 690), abs=1e-4)
    # a band whose window ends below the target is stepped up
    bands[3] = 500e6 * np.exp(0.5 * (v - 0.85))
    assert blocks.lock_point(bands, 14, preset_v=0.85)[0] == 4
    with pytest.raises(ModelError):
        blocks.lock_point(bands[:2], 14)


#------------------------------------------------------------------------------
# Step response and agreement
#------------------------------------------------------------------------------

def test_step_response_sign_and_decay():
    gain = 0.2
    change = step_response(linear_loop(gain), 200e-12, 20, 60)
    # a late REF edge makes FB early, so DN slows the ring by about G times the step
    assert change[0] == pytest.approx(gain * 200e-12, rel=0.05)
    assert change[5] == pytest.approx(gain * 200e-12 * (1 - gain) ** 5, rel=0.1)


def synthetic_plant(c_f):
    v = np.array(GRID)
    curves = [list(300e6 * (1 + b) * np.exp(0.5 * (v - 0.85))) for b in range(8)]
    curves[6] = list(700e6 * np.exp(0.5 * (v - 0.85)))
    return {"f_ref_hz": F_REF, "vctrl_v": GRID, "band_f_hz": curves, "icp_up_a": 176e-6,
            "icp_dn_a": 176e-6, "c_f": c_f, "pd_offset_s": 0.0}


def test_agreement_fails_for_double_gain():
    c_f = 0.5 * 176e-6 / F_REF / 0.17
    plant = synthetic_plant(c_f)
    found = {"pdcp": {"pulse_icp_up_a": 176e-6, "pulse_icp_dn_a": 176e-6}}
    loop, band, v, gain = bench.build_loop(plant, 14, band=6, vlock=0.85, pump=(176e-6, 176e-6))
    assert gain == pytest.approx(0.17, rel=0.01)

    ref = np.arange(61) / F_REF
    ref[35:] += 200e-12
    _, _, spans, _ = loop.run(ref, loop.lock_vctrl())
    same = bench.compare_step(plant, found, ref, spans, 6, 0.85)
    assert same["step_err_pct"] < 1
    assert same["step_ps"] == pytest.approx(200, rel=1e-3)

    double = synthetic_plant(c_f / 2)
    assert bench.compare_step(double, found, ref, spans, 6, 0.85)["step_err_pct"] > 20
    half = synthetic_plant(c_f * 2)
    assert bench.compare_step(half, found, ref, spans, 6, 0.85)["step_err_pct"] > 20


def test_agreement_needs_a_step():
    plant = synthetic_plant(1e-11)
    found = {"pdcp": {"pulse_icp_up_a": 176e-6, "pulse_icp_dn_a": 176e-6}}
    ref = np.arange(61) / F_REF
    with pytest.raises(bench.BenchError):
        bench.compare_step(plant, found, ref, np.full(60, 20e-9), 6, 0.85)


def test_step_error_takes_the_worst_in_both_orders():
    measured = np.array([10.0, 5.0, 2.0, 1.0])
    assert bench.step_error_pct(measured, measured - [0, 3, 0, 0]) == pytest.approx(30)
    assert bench.step_error_pct(measured[::-1], (measured - [0, 3, 0, 0])[::-1]) == pytest.approx(30)
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(np.zeros(4), np.zeros(4))
    with pytest.raises(bench.BenchError):
        bench.step_error_pct(measured, measured[:2])
