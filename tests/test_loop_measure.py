#------------------------------------------------------------------------------
# test_loop_measure.py   known answers for the loop bench figures
#------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import loop

VDD = 1.8
FREF = 50e6
RATIO = 14
TREF = 1 / FREF
TRING = TREF / RATIO
EDGE = 50e-12


def square(time, rises, width, edge=EDGE):
    """Trapezoid clock with linear edges rising at rises, high for width."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    return level * VDD


def waves(fb_offsets=None, clk_tie=None, current=-1e-3, cycles=14, ref_edge=EDGE,
          fb_edge=EDGE):
    """A locked loop: REF every 20 ns, FB every ring period, CLKOUT likewise."""
    time = np.arange(0, cycles * TREF, 2e-12)
    ref_rises = np.arange(1, cycles) * TREF
    ring_rises = np.arange(1, cycles * RATIO - 2) * TRING
    fb_rises = ring_rises.copy()
    if fb_offsets is not None:
        for cycle, offset in fb_offsets.items():
            fb_rises[cycle * RATIO - 1] += offset
    clk_rises = ring_rises + 100e-12
    if clk_tie is not None:
        clk_rises = clk_rises + clk_tie(clk_rises)
    return {
        "time": time,
        "ref": square(time, ref_rises, TREF / 2, ref_edge),
        "fb": square(time, fb_rises, TRING / 2, fb_edge),
        "clkout": square(time, clk_rises, TRING / 2),
        "ivdd": np.full_like(time, current),
    }


def figures(data):
    return loop.loop_figures(data, VDD, RATIO, FREF, 10)[0]


def test_locked_loop_is_clean():
    result = figures(waves())
    assert result["lock_err_ps"] == pytest.approx(0, abs=0.5)
    assert result["dj_pp_ps"] == pytest.approx(0, abs=0.5)


def test_phase_error_sign_and_size():
    data = waves(fb_offsets={10: 40e-12})
    result, errors = loop.loop_figures(data, VDD, RATIO, FREF, 10)
    assert result["lock_err_ps"] == pytest.approx(40, abs=0.5)
    assert max(errors) == pytest.approx(40e-12, abs=0.5e-12)


def test_worst_error_in_both_orders():
    first = figures(waves(fb_offsets={6: 10e-12, 9: -40e-12}))
    second = figures(waves(fb_offsets={6: -40e-12, 9: 10e-12}))
    assert first["lock_err_ps"] == pytest.approx(40, abs=0.5)
    assert second["lock_err_ps"] == pytest.approx(40, abs=0.5)
    assert loop.worst([3.0, -7.0]) == loop.worst([-7.0, 3.0]) == 7.0


def test_error_outside_the_judged_cycles_is_ignored():
    result = figures(waves(fb_offsets={2: 90e-12}))
    assert result["lock_err_ps"] == pytest.approx(0, abs=0.5)


def test_tie_of_a_sinusoid():
    amplitude = 12e-12
    data = waves(clk_tie=lambda t: amplitude * np.sin(2 * np.pi * 5e6 * t))
    result = figures(data)
    assert result["dj_pp_ps"] == pytest.approx(2 * amplitude * 1e12, rel=0.05)


def test_tie_takes_rising_edges_only():
    data = waves()
    time = data["time"]
    falls = np.arange(1, 14 * RATIO - 2) * TRING + TRING / 2 + 100e-12
    wobble = 30e-12 * np.sin(np.arange(falls.size))
    rises = np.arange(1, 14 * RATIO - 2) * TRING + 100e-12
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls + wobble):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        level = np.maximum(level, up - down)
    data["clkout"] = level * VDD
    assert figures(data)["dj_pp_ps"] == pytest.approx(0, abs=0.5)


def test_missing_clock_edge_fails():
    data = waves()
    time = data["time"]
    gap = (time > 11 * TREF) & (time < 11 * TREF + 2 * TRING)
    data["clkout"][gap] = 0
    with pytest.raises(loop.MeasureError):
        figures(data)


def test_power_of_a_known_current():
    result = figures(waves(current=-2.5e-3))
    assert result["power_mw"] == pytest.approx(2.5e-3 * VDD * 1e3, rel=1e-3)


def test_power_sign():
    result = figures(waves(current=+1e-3))
    assert result["power_mw"] == pytest.approx(-1.8, rel=1e-3)


def test_too_short_a_run_fails():
    with pytest.raises(loop.MeasureError):
        figures(waves(cycles=8))


def test_ring_far_from_ref_fails():
    data = waves()
    data["fb"] = np.zeros_like(data["fb"])
    with pytest.raises(loop.MeasureError):
        figures(data)


def test_edge_times_of_known_ramps():
    # a linear 0 to VDD ramp of length T spends 0.6 T between 20 and 80 %
    result = figures(waves(ref_edge=200e-12, fb_edge=100e-12))
    assert result["ref_rise_ps"] == pytest.approx(120, abs=1)
    assert result["fb_rise_ps"] == pytest.approx(60, abs=1)


def test_edge_time_of_the_framed_fb_edge():
    data = waves(fb_edge=100e-12)
    time = data["time"]
    framed = np.arange(1, 14) * TREF
    others = np.setdiff1d(np.round(np.arange(1, 14 * RATIO - 2) * TRING, 15), np.round(framed, 15))
    data["fb"] = np.maximum(square(time, framed, TRING / 2, 100e-12),
                            square(time, others, TRING / 2, 300e-12))
    assert figures(data)["fb_rise_ps"] == pytest.approx(60, abs=1)


def test_edge_without_a_full_swing_fails():
    data = waves()
    data["ref"] = np.minimum(data["ref"], 0.7 * VDD)
    with pytest.raises(loop.MeasureError):
        figures(data)


def test_ripple_over_the_judged_cycles():
    time = np.arange(0, 14 * TREF, 10e-12)
    vctrl = 1.0 + 1e-3 * np.sin(2 * np.pi * FREF * time)
    vctrl[time < 2 * TREF] += 0.05
    assert loop.peak_to_peak(time, vctrl, 3 * TREF, 13 * TREF) == pytest.approx(2e-3, rel=0.01)


def test_ripple_takes_both_extremes_in_either_order():
    time = np.arange(6) * 1e-9
    rising = np.array([1.0, 1.001, 1.003, 1.002, 1.0, 1.0])
    falling = 2.003 - rising
    assert loop.peak_to_peak(time, rising, 0, 5e-9) == pytest.approx(3e-3)
    assert loop.peak_to_peak(time, falling, 0, 5e-9) == pytest.approx(3e-3)


def test_ripple_is_taken_over_the_judged_cycles():
    data = waves()
    time = data["time"]
    vctrl = {"time": time, "vctrl": 1.0 + np.where(time < 3 * TREF, 0.05, 0.0)}
    vctrl["vctrl"] = vctrl["vctrl"] + 0.5e-3 * np.sin(2 * np.pi * FREF * time)
    result = loop.loop_figures(data, VDD, RATIO, FREF, 10, vctrl)[0]
    assert result["vctrl_ripple_mv"] == pytest.approx(1.0, rel=0.02)


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" ".join(loop.COLUMNS) + "\n")
        for row in zip(*(data[name] for name in loop.COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_vctrl(path, time, ripple):
    with open(path, "w") as handle:
        handle.write("time vctrl\n")
        for moment in time[::50]:
            value = 1.0 + ripple / 2 * np.sin(2 * np.pi * FREF * moment)
            handle.write(f"{moment:.12e} {value:.12e}\n")


def flag_waves(time, early_sets=(), late_sets=(), hold=19e-9, refd_delay=0.3e-9):
    """REFD 0.3 ns after each REF edge, high for half a period; each flag high
    from a set time for hold."""
    refd = square(time, np.arange(1, round(time[-1] / TREF)) * TREF + refd_delay, TREF / 2)
    early = square(time, list(early_sets), hold, edge=20e-12)
    late = square(time, list(late_sets), hold, edge=20e-12)
    return {"time": time, "refd": refd, "early": early, "late": late}


def write_flags(path, flags):
    with open(path, "w") as handle:
        handle.write(" ".join(loop.FLAG_COLUMNS) + "\n")
        for row in zip(*(flags[name] for name in loop.FLAG_COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_flag_margin_to_the_sampling_edge():
    time = np.arange(0, 14 * TREF, 5e-12)
    # EARLY set 0.2 ns after the REF edge of cycle 2 and cleared 19 ns later,
    # 0.8 ns before the next REF edge; REFD falls 10.3 ns after each REF edge,
    # 10.1 ns after the set and 8.9 ns before the clear
    flags = flag_waves(time, early_sets=[2 * TREF + 0.2e-9])
    result = loop.flag_figures(flags, VDD, 4 * TREF, 13 * TREF)
    assert result["flag_edges"] == 2
    assert result["flag_margin_ns"] == pytest.approx(8.9, abs=0.02)
    assert result["flags_in_lock"] == 0


def test_flag_margin_takes_the_nearer_flag_in_either_order():
    time = np.arange(0, 14 * TREF, 5e-12)
    near, far = 2 * TREF + 6.0e-9, 5 * TREF + 0.2e-9
    for early, late in (([near], [far]), ([far], [near])):
        flags = flag_waves(time, early_sets=early, late_sets=late)
        result = loop.flag_figures(flags, VDD, 7 * TREF, 13 * TREF)
        assert result["flag_edges"] == 4
        assert result["flag_margin_ns"] == pytest.approx(4.3, abs=0.02)


def test_flag_set_at_a_judged_sampling_edge_is_counted():
    time = np.arange(0, 14 * TREF, 5e-12)
    flags = flag_waves(time, late_sets=[10 * TREF + 0.2e-9, 11 * TREF + 0.2e-9])
    result = loop.flag_figures(flags, VDD, 4 * TREF, 13 * TREF)
    assert result["flags_in_lock"] == 2


def test_no_flag_edge_leaves_the_margin_out():
    time = np.arange(0, 14 * TREF, 5e-12)
    result = loop.flag_figures(flag_waves(time), VDD, 4 * TREF, 13 * TREF)
    assert result == {"flag_edges": 0, "flags_in_lock": 0}


def test_no_refd_edge_fails():
    time = np.arange(0, 14 * TREF, 5e-12)
    flags = flag_waves(time, early_sets=[2 * TREF])
    flags["refd"] = np.zeros_like(time)
    with pytest.raises(loop.MeasureError):
        loop.flag_figures(flags, VDD, 4 * TREF, 13 * TREF)


def test_file_round_trip(tmp_path, capsys):
    data = waves(fb_offsets={12: -20e-12}, current=-3e-3)
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(data["time"], early_sets=[2 * TREF + 0.2e-9]))
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lock_err_ps"]) == pytest.approx(20, abs=0.5)
    assert float(printed["vctrl_ripple_mv"]) == pytest.approx(2, rel=0.05)
    assert float(printed["flag_margin_ns"]) == pytest.approx(8.9, abs=0.05)


def test_missing_flags_file_fails(tmp_path):
    data = waves()
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_garbled_flags_file_fails(tmp_path):
    data = waves()
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(data["time"]))
    lines = (tmp_path / "flags.dat").read_text().splitlines()
    lines[30] = "1e-9 high low"
    (tmp_path / "flags.dat").write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_missing_vctrl_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write(path, waves())
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_garbled_vctrl_file_fails(tmp_path):
    data = waves()
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    lines = (tmp_path / "vctrl.dat").read_text().splitlines()
    lines[40] = "1e-9 volts"
    (tmp_path / "vctrl.dat").write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_missing_file_fails(tmp_path):
    assert loop.main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.8"]) == 1


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main(["--vdd", "1.8"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write(path, waves())
    lines = path.read_text().splitlines()
    lines[500] = "0.1 0.2 garbage 0.3 0.4"
    path.write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time ref fb clkout\n0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write(path, waves())
    lines = path.read_text().splitlines()
    lines[700] = "nan nan nan nan nan"
    path.write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1
