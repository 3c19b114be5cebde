#------------------------------------------------------------------------------
# test_standbybench.py   deck writing and reduction of the standby bench
#------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from measure import standby, standbybench
from measure.loop import MeasureError
from measure.standbybench import BenchError

VDD = 1.8
TREF = 20e-9
NS = 1e-9
EDGE = 100e-12
BAND = 5
DROOP_MV = 1.5

CONTROLS = """.param precycles=11
acore [drefd] [den] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" delay=325p
+ sim_args=["mdll_logic_cosim.vvp" "+band=3" "+n=14" "+en_assist=1"
+           "+config_ns=10" "+align_ns=145"]
"""


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def test_deck_takes_the_presets_and_the_droop(signoff_env):
    deck = standbybench.standby_deck(BAND, 1.1026, -1.25, controls=CONTROLS)
    lines = deck.splitlines()
    assert lines[0].startswith("* standby run at tt, band 5")
    assert lines[1] == f".include {signoff_env / 'header.spice'}"
    assert lines[2] == f".include {signoff_env / 'cells.spice'}"
    assert ".param band2=1 band1=0 band0=1" in lines
    assert ".param vctrl_lock=1.1026" in lines
    assert ".param droop=-1.250000e-03" in lines
    assert f".param standby_ns={standbybench.STANDBY_NS}" in lines
    assert f".param tstep={standbybench.STEP_NS}n" in lines
    assert f".param wake_ns={standbybench.WAKE_NS}" in lines
    assert f".param cycles={standbybench.CYCLES}" in lines
    assert f".param endcycles={standbybench.END_CYCLES}" in lines
    assert not any(line.startswith(".include spice/") for line in lines)
    assert not any("controls_logic.sp" in line and line.startswith(".include") for line in lines)


def test_deck_hands_the_logic_its_standby_and_wake_times_in_order(signoff_env):
    deck = standbybench.standby_deck(BAND, 1.1026, 0.5, controls=CONTROLS,
                                     standby_ns=500, step_ns=800, wake_ns=900)
    arguments = re.findall(r'"(\+[a-z_]+=[0-9.]+)"', deck)
    assert arguments == ["+band=5", "+n=14", "+en_assist=1", "+config_ns=10",
                         "+align_ns=145", "+standby_ns=500", "+wake_ns=900"]
    assert ".param tstep=800n" in deck.splitlines()


@pytest.mark.parametrize("standby_ns, step_ns, wake_ns",
                         [(900, 800, 950), (500, 950, 900), (500, 800, 500)])
def test_deck_with_times_out_of_order_is_refused(signoff_env, standby_ns, step_ns, wake_ns):
    with pytest.raises(BenchError, match="out of order"):
        standbybench.standby_deck(BAND, 1.1, 0.5, controls=CONTROLS, standby_ns=standby_ns,
                                  step_ns=step_ns, wake_ns=wake_ns)


@pytest.mark.parametrize("line", [".param droop=0", ".param vctrl_lock=1.1026",
                                  ".param tstep=877n", ".param wake_ns=910",
                                  ".param cycles=106", ".param endcycles=2",
                                  ".include benches/cosim/controls_logic.sp"])
def test_deck_without_an_expected_line_is_refused(signoff_env, line):
    template = standbybench._read(standbybench.DECK)
    assert line in template.splitlines()
    with pytest.raises(BenchError):
        standbybench.standby_deck(BAND, 1.1, 0.5, template=template.replace(line + "\n", ""),
                                  controls=CONTROLS)


def test_deck_that_includes_dline_itself_is_refused(signoff_env):
    template = standbybench._read(standbybench.DECK)
    template = template.replace(".include spice/mdll_core.spice",
                                ".include spice/mdll_core.spice\n.include spice/dline.spice")
    with pytest.raises(BenchError, match="dline"):
        standbybench.standby_deck(BAND, 1.1, 0.5, template=template, controls=CONTROLS)


