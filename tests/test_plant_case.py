#------------------------------------------------------------------------------
# test_plant_case.py   logic bench plant set from a model bench run
#------------------------------------------------------------------------------
import copy
import json

import pytest

from model.plant import PlantError, load_params
from model.plant_case import main, plant_case
from tests.test_plant import SYNTHETIC


@pytest.fixture
def inputs(tmp_path):
    plant = tmp_path / "plant.json"
    plant.write_text(json.dumps(dict(SYNTHETIC, vwin_ready_s=1.416e-6)))
    return plant, tmp_path / "cases" / "plant_tt.json"


def run(plant, out, corner="tt"):
    return main(["--plant", str(plant), "--corner", corner,
                 "--command", "make plant-cases", "--out", str(out)])


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------
def test_ready_delay_and_source(inputs, capsys):
    plant, out = inputs
    assert run(plant, out) == 0
    written = load_params(out)
    assert written["vwin_ready_s"] == pytest.approx(1.416e-6, rel=1e-12)
    assert "vwin_ready_us = 1.416" in capsys.readouterr().out
    assert written["source"].startswith("written by make plant-cases from ")
    assert str(plant) in written["source"]
    assert SYNTHETIC["source"] in written["source"]
    assert written["band_f_hz"] == SYNTHETIC["band_f_hz"]
    assert written["icp_dn_a"] == SYNTHETIC["icp_dn_a"]


def test_zero_ready_delay_passes_through(inputs):
    plant, out = inputs
    plant.write_text(json.dumps(dict(SYNTHETIC, vwin_ready_s=0.0)))
    assert run(plant, out) == 0
    assert load_params(out)["vwin_ready_s"] == 0.0


#------------------------------------------------------------------------------
# Missing or garbled inputs
#------------------------------------------------------------------------------
@pytest.mark.parametrize("ready", ["missing", None, "1.4u", -1e-6, float("nan")])
def test_missing_or_garbled_ready_delay_fails(inputs, ready):
    plant, out = inputs
    params = copy.deepcopy(SYNTHETIC)
    if ready == "missing":
        params.pop("vwin_ready_s")
    else:
        params["vwin_ready_s"] = ready
    plant.write_text(json.dumps(params))
    assert run(plant, out) == 1
    assert not out.exists()


def test_missing_file_fails(inputs, tmp_path):
    _, out = inputs
    assert run(tmp_path / "absent.json", out) == 1
    assert not out.exists()


def test_garbled_plant_fails(inputs):
    plant, out = inputs
    plant.write_text(json.dumps(SYNTHETIC)[:-30])
    with pytest.raises(PlantError):
        plant_case(plant, "tt", "make plant-cases")
    broken = copy.deepcopy(SYNTHETIC)
    broken.pop("icp_up_a")
    plant.write_text(json.dumps(broken))
    assert run(plant, out) == 1
    assert not out.exists()


def test_wrong_corner_fails(inputs):
    plant, out = inputs
    assert run(plant, out, corner="ff_cold") == 1
    assert not out.exists()
