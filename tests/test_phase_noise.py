#------------------------------------------------------------------------------
# test_phase_noise.py   phase noise by source and the model plots' readers
#------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from model import jitter, phase_noise, plot
from model.loop import Loop, ModelError, Ring

F_REF = 50e6
RATIO = 14
GRID = np.logspace(3, math.log10(25e6), 50)
SILENT = (GRID, np.full(GRID.size, 1e-40))


def linear_loop(gain=0.23):
    """Loop with Kn = 1/V and the pump set for gain."""
    vctrl = np.linspace(0.45, 1.25, 9)
    ring = Ring(vctrl, 500e6 * np.exp(vctrl - 0.85))
    per_s = gain * F_REF
    return Loop(ring, RATIO, F_REF, per_s * 1e-12, per_s * 1e-12, 1e-12,
                capture=1 / (RATIO * F_REF) / 4)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_white_frequency_noise_falls_20_db_a_decade():
    # S_y f_out^2 / (2 f^2) = 2e-18 * 1e18 / 2e12 = 1e-12 at 1 MHz from 1 GHz
    freq = np.array([1e5, 1e6, 1e7])
    level = phase_noise.phase_noise_dbc(phase_noise.free_running_tie(freq, 2e-18), 1e9)
    assert level[1] == pytest.approx(-120.0, abs=0.01)
    assert np.diff(level) == pytest.approx([-20.0, -20.0], abs=0.01)


def test_error_transfer():
    freq = np.array([1e3, 10e6, F_REF / 2])
    one = phase_noise.error_transfer(1.0, freq, F_REF)
    assert one == pytest.approx(2 * np.abs(np.sin(np.pi * freq / F_REF)), rel=1e-9)
    half = phase_noise.error_transfer(0.5, freq, F_REF)
    assert half[2] == pytest.approx(2 / 1.5, rel=1e-9)
    assert half[0] == pytest.approx(2 * np.pi * 1e3 / (0.5 * F_REF), rel=1e-3)


def test_edge_weight_and_within_cycle_floor():
    assert phase_noise.edge_weight(RATIO, [1.0], F_REF)[0] == pytest.approx(13 / 28, rel=1e-6)

    # T^2 S_y (N^2 - 1) / 12 at low offsets
    f_ring = RATIO * F_REF
    floor = phase_noise.within_cycle_tie(1e-18, RATIO, np.array([1.0]), F_REF)[0]
    assert floor == pytest.approx(1e-18 * (RATIO ** 2 - 1) / 12 / f_ring ** 2, rel=1e-6)


def test_doubling_a_source_adds_3_db():
    one = phase_noise.spectra(RATIO, F_REF, 0.23, 1e-19, SILENT, SILENT)
    two = phase_noise.spectra(RATIO, F_REF, 0.23, 2e-19, SILENT, SILENT)
    gap = np.array(two["l_dbc_hz"]["ring_white"]) - np.array(one["l_dbc_hz"]["ring_white"])
    assert gap == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert two["rms_ps"]["sum"] == pytest.approx(math.sqrt(2) * one["rms_ps"]["sum"], rel=1e-3)


def test_sources_go_to_their_own_rows():
    flicker = (GRID, 1e-8 / GRID)
    bias = (GRID, np.full(GRID.size, 1e-17))
    result = phase_noise.spectra(RATIO, F_REF, 0.23, 1e-30, flicker, bias)
    rms = result["rms_ps"]
    assert rms["ring_white"] < 1e-3 * rms["ring_flicker"]
    assert rms["sum"] ** 2 == pytest.approx(
        rms["ring_white"] ** 2 + rms["ring_flicker"] ** 2 + rms["bias"] ** 2, rel=1e-9)
    swapped = phase_noise.spectra(RATIO, F_REF, 0.23, 1e-30, bias, flicker)["rms_ps"]
    assert swapped["ring_flicker"] == pytest.approx(rms["bias"], rel=1e-9)
    assert swapped["bias"] == pytest.approx(rms["ring_flicker"], rel=1e-9)


#------------------------------------------------------------------------------
# Against the per-edge loop
#------------------------------------------------------------------------------

@pytest.mark.parametrize("white, slow", [(1e-19, 1e-30), (1e-30, 1e-8)], ids=["white", "slow"])
def test_agrees_with_the_per_edge_loop(white, slow):
    loop = linear_loop()
    vlock = loop.lock_vctrl()
    gain = phase_noise.linear_gain(loop, vlock)
    assert gain == pytest.approx(0.23, rel=1e-3)
    slow_psd = slow / GRID
    simulated = jitter.random_jitter(loop, white, GRID, slow_psd, seed=3, cycles=2 ** 15) * 1e12
    result = phase_noise.spectra(RATIO, F_REF, gain, white, (GRID, slow_psd), SILENT)
    assert result["rms_ps"]["sum"] == pytest.approx(simulated, rel=0.03)


