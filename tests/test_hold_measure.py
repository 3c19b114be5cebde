#------------------------------------------------------------------------------
# test_hold_measure.py   known answers for the hold bench figures
#------------------------------------------------------------------------------

import math

import pytest

from measure import hold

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
