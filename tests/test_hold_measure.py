#------------------------------------------------------------------------------
# test_hold_measure.py   known answers for the hold bench figures
#------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from measure import hold, holdrun

RISE = 4.001e-6


def waveform(step_in=8.0e-3, droop=-3.0e-3, step_out=-6.0e-3, span=1.02e-3,
             vstart=0.9, swing=1.8):
    """VCTRL with settling steps at the HOLD edges and a linear droop between."""
    fall = RISE + span
    rate = droop / 1e-3
    times = [index * 50e-9 for index in range(int((fall + 5e-6) / 50e-9))]
    rows = []
    for time in times:
        vctrl = vstart
        if time > RISE:
            vctrl += step_in * (1 - math.exp(-(time - RISE) / 0.2e-6))
            vctrl += rate * (min(time, fall) - RISE)
        if time > fall:
            vctrl += step_out * (1 - math.exp(-(time - fall) / 0.2e-6))
        level = swing if RISE < time <= fall else 0.0
        rows.append((time, vctrl, level))
    return rows


def write(path, rows, header="time             v(vctrl)         v(hold)"):
    lines = [header] + [f" {t:.9e}  {v:.9e}  {h:.9e}" for t, v, h in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(argv, capsys):
    status = hold.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines())}


@pytest.mark.parametrize("step_in, droop, step_out", [
    (8.0e-3, -3.0e-3, -6.0e-3),
    (-2.5e-3, 4.0e-3, 1.5e-3),
])
def test_known_droop_and_steps(tmp_path, capsys, step_in, droop, step_out):
    data = write(tmp_path / "hold.dat", waveform(step_in, droop, step_out))
    status, out, err = run(["--data", str(data)], capsys)
    assert status == 0, err
    result = printed(out)
    assert result["droop_1ms_mv"] == pytest.approx(1e3 * droop, rel=0.02)
    # the entry window ends 6 us into hold, so the droop adds 6 us of its slope
    assert result["hold_step_in_mv"] == pytest.approx(1e3 * (step_in + droop * 5.55e-3), rel=0.03)
    assert result["hold_step_out_mv"] == pytest.approx(1e3 * (step_out + droop * 0.55e-3), rel=0.03)


def test_log_names_the_waveform(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform())
    log = tmp_path / "hold.log"
    log.write_text(f"Circuit: hold\nhold_data {data}\nhold_buffer_offset_mv = -3.6\n")
    status, out, err = run([str(log)], capsys)
    assert status == 0, err
    assert printed(out)["droop_1ms_mv"] == pytest.approx(-3.0, rel=0.02)


def failure(argv, capsys):
    status, out, err = run(argv, capsys)
    assert status != 0
    assert out == ""
    assert err.startswith("hold: ")
    return err


def test_missing_waveform_fails(tmp_path, capsys):
    failure(["--data", str(tmp_path / "none.dat")], capsys)


def test_missing_log_fails(tmp_path, capsys):
    failure([str(tmp_path / "none.log")], capsys)


def test_log_without_data_line_fails(tmp_path, capsys):
    log = tmp_path / "hold.log"
    log.write_text("Circuit: hold\nhold_buffer_offset_mv = -3.6\n")
    assert "hold_data" in failure([str(log)], capsys)


def test_garbled_line_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform())
    lines = data.read_text().splitlines()
    lines[200] = lines[200].replace("e-0", "x-0", 1)
    data.write_text("\n".join(lines) + "\n")
    assert "line 201" in failure(["--data", str(data)], capsys)


def test_short_line_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform())
    lines = data.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:2])
    data.write_text("\n".join(lines) + "\n")
    failure(["--data", str(data)], capsys)


def test_no_hold_edge_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform(swing=0.0))
    assert "HOLD" in failure(["--data", str(data)], capsys)


def test_hold_never_released_fails(tmp_path, capsys):
    rows = [(t, v, 1.8 if t > RISE else 0.0) for t, v, _ in waveform()]
    failure(["--data", str(write(tmp_path / "hold.dat", rows))], capsys)


def test_short_hold_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform(span=0.9e-3))
    assert "shorter" in failure(["--data", str(data)], capsys)


def test_hold_just_short_of_the_droop_span_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform(span=1.004e-3))
    failure(["--data", str(data)], capsys)


def test_header_without_hold_fails(tmp_path, capsys):
    data = write(tmp_path / "hold.dat", waveform(), header="time v(vctrl) v(icp)")
    failure(["--data", str(data)], capsys)


#------------------------------------------------------------------------------
# Hold transient at a sign-off corner
#------------------------------------------------------------------------------

HEADER = "/signoff/ss_hot/header.spice"
NETLIST = "/signoff/ss_hot/cells.spice"


def test_deck_takes_the_signoff_header_netlist_and_start():
    deck = holdrun.hold_deck(1.1603, HEADER, NETLIST, "ss_hot")
    lines = deck.splitlines()
    assert lines[0].startswith("hold: ") and lines[0].endswith("at ss_hot, VCTRL from 1.1603 V")
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {HEADER}", f".include {NETLIST}"]
    assert ".param vstart = 1.1603" in lines
    assert f"set header = {HEADER}" in lines
    assert "set data = hold.dat" in lines
    assert ".ic v(icp)={vstart} v(vctrl)={vstart}" in lines
    assert "Xlf     icp vctrl lo hold vdd 0 lf" in lines


