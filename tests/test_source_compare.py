#------------------------------------------------------------------------------
# test_source_compare.py   source bench spreads, logs and bias swap
#------------------------------------------------------------------------------

import statistics

import pytest

from measure import source


def frequencies(base=700.0, corners=(700.0, 630.0, 770.0), step=1.0):
    """Every run of one source: the corners given, samples base +- step*k."""
    runs = dict(zip(source.CORNERS, corners))
    for index, seed in enumerate(source.SEEDS):
        runs[source.sample_name(seed)] = base + step * (index - 7.5)
    return runs


def runs_of(frequency, slope):
    """Bias current 0.3 uA/MHz of the frequency, vg set so that it has slope uA/mV."""
    runs = {}
    for run, value in frequency.items():
        current = 0.3 * value
        runs[run] = {"f": value, "ibias": current, "vg": 0.9 + (current - 210.0) / slope / 1e3}
    return runs


def found(addition=None, single=None):
    addition = addition or frequencies()
    single = single or frequencies(corners=(700.0, 560.0, 840.0), step=3.0)
    return {"addition": runs_of(addition, -0.1), "single": runs_of(single, 0.6)}


# spreads with known answers

def test_corner_spread_over_nominal():
    assert source.corner_spread({"tt": 700.0, "ss_hot": 630.0, "ff_cold": 770.0}) == \
        pytest.approx(20.0)


def test_corner_spread_divides_by_tt_not_the_mean():
    assert source.corner_spread({"tt": 800.0, "ss_hot": 600.0, "ff_cold": 1000.0}) == \
        pytest.approx(50.0)


def test_corner_spread_in_both_orders():
    first = source.corner_spread({"tt": 700.0, "ss_hot": 630.0, "ff_cold": 770.0})
    second = source.corner_spread({"tt": 700.0, "ss_hot": 770.0, "ff_cold": 630.0})
    assert first == pytest.approx(second)


def test_sample_spread_of_two():
    mean, sigma, span = source.sample_spread([99.0, 101.0])
    assert mean == pytest.approx(100.0)
    assert sigma == pytest.approx(100 * 2 ** 0.5 / 100)
    assert span == pytest.approx(2.0)


def test_sample_spread_in_both_orders():
    values = [702.0, 695.0, 710.0, 698.0]
    forward = source.sample_spread(values)
    backward = source.sample_spread(values[::-1])
    assert forward == pytest.approx(backward)
    assert forward[2] == pytest.approx(100 * 15.0 / statistics.fmean(values))


def test_spreads_need_two_values():
    with pytest.raises(source.MeasureError):
        source.sample_spread([700.0])
    with pytest.raises(source.MeasureError):
        source.corner_spread({"tt": 700.0})
    with pytest.raises(source.MeasureError):
        source.corner_spread({"ss_hot": 630.0, "ff_cold": 770.0})


# record lines

def test_figures_of_known_runs():
    lines = dict(source.figures(found()))
    assert lines["f_addition_ss_hot_mhz"] == pytest.approx(630.0)
    assert lines["f_single_mm16_mhz"] == pytest.approx(700.0 + 3.0 * 7.5)
    assert lines["corner_spread_addition_pct"] == pytest.approx(20.0)
    assert lines["corner_spread_single_pct"] == pytest.approx(40.0)
    assert lines["mm_mean_addition_mhz"] == pytest.approx(700.0)
    assert lines["mm_range_addition_pct"] == pytest.approx(100 * 15.0 / 700.0)
    assert lines["mm_range_single_pct"] == pytest.approx(100 * 45.0 / 700.0)
    sigma = statistics.stdev(frequencies(step=3.0)[source.sample_name(s)] for s in source.SEEDS)
    assert lines["mm_sigma_single_pct"] == pytest.approx(100 * sigma / 700.0)
    assert lines["ibias_single_ss_hot_ua"] == pytest.approx(0.3 * 560.0)
    assert lines["ibias_corner_spread_single_pct"] == pytest.approx(40.0)
    assert lines["ibias_mm_sigma_single_pct"] == pytest.approx(100 * sigma / 700.0)


