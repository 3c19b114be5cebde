#------------------------------------------------------------------------------
# test_model_fault.py   band-leg fault applies to a copy and netlists
#------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "band_legs.patch")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "xschem", "xschemrc")


def patched_copy(tmp_path):
    os.makedirs(tmp_path / "xschem")
    os.makedirs(tmp_path / "layout")
    shutil.copy(os.path.join(ROOT, "xschem", "dl_bias.sch"), tmp_path / "xschem")
    shutil.copy(os.path.join(ROOT, "layout", "dline.tcl"), tmp_path / "layout")
    with open(PATCH) as handle:
        result = subprocess.run(["patch", "-p1", "--forward"], stdin=handle, cwd=tmp_path,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "xschem" / "dl_bias.sch"


def test_patch_says_it_is_a_test_bug():
    with open(PATCH) as handle:
        assert "deliberate test bug" in handle.readline().lower()


def test_patch_applies_to_a_copy_only(tmp_path):
    original = open(os.path.join(ROOT, "xschem", "dl_bias.sch")).read()
    text = patched_copy(tmp_path).read_text()
    assert text != original
    assert open(os.path.join(ROOT, "xschem", "dl_bias.sch")).read() == original
    assert "{name=RBV W=0.35 L=2.9 model=res_high_po}" in text
    layout = (tmp_path / "layout" / "dline.tcl").read_text()
    assert layout.count("[next_bar] 1.45 ") == 2
    assert "[next_bar] 10.15" not in layout


@pytest.mark.skipif(shutil.which("xschem") is None or not os.path.isfile(XSCHEMRC),
                    reason="xschem or the kit is not installed")
def test_patched_cell_netlists(tmp_path):
    source = patched_copy(tmp_path)
    os.makedirs(os.path.join(os.environ.get("HOME", str(tmp_path)), ".xschem"), exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(tmp_path), "-N", "dl_bias.spice", str(source)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "dl_bias.spice").read_text()
    assert ".subckt dl_bias " in netlist
    assert "XRBV tail v0 VSS sky130_fd_pr__res_high_po W=0.35 L=2.9" in netlist
