#------------------------------------------------------------------------------
# test_plant.py   per-edge plant of the logic bench
#------------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import pytest

from model.plant import N_CODES, Controls, Plant, PlantError, check_params, load_params

ROOT = Path(__file__).resolve().parents[1]

# Band b runs at (300 + 100 b) MHz at 0.9 V and its frequency rises 1 MHz per 10 mV.
GRID = [0.45, 0.9, 1.25]
SYNTHETIC = {
    "source": "synthetic test set",
    "corner": "tt",
    "f_ref_hz": 50e6,
    "vctrl_v": GRID,
    "band_f_hz": [[(300e6 + 100e6 * b) + (v - 0.9) * 100e6 for v in GRID] for b in range(8)],
    "icp_up_a": 200e-6,
    "icp_dn_a": 100e-6,
    "c_f": 10e-12,
    "leak_a": 10e-12,
    "acq_dv_up_v": 0.004,
    "acq_dv_dn_v": 0.006,
    "pd_offset_s": 0.0,
    "flag_s": 100e-12,
    "preset_v": 0.9,
    "vlo_v": 0.45,
    "vhi_v": 1.25,
    "vwin_ready_s": 0.0,
}


def running(n=14, band=0, **levels):
    controls = dict(en=1, ringen=1, cntrstn=1, n_code=N_CODES[n], band=band)
    controls.update(levels)
    return Controls(**controls)


def aligned_plant(n, band, vctrl):
    plant = Plant(SYNTHETIC)
    plant.vctrl = vctrl
    plant.edge(running(n, band, injen=1, pumpen=1))
    return plant


#------------------------------------------------------------------------------
# Parameter files
#------------------------------------------------------------------------------
def test_recorded_sets_load():
    corners = {load_params(path)["corner"] for path in (ROOT / "tests" / "cases").glob("plant_*.json")}
    assert corners == {"tt", "ss_hot", "ff_cold"}


@pytest.mark.parametrize("change", [
    lambda p: p.pop("c_f"),
    lambda p: p.update(c_f="10p"),
    lambda p: p.update(c_f=-1e-12),
    lambda p: p.update(vctrl_v=[0.45, 1.25, 0.9]),
    lambda p: p["band_f_hz"].pop(),
    lambda p: p["band_f_hz"][3].pop(),
    lambda p: p["band_f_hz"][2].reverse(),
    lambda p: p.update(source=""),
    lambda p: p.update(preset_v=1.3),
    lambda p: p.pop("vwin_ready_s"),
])
def test_garbled_parameters_fail(change):
    params = copy.deepcopy(SYNTHETIC)
    change(params)
    with pytest.raises(PlantError):
        check_params(params)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(PlantError):
        load_params(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(SYNTHETIC)[:-20])
    with pytest.raises(PlantError):
        load_params(broken)


#------------------------------------------------------------------------------
# Free-running ring and frequency loop
#------------------------------------------------------------------------------
def test_frequency_known_answer():
    plant = Plant(SYNTHETIC)
    assert plant.frequency(2, 0.9) == pytest.approx(500e6)
    assert plant.frequency(2, 1.0) == pytest.approx(510e6)
    # held beyond the grid
    assert plant.frequency(0, 1.5) == pytest.approx(plant.frequency(0, 1.25))


def test_wrap_count_follows_the_ring():
    plant = Plant(SYNTHETIC)
    wraps = sum(len(plant.edge(running(7, 1)).wrap_times_s) for _ in range(100))
    # 400 MHz / 7 against 50 MHz over 100 cycles
    assert wraps == pytest.approx(400 / 350 * 100, abs=1)


def test_acquisition_pulses_step_vctrl_by_sign():
    plant = Plant(SYNTHETIC)
    plant.edge(running(acqup=1, pumpen=1, pdrstn=1))
    assert plant.vctrl == pytest.approx(0.904)
    plant.edge(running(acqdn=1, pumpen=1, pdrstn=1))
    assert plant.vctrl == pytest.approx(0.898)
    plant.edge(running(acqdn=1, pumpen=0, pdrstn=1))
    assert plant.vctrl == pytest.approx(0.898)


def test_acquisition_needs_the_detector_out_of_reset():
    plant = Plant(SYNTHETIC)
    plant.edge(running(acqup=1, pumpen=1, pdrstn=0))
    assert plant.vctrl == pytest.approx(0.9)
    plant.edge(running(acqdn=1, pumpen=1, pdrstn=0))
    assert plant.vctrl == pytest.approx(0.9)


def test_preset_and_hold():
    plant = Plant(SYNTHETIC)
    plant.vctrl = 1.1
    plant.edge(running(preset=1))
    assert plant.vctrl == pytest.approx(0.9)
    for _ in range(50000):
        plant.edge(Controls(en=1, hold=1, n_code=N_CODES[14]))
    # 10 pA on 10 pF for 1 ms
    assert plant.vctrl == pytest.approx(0.9 - 1e-3)