def template_without(pattern):
    with open(holdrun.DECK) as handle:
        return "\n".join(line for line in handle.read().splitlines()
                         if not line.startswith(pattern))


@pytest.mark.parametrize("pattern", [".param vstart", "set data = build/blocks/hold.dat",
                                     ".include build/sim/tt.spice"])
def test_deck_without_a_replaced_line_fails(pattern):
    with pytest.raises(holdrun.RunError):
        holdrun.hold_deck(0.9, HEADER, NETLIST, template=template_without(pattern))


def test_deck_with_an_include_of_its_own_fails():
    template = template_without("never") + "\n.include benches/blocks/extra.spice\n"
    with pytest.raises(holdrun.RunError, match="extra.spice"):
        holdrun.hold_deck(0.9, HEADER, NETLIST, template=template)


def ended_run(folder, vstart=0.9, log="hold_data hold.dat\nhold_buffer_offset_mv = -3.6\n"):
    write(folder / "hold.dat", waveform(vstart=vstart))
    return log


@pytest.mark.parametrize("droop", [-3.0e-3, 2.0e-3])
def test_ended_run_gives_the_droop(tmp_path, droop):
    write(tmp_path / "hold.dat", waveform(droop=droop, vstart=1.16))
    result = holdrun.figures(str(tmp_path), "hold_data hold.dat\n", 1.16)
    assert result["droop_1ms_mv"] == pytest.approx(1e3 * droop, rel=0.02)
    assert set(result) == {"droop_1ms_mv", "hold_step_in_mv", "hold_step_out_mv"}


def test_run_that_dropped_the_start_fails(tmp_path):
    log = ended_run(tmp_path, vstart=0.9)
    with pytest.raises(hold.MeasureError, match="dropped"):
        holdrun.figures(str(tmp_path), log, 1.16)


def test_run_with_an_ngspice_error_fails(tmp_path):
    log = "Error: measure  vicp  (AVG) : out of interval\n" + ended_run(tmp_path)
    with pytest.raises(holdrun.RunError):
        holdrun.figures(str(tmp_path), log, 0.9)


def test_run_without_its_waveform_fails(tmp_path):
    with pytest.raises(hold.MeasureError):
        holdrun.figures(str(tmp_path), "hold_data hold.dat\n", 0.9)
    ended_run(tmp_path)
    with pytest.raises(hold.MeasureError, match="hold_data"):
        holdrun.figures(str(tmp_path), "hold_buffer_offset_mv = -3.6\n", 0.9)


class FakeNgspice:
    """Stands in for ngspice: writes a log and maybe the waveform, and exits with status."""

    def __init__(self, status, log, data=True):
        self.status, self.log, self.data = status, log, data
        self.commands = []

    def __call__(self, command, cwd, stdout, stderr):
        self.commands.append((command, cwd))
        stdout.write(self.log)
        if self.data:
            write(Path(cwd) / "hold.dat", waveform())
        return type("Result", (), {"returncode": self.status})()


@pytest.fixture
def signoff_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return str(header), str(netlist)


def test_run_writes_the_deck_and_reduces(tmp_path, monkeypatch, signoff_files):
    fake = FakeNgspice(0, "hold_data hold.dat\n")
    monkeypatch.setattr(holdrun.subprocess, "run", fake)
    folder = tmp_path / "hold_droop"
    result = holdrun.run(str(folder), 0.9, *signoff_files, corner="tt")
    assert result["droop_1ms_mv"] == pytest.approx(-3.0, rel=0.02)
    assert fake.commands == [(["ngspice", "-b", "run.sp"], str(folder))]
    assert f".include {signoff_files[0]}" in (folder / "run.sp").read_text()
    assert (folder / ".spiceinit").is_file()


def test_run_where_ngspice_fails_raises(tmp_path, monkeypatch, signoff_files):
    monkeypatch.setattr(holdrun.subprocess, "run", FakeNgspice(1, "hold_data hold.dat\n"))
    with pytest.raises(holdrun.RunError, match="exited with 1"):
        holdrun.run(str(tmp_path / "run"), 0.9, *signoff_files)


def test_run_without_a_figure_raises(tmp_path, monkeypatch, signoff_files):
    monkeypatch.setattr(holdrun.subprocess, "run", FakeNgspice(0, "no data line\n", data=False))
    with pytest.raises(hold.MeasureError):
        holdrun.run(str(tmp_path / "run"), 0.9, *signoff_files)


def test_run_without_the_signoff_files_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(holdrun.RunError, match="SIGNOFF_HEADER"):
        holdrun.run(str(tmp_path / "run"), 0.9)
    with pytest.raises(holdrun.RunError, match="no file"):
        holdrun.run(str(tmp_path / "run"), 0.9, str(tmp_path / "absent.spice"),
                    str(tmp_path / "absent.spice"))