@pytest.mark.parametrize("controls", [
    CONTROLS.replace('"+en_assist=1"', ""),
    CONTROLS.replace('"+align_ns=145"]', '"+align_ns=145" "+reset_ns=2"]'),
    CONTROLS.replace('"+align_ns=145"]', '"+align_ns=145" "+wake_ns=900"]'),
    CONTROLS.replace('"+band=3"', ""),
])
def test_control_pins_without_the_expected_settings_are_refused(signoff_env, controls):
    with pytest.raises(BenchError):
        standbybench.standby_deck(BAND, 1.1, 0.5, controls=controls)


def test_deck_with_a_droop_that_is_not_a_number_is_refused(signoff_env):
    with pytest.raises(BenchError):
        standbybench.standby_deck(BAND, 1.1, float("nan"), controls=CONTROLS)


#------------------------------------------------------------------------------
# Hold droop
#------------------------------------------------------------------------------

def hold_waveform(excursions):
    """HOLD rising at 4 us and falling at 1.03 ms, VCTRL with the given
    (time after the droop start, change in V) points."""
    rise = 4e-6
    start = rise + 6e-6
    times = np.unique(np.concatenate((np.linspace(0, start, 50), [rise, rise + 1e-9],
                                      start + np.linspace(0, 1.03e-3, 1031))))
    level = np.interp(times, [0, rise, rise + 1e-9, 1.03e-3, 1.03e-3 + 1e-9, times[-1]],
                      [0, 0, VDD, VDD, 0, 0])
    points = [(0.0, 0.0)] + excursions
    change = np.interp(times - start, [p[0] for p in points], [p[1] for p in points])
    vctrl = 1.1 + np.where(times >= start, change, 0.0)
    return times, vctrl, level


@pytest.mark.parametrize("excursions, expected", [
    ([(0.3e-3, 2e-3), (0.6e-3, -3e-3), (1e-3, -1e-3)], (3.0, -3.0)),
    ([(0.3e-3, -2e-3), (0.6e-3, 3e-3), (1e-3, 1e-3)], (3.0, 3.0)),
    ([(1e-3, -0.8e-3)], (0.8, -0.8)),
])
def test_hold_droop_is_the_largest_change_with_its_sign(excursions, expected):
    largest, signed = standbybench.hold_droop(*hold_waveform(excursions))
    assert largest == pytest.approx(expected[0], abs=1e-4)
    assert signed == pytest.approx(expected[1], abs=1e-4)


def test_hold_droop_ignores_what_follows_the_span():
    # a 10 mV excursion after the 1 ms span is not droop
    largest, _ = standbybench.hold_droop(
        *hold_waveform([(1e-3, 1e-3), (1.002e-3, 1e-3), (1.015e-3, 10e-3)]))
    assert largest == pytest.approx(1.0, abs=1e-4)


def test_hold_droop_without_hold_fails():
    times, vctrl, level = hold_waveform([(1e-3, 1e-3)])
    with pytest.raises(MeasureError):
        standbybench.hold_droop(times, vctrl, np.zeros_like(level))


#------------------------------------------------------------------------------
# Standby run
#------------------------------------------------------------------------------

ENTRY = 650.3 * NS
WAKE_STATE = 910.3 * NS
ALIGN_STATE = 950.3 * NS
INJECT_STATE = 1030.3 * NS
STEP = 837 * NS
WAKE_REQUEST = 870 * NS
STOP = 230 * NS + 62 * TREF + 2 * NS
BLOCK_UA = dict(zip(standbybench.BLOCKS, (20, 100, 1, 2, 30, 15, 25, 0.5)))
# phase errors of the first injected edges after the wake, settling to 5 ps
WAKE_ERRORS_PS = (60, 45, 30, 26, 18, 10, 6)
FIRST_INJECTED = 1050 * NS
# LOCK and OUTEN rise again 16 clean cycles into INJECT
RELOCK = INJECT_STATE + 17 * TREF
# REF reaches the detector this long after the source's edge
REF_DELAY = 0.4 * NS
# the ring runs from 230.5 ns and parks high 0.2 ns after RINGEN falls at
# 660 ns, 0.29 of a period into a low phase
RING = TREF / 14
RING_START = 230.5 * NS
PARK = 660.2 * NS


