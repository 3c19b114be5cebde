#------------------------------------------------------------------------------
# test_pdcpbench.py   pdcp runs side by side and their figures
#------------------------------------------------------------------------------

import pytest

from measure import pdcpbench, spe
from model import spice

ORDER = [0.0, -8.0, 8.0, -30.0, 30.0, -150.0, 150.0]


def point_log(tag, zero, used=7, refm=245.3, fb=207.7):
    lines = [f"refm_rise_ps = {refm}", f"fb_rise_ps = {fb}",
             f"pdcp_run {tag} vctrl 0.9 warm 1 sweep 7", "slot 0 skew 0.2 dv -90.0"]
    for index, skew in enumerate(ORDER[:used], 1):
        lines.append(f"slot {index} skew {skew - 2.0} dv {-18.0 * (skew - 2.0 - zero)}")
    return "\n".join(lines) + "\n"


def logs(zeros=(4.0, -1.0, 12.0), used=(3, 3, 5), **edges):
    return {tag: point_log(tag, zero, count, **edges)
            for tag, zero, count in zip(spe.TAGS, zeros, used)}


# cores for the runs

def test_all_three_side_by_side_on_an_idle_machine():
    assert pdcpbench.side_by_side(3, cores=8, load=0.2) == 3


def test_free_cores_limit_the_runs():
    assert pdcpbench.side_by_side(3, cores=8, load=6.4) == 2
    assert pdcpbench.side_by_side(3, cores=2, load=0.0) == 2


def test_a_busy_machine_runs_one_at_a_time():
    assert pdcpbench.side_by_side(3, cores=8, load=7.6) == 1
    assert pdcpbench.side_by_side(3, cores=8, load=24.0) == 1


# figures of the three runs

def test_known_zeros_and_worst():
    figures = pdcpbench.figures_of(logs())
    assert figures["zero_offset_ps_v0p50"] == pytest.approx(4.0, abs=1e-9)
    assert figures["zero_offset_ps_v0p90"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["zero_offset_ps_v1p20"] == pytest.approx(12.0, abs=1e-9)
    assert figures["spe_ps"] == pytest.approx(12.0, abs=1e-9)
    assert figures["refm_rise_ps"] == pytest.approx(245.3)
    assert figures["fb_rise_ps"] == pytest.approx(207.7)


def test_worst_in_either_order():
    first = pdcpbench.figures_of(logs(zeros=(-13.0, 2.0, 5.0), used=(5, 3, 3)))
    last = pdcpbench.figures_of(logs(zeros=(5.0, 2.0, -13.0), used=(3, 3, 5)))
    assert first["spe_ps"] == pytest.approx(13.0, abs=1e-9)
    assert last["spe_ps"] == pytest.approx(13.0, abs=1e-9)


def other_sample(found):
    found["v0p90"] = point_log("v0p90", -1.0, 3, refm=251.0)


def missing_edge(found):
    found["v1p20"] = found["v1p20"].replace("fb_rise_ps = 207.7\n", "")


def garbled_edge(found):
    found["v0p50"] = found["v0p50"].replace("refm_rise_ps = 245.3", "refm_rise_ps = 2x45")


def missing_run(found):
    del found["v0p90"]


def garbled_slot(found):
    found["v1p20"] = found["v1p20"].replace("slot 2 skew", "slot 2 skw")


@pytest.mark.parametrize("damage", [other_sample, missing_edge, garbled_edge, missing_run,
                                    garbled_slot])
def test_damaged_logs_fail(damage):
    found = logs()
    damage(found)
    with pytest.raises(pdcpbench.BenchError):
        pdcpbench.figures_of(found)


# decks and logs

def test_each_deck_holds_its_point():
    template = open(pdcpbench.DECK).read()
    for tag, vctrl in pdcpbench.POINTS.items():
        text = pdcpbench.point_deck(template, "/kit/header.spice", "/cells.spice", tag)
        assert ".include /kit/header.spice" in text
        assert ".include /cells.spice" in text
        assert f"alterparam vstart={vctrl:g}" in text
        assert f"set tag = {tag}" in text
        assert f"let dead = {spe.DEAD_PS:g}" in text


def test_a_pause_is_no_error_but_a_failed_step_is():
    paused = ("11: condition met: stop  when time > 8.175e-08\n"
              "doAnalyses: Too many iterations without convergence\n"
              "tran simulation interrupted\n")
    spice.check_log("v0p50", paused)
    with pytest.raises(spice.SpiceError):
        spice.check_log("v0p50", "doAnalyses: Too many iterations without convergence\n")
    with pytest.raises(spice.SpiceError):
        spice.check_log("v0p50", paused + "doAnalyses: TRAN:  Timestep too small\n")


def test_main_fails_without_its_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pdcpbench.main([]) == 1
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "none.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))):
        monkeypatch.setenv(name, value)
    assert pdcpbench.main([]) == 1
