#------------------------------------------------------------------------------
# test_loopbench.py   preset search and deck writing of the loop bench
#------------------------------------------------------------------------------

import math
import os
import re
import subprocess

import pytest

from measure import loopbench as lb

TARGET = 700e6


# Band choice

def test_band_is_highest_at_or_below_target():
    bands = [330e6, 460e6, 577e6, 670e6, 767e6, 838e6, 906e6, 963e6]
    assert lb.choose_band(bands, TARGET) == 3


def test_band_order_of_equal_neighbours():
    # the rule picks by value, so band 4 at exactly the target wins over 3
    bands = [330e6, 460e6, 577e6, 690e6, 700e6, 838e6, 906e6, 963e6]
    assert lb.choose_band(bands, TARGET) == 4


def test_band_zero_when_every_band_is_fast():
    assert lb.choose_band([800e6 + 10e6 * band for band in range(8)], TARGET) == 0


def test_band_seven_when_every_band_is_slow():
    assert lb.choose_band([300e6 + 10e6 * band for band in range(8)], TARGET) == 7


@pytest.mark.parametrize("bands", [[700e6] * 7, [700e6] * 7 + [float("nan")],
                                   [700e6] * 7 + [0.0]])
def test_band_refuses_short_or_garbled_scan(bands):
    with pytest.raises(lb.BenchError):
        lb.choose_band(bands, TARGET)


# VCTRL interpolation

def exponential(vctrl, kn=0.6, f0=628e6, v0=0.9):
    return f0 * math.exp(kn * (vctrl - v0))


def test_vctrl_exact_on_exponential_curve():
    points = [(0.9, exponential(0.9)), (1.1, exponential(1.1))]
    expected = 0.9 + math.log(TARGET / 628e6) / 0.6
    assert lb.vctrl_for(points, TARGET) == pytest.approx(expected, abs=1e-9)


def test_vctrl_takes_the_two_nearest_points_in_either_order():
    near = [(1.05, exponential(1.05)), (1.10, exponential(1.10))]
    far = [(0.45, 1e6)]
    expected = 0.9 + math.log(TARGET / 628e6) / 0.6
    assert lb.vctrl_for(far + near, TARGET) == pytest.approx(expected, abs=1e-9)
    assert lb.vctrl_for(near[::-1] + far, TARGET) == pytest.approx(expected, abs=1e-9)


def test_vctrl_refuses_falling_curve():
    with pytest.raises(lb.BenchError):
        lb.vctrl_for([(0.9, 700e6), (1.1, 650e6)], TARGET)


def test_vctrl_refuses_one_point():
    with pytest.raises(lb.BenchError):
        lb.vctrl_for([(0.9, 700e6), (1.0, float("nan"))], TARGET)


# Log reading

def test_frequencies_read_in_deck_order():
    log = "\n".join([
        "ring_f_b1_v1_hz = 4.6E+08",
        "noise line",
        "ring_f_b0_v0_hz = 3.3E+08",
    ])
    assert lb.read_frequencies(log, [(0, 0.9), (1, 0.9)]) == [3.3e8, 4.6e8]


@pytest.mark.parametrize("log", [
    "ring_f_b0_v0_hz = 3.3E+08",
    "ring_f_b0_v0_hz = 3.3E+08\nring_f_b1_v1_hz =",
    "ring_f_b0_v0_hz = 3.3E+08\nring_f_b2_v1_hz = 4.6E+08",
    "ring_f_b0_v0_hz = 3.3E+08\nring_f_b1_v1_hz = -4.6E+08",
])
def test_frequencies_refuse_missing_or_garbled_point(log):
    with pytest.raises(lb.BenchError):
        lb.read_frequencies(log, [(0, 0.9), (1, 0.9)])


# Loop deck

@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_loop_deck_carries_presets_and_step(corner):
    deck = lb.loop_deck(5, 0.9876, 200.0, 35, 60)
    assert ".param band2=1 band1=0 band0=1" in deck
    assert ".param vctrl_lock=0.9876" in deck
    assert ".param step_cycle=35 step_shift=2e-10" in deck
    assert ".include /run/header.spice" in deck
    assert f".include {lb.ROOT}/spice/mdll_core.spice" in deck