def test_slope_of_current_on_vg():
    lines = dict(source.figures(found()))
    assert lines["ibias_vg_slope_addition_ua_per_mv"] == pytest.approx(-0.1)
    assert lines["ibias_vg_slope_single_ua_per_mv"] == pytest.approx(0.6)


def test_slope_in_both_orders():
    currents = [206.0, 208.5, 207.0, 209.0]
    gates = [900.0, 904.0, 901.0, 905.0]
    forward = source.slope(currents, gates)
    assert forward == pytest.approx(source.slope(currents[::-1], gates[::-1]))
    assert forward == pytest.approx(0.6, abs=0.05)
    assert source.slope([1.0, 3.0], [2.0, 1.0]) == pytest.approx(-2.0)


def test_slope_needs_a_moving_vg():
    with pytest.raises(source.MeasureError):
        source.slope([206.0, 208.0], [900.0, 900.0])
    with pytest.raises(source.MeasureError):
        source.slope([206.0], [900.0])


def test_current_and_frequency_are_kept_apart():
    runs = found()
    runs["addition"]["ff_cold"]["ibias"] = 0.3 * 700.0 * 1.5
    lines = dict(source.figures(runs))
    assert lines["corner_spread_addition_pct"] == pytest.approx(20.0)
    assert lines["ibias_corner_spread_addition_pct"] == pytest.approx(60.0)


def test_sources_are_not_swapped():
    lines = dict(source.figures(found(addition=frequencies(corners=(700.0, 560.0, 840.0)),
                                      single=frequencies())))
    assert lines["corner_spread_addition_pct"] == pytest.approx(40.0)
    assert lines["corner_spread_single_pct"] == pytest.approx(20.0)


def test_missing_run_fails():
    runs = found()
    del runs["single"]["mm07"]
    with pytest.raises(source.MeasureError):
        source.figures(runs)
    with pytest.raises(source.MeasureError):
        source.figures({"addition": found()["addition"]})


# logs

def write_logs(folder, skip=None, text=None):
    for name, values in found().items():
        for run, value in values.items():
            if (name, run) == skip:
                continue
            path = folder / name / run
            path.mkdir(parents=True)
            body = text if text is not None and (name, run) == ("addition", "mm03") else \
                f"ibias_ua = {value['ibias']}\nvg_v = {value['vg']}\nt1 = 1.0e-08\n" \
                f"t2 = 3.5e-08\nf_ring_mhz = {value['f']}\n"
            (path / "run.log").write_text("Circuit: ring\n" + body)


def test_logs_round_trip(tmp_path, capsys):
    write_logs(tmp_path)
    assert source.main(["--out", str(tmp_path), "--reduce"]) == 0
    printed = capsys.readouterr().out
    assert "corner_spread_addition_pct = 20\n" in printed
    assert "f_single_ff_cold_mhz = 840\n" in printed


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, skip=("single", "ss_hot"))
    assert source.main(["--out", str(tmp_path), "--reduce"]) == 1


@pytest.mark.parametrize("text", [
    "ibias_ua = 210.0\nvg_v = 0.9\nf_ring_mhz = abc\n",
    "ibias_ua = 210.0\nvg_v = 0.9\nf_ring_mhz = nan\n",
    "ibias_ua = 210.0\nvg_v = 0.9\nf_ring_mhz = -701.2\n",
    "ibias_ua = 210.0\nvg_v = 0.9\nf_ring_mhz = 701.2\nf_ring_mhz = 702.0\n",
    "ibias_ua = 210.0\nvg_v = 0.9\nt1 = 1.0e-08\n",
    "vg_v = 0.9\nf_ring_mhz = 701.2\n",
    "ibias_ua = 0\nvg_v = 0.9\nf_ring_mhz = 701.2\n",
    "ibias_ua = 210.0\nf_ring_mhz = 701.2\n",
    "ibias_ua = 210.0\nvg_v = 0.9\nError: measure  t2  :  failed\nf_ring_mhz = 701.2\n",
])
def test_garbled_log_fails(tmp_path, text):
    write_logs(tmp_path, text=text)
    assert source.main(["--out", str(tmp_path), "--reduce"]) == 1