def digital(rises, falls, start_high=False):
    """PWL points of a logic signal with 100 ps edges centred on the given times."""
    changes = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for when, value in changes:
        points += [(when - EDGE / 2, level), (when + EDGE / 2, value)]
        level = value
    points.append((STOP, level))
    return points


def pulses(centres, width=TREF / 2):
    return digital(centres, [centre + width for centre in centres])


def state_bits(spans):
    """PWL points of the four state bits from (code, start) pairs."""
    bits = []
    for index in range(4):
        rises, falls, level = [], [], 0
        for code, start in spans:
            bit = (code >> index) & 1
            if bit != level:
                (rises if bit else falls).append(start)
                level = bit
        bits.append(digital(rises, falls))
    return bits


def synthetic_run(step_mv=DROOP_MV, lock=True, wake_errors=WAKE_ERRORS_PS,
                  block_scale=1.0, relock=RELOCK, outen_delay=0.0):
    """Waveform dicts of a standby run: lock, STANDBY at 650 ns, wake at 870 ns."""
    ref = [10 * NS + REF_DELAY + k * TREF for k in range(int((STOP - 12 * NS) / TREF) + 1)]
    running = [t for t in ref if 230 * NS <= t < ENTRY]
    errors = [5.0] * len(running)
    woken = [t for t in ref if t >= FIRST_INJECTED]
    errors += list(wake_errors) + [5.0] * (len(woken) - len(wake_errors))
    fb = [t + e * 1e-12 for t, e in zip(running + woken, errors)]
    again = [] if relock is None else [relock]

    signals = {
        "ref": pulses(ref), "fb": pulses(fb, TREF / 28), "clkout": pulses(fb, TREF / 28),
        "en": digital([30 * NS], []),
        "ringen": digital([225 * NS, 1020 * NS], [660 * NS]),
        "lock": digital([ENTRY] + again, [670.3 * NS]) if lock else digital([], []),
        "hold": digital([ENTRY], [WAKE_STATE]),
        "pumpen": digital([145 * NS, WAKE_STATE], [ENTRY]),
        "outen": digital([ENTRY] + [t + outen_delay for t in again], [670.3 * NS]),
        "b2": digital([145 * NS, WAKE_STATE + TREF], [ENTRY + TREF]), "b1": digital([], []),
        "b0": digital([145 * NS, WAKE_STATE + TREF], [ENTRY + TREF]),
    }
    cko_rises = [RING_START + k * RING for k in range(301)] + [PARK]
    cko_falls = [RING_START + (k + 0.5) * RING for k in range(301)]
    restart = [1020.5 * NS + k * RING for k in range(int((STOP - 1022 * NS) / RING))]
    signals["cko"] = digital(cko_rises + restart, cko_falls + [t + RING / 2 for t in restart])
    # OUTEN falls after the park, so CLKOUT stays high
    signals["clock_clkout"] = digital(cko_rises, cko_falls)

    codes = [(0, 0.0), (4, 145 * NS), (5, 250.3 * NS), (6, 630.3 * NS), (7, ENTRY),
             (8, WAKE_STATE), (4, ALIGN_STATE), (5, INJECT_STATE)]
    for index, points in enumerate(state_bits(codes)):
        signals[f"state{index}"] = points

    # 2 mA while the loop runs, the block currents from one cycle after the entry
    quiet = ENTRY + TREF
    for name, microamps in BLOCK_UA.items():
        signals[name] = [(0.0, 250e-6), (quiet, 250e-6), (quiet + 1e-12, microamps * 1e-6 * block_scale),
                         (STOP, microamps * 1e-6 * block_scale)]
    signals["vctrl"] = [(0.0, 1.1), (STEP + 0.1 * NS, 1.1), (STEP + 0.9 * NS, 1.1 + step_mv * 1e-3),
                        (STOP, 1.1 + step_mv * 1e-3)]

    # times rounded to 1 fs, so no two print alike in a file
    grid = np.unique(np.round(np.concatenate(
        [np.arange(0, STOP, NS), [STOP]] + [[p[0] for p in points] for points in signals.values()]),
        15))
    value = {name: np.interp(grid, [p[0] for p in points], [p[1] for p in points])
             for name, points in signals.items()}
    value["ivdd"] = -sum(value[name] for name in standbybench.BLOCKS)
    pick = lambda columns: {name: grid if name == "time" else value[name] for name in columns}
    clock = pick(standby.CLOCK_COLUMNS[:1] + standby.CLOCK_COLUMNS[2:])
    clock["cko"] = value["cko"]
    clock["clkout"] = value["clock_clkout"]
    return {
        "clock": {name: clock[name] for name in standby.CLOCK_COLUMNS},
        "wave": pick(standbybench.WAVE_COLUMNS),
        "vctrl": pick(("time", "vctrl")),
        "logic": pick(standbybench.LOGIC_COLUMNS),
        "supply": pick(standbybench.SUPPLY_COLUMNS),
    }