#------------------------------------------------------------------------------
# Record and bad inputs
#------------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    loop = linear_loop()
    path = tmp_path / "phase_noise.json"
    flicker = (GRID, 1e-8 / GRID)
    phase_noise.write(path, loop, loop.lock_vctrl(), 1e-19, flicker, SILENT, 3.1)
    record = phase_noise.read(path)
    assert record["rj_ps"] == 3.1
    assert record["f_out_hz"] == pytest.approx(700e6)
    assert record["offset_hz"][0] == pytest.approx(10e3)
    assert record["offset_hz"][-1] == pytest.approx(25e6)
    assert set(record["l_dbc_hz"]) == set(phase_noise.SOURCES)


@pytest.mark.parametrize("white, flicker", [
    (-1e-19, (GRID, 1e-8 / GRID)),
    (float("nan"), (GRID, 1e-8 / GRID)),
    (1e-19, (GRID[::-1], 1e-8 / GRID)),
    (1e-19, (GRID, np.where(GRID > 1e6, np.nan, 1e-8 / GRID))),
    (1e-19, (GRID, 1e-8 / GRID[:-1])),
])
def test_bad_noise_input_fails(white, flicker):
    with pytest.raises(ModelError):
        phase_noise.spectra(RATIO, F_REF, 0.23, white, flicker, SILENT)


def test_gain_out_of_range_fails():
    with pytest.raises(ModelError):
        phase_noise.spectra(RATIO, F_REF, -0.1, 1e-19, SILENT, SILENT)


@pytest.mark.parametrize("spoil", ["missing", "no_sum", "short_row", "nan", "text"])
def test_garbled_record_fails(tmp_path, spoil):
    loop = linear_loop()
    path = tmp_path / "phase_noise.json"
    phase_noise.write(path, loop, loop.lock_vctrl(), 1e-19, SILENT, SILENT, 3.1)
    record = json.loads(path.read_text())
    if spoil == "missing":
        path.unlink()
    elif spoil == "text":
        path.write_text("{\"offset_hz\": [1, 2")
    else:
        if spoil == "no_sum":
            del record["l_dbc_hz"]["sum"]
        elif spoil == "short_row":
            record["l_dbc_hz"]["bias"] = record["l_dbc_hz"]["bias"][:-1]
        else:
            record["l_dbc_hz"]["ring_white"][5] = float("nan")
        path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        phase_noise.read(path)


#------------------------------------------------------------------------------
# Plot readers
#------------------------------------------------------------------------------

def tuning_file(path, bands=8, points=9, value=None):
    vctrl = [round(0.45 + 0.1 * i, 2) for i in range(points)]
    table = [[300e6 + 50e6 * b + 40e6 * i for i in range(points)] for b in range(bands)]
    if value is not None:
        table[3][4] = value
    path.write_text(json.dumps({"vctrl_v": vctrl, "band_f_hz": table}))
    return path


def test_band_spans(tmp_path):
    vctrl, table = plot.read_tuning(tuning_file(tmp_path / "tuning.json"))
    spans = plot.band_spans(vctrl, table)
    assert spans[0] == pytest.approx((300e6, 620e6))
    assert spans[7] == pytest.approx((650e6, 970e6))


@pytest.mark.parametrize("options", [{"bands": 7}, {"value": float("nan")}, {"value": -1.0}])
def test_garbled_tuning_fails(tmp_path, options):
    with pytest.raises(ModelError):
        plot.read_tuning(tuning_file(tmp_path / "tuning.json", **options))


def test_plot_fails_on_a_folder_without_its_file(tmp_path, capsys):
    good = tmp_path / "tt"
    good.mkdir()
    tuning_file(good / "tuning.json")
    empty = tmp_path / "ss_hot"
    empty.mkdir()
    status = plot.main(["--run", "tt", str(good), "--run", "ss_hot", str(empty),
                        "--noise-run", str(good),
                        "--tuning", str(tmp_path / "t.png"),
                        "--phase-noise", str(tmp_path / "p.png")])
    assert status == 1
    assert "ss_hot" in capsys.readouterr().err
    assert not (tmp_path / "t.png").exists()