# bias swap

PORTS = " ".join(source.LINE_PORTS)
EXTRACTED = f"""* dline, extracted by Magic
.subckt dline {PORTS}
X1 VDD net_a VSS sky130_fd_pr__res_high_po_0p35 l=10
X2 net_a xbias_vg VSS sky130_fd_pr__res_high_po_0p35 l=10
X3 vbp xbias_vg xbias_tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=2.5
X4 xbias_tail BEN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.15
X5 VDD vbp vbp VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=9 l=0.3
X6 VDD vbp xs1_np VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=9 l=0.3
X7 CKO TAPB xs1_np VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=3 l=0.15
X8 VSS vbn vbn VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=9 l=0.3 m=2
X9 VSS vbn xs1_nn VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=9 l=0.3 m=2
Cw0 net_a TAPB 1e-16
Cw1 xbias_vg xbias_tail 2e-16
Cw2 vbp xbias_vg 3e-16
Cw3 net_a VSS 4e-16
.ends dline
"""
INVENTORY = (5, 33.0, 20.0)


def test_swap_takes_out_the_bias_alone():
    text = source.swap_bias(EXTRACTED, "dl_bias_single", "dline_single", INVENTORY)
    lines = text.splitlines()
    names = {line.split()[0] for line in lines[2:-2]}
    assert names == {"X6", "X7", "X9", "Cw0", "Cw2"}
    assert "Cw0 TAPB VSS 1e-16" in lines
    assert "Cw2 vbp VSS 3e-16" in lines
    assert lines[1] == f".subckt dline_single {PORTS}"
    assert lines[-2] == "xbias BEN B2 B1 B0 VCTRL vbn vbp VDD VSS dl_bias_single"
    assert lines[-1] == ".ends dline_single"


def test_swap_refuses_a_bias_that_does_not_match():
    for inventory in ((4, 33.0, 20.0), (5, 24.0, 20.0), (5, 33.0, 30.0)):
        with pytest.raises(source.MeasureError):
            source.swap_bias(EXTRACTED, "dl_bias", "dline_addition", inventory)


def test_swap_refuses_a_line_without_its_bias_or_ports():
    with pytest.raises(source.MeasureError):
        source.swap_bias(EXTRACTED.replace("xbias_", "xother_"), "dl_bias", "dline_addition",
                         INVENTORY)
    with pytest.raises(source.MeasureError):
        source.swap_bias(EXTRACTED.replace(" REFM FB", " FB REFM"), "dl_bias", "dline_addition",
                         INVENTORY)


def test_inventory_of_a_schematic_bias():
    text = """.subckt dl_bias EN B2 B1 B0 VCTRL VBN VBP VDD VSS
XRT vg VDD VSS sky130_fd_pr__res_high_po W=0.35 L=59 mult=1 m=1
XM41 VBP vg s3 VSS sky130_fd_pr__nfet_01v8 L=2.5 W=8.8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB1 VBP vg tail VSS sky130_fd_pr__nfet_01v8 L=2.5 W=5.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
"""
    assert source.bias_inventory(text) == (3, pytest.approx(14.3), pytest.approx(59.0))


def test_mismatch_header_switches_once():
    header = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1\n.temp 27\n"
    assert source.mismatch_header(header).startswith(".param MC_MM_SWITCH=1 MC_PR_SWITCH=0")
    with pytest.raises(source.MeasureError):
        source.mismatch_header(".temp 27\n")
