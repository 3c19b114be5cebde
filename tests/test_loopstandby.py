#------------------------------------------------------------------------------
# test_loopstandby.py   the loop bench's two runs and their printed figures
#------------------------------------------------------------------------------

import pytest

from measure import loopbench, loopstandby, standbybench

LOCK_TEXT = "lock_err_ps = 3.304\nmeasure.loop: a note\ndj_pp_ps = 16.88\n"
STANDBY = {"droop_1ms_mv": 0.0002, "wake_cycles": 18.0, "standby_power_mw": 1.751}


def test_printed_names_in_order():
    assert loopstandby.printed_names(LOCK_TEXT) == ["lock_err_ps", "dj_pp_ps"]


def test_clashes():
    assert loopstandby.clashes(LOCK_TEXT, STANDBY) == []
    assert loopstandby.clashes(LOCK_TEXT, {"dj_pp_ps": 1.0, "lock_err_ps": 2.0}) == \
        ["dj_pp_ps", "lock_err_ps"]


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(loopstandby, "read_logic_power", lambda path, corner, mode:
                        {loopbench.LOGIC_LOCK_MODE: 0.5,
                         standbybench.LOGIC_STANDBY_MODE: 0.3}[mode])
    monkeypatch.setattr(loopbench, "find_presets", lambda workdir: (5, 1.1026))
    calls = {}

    def lock(workdir, band, vctrl, logic_mw):
        calls["lock"] = (band, vctrl, logic_mw)
        return calls.get("lock_status", 0), calls.get("lock_text", LOCK_TEXT)

    def standby(folder, vdd, logic_mw, band, vctrl):
        calls["standby"] = (folder, vdd, logic_mw, band, vctrl)
        if "standby_error" in calls:
            raise calls["standby_error"]
        return calls.get("standby_figures", STANDBY)

    monkeypatch.setattr(loopstandby, "lock_run", lock)
    monkeypatch.setattr(standbybench, "standby_run", standby)
    return calls


def test_both_runs_print_lock_then_standby(bench, tmp_path, capsys):
    assert loopstandby.main([]) == 0
    out = capsys.readouterr().out
    assert out.index("lock_err_ps = 3.304") < out.index("wake_cycles = 18")
    assert out.count("preset_band = 5") == 1
    assert bench["lock"] == (5, 1.1026, 0.5)
    assert bench["standby"] == (str(tmp_path / "standby"), 1.8, 0.3, 5, 1.1026)


def test_failed_lock_run_fails(bench):
    bench["lock_status"] = 1
    assert loopstandby.main([]) == 1
    assert "standby" in bench


def test_failed_standby_run_fails(bench, capsys):
    bench["standby_error"] = standbybench.BenchError("the standby run wrote no clock.dat")
    assert loopstandby.main([]) == 1
    assert "clock.dat" in capsys.readouterr().err


def test_clash_fails(bench, capsys):
    bench["standby_figures"] = {**STANDBY, "dj_pp_ps": 1.0}
    assert loopstandby.main([]) == 1
    assert "dj_pp_ps" in capsys.readouterr().err


def test_standby_figure_not_a_number_fails(bench):
    bench["standby_figures"] = {**STANDBY, "wake_cycles": float("nan")}
    assert loopstandby.main([]) == 1


def test_missing_folder_fails(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert loopstandby.main([]) == 1
