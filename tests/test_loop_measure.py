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


# Lock cycle

LOGIC_DELAY = 0.4e-9


def step(time, at, edge=100e-12):
    """0 to VDD ramp centred on at."""
    return np.clip((time - at) / edge + 0.5, 0, 1) * VDD


def logic_waves(time, release, lock_at, state_before=5, lock_falls=None, lock_state=loop.LOCKED):
    """RINGEN rising at release, the state code stepping to lock_state one
    reference cycle before LOCK rises at lock_at, LOCK falling at lock_falls."""
    lock = step(time, lock_at)
    if lock_falls is not None:
        lock = lock - step(time, lock_falls)
    code = np.where(time < lock_at - TREF, state_before, lock_state)
    waves = {"time": time, "ringen": step(time, release), "lock": lock}
    for index in range(4):
        waves[f"state{index}"] = ((code >> index) & 1) * VDD
    return waves


def test_lock_cycle_counts_from_the_restart_edge():
    # REF every 20 ns from 10 ns; RINGEN rises 10 ns before the edge at
    # 230 ns (cycle 0), and LOCK just after the edge of cycle 21
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    restart = 230e-9
    logic = logic_waves(time, restart - TREF / 2 + LOGIC_DELAY, restart + 21 * TREF + LOGIC_DELAY)
    result = loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)
    assert result == {"lock_cycle": 21}


@pytest.mark.parametrize("after, cycle", [(-0.2e-9, 21), (8e-9, 21), (12e-9, 22)])
def test_lock_takes_the_cycle_of_the_nearest_edge(after, cycle):
    # REF at the detector can lag the logic's REFD, so LOCK may come just
    # before the edge of its own cycle
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    restart = 230e-9
    logic = logic_waves(time, restart - TREF / 2, restart + 21 * TREF + after)
    assert loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)["lock_cycle"] == cycle


def test_restart_edge_off_the_grid_keeps_the_count():
    # the restart edge comes 200 ps early, as in the deck
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    ref_edges[11] -= 200e-12
    logic = logic_waves(time, 220e-9, 230e-9 + 21 * TREF + LOGIC_DELAY)
    assert loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)["lock_cycle"] == 21


def test_lock_cycle_from_a_reference_waveform(tmp_path, capsys):
    # both edges of REF are in the file; only rising ones count
    data = waves(cycles=40)
    time = data["time"]
    restart = 3 * TREF
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", time, 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(time))
    write_logic(tmp_path / "logic.dat",
                logic_waves(time, restart - TREF / 2, restart + 12 * TREF + LOGIC_DELAY))
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lock_cycle"]) == 12


def test_state_code_bit_order():
    time = np.arange(4) * 1e-9
    for code in (5, 9, 6):
        logic = logic_waves(time, 10e-9, 1.0, state_before=code)
        assert list(loop.state_codes(logic, VDD)) == [code] * 4


def test_ring_never_released_fails():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 2e-6, 650.4e-9)
    with pytest.raises(loop.MeasureError):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def test_falling_ringen_is_not_a_release():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 220e-9, 650.4e-9)
    logic["ringen"] = VDD - logic["ringen"]
    with pytest.raises(loop.MeasureError):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def test_lock_never_rising_fails():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 220e-9, 2e-6)
    with pytest.raises(loop.MeasureError, match="never"):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def test_lock_lost_after_rising_fails():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 220e-9, 650.4e-9, lock_falls=900.4e-9)
    with pytest.raises(loop.MeasureError, match="falls"):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def test_lock_within_the_judged_cycles_fails():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 220e-9, 1050.4e-9)
    with pytest.raises(loop.MeasureError, match="judged"):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def test_lock_outside_the_locked_state_fails():
    time = np.arange(0, 1.2e-6, 50e-12)
    ref_edges = 10e-9 + np.arange(60) * TREF
    logic = logic_waves(time, 220e-9, 650.4e-9, lock_state=5)
    with pytest.raises(loop.MeasureError, match="state 5"):
        loop.lock_figures(logic, ref_edges, VDD, 1.0e-6)


def write_logic(path, logic):
    with open(path, "w") as handle:
        handle.write(" ".join(loop.LOGIC_COLUMNS) + "\n")
        for row in zip(*(logic[name] for name in loop.LOGIC_COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def locked_logic(time):
    """RINGEN up at 10 ns, LOCK up just after the REF edge at 40 ns."""
    return logic_waves(time, 10e-9, 2 * TREF + LOGIC_DELAY)


def test_file_round_trip(tmp_path, capsys):
    data = waves(fb_offsets={12: -20e-12}, current=-3e-3)
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(data["time"], early_sets=[2 * TREF + 0.2e-9]))
    write_logic(tmp_path / "logic.dat", locked_logic(data["time"]))
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lock_err_ps"]) == pytest.approx(20, abs=0.5)
    assert float(printed["vctrl_ripple_mv"]) == pytest.approx(2, rel=0.05)
    assert float(printed["flag_margin_ns"]) == pytest.approx(8.9, abs=0.05)
    assert float(printed["lock_cycle"]) == 1


def test_missing_logic_file_fails(tmp_path):
    data = waves()
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(data["time"]))
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("line", ["1e-9 1.8 0 0 one 1 0", "1e-9 1.8 0 0 1.8 1.8"])
def test_garbled_logic_file_fails(tmp_path, line):
    data = waves()
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", data["time"], 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(data["time"]))
    write_logic(tmp_path / "logic.dat", locked_logic(data["time"]))
    lines = (tmp_path / "logic.dat").read_text().splitlines()
    lines[30] = line
    (tmp_path / "logic.dat").write_text("\n".join(lines) + "\n")
    assert loop.main(["--data", str(path), "--vdd", "1.8"]) == 1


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


#------------------------------------------------------------------------------
# Power with the logic
#------------------------------------------------------------------------------

def test_power_adds_the_logic_to_the_core():
    figures = loop.power_figures(4.0, 1.5)
    assert figures == {"power_core_mw": 4.0, "power_logic_mw": 1.5, "power_mw": 5.5}


def test_power_without_the_logic_gives_no_total(capsys):
    assert loop.power_figures(4.0, None) == {"power_core_mw": 4.0}
    assert "power_mw is not printed" in capsys.readouterr().err


@pytest.mark.parametrize("logic_mw", [-0.1, float("nan"), float("inf")])
def test_power_refuses_a_logic_figure_that_is_not_a_power(logic_mw):
    with pytest.raises(loop.MeasureError):
        loop.power_figures(4.0, logic_mw)


def test_main_prints_the_sum_with_the_logic(tmp_path, capsys):
    data = waves(cycles=40)
    time = data["time"]
    restart = 3 * TREF
    path = tmp_path / "loop.dat"
    write(path, data)
    write_vctrl(tmp_path / "vctrl.dat", time, 2e-3)
    write_flags(tmp_path / "flags.dat", flag_waves(time))
    write_logic(tmp_path / "logic.dat",
                logic_waves(time, restart - TREF / 2, restart + 12 * TREF + LOGIC_DELAY))
    assert loop.main(["--data", str(path), "--vdd", "1.8", "--logic-power", "1.25"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["power_logic_mw"] == 1.25
    assert printed["power_mw"] == pytest.approx(printed["power_core_mw"] + 1.25, abs=2e-3)
    assert printed["power_mw"] > printed["power_core_mw"]
