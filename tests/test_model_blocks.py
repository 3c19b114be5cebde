#------------------------------------------------------------------------------
# test_model_blocks.py   reduction of the model bench's block runs
#------------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest

from model import bench, blocks, jitter, spice
from model.loop import ModelError
from model.spice import SpiceError

GRID = blocks.VCTRL_GRID


#------------------------------------------------------------------------------
# Log lines and files
#------------------------------------------------------------------------------

def test_tagged_rows_and_values():
    log = "junk\ntune_point 3 0.85 6.5e8\nx = 2\nx = 3.5\n"
    assert spice.tagged_rows(log, "tune_point", 3).tolist() == [[3, 0.85, 6.5e8]]
    assert spice.named_value(log, "x") == 3.5


@pytest.mark.parametrize("line", ["tune_point 3 0.85", "tune_point 3 0.85 abc",
                                  "tune_point 3 0.85 nan", "tune_point 3 0.85 6e8 1"])
def test_garbled_rows_fail(line):
    with pytest.raises(SpiceError):
        spice.tagged_rows(line + "\n", "tune_point", 3)


def test_missing_or_garbled_value_fails():
    with pytest.raises(SpiceError):
        spice.named_value("c_g = 1\n", "c_f")
    with pytest.raises(SpiceError):
        spice.named_value("c_f = 1e-11pF\n", "c_f")


def test_log_with_error_or_failed_measure_fails():
    spice.check_log("run", "Note: fine\nt1 = 1\n")
    with pytest.raises(SpiceError):
        spice.check_log("run", "Error: measure  t1  (WHEN) : out of interval\n")
    with pytest.raises(SpiceError):
        spice.check_log("run", " meas t1 failed!\n")
    with pytest.raises(SpiceError):
        spice.check_log("run", "doAnalyses: TRAN:  Timestep too small\n")


def test_read_columns_missing_or_garbled(tmp_path):
    with pytest.raises(SpiceError):
        spice.read_columns(tmp_path / "absent.dat", 2)
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(SpiceError):
        spice.read_columns(path, 2)
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(SpiceError):
        spice.read_columns(path, 2)


def test_deck_marker_left_fails():
    with pytest.raises(SpiceError):
        spice.fill(".include @HEADER@\n@GRID@\n", {"HEADER": "h.spice"})


def test_corner_needs_the_signoff_environment(tmp_path):
    with pytest.raises(SpiceError):
        blocks.Corner({"SIGNOFF_CORNER": "tt"})


#------------------------------------------------------------------------------
# Tuning
#------------------------------------------------------------------------------

def tuning_log(bands, scale=1.0, grid=GRID, skip=None):
    lines = []
    for b in bands:
        for v in grid:
            if skip == (b, v):
                continue
            f = scale * 300e6 * (1 + 0.3 * b) * math.exp(0.5 * (v - 0.85))
            lines.append(f"tune_point {b} {v} {f:.6e}")
    return "\n".join(lines) + "\n"


def test_tuning_curves_scaled_by_the_load():
    low, high = tuning_log(range(4)), tuning_log(range(4, 8))
    load = tuning_log(range(8), scale=0.94, grid=[blocks.LOAD_VCTRL])
    table, ratios = blocks.tuning_curves([low, high], load)
    assert ratios == pytest.approx(np.full(8, 0.94))
    assert table.shape == (8, 9)
    assert table[5, 4] == pytest.approx(0.94 * 300e6 * 2.5, rel=1e-5)
    assert table[0, 0] == pytest.approx(0.94 * 300e6 * math.exp(-0.2), rel=1e-5)


def test_tuning_with_a_missing_point_fails():
    load = tuning_log(range(8), grid=[blocks.LOAD_VCTRL])
    with pytest.raises(SpiceError):
        blocks.tuning_curves([tuning_log(range(4), skip=(2, 0.65)), tuning_log(range(4, 8))], load)
    with pytest.raises(SpiceError):
        blocks.tuning_curves([tuning_log(range(4))], load)


