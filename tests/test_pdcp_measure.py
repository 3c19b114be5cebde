#------------------------------------------------------------------------------
# test_pdcp_measure.py   known answers for the pdcp_charge bench figures
#------------------------------------------------------------------------------

import pytest

from measure import pdcp

WARM, REPEAT, SWEEP = 2, 2, 13
SKEWS = [-60 + 10 * point for point in range(SWEEP)]


def log(tag="v0p90", zero=7.0, gain=0.19, up=32.0, down=-38.0, order=SKEWS,
        lead=-200.0, lag=200.0):
    """A bench log whose charge falls linearly through zero at the given skew."""
    lines = [f"pdcp_run {tag} warm {WARM} repeat {REPEAT} sweep {SWEEP}"]
    slots = [(0.0, 0.3)] * WARM + [(lead, up)] * REPEAT + [(lag, down)] * REPEAT
    for skew in order:
        slots += [(skew, -gain * (skew - zero))] * REPEAT
    for index, (skew, charge) in enumerate(slots):
        lines.append(f"slot {index} skew {skew} charge {charge} integral {charge * 1.04}")
    return lines


def figures(lines):
    result = {}
    for run in pdcp.read_runs(lines):
        result.update(pdcp.run_figures(*run))
    return result


def test_zero_of_a_known_line():
    assert figures(log(zero=7.0))["zero_offset_ps_v0p90"] == pytest.approx(7.0, abs=1e-9)


def test_zero_sign_follows_the_skew():
    assert figures(log(zero=-23.0))["zero_offset_ps_v0p90"] == pytest.approx(-23.0, abs=1e-9)


def test_zero_in_a_descending_sweep():
    result = figures(log(zero=12.0, order=SKEWS[::-1]))
    assert result["zero_offset_ps_v0p90"] == pytest.approx(12.0, abs=1e-9)


def test_balance_of_known_charges():
    result = figures(log(up=30.0, down=-40.0))
    assert result["q_up200_fc_v0p90"] == pytest.approx(30.0)
    assert result["q_dn200_fc_v0p90"] == pytest.approx(-40.0)
    assert result["balance_pct_v0p90"] == pytest.approx(-100 * 10 / 35)
    swapped = figures(log(up=40.0, down=-30.0))
    assert swapped["balance_pct_v0p90"] == pytest.approx(100 * 10 / 35)


def test_pin_skews_of_the_200_ps_comparisons():
    result = figures(log(lead=-198.5, lag=201.0))
    assert result["skew_up200_ps_v0p90"] == pytest.approx(-198.5)
    assert result["skew_dn200_ps_v0p90"] == pytest.approx(201.0)


@pytest.mark.parametrize("lead, lag", [(-190.0, 200.0), (-200.0, 190.0), (-210.0, 200.0),
                                       (-200.0, 205.0), (200.0, -200.0)])
def test_200_ps_comparisons_off_their_skew_fail(lead, lag):
    with pytest.raises(pdcp.MeasureError):
        figures(log(lead=lead, lag=lag))


def test_runs_keep_their_tags():
    result = figures(log("v0p50", zero=3.0) + log("v1p20", zero=-5.0))
    assert result["zero_offset_ps_v0p50"] == pytest.approx(3.0)
    assert result["zero_offset_ps_v1p20"] == pytest.approx(-5.0)


def test_no_sign_change_fails():
    with pytest.raises(pdcp.MeasureError):
        figures(log(zero=200.0))


def test_swapped_200_ps_charges_fail():
    with pytest.raises(pdcp.MeasureError):
        figures(log(up=-32.0, down=38.0))


def test_missing_slot_fails():
    lines = log()
    del lines[9]
    with pytest.raises(pdcp.MeasureError):
        figures(lines)


def test_garbled_slot_fails(tmp_path):
    lines = log()
    lines[12] = "slot 11 skew -50 charge nine"
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    assert pdcp.main([str(path)]) == 1


def test_log_without_a_run_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: pdcp_charge\nslot 0 skew 1 charge 2\n")
    assert pdcp.main([str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert pdcp.main([str(tmp_path / "none.log")]) == 1


def test_printed_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["ngspice banner"] + log(zero=-4.5)) + "\n")
    assert pdcp.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["zero_offset_ps_v0p90"]) == pytest.approx(-4.5, abs=1e-4)
    assert float(printed["comparisons_per_point_v0p90"]) == REPEAT