def test_loop_deck_takes_dline_from_the_netlist(corner):
    deck = lb.loop_deck(3, 1.0, 0.0, 1000, 60)
    assert ".include /run/cells.spice" in deck
    assert "dline.spice" not in deck


@pytest.mark.parametrize("core", [True, False])
def test_ring_decks_take_dline_from_the_netlist(corner, core):
    deck = lb.ring_deck([(2, 0.9)], 1.8, 400e6, 1.2e9, core)
    assert ".include /run/cells.spice" in deck
    assert "dline.spice" not in deck


@pytest.mark.parametrize("include", [".include spice/dline.spice",
                                     ".INCLUDE /work/spice/dline.spice"])
def test_loop_deck_refuses_a_template_with_its_own_dline(corner, tmp_path, monkeypatch, include):
    with open(os.path.join(lb.ROOT, "benches", "loop.sp")) as handle:
        title, rest = handle.read().split("\n", 1)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text(f"{title}\n{include}\n{rest}")
    monkeypatch.setattr(lb, "ROOT", str(tmp_path))
    with pytest.raises(lb.BenchError):
        lb.loop_deck(3, 1.0, 0.0, 1000, 60)


def test_loop_deck_refuses_a_template_without_its_lines(corner, tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text("* title\n.param vctrl_lock=1.0\n")
    monkeypatch.setattr(lb, "ROOT", str(tmp_path))
    with pytest.raises(lb.BenchError):
        lb.loop_deck(3, 1.0, 0.0, 1000, 60)


def test_presets_need_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(lb.BenchError):
        lb.find_presets(str(tmp_path))


# Start check

def write_vctrl(path, values):
    lines = ["time v(vctrl)"] + [f"{index * 1e-9:.3e} {value:.6f}" for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def test_start_at_the_preset_passes(tmp_path):
    write_vctrl(tmp_path / "vctrl.dat", [1.0421, 1.0420, 1.0419])
    lb.check_start(str(tmp_path / "vctrl.dat"), 1.0421)


@pytest.mark.parametrize("first", [0.6876, 1.0521, 1.0321])
def test_start_away_from_the_preset_fails(tmp_path, first):
    write_vctrl(tmp_path / "vctrl.dat", [first, 1.0420, 1.0419])
    with pytest.raises(lb.BenchError):
        lb.check_start(str(tmp_path / "vctrl.dat"), 1.0421)


def test_start_without_a_file_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.check_start(str(tmp_path / "vctrl.dat"), 1.0421)


# Pump reference start

def test_pump_ic_of_the_loop_deck(corner):
    assert lb.pump_ic(lb.loop_deck(3, 1.0, 0.0, 1000, 40)) == (0.681, 1.207)


@pytest.mark.parametrize("deck", ["* no hold\n", "vhvx   hvx   0 1.207\n",
                                  "vhvg   hvg   0 0.6x1\nvhvx   hvx   0 1.207\n",
                                  "vhvg   hvg   0 0.681\nvhvg   hvg   0 0.690\n"
                                  "vhvx   hvx   0 1.207\n"])
def test_pump_ic_missing_or_garbled_fails(deck):
    with pytest.raises(lb.BenchError):
        lb.pump_ic(deck)


def test_pump_start_at_the_ic_passes():
    lb.check_pump_start("x\npump_ref_start 0.6850 1.2010\n", (0.681, 1.207))


@pytest.mark.parametrize("line", [
    "pump_ref_start 1.7362 1.8911",   # the dropped .ic seen at ff_cold with SPARSE
    "pump_ref_start 0.6810 1.2270",   # VX alone 20 mV off
    "pump_ref_start 0.7010 1.2070",   # VG alone 20 mV off
    "pump_ref_start 1.2070 0.6810",   # the two swapped
])
def test_pump_start_away_from_the_ic_fails(line):
    with pytest.raises(lb.BenchError):
        lb.check_pump_start(line + "\n", (0.681, 1.207))


@pytest.mark.parametrize("log", ["", "pump_ref_start 0.681\n", "pump_ref_start 0.681 nan\n",
                                 "pump_ref_start 0.681 1.2o7\n",
                                 "pump_ref_start 0.681 1.207\npump_ref_start 0.681 1.207\n"])
def test_pump_start_missing_or_garbled_fails(log):
    with pytest.raises(lb.BenchError):
        lb.check_pump_start(log, (0.681, 1.207))


# Control pins

def test_loop_deck_takes_the_logic_with_the_band(corner):
    deck = lb.loop_deck(5, 1.1026, 0.0, 1000, 45)
    assert deck.count('"+band=5"') == 1
    assert "d_cosim" in deck
    assert ".param precycles=11" in deck
    assert ".include benches/cosim" not in deck
    assert "vring" not in deck


def test_loop_deck_takes_sources_when_asked(corner):
    deck = lb.loop_deck(7, 1.16, 200.0, 25, 45, logic=False)
    assert ".param precycles=2" in deck
    assert ".param band2=1 band1=1 band0=1" in deck
    assert "vring" in deck
    assert "d_cosim" not in deck
    assert ".include benches/cosim" not in deck
    assert lb.pump_ic(deck) == (0.681, 1.207)


def copy_templates(tmp_path, controls):
    (tmp_path / "benches" / "cosim").mkdir(parents=True)
    with open(os.path.join(lb.ROOT, "benches", "loop.sp")) as handle:
        (tmp_path / "benches" / "loop.sp").write_text(handle.read())
    (tmp_path / "benches" / "cosim" / "controls_logic.sp").write_text(controls)


@pytest.mark.parametrize("controls", ['.param precycles=11\n',
                                      '.param precycles=11\n+ sim_args=["x.vvp" "+band=3" "+band=3"]\n'])
def test_loop_deck_refuses_controls_without_one_band(corner, tmp_path, monkeypatch, controls):
    copy_templates(tmp_path, controls)
    monkeypatch.setattr(lb, "ROOT", str(tmp_path))
    with pytest.raises(lb.BenchError):
        lb.loop_deck(3, 1.0, 0.0, 1000, 45)


def test_loop_deck_refuses_a_template_without_the_controls(corner, tmp_path, monkeypatch):
    copy_templates(tmp_path, '.param precycles=11\n+ sim_args=["x.vvp" "+band=3"]\n')
    deck = tmp_path / "benches" / "loop.sp"
    deck.write_text(deck.read_text().replace(".include benches/cosim/controls_logic.sp\n", ""))
    monkeypatch.setattr(lb, "ROOT", str(tmp_path))
    with pytest.raises(lb.BenchError):
        lb.loop_deck(3, 1.0, 0.0, 1000, 45)


def test_logic_sources_are_the_shipped_files():
    sources = lb.logic_sources()
    assert sources[0].endswith(os.path.join("benches", "cosim", "mdll_logic_cosim.sv"))
    shipped = sorted(name for name in os.listdir(os.path.join(lb.ROOT, "logic"))
                     if name.endswith(".sv"))
    assert [os.path.basename(path) for path in sources[1:]] == shipped


COSIM_LOG = """mdll_logic_cosim: start align, band 5, N 14, EN assist 1
mdll_logic_cosim: wrote 000000e1 to 00 at 35.000 ns
mdll_logic_cosim: ALIGN with band 5 at 145.000 ns
mdll_logic_cosim: state 4 at 145.000 ns
"""


def test_cosim_log_with_its_align_entry_passes():
    lb.check_cosim("ngspice line\n" + COSIM_LOG, 5)


@pytest.mark.parametrize("log", [
    "",
    COSIM_LOG + "mdll_logic_cosim: error: REFD is not low at 145.000 ns\n",
    COSIM_LOG.replace("ALIGN with band 5", "ALIGN with band 3"),
    COSIM_LOG.replace("mdll_logic_cosim: ALIGN with band 5 at 145.000 ns\n", ""),
    COSIM_LOG + "mdll_logic_cosim: ALIGN with band 5 at 400.000 ns\n",
])
def test_cosim_log_without_a_clean_align_entry_fails(log):
    with pytest.raises(lb.BenchError):
        lb.check_cosim(log, 5)


# Testbench on an ideal core

@pytest.fixture(scope="module")
def cosim_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    bench = os.path.join(lb.ROOT, "benches", "cosim", "mdll_logic_cosim_tb.sv")
    return lb.compile_logic(str(folder), extra=[bench], top="mdll_logic_cosim_tb")


def run_bench(vvp, *plusargs):
    done = subprocess.run(["vvp", "-n", vvp, *plusargs], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    events = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^(?:tb|mdll_logic_cosim): (.+) at ([\d.]+) ns$", line)
        if found:
            events.setdefault(found.group(1), []).append(float(found.group(2)))
    return done.stdout, events


ALIGNED = ("+band=5", "+en_assist=1", "+config_ns=10", "+align_ns=145")


def test_bench_aligned_start(cosim_bench):
    # REF rises every 20 ns from 10 ns; the restart edge is at 230 ns
    out, events = run_bench(cosim_bench, *ALIGNED)
    assert "error" not in out
    assert events["EN 1"] == [0.0]
    assert events["ALIGN with band 5"] == [145.0]
    assert events["B 5"] == [150.0]
    assert events["RINGEN 1"] == [220.0]
    assert events["PDRSTN 1"] == [240.0]
    assert events["state 5"] == [250.0]
    # 3 blanked and 16 clean cycles in INJECT, LOCK one edge after LOCKED
    assert events["state 6"] == [630.0]
    assert events["LOCK 1"] == [650.0]
    assert events["OUTEN 1"] == [650.0]
    assert "PRESET 1" not in events and "HOLD 1" not in events


def test_bench_standby_and_wake(cosim_bench):
    out, events = run_bench(cosim_bench, *ALIGNED, "+standby_ns=800", "+wake_ns=1000",
                            "+stop_ns=1500")
    assert "error" not in out
    # LEAVE lowers OUTEN and LOCK 1.5 cycles before the ring is parked
    assert events["state 10"] == [930.0]
    assert events["OUTEN 0"][-1] == 950.0
    assert events["LOCK 0"][-1] == 950.0
    assert events["RINGEN 0"][-1] == 980.0
    assert events["state 7"] == [970.0]
    assert events["HOLD 1"] == [990.0]
    assert events["B 0"][-1] == 990.0
    # the band pins return at the first edge of WAKE, which lasts 2 cycles
    assert events["state 8"] == [1130.0]
    assert events["B 5"][-1] == 1150.0
    assert events["state 4"][-1] == 1170.0


def test_bench_without_the_assist_leaves_en_to_the_logic(cosim_bench):
    # refrx stops REFD while EN is low, so the logic's own EN can rise no
    # earlier than the enable write
    out, events = run_bench(cosim_bench, "+band=5", "+align_ns=145", "+stop_ns=400")
    written = events["wrote 000000e1 to 00"][0]
    assert all(time >= written for time in events.get("EN 1", []))


@pytest.mark.parametrize("plusargs", [("+band=8", "+align_ns=145", "+en_assist=1"),
                                      ("+band=5", "+en_assist=1"),
                                      ("+band=5", "+align_ns=145", "+en_assist=1", "+n=15"),
                                      ("+band=5", "+align_ns=175", "+en_assist=1")])
def test_bench_refuses_bad_settings_or_a_late_align(cosim_bench, plusargs):
    out, events = run_bench(cosim_bench, *plusargs)
    assert "mdll_logic_cosim: error:" in out
    assert not any(name.startswith("ALIGN") for name in events)


def test_main_fails_without_the_logic_power_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lb, "LOGIC_POWER", str(tmp_path / "power.txt"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    ran = []
    monkeypatch.setattr(lb, "find_presets", lambda folder: ran.append(folder))
    assert lb.main(["--workdir", str(tmp_path)]) == 1
    assert ran == []
    assert "power.txt" in capsys.readouterr().err