def test_tuning_that_falls_with_vctrl_fails():
    falling = tuning_log(range(4)).replace("tune_point 1 0.55", "tune_point 1 0.55 1e3 #")
    lines = [line for line in tuning_log(range(4)).splitlines()]
    lines[10] = "tune_point 1 0.55 1.0e6"
    load = tuning_log(range(8), grid=[blocks.LOAD_VCTRL])
    with pytest.raises(ModelError):
        blocks.tuning_curves(["\n".join(lines), tuning_log(range(4, 8))], load)
    with pytest.raises(SpiceError):
        blocks.tuning_curves([falling, tuning_log(range(4, 8))], load)


#------------------------------------------------------------------------------
# Detector and pump
#------------------------------------------------------------------------------

class BenchCorner:
    name = "ss_hot"
    header = "/signoff/ss_hot/header.spice"
    netlist = "/signoff/ss_hot/cells.spice"
    vdd = 1.71
    values = blocks.Corner.values

    def __init__(self, folder):
        self.folder = folder


def pdcp_log(offset=6e-12, slope_up=18e6, slope_dn=15e6, early_at=100e-12, late_at=100e-12,
             reverse=False, sweep=blocks.SWEEP_FULL):
    lines = ["pdcp_slot 0 0 0 0 0", "pdcp_slot 1 0 0 0 0"]
    errors = [sweep.start + sweep.step * i for i in range(sweep.points)]
    if reverse:
        errors = errors[::-1]
    for i, e in enumerate(errors):
        dv = slope_up * (e - offset) if e >= offset else slope_dn * (e - offset)
        early = 1.8 if e > early_at else 0.0
        late = 1.8 if e < -late_at else 0.0
        lines.append(f"pdcp_slot {i + 2} {e:.6e} {dv:.6e} {early} {late}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_pdcp_known_answer(reverse):
    c_f = 10e-12
    figures = blocks.pdcp_figures(pdcp_log(reverse=reverse), c_f)
    assert figures["pd_offset_s"] == pytest.approx(6e-12, abs=0.1e-12)
    assert figures["pulse_icp_up_a"] == pytest.approx(18e6 * c_f, rel=1e-3)
    assert figures["pulse_icp_dn_a"] == pytest.approx(15e6 * c_f, rel=1e-3)


@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_pdcp_transfer_sweep_known_answer(offset):
    # the short sweep of the agree bench holds the fitted lines at either
    # end of the offsets that it is meant for
    c_f = 10e-12
    log = pdcp_log(offset=offset, sweep=blocks.SWEEP_TRANSFER)
    figures = blocks.pdcp_figures(log, c_f, blocks.SWEEP_TRANSFER)
    assert figures["pd_offset_s"] == pytest.approx(offset, abs=0.1e-12)
    assert figures["pulse_icp_up_a"] == pytest.approx(18e6 * c_f, rel=1e-3)
    assert figures["pulse_icp_dn_a"] == pytest.approx(15e6 * c_f, rel=1e-3)


@pytest.mark.parametrize("sweep, skew0, points", [(blocks.SWEEP_FULL, "-2.4e-10", "25"),
                                                  (blocks.SWEEP_TRANSFER, "-1.2e-10", "13")])
def test_pdcp_job_sweeps_from_its_first_skew(tmp_path, sweep, skew0, points):
    # the deck takes REF minus FB, so the first skew is minus the last error
    lines = blocks.pdcp_job(BenchCorner(str(tmp_path)), 5, 1.1, sweep=sweep).text.splitlines()
    assert f".param nsweep   = {points}" in lines
    assert f".param skew0    = {skew0}" in lines
    assert ".param skewstep = 2e-11" in lines


def test_pdcp_sweep_of_the_other_length_fails():
    with pytest.raises(SpiceError):
        blocks.pdcp_figures(pdcp_log(sweep=blocks.SWEEP_TRANSFER), 10e-12)
    with pytest.raises(SpiceError):
        blocks.pdcp_figures(pdcp_log(), 10e-12, blocks.SWEEP_TRANSFER)


@pytest.mark.parametrize("reverse", [False, True])
def test_flags_known_answer_on_each_side(reverse):
    # unequal thresholds, so that a swapped side or a factor of 2 shows
    log = pdcp_log(early_at=65e-12, late_at=150e-12, reverse=reverse)
    assert blocks.pdcp_flag(log, 1.8, "early") == pytest.approx(70e-12, abs=1e-12)
    assert blocks.pdcp_flag(log, 1.8, "late") == pytest.approx(150e-12, abs=1e-12)
    log = pdcp_log(early_at=150e-12, late_at=65e-12, reverse=reverse)
    assert blocks.pdcp_flag(log, 1.8, "early") == pytest.approx(150e-12, abs=1e-12)
    assert blocks.pdcp_flag(log, 1.8, "late") == pytest.approx(70e-12, abs=1e-12)


def test_flag_past_the_sweep_fails_alone():
    # EARLY never set: its threshold fails, LATE and the transfer still measure
    log = pdcp_log(early_at=1e-9, late_at=105e-12)
    with pytest.raises(ModelError):
        blocks.pdcp_flag(log, 1.8, "early")
    assert blocks.pdcp_flag(log, 1.8, "late") == pytest.approx(110e-12, abs=1e-12)
    assert blocks.pdcp_figures(log, 10e-12)["pd_offset_s"] == pytest.approx(6e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        blocks.pdcp_flag(log, 1.8, "both")


def test_pdcp_with_swapped_pump_sign_fails():
    log = pdcp_log(slope_up=-18e6, slope_dn=-15e6)
    with pytest.raises(ModelError):
        blocks.pdcp_figures(log, 10e-12)


def test_pdcp_with_missing_slots_fails():
    lines = pdcp_log().splitlines()
    with pytest.raises(SpiceError):
        blocks.pdcp_figures("\n".join(lines[:10] + lines[-6:]), 10e-12)
    with pytest.raises(SpiceError):
        blocks.pdcp_flag("\n".join(lines[:10] + lines[-6:]), 1.8, "early")


def test_flag_threshold_in_both_orders():
    errors = np.array([20e-12, 60e-12, 100e-12, 140e-12])
    flags = np.array([False, False, True, True])
    assert blocks.flag_threshold(errors, flags) == pytest.approx(80e-12)
    assert blocks.flag_threshold(errors[::-1], flags[::-1]) == pytest.approx(80e-12)
    with pytest.raises(ModelError):
        blocks.flag_threshold(errors, np.zeros(4, dtype=bool))


#------------------------------------------------------------------------------
# Pump and filter
#------------------------------------------------------------------------------

def filter_log(c_f=10.5e-12, missing=None):
    lines = [f"leak_point {v} {1e-13 * v:.4e}" for v in GRID]
    lines += ["preset_v = 0.9", "vlo_v = 0.451", "vhi_v = 1.249"]
    lines += [f"pump_point {v} 1.9e-4 1.89e-4" for v in GRID]
    lines.append(f"c_f = {c_f}")
    return "\n".join(line for line in lines if not (missing and line.startswith(missing))) + "\n"


def test_filter_known_answer_and_missing_lines():
    figures = blocks.filter_figures(filter_log())
    assert figures["c_f"] == pytest.approx(10.5e-12)
    assert figures["icp_dn_a"][4] == pytest.approx(1.89e-4)
    with pytest.raises(SpiceError):
        blocks.filter_figures(filter_log(missing="c_f"))
    with pytest.raises(SpiceError):
        blocks.filter_figures(filter_log(missing="pump_point 0.45"))
    with pytest.raises(SpiceError):
        blocks.filter_figures(filter_log(c_f=10.5))


#------------------------------------------------------------------------------
# Hold transient
#------------------------------------------------------------------------------

def test_hold_transient_job_starts_from_the_lock_point(tmp_path):
    job = blocks.hold_droop_job(BenchCorner(str(tmp_path)), 1.1603)
    assert job.folder == str(tmp_path / "hold_droop")
    assert job.vstart == 1.1603
    assert ".param vstart = 1.1603" in job.text.splitlines()
    assert f".include {BenchCorner.netlist}" in job.text.splitlines()


@pytest.mark.parametrize("status, log", [(1, "hold_data hold.dat\n"),
                                         (0, "Error: unknown subckt: lf\n")])
def test_hold_transient_failure_is_kept_for_its_reduction(tmp_path, status, log):
    job = blocks.KeptJob("hold_droop", "", str(tmp_path))
    (tmp_path / "run.log").write_text(log)
    job.started = 0.0
    job.process = type("Process", (), {"returncode": status})()
    assert job.finish() == ""
    assert isinstance(job.error, SpiceError)


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

def test_ring_noise_known_answer():
    phases = np.arange(24) / 24
    freq = np.logspace(3, 10, 36)
    white_level, flicker_level = 1e-24, 1e-18
    isf = {"isf_phase": phases, "isf_s_per_c": np.full(24, 2e3), "noise_phase": phases}
    noise = {"stage_f": freq, "stage_psd": np.tile(white_level + flicker_level / freq, (24, 1))}
    white, f, flicker = jitter.ring_noise(isf, noise)
    assert white == pytest.approx(jitter.RING_NODES * 4e6 * white_level, rel=0.02)
    assert flicker[0] == pytest.approx(jitter.RING_NODES * 4e6 * flicker_level / 1e3, rel=0.02)


def test_shaped_noise_and_tie_rms():
    rng = np.random.default_rng(3)
    sequence = jitter.shaped_noise(rng, 2 ** 16, 50e6, [1, 1e9], [1e-20, 1e-20])
    assert np.var(sequence) == pytest.approx(1e-20 * 25e6, rel=0.05)
    time = np.arange(2 ** 20) / 700e6
    tie = 1e-12 * np.sin(2 * np.pi * 1e6 * time)
    assert jitter.tie_rms(tie, 700e6) == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)
    assert jitter.tie_rms(tie, 700e6, band=(2e6, 25e6)) < 0.1e-12


#------------------------------------------------------------------------------
# Logic bench
#------------------------------------------------------------------------------

def test_logic_runner_that_cannot_run_fails(tmp_path):
    plant = tmp_path / "plant.json"
    plant.write_text("{}")
    with pytest.raises(bench.BenchError):
        bench.logic_case(str(plant), "cold_lock_n14", str(tmp_path / "case"),
                         module="model.absent_runner")


def test_logic_runner_with_garbled_or_missing_figures_fails(tmp_path, monkeypatch):
    runner = tmp_path / "fake_runner.py"
    runner.write_text("import sys\nprint('case_failures = 0')\nprint(sys.argv[4] + ' = fast')\n")
    monkeypatch.setenv("PYTHONPATH", f"{tmp_path}:{bench.spice.ROOT}")
    plant = tmp_path / "plant.json"
    plant.write_text("{}")
    with pytest.raises(bench.BenchError):
        bench.logic_case(str(plant), "cold_lock_n14", str(tmp_path / "case"), module="fake_runner")
    runner.write_text("print('case_failures = 0')\n")
    with pytest.raises(bench.BenchError):
        bench.logic_figures(str(plant), str(tmp_path / "cases"), module="fake_runner")


def fake_logic_runner(tmp_path, monkeypatch, script):
    """A plant file and a stand-in for logic.tb.run that runs script."""
    (tmp_path / "fake_runner.py").write_text(script)
    monkeypatch.setenv("PYTHONPATH", f"{tmp_path}:{bench.spice.ROOT}")
    plant = tmp_path / "plant.json"
    plant.write_text("{}")
    return str(plant)


@pytest.mark.parametrize("times", [(12.0, 15.5), (15.5, 12.0)])
def test_cold_lock_takes_the_longer_case_in_both_orders(tmp_path, monkeypatch, times):
    plant = fake_logic_runner(tmp_path, monkeypatch, (
        "import sys\n"
        "case = sys.argv[sys.argv.index('--case') + 1]\n"
        f"times = {{'cold_lock_n7': {times[0]}, 'cold_lock_n14': {times[1]}}}\n"
        "print('case_failures = 0')\n"
        "if case in times:\n"
        "    print(f'lock_time_us = {times[case]}')\n"
        "    print('band = 3')\n"
        "else:\n"
        "    print('relock_cycles = 9')\n"))
    figures, bands, unlocked = bench.logic_figures(plant, str(tmp_path / "cases"), module="fake_runner")
    assert figures["cold_lock_us"] == 15.5
    assert figures["relock_cycles"] == 9
    assert bands == {7: 3, 14: 3}
    assert unlocked == []


@pytest.mark.parametrize("unlocked_case", ["cold_lock_n7", "cold_lock_n14"])
def test_cold_lock_that_never_locks_leaves_the_figure_out(tmp_path, monkeypatch, unlocked_case):
    plant = fake_logic_runner(tmp_path, monkeypatch, (
        "import sys\n"
        "case = sys.argv[sys.argv.index('--case') + 1]\n"
        f"if case == '{unlocked_case}':\n"
        "    print('case_failures = 2')\n"
        "    print('band = 0')\n"
        "elif case.startswith('cold'):\n"
        "    print('case_failures = 0')\n"
        "    print('lock_time_us = 12.5')\n"
        "    print('band = 3')\n"
        "else:\n"
        "    print('case_failures = 0')\n"
        "    print('relock_cycles = 9')\n"))
    figures, _, unlocked = bench.logic_figures(plant, str(tmp_path / "cases"), module="fake_runner")
    assert "cold_lock_us" not in figures
    assert unlocked == [unlocked_case]
    assert figures["logic_case_failures"] == 2
    assert figures["relock_cycles"] == 9


#------------------------------------------------------------------------------
# Window comparator start
#------------------------------------------------------------------------------

def write_vwin(folder, lo_at, hi_at, wrong=None, vdd=1.8):
    time = np.arange(0, 10e-6, 10e-9)
    step = lambda at: vdd * np.clip((time - at) / 20e-9, 0, 1) if at is not None \
        else np.zeros_like(time)
    columns = {"en": step(1e-6), "vlo1": step(lo_at), "vhi1": step(None),
               "vlo2": step(None), "vhi2": step(hi_at)}
    if wrong is not None:
        columns[wrong] = vdd * ((time > 1.2e-6) & (time < 1.4e-6))
    with open(folder / "vwin.dat", "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("lo_at, hi_at", [(2.5e-6, 2.8e-6), (2.8e-6, 2.5e-6)])
def test_vwin_ready_is_the_later_flag(tmp_path, lo_at, hi_at):
    write_vwin(tmp_path, lo_at, hi_at)
    ready = blocks.vwin_figures(str(tmp_path), 1.8)["vwin_ready_s"]
    assert ready == pytest.approx(1.8e-6, abs=5e-9)


@pytest.mark.parametrize("wrong", ["vhi1", "vlo2"])
def test_vwin_false_flag_fails(tmp_path, wrong):
    write_vwin(tmp_path, 2.5e-6, 2.8e-6, wrong=wrong)
    with pytest.raises(ModelError):
        blocks.vwin_figures(str(tmp_path), 1.8)


def test_vwin_flag_that_never_rises_fails(tmp_path):
    write_vwin(tmp_path, 2.5e-6, None)
    with pytest.raises(ModelError):
        blocks.vwin_figures(str(tmp_path), 1.8)


def test_vwin_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        blocks.vwin_figures(str(tmp_path), 1.8)
    write_vwin(tmp_path, 2.5e-6, 2.8e-6)
    lines = (tmp_path / "vwin.dat").read_text().splitlines()
    lines[50] = "5e-7 low"
    (tmp_path / "vwin.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        blocks.vwin_figures(str(tmp_path), 1.8)


#------------------------------------------------------------------------------
# Acquisition in the frequency loop
#------------------------------------------------------------------------------

def acq_data(up_at=(270e-9,), dn_at=(390e-9,), step_up=5.2e-3, step_dn=4.1e-3, fll_from=146e-9,
             vdd=1.8):
    """Waveforms of an acquisition run: requests high 260.6-280.6 and 380.6-400.6 ns,
    pump pulses of 0.5 ns at the given times, VCTRL stepping at each UP and DN pulse."""
    time = np.arange(0, 440e-9, 0.05e-9)

    def high(start, stop):
        return np.where((time >= start) & (time < stop), vdd, 0.0)

    up = sum((high(t, t + 0.5e-9) for t in up_at), np.zeros_like(time))
    dn = sum((high(t, t + 0.5e-9) for t in dn_at), np.zeros_like(time))
    vctrl = 1.1 + sum((step_up * (time > t + 0.5e-9) for t in up_at), np.zeros_like(time))
    vctrl = vctrl - sum((step_dn * (time > t + 0.5e-9) for t in dn_at), np.zeros_like(time))
    fll = time >= fll_from
    # FLL is state 3: bits 0 and 1
    return {"time": time, "vctrl": vctrl, "up": up, "dn": dn,
            "acqup": high(260.6e-9, 280.6e-9), "acqdn": high(380.6e-9, 400.6e-9),
            "pdrstn": np.where(fll, vdd, 0.0), "injen": np.zeros_like(time),
            "pumpen": np.where(fll, vdd, 0.0), "st3": np.zeros_like(time),
            "st2": np.zeros_like(time), "st1": np.where(fll, vdd, 0.0),
            "st0": np.where(fll, vdd, 0.0)}


def test_acquisition_known_answer():
    figures = blocks.acq_figures(acq_data(), 1.8)
    assert figures["acq_up_pulses"] == 1 and figures["acq_dn_pulses"] == 1
    assert figures["acq_wrong_pulses"] == 0 and figures["acq_idle_pulses"] == 0
    assert figures["acq_step_up_mv"] == pytest.approx(5.2, abs=1e-6)
    assert figures["acq_step_dn_mv"] == pytest.approx(4.1, abs=1e-6)
    assert figures["acq_pdrstn_up_v"] == pytest.approx(1.8)


def test_acquisition_with_unequal_steps_the_other_way_round():
    figures = blocks.acq_figures(acq_data(step_up=3.0e-3, step_dn=6.5e-3), 1.8)
    assert figures["acq_step_up_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["acq_step_dn_mv"] == pytest.approx(6.5, abs=1e-6)


def test_acquisition_with_no_pulse_reads_zero():
    figures = blocks.acq_figures(acq_data(up_at=(), dn_at=()), 1.8)
    assert figures["acq_up_pulses"] == 0 and figures["acq_dn_pulses"] == 0
    assert figures["acq_step_up_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["acq_step_dn_mv"] == pytest.approx(0, abs=1e-9)


def test_acquisition_pulses_of_the_swapped_side_are_wrong():
    # UP fires in the ACQDN request and DN in the ACQUP request
    figures = blocks.acq_figures(acq_data(up_at=(390e-9,), dn_at=(270e-9,)), 1.8)
    assert figures["acq_up_pulses"] == 0 and figures["acq_dn_pulses"] == 0
    assert figures["acq_wrong_pulses"] == 2
    assert figures["acq_step_up_mv"] < 0 and figures["acq_step_dn_mv"] < 0


def test_acquisition_counts_idle_pulses_in_fll_only():
    # one UP between the requests and one DN before the FLL entry
    figures = blocks.acq_figures(acq_data(up_at=(270e-9, 330e-9), dn_at=(100e-9, 390e-9)), 1.8)
    assert figures["acq_idle_pulses"] == 1
    assert figures["acq_up_pulses"] == 1 and figures["acq_dn_pulses"] == 1


def test_acquisition_refuses_a_run_without_fll_or_request():
    data = acq_data(fll_from=1.0)
    with pytest.raises(ModelError):
        blocks.acq_figures(data, 1.8)
    data = acq_data()
    data["acqdn"] = np.zeros_like(data["time"])
    with pytest.raises(ModelError):
        blocks.acq_figures(data, 1.8)
    data = acq_data()
    data["st0"] = np.where(data["time"] > 300e-9, 0.0, data["st0"])
    with pytest.raises(ModelError):
        blocks.acq_figures(data, 1.8)


def acq_log(band=5, extra=()):
    lines = ["mdll_logic_cosim: start fll, band 5",
             f"mdll_logic_cosim: FLL with band {band} at 145.000 ns",
             "mdll_logic_cosim: ACQUP train of one at 255.000 ns",
             "mdll_logic_cosim: ACQDN train of one at 375.000 ns", *extra]
    return "\n".join(lines) + "\n"


def test_acquisition_log_must_show_the_fll_entry_and_both_trains():
    blocks.acq_cosim(acq_log(), 5)
    with pytest.raises(ModelError):
        blocks.acq_cosim(acq_log(), 4)
    with pytest.raises(ModelError):
        blocks.acq_cosim(acq_log(extra=["mdll_logic_cosim: error: REFD is not high"]), 5)
    with pytest.raises(ModelError):
        blocks.acq_cosim(acq_log().replace("ACQDN train", "ACQDN queue"), 5)


def test_acquisition_data_file_garbled_or_missing(tmp_path):
    path = tmp_path / "acq.dat"
    with pytest.raises(SpiceError):
        spice.read_columns(str(path), len(blocks.ACQ_COLUMNS))
    path.write_text(" ".join(blocks.ACQ_COLUMNS) + "\n1 2 x\n")
    with pytest.raises(SpiceError):
        spice.read_columns(str(path), len(blocks.ACQ_COLUMNS))
