#------------------------------------------------------------------------------
# test_spe_measure.py   known answers for the pdcp static phase error
#------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from measure import spe

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "pd_reset_delay.patch")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "xschem", "xschemrc")

SKEWS = [-150.0, -30.0, -8.0, 0.0, 8.0, 30.0, 150.0]
GAIN = 18.0


def step(skew, zero, dead):
    """VCTRL step in uV: falls through zero at `zero`, flat within `dead` of it."""
    distance = skew - zero
    if abs(distance) <= dead:
        return 0.0
    return -GAIN * (distance - dead if distance > 0 else distance + dead)


def run_lines(tag, zero=0.0, dead=0.0, skews=SKEWS, gain=GAIN):
    lines = [f"pdcp_run {tag} vctrl 0.9 warm 1 sweep {len(skews)}"]
    lines.append("slot 0 skew 0.1 dv -260.0")
    for index, skew in enumerate(skews, 1):
        value = step(skew, zero, dead) * gain / GAIN
        lines.append(f"slot {index} skew {skew + 0.3} dv {value}")
    return lines


def log(zeros=(3.0, -1.5, -3.0), deads=(0.0, 0.0, 0.0)):
    lines = ["refm_rise_ps = 263.4", "fb_rise_ps = 223.1"]
    for tag, zero, dead in zip(spe.TAGS, zeros, deads):
        lines += run_lines(tag, zero, dead)
    return lines


def figures(lines):
    return spe.spe_figures(spe.read_runs(lines))


def test_zero_of_a_known_line():
    result = figures(log(zeros=(5.0, -2.0, 1.0)))
    assert result["zero_offset_ps_v0p50"] == pytest.approx(5.3, abs=1e-9)
    assert result["zero_offset_ps_v0p90"] == pytest.approx(-1.7, abs=1e-9)
    assert result["zero_offset_ps_v1p20"] == pytest.approx(1.3, abs=1e-9)


def test_zero_between_coarse_points():
    result = figures(log(zeros=(17.0, 60.0, -35.0)))
    assert result["zero_offset_ps_v0p50"] == pytest.approx(17.3, abs=1e-9)
    assert result["zero_offset_ps_v0p90"] == pytest.approx(60.3, abs=1e-9)
    assert result["zero_offset_ps_v1p20"] == pytest.approx(-34.7, abs=1e-9)


def test_worst_in_every_position_and_sign():
    for zeros in ((-12.0, 2.0, 4.0), (2.0, -12.0, 4.0), (2.0, 4.0, -12.0), (2.0, 4.0, 12.0)):
        assert figures(log(zeros=zeros))["spe_ps"] == pytest.approx(12.0, abs=0.31)
    assert figures(log(zeros=(3.0, 6.0, -9.0)))["spe_ps"] == pytest.approx(8.7, abs=1e-9)
    assert figures(log(zeros=(-9.0, 6.0, 3.0)))["spe_ps"] == pytest.approx(8.7, abs=1e-9)


def test_point_at_the_zero_reads_within_the_floor():
    result = figures(log(zeros=(0.0, 0.0, 0.0)))
    assert abs(result["zero_offset_ps_v0p90"] - 0.3) <= spe.DEAD_PS + 0.3


def test_dead_zone_counts_its_far_edge():
    result = figures(log(zeros=(0.0, 0.0, 0.0), deads=(0.0, 50.0, 0.0)))
    edge = abs(result["zero_offset_ps_v0p90"])
    assert 30.3 <= edge <= 50.3
    assert result["spe_ps"] == pytest.approx(edge)


def test_offset_dead_zone_takes_the_far_side():
    result = figures(log(zeros=(0.0, -15.0, 0.0), deads=(0.0, 15.0, 0.0)))
    assert -30.5 <= result["zero_offset_ps_v0p90"] <= -29.7


def test_gain_does_not_move_the_zero():
    lines = ["refm_rise_ps = 263.4"]
    for tag, gain in zip(spe.TAGS, (9.0, 18.0, 36.0)):
        lines += run_lines(tag, zero=6.0, gain=gain)
    result = figures(lines)
    for tag in spe.TAGS:
        assert result[f"zero_offset_ps_{tag}"] == pytest.approx(6.3, abs=1e-9)


def test_descending_sweep_gives_the_same_zero():
    lines = []
    for tag in spe.TAGS:
        lines += run_lines(tag, zero=4.0, skews=SKEWS[::-1])
    assert figures(lines)["zero_offset_ps_v0p90"] == pytest.approx(4.3, abs=1e-9)


def test_no_sign_change_fails():
    with pytest.raises(spe.MeasureError):
        figures(log(zeros=(0.0, 200.0, 0.0)))


def test_dead_zone_past_the_sweep_fails():
    with pytest.raises(spe.MeasureError):
        figures(log(zeros=(0.0, 0.0, 0.0), deads=(160.0, 0.0, 0.0)))


def test_swapped_sign_fails():
    lines = []
    for tag in spe.TAGS:
        lines += run_lines(tag, zero=2.0, gain=-GAIN)
    with pytest.raises(spe.MeasureError):
        figures(lines)


def test_missing_run_fails():
    lines = log()
    cut = next(index for index, line in enumerate(lines) if "v1p20" in line)
    with pytest.raises(spe.MeasureError):
        figures(lines[:cut])


def test_missing_slot_fails():
    lines = log()
    del lines[6]
    with pytest.raises(spe.MeasureError):
        figures(lines)