def figures_of(waves, droop_mv=DROOP_MV):
    return standbybench.run_figures(waves, VDD, BAND, droop_mv, STEP, WAKE_REQUEST)


def test_known_run_gives_its_figures():
    figures = figures_of(synthetic_run())
    total_ua = sum(BLOCK_UA.values())
    assert figures["standby_power_core_mw"] == pytest.approx(total_ua * 1e-3 * VDD, rel=1e-9)
    for name, microamps in BLOCK_UA.items():
        assert figures[f"standby_power_{name}_uw"] == pytest.approx(microamps * VDD, rel=1e-9)
    assert figures["vctrl_step_mv"] == pytest.approx(DROOP_MV, abs=1e-9)
    # restart at 230 ns, LOCK at 650.3 ns
    assert figures["entry_lock_cycle"] == 21
    assert figures["lock_err_before_ps"] == pytest.approx(5, abs=1e-3)
    assert figures["settled_phase_ps"] == pytest.approx(5, abs=1e-3)
    # REF edges from 870.4 ns: 9 without an FB edge, then 60, 45, 30 and 26 ps off 5 ps
    assert figures["wake_cycles"] == 13
    # LOCK again at 1370.3 ns, 25.015 cycles after the request
    assert figures["wake_lock_cycles"] == 26
    assert "standby_power_mw" not in figures
    # the ring parks high before OUTEN falls at 670.3 ns
    assert figures["ring_period_ps"] == pytest.approx(RING * 1e12, rel=1e-6)
    assert figures["clkout_standby_max_v"] == pytest.approx(VDD, abs=1e-9)
    assert figures["clkout_stop_periods"] == pytest.approx((WAKE_REQUEST - 670.3 * NS) / RING,
                                                           rel=1e-6)
    assert figures["clkout_min_low_periods"] == pytest.approx(0.29, abs=1e-6)
    assert figures["clkout_min_high_periods"] == pytest.approx(0.5, abs=1e-6)


