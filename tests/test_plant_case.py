#------------------------------------------------------------------------------
# test_plant_case.py   logic bench plant set from a model bench run
#------------------------------------------------------------------------------
import copy
import json

import pytest

from model.plant import PlantError, load_params
from model.plant_case import main, plant_case, ready_seconds
from tests.test_plant import SYNTHETIC

VWIN = """# benches/blocks/vwin.sp at tt (1.8 V, 27 C) on the schematic netlists, written by make x
vlo_rise_v          =  4.650409e-01
t_ready             =  1.150000e-05
ready_us = 1.5
idd_on_ua = 23.9452
"""


@pytest.fixture
def inputs(tmp_path):
    plant = tmp_path / "plant.json"
    plant.write_text(json.dumps(SYNTHETIC))
    vwin = tmp_path / "vwin.tt.txt"
    vwin.write_text(VWIN)
    return plant, vwin, tmp_path / "cases" / "plant_tt.json"


def run(plant, vwin, out, corner="tt"):
    return main(["--plant", str(plant), "--vwin", str(vwin), "--corner", corner,
                 "--command", "make plant-cases", "--out", str(out)])


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------
def test_ready_delay_and_source(inputs):
    plant, vwin, out = inputs
    assert run(plant, vwin, out) == 0
    written = load_params(out)
    # ready_us, not t_ready (which counts from the deck's start)
    assert written["vwin_ready_s"] == pytest.approx(1.5e-6, rel=1e-9)
    assert written["source"].startswith("written by make plant-cases from ")
    assert str(vwin) in written["source"]
    assert written["band_f_hz"] == SYNTHETIC["band_f_hz"]
    assert written["icp_dn_a"] == SYNTHETIC["icp_dn_a"]


def test_ready_seconds_reads_only_ready_us(tmp_path):
    path = tmp_path / "vwin.txt"
    path.write_text(VWIN.replace("ready_us = 1.5", "ready_us = 0.75"))
    assert ready_seconds(path) == pytest.approx(0.75e-6)


#------------------------------------------------------------------------------
# Missing or garbled inputs
#------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    VWIN.replace("ready_us = 1.5\n", ""),
    VWIN.replace("ready_us = 1.5", "ready_us = soon"),
    VWIN.replace("ready_us = 1.5", "ready_us = nan"),
    VWIN.replace("ready_us = 1.5", "ready_us = -2"),
    VWIN + "ready_us = 1.6\n",
    "",
])
def test_garbled_vwin_fails(inputs, text):
    plant, vwin, out = inputs
    vwin.write_text(text)
    assert run(plant, vwin, out) == 1
    assert not out.exists()


def test_missing_files_fail(inputs, tmp_path):
    plant, vwin, out = inputs
    assert run(tmp_path / "absent.json", vwin, out) == 1
    assert run(plant, tmp_path / "absent.txt", out) == 1
    assert not out.exists()


def test_garbled_plant_fails(inputs):
    plant, vwin, out = inputs
    plant.write_text(json.dumps(SYNTHETIC)[:-30])
    with pytest.raises(PlantError):
        plant_case(plant, vwin, "tt", "make plant-cases")
    broken = copy.deepcopy(SYNTHETIC)
    broken.pop("icp_up_a")
    plant.write_text(json.dumps(broken))
    assert run(plant, vwin, out) == 1


def test_wrong_corner_fails(inputs):
    plant, vwin, out = inputs
    assert run(plant, vwin, out, corner="ff_cold") == 1
    assert not out.exists()