def test_garbled_slot_fails():
    lines = log()
    lines[6] = "slot 3 skew -8 dv nine"
    with pytest.raises(spe.MeasureError):
        figures(lines)


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("\n".join(log(zeros=(3.0, -1.5, -3.0))) + "\n")
    assert spe.main(["--log", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spe_ps"]) == pytest.approx(3.3, abs=1e-3)
    assert float(printed["zero_offset_ps_v0p90"]) == pytest.approx(-1.2, abs=1e-3)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spe.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spe.main([]) == 1


def test_main_fails_on_an_empty_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    assert spe.main(["--log", str(path)]) == 1


# reset-delay fault on a copy of pd

def patched_pd(tmp_path):
    os.makedirs(tmp_path / "xschem")
    shutil.copy(os.path.join(ROOT, "xschem", "pd.sch"), tmp_path / "xschem")
    with open(FAULT) as handle:
        result = subprocess.run(["patch", "-p1", "--forward"], stdin=handle, cwd=tmp_path,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "xschem" / "pd.sch"


def test_fault_says_it_is_a_test_bug():
    with open(FAULT) as handle:
        assert "deliberate test bug" in handle.readline().lower()


def test_fault_applies_to_a_copy_only(tmp_path):
    original = open(os.path.join(ROOT, "xschem", "pd.sch")).read()
    text = patched_pd(tmp_path).read_text()
    assert open(os.path.join(ROOT, "xschem", "pd.sch")).read() == original
    assert "{name=M105 W=4 L=0.15 model=nfet_01v8_lvt}" in text
    assert "lab=both_now" not in original


@pytest.mark.skipif(shutil.which("xschem") is None or not os.path.isfile(XSCHEMRC),
                    reason="xschem or the kit is not installed")
def test_faulty_pd_netlists(tmp_path):
    source = patched_pd(tmp_path)
    os.makedirs(os.path.join(os.environ.get("HOME", str(tmp_path)), ".xschem"), exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(tmp_path), "-N", "pd.spice", str(source)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "pd.spice").read_text()
    assert ".subckt pd " in netlist
    assert "XM105 up_inner both_now VSS VSS sky130_fd_pr__nfet_01v8_lvt" in netlist
    assert "XM106 dn_inner both_now VSS VSS sky130_fd_pr__nfet_01v8_lvt" in netlist


# runs that stop at the first pair that brackets the zero

DECK_ORDER = [0.0, -8.0, 8.0, -30.0, 30.0, -150.0, 150.0]


def short_log(zeros, used, deads=(0.0, 0.0, 0.0)):
    lines = []
    for tag, zero, dead in zip(spe.TAGS, zeros, deads):
        lines += run_lines(tag, zero, dead, skews=DECK_ORDER)[:2 + used]
    return lines


def test_short_run_gives_the_zero_of_the_whole_sweep():
    zeros = (5.0, -2.0, 1.0)
    whole = figures(log(zeros=zeros))
    short = figures(short_log(zeros, 3))
    for tag in spe.TAGS:
        assert short[f"zero_offset_ps_{tag}"] == pytest.approx(whole[f"zero_offset_ps_{tag}"],
                                                              abs=1e-9)
        assert short[f"comparisons_{tag}"] == 3
        assert whole[f"comparisons_{tag}"] == 7


def test_zero_between_the_middle_pair():
    result = figures(short_log((17.0, -20.0, 3.0), 5))
    assert result["zero_offset_ps_v0p50"] == pytest.approx(17.3, abs=1e-9)
    assert result["zero_offset_ps_v0p90"] == pytest.approx(-19.7, abs=1e-9)
    assert result["spe_ps"] == pytest.approx(19.7, abs=1e-9)


def test_short_run_without_a_bracket_fails():
    with pytest.raises(spe.MeasureError):
        figures(short_log((17.0, 0.0, 0.0), 3))


def test_short_run_inside_a_dead_zone_fails():
    with pytest.raises(spe.MeasureError):
        figures(short_log((0.0, 0.0, 0.0), 5, deads=(0.0, 40.0, 0.0)))


def test_half_a_pair_fails():
    lines = short_log((2.0, 2.0, 2.0), 5)
    cut = max(index for index, line in enumerate(lines) if line.startswith("slot 5"))
    del lines[cut]
    with pytest.raises(spe.MeasureError):
        figures(lines)


def test_more_slots_than_the_sweep_fails():
    lines = log()
    extra = "slot 8 skew 200.3 dv -3600.0"
    lines.insert(next(i for i, line in enumerate(lines) if "v0p90" in line), extra)
    with pytest.raises(spe.MeasureError):
        figures(lines)


def test_main_reads_one_log_per_run(tmp_path, capsys):
    lines = short_log((3.0, -7.0, 1.0), 5)
    paths = []
    for tag in spe.TAGS:
        start = next(i for i, line in enumerate(lines) if line.startswith(f"pdcp_run {tag}"))
        end = next((i for i, line in enumerate(lines) if i > start and line.startswith("pdcp_run")),
                   len(lines))
        path = tmp_path / f"{tag}.log"
        path.write_text("\n".join(lines[start:end]) + "\n")
        paths += ["--log", str(path)]
    assert spe.main(paths) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spe_ps"]) == pytest.approx(6.7, abs=1e-3)
    assert spe.main(paths[:4]) == 1