def test_clock_stopped_low_within_a_period():
    waves = synthetic_run()
    times = waves["clock"]["time"]
    # CLKOUT held low from the fall at 659.786 ns, OUTEN taken half a period earlier
    fall = RING_START + 300.5 * RING
    outen_fall = fall - 0.5 * RING
    waves["clock"]["clkout"] = np.where(times > fall + EDGE / 2, 0.0,
                                        waves["clock"]["clkout"])
    waves["clock"]["outen"] = np.interp(times, *zip(*digital([ENTRY], [outen_fall])))
    figures = figures_of(waves)
    assert figures["clkout_stop_periods"] == pytest.approx(0.5, abs=1e-6)
    assert figures["clkout_standby_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["clkout_min_low_periods"] == pytest.approx(0.5, abs=1e-6)


def test_ring_off_its_locked_period_fails():
    waves = synthetic_run()
    times = waves["clock"]["time"]
    waves["clock"]["cko"] = np.interp(ENTRY + (times - ENTRY) * 1.05, times,
                                      waves["clock"]["cko"])
    with pytest.raises(MeasureError, match="ring period"):
        figures_of(waves)


def test_wake_count_follows_the_last_miss_on_either_side():
    errors = (60, -50, -30, 30, -14, 10, 6)
    assert figures_of(synthetic_run(wake_errors=errors))["wake_cycles"] == 13
    errors = (-60, 45, 30, 26, -14.5, -10, 6, 5, 5, -16)
    assert figures_of(synthetic_run(wake_errors=errors))["wake_cycles"] == 19


def test_step_off_the_droop_fails():
    with pytest.raises(MeasureError, match="stepped"):
        figures_of(synthetic_run(step_mv=2 * DROOP_MV))
    with pytest.raises(MeasureError, match="stepped"):
        figures_of(synthetic_run(step_mv=-DROOP_MV))
    assert figures_of(synthetic_run(step_mv=1.05 * DROOP_MV))["vctrl_step_mv"] == \
        pytest.approx(1.05 * DROOP_MV, abs=1e-9)


def test_power_tracks_a_doubled_current():
    figures = figures_of(synthetic_run(block_scale=2.0))
    assert figures["standby_power_core_mw"] == pytest.approx(
        2 * sum(BLOCK_UA.values()) * 1e-3 * VDD, rel=1e-9)


def test_blocks_that_do_not_add_up_to_the_supply_fail():
    waves = synthetic_run()
    waves["supply"]["ivdd"] = waves["supply"]["ivdd"] * 1.1
    with pytest.raises(MeasureError, match="blocks take"):
        figures_of(waves)


def test_run_without_lock_fails():
    with pytest.raises(MeasureError, match="LOCK"):
        figures_of(synthetic_run(lock=False))


def test_hold_low_in_standby_fails():
    waves = synthetic_run()
    waves["logic"]["hold"] = np.zeros_like(waves["logic"]["hold"])
    with pytest.raises(MeasureError, match="HOLD"):
        figures_of(waves)


def test_ring_running_in_standby_fails():
    waves = synthetic_run()
    times = waves["wave"]["time"]
    waves["wave"]["fb"] = np.where((times > 750 * NS) & (times < 751 * NS), VDD, 0.0) + \
        waves["wave"]["fb"]
    with pytest.raises(MeasureError, match="FB toggles"):
        figures_of(waves)


def test_wake_that_does_not_settle_fails():
    errors = tuple(5 + 30 * (-1) ** k for k in range(40))
    with pytest.raises(MeasureError):
        figures_of(synthetic_run(wake_errors=errors))


def write_run(folder, waves):
    names = {"wave": "standby.dat", "vctrl": "vctrl.dat", "logic": "logic.dat",
             "supply": "supply.dat", "clock": "clock.dat"}
    for key, name in names.items():
        columns = list(waves[key])
        data = np.column_stack([waves[key][column] for column in columns])
        np.savetxt(folder / name, data, header=" ".join(columns), comments="", fmt="%.12e")


def test_run_read_from_files_gives_the_same_figures(tmp_path):
    waves = synthetic_run()
    write_run(tmp_path, waves)
    assert figures_of(standbybench.read_run(str(tmp_path))) == \
        pytest.approx(figures_of(waves), rel=1e-9, abs=1e-6)


@pytest.mark.parametrize("name", ["standby.dat", "vctrl.dat", "logic.dat", "supply.dat",
                                  "clock.dat"])
def test_missing_or_garbled_file_fails(tmp_path, name):
    write_run(tmp_path, synthetic_run())
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        standbybench.read_run(str(tmp_path))

    write_run(tmp_path, synthetic_run())
    lines = (tmp_path / name).read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        standbybench.read_run(str(tmp_path))


def test_file_with_a_column_missing_fails(tmp_path):
    waves = synthetic_run()
    del waves["supply"]["outbuf"]
    write_run(tmp_path, waves)
    with pytest.raises(MeasureError):
        standbybench.read_run(str(tmp_path))


#------------------------------------------------------------------------------
# Run end
#------------------------------------------------------------------------------

def test_run_end_is_read_from_the_log():
    log = "pump_ref_start 0.681 1.20705\nrun_end_s 1.46081E-06\nNo. of Data Rows : 5\n"
    assert standbybench.run_end(log) == pytest.approx(1.46081e-6, rel=1e-12)


@pytest.mark.parametrize("log", ["", "run_end_s x\n", "run_end_s 1e-6\nrun_end_s 2e-6\n",
                                 "run_end_s 8.3e-07\n", "run_end_s nan\n"])
def test_run_end_missing_garbled_or_before_the_wake_fails(log):
    with pytest.raises(BenchError):
        standbybench.run_end(log)


def test_run_is_capped_to_the_longest_wake_and_its_lock():
    # the cap leaves WAKE_ROOM plus the lock count and the cycles after OUTEN's rise
    stop = standbybench.RESTART + standbybench.CYCLES * TREF
    after = (stop - standbybench.WAKE_NS * NS) / TREF
    least = standbybench.WAKE_ROOM + standbybench.LOCK_COUNT + standbybench.END_CYCLES
    assert least <= after < least + 4


#------------------------------------------------------------------------------
# Logic power
#------------------------------------------------------------------------------

def test_logic_power_is_added_to_the_core():
    figures = standbybench.with_logic_power({"standby_power_core_mw": 0.40}, 0.15)
    assert figures["standby_power_logic_mw"] == 0.15
    assert figures["standby_power_mw"] == pytest.approx(0.55, rel=1e-12)
    assert figures["standby_power_core_mw"] == 0.40


@pytest.mark.parametrize("logic_mw", [-0.01, float("nan"), float("inf")])
def test_logic_power_that_is_not_a_power_fails(logic_mw):
    with pytest.raises(MeasureError):
        standbybench.with_logic_power({"standby_power_core_mw": 0.40}, logic_mw)


def test_logic_power_without_the_core_fails():
    with pytest.raises(MeasureError):
        standbybench.with_logic_power({"wake_cycles": 18.0}, 0.15)


def test_main_fails_without_the_logic_power_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(standbybench.loopbench, "LOGIC_POWER", str(tmp_path / "power.txt"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    ran = []
    monkeypatch.setattr(standbybench.loopbench, "find_presets", lambda folder: ran.append(folder))
    assert standbybench.main(["--workdir", str(tmp_path)]) == 1
    assert ran == []
    assert "power.txt" in capsys.readouterr().err


def test_clock_that_does_not_return_with_lock_fails():
    with pytest.raises(MeasureError, match="together"):
        figures_of(synthetic_run(outen_delay=2 * TREF))
    with pytest.raises(MeasureError, match="together"):
        figures_of(synthetic_run(outen_delay=-2 * TREF))
    with pytest.raises(MeasureError, match="does not rise again"):
        figures_of(synthetic_run(relock=None))


def test_band_pins_left_on_in_standby_fail():
    waves = synthetic_run()
    waves["logic"]["b0"] = np.where(waves["logic"]["time"] > 145 * NS, VDD, 0.0)
    with pytest.raises(MeasureError, match="B0 is high in standby"):
        figures_of(waves)