#------------------------------------------------------------------------------
# Injection
#------------------------------------------------------------------------------
def test_slow_ring_charges_up_and_flags_early():
    # band 4 at 0.9 V is 700 MHz; 10 mV lower is 699 MHz
    plant = aligned_plant(14, 4, 0.89)
    result = plant.edge(running(14, 4, injen=1, pumpen=1, pdrstn=1))
    error = 14 / 699e6 - 20e-9
    assert result.error_s == pytest.approx(error)
    assert plant.vctrl == pytest.approx(0.89 + 200e-6 * error / 10e-12)
    assert (result.early, result.late) == (0, 0)

    plant = aligned_plant(14, 4, 0.80)
    result = plant.edge(running(14, 4, injen=1, pumpen=1, pdrstn=1))
    assert result.error_s > 100e-12
    assert (result.early, result.late) == (1, 0)


def test_fast_ring_discharges_and_flags_late():
    plant = aligned_plant(14, 4, 1.00)
    result = plant.edge(running(14, 4, injen=1, pumpen=1, pdrstn=1))
    error = 14 / 710e6 - 20e-9
    assert result.error_s == pytest.approx(error)
    assert plant.vctrl == pytest.approx(1.00 + 100e-6 * error / 10e-12)
    assert (result.early, result.late) == (0, 1)


def test_outside_capture_gives_flag_without_charge():
    plant = aligned_plant(14, 4, 0.5)
    result = plant.edge(running(14, 4, injen=1, pumpen=1, pdrstn=1))
    assert plant.vctrl == pytest.approx(0.5)
    assert (result.early, result.late) == (1, 0)


def test_unknown_n_code_fails():
    with pytest.raises(PlantError):
        Plant(SYNTHETIC).edge(running(n_code=0b1111))


#------------------------------------------------------------------------------
# Flag timing
#------------------------------------------------------------------------------
def test_window_flags_held_low_until_vwin_ready():
    params = dict(SYNTHETIC, vwin_ready_s=2e-6)
    plant = Plant(params)
    plant.vctrl = 0.3
    levels = [plant.edge(running()).vlo for _ in range(101)]
    # 100 reference cycles of 20 ns after EN
    assert levels[98] == 0 and levels[99] == 1 and levels[100] == 1
    plant.edge(Controls(en=0, n_code=N_CODES[14]))
    assert plant.edge(running()).vlo == 0

    plant = Plant(params)
    plant.vctrl = 1.5
    levels = [plant.edge(running()).vhi for _ in range(100)]
    assert levels[98] == 0 and levels[99] == 1


def test_window_flags_valid_at_once_with_zero_ready_delay():
    plant = Plant(SYNTHETIC)
    plant.vctrl = 0.3
    assert plant.edge(running()).vlo == 1


@pytest.mark.parametrize("ready", [-1e-6, "2u", None])
def test_garbled_ready_delay_fails(ready):
    with pytest.raises(PlantError):
        check_params(dict(SYNTHETIC, vwin_ready_s=ready))


def test_detector_flags_held_until_the_next_window():
    # band 4 at 0.9 V is 700 MHz, so the window opens 357 ps before the next edge
    plant = aligned_plant(14, 4, 0.80)
    result = plant.edge(running(14, 4, injen=1, pumpen=1, pdrstn=1))
    assert result.early == 1
    assert result.flag_set_s == pytest.approx(0.3e-9)
    assert result.flag_clear_s == pytest.approx(20e-9 - 0.25 / plant.frequency(4), abs=1e-15)
    assert 19.6e-9 < result.flag_clear_s < 19.7e-9


#------------------------------------------------------------------------------
# Band prediction and reach
#------------------------------------------------------------------------------
def test_predicted_band():
    plant = Plant(SYNTHETIC)
    # 700 MHz is band 4 at the preset point exactly, so the count may read either side
    assert plant.predicted_bands(14) == [3, 4]
    # 450 MHz lies between band 1 (400) and band 2 (500)
    assert plant.predicted_bands(9) == [1]
    # every band too fast
    assert Plant(SYNTHETIC, frequency_scale=2).predicted_bands(7) == [0]
    # every band too slow
    assert Plant(SYNTHETIC, frequency_scale=0.5).predicted_bands(14) == [7]


def test_reachable_bands_inside_the_window():
    # band b spans 255 + 100 b to 335 + 100 b MHz between VLO and VHI
    assert Plant(SYNTHETIC).reachable_bands(14) == [4]
    assert Plant(SYNTHETIC, frequency_scale=0.9).reachable_bands(14) == [5]
    # 350 MHz falls between band 0 (335 at VHI) and band 1 (355 at VLO)
    assert Plant(SYNTHETIC).reachable_bands(7) == []
    # band 7 ends at 517.5 MHz
    assert Plant(SYNTHETIC, frequency_scale=0.5).reachable_bands(14) == []


def test_reachable_bands_end_at_vhi_not_at_the_grid():
    # band 4 reaches 735 MHz at 1.25 V and 730 MHz at 1.2 V
    params = dict(SYNTHETIC, f_ref_hz=733e6 / 14)
    assert Plant(params).reachable_bands(14) == [4]
    assert Plant(dict(params, vhi_v=1.2)).reachable_bands(14) == []
    # and at VLO: band 5 starts at 755 MHz at 0.45 V and at 770 MHz at 0.6 V
    params = dict(SYNTHETIC, f_ref_hz=760e6 / 14)
    assert Plant(params).reachable_bands(14) == [5]
    assert Plant(dict(params, vlo_v=0.6)).reachable_bands(14) == []
