#------------------------------------------------------------------------------
# test_dl_measure.py   known answers for the delay-line figures
#------------------------------------------------------------------------------

import math

import pytest

from measure import dl


def ladder(step=100.0, low=300.0, span=1.5):
    """Bands starting step MHz apart, each spanning span:1."""
    return [(low + band * step, (low + band * step) * span) for band in range(8)]


def test_range_ends():
    result = dl.dl_figures(ladder())
    assert result["fmin_mhz"] == pytest.approx(300)
    assert result["fmax_mhz"] == pytest.approx(1000 * 1.5)


def test_overlap_of_a_known_pair():
    table = ladder()
    # bands 0 and 1: 300-450 and 400-600 share 50 MHz of the narrower 150
    result = dl.dl_figures(table)
    assert result["overlap_min_pct"] == pytest.approx(100 * 50 / 150)


def test_gap_is_negative_overlap():
    table = ladder()
    table[4] = (table[3][1] + 30, (table[3][1] + 30) * 1.5)
    table[5] = (table[4][1] - 60, table[4][1] * 1.4)
    result = dl.dl_figures(table)
    assert result["overlap_min_pct"] == pytest.approx(-100 * 30 / (table[3][1] - table[3][0]))


def test_worst_overlap_in_both_orders():
    first = ladder()
    first[1] = (420.0, 630.0)
    second = ladder()
    second[6] = (second[5][1] - 10, (second[5][1] - 10) * 1.5)
    a = dl.dl_figures(first)["overlap_min_pct"]
    b = dl.dl_figures(second)["overlap_min_pct"]
    assert a == pytest.approx(100 * 30 / 150)
    assert b == pytest.approx(100 * 10 / (second[5][1] - second[5][0]))


def test_falling_band_fails():
    table = ladder()
    table[2] = (table[2][1], table[2][0])
    with pytest.raises(dl.MeasureError):
        dl.dl_figures(table)


def write_log(path, table, skip=None, garble=None):
    lines = ["ngspice noise line", "t1 = 1e-9"]
    for band, (low, high) in enumerate(table):
        for edge, value in ((0, low), (1, high)):
            if (band, edge) == skip:
                continue
            text = "xyz" if (band, edge) == garble else f"{value}"
            lines.append(f"dl_f_b{band}_v{edge}_mhz = {text}")
    path.write_text("\n".join(lines) + "\n")


def test_log_round_trip(tmp_path):
    path = tmp_path / "run.log"
    write_log(path, ladder())
    assert dl.read_table(str(path)) == ladder()
    assert dl.main(["--log", str(path)]) == 0


def test_missing_edge_fails(tmp_path):
    path = tmp_path / "run.log"
    write_log(path, ladder(), skip=(7, 1))
    assert dl.main(["--log", str(path)]) == 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    write_log(path, ladder(), garble=(3, 0))
    assert dl.main(["--log", str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert dl.main(["--log", str(tmp_path / "none.log")]) == 1


def test_gain_of_a_known_band():
    # span 1.5:1 over the 0.8 V window: Kn = ln(1.5)/0.8 = 0.50683 /V in every band
    result = dl.dl_figures(ladder())
    assert result["kn_min_per_v"] == pytest.approx(0.506831, rel=1e-5)
    assert result["kn_max_per_v"] == pytest.approx(0.506831, rel=1e-5)
    assert result["kn_spread"] == pytest.approx(1.0)


def test_gain_spread_of_a_doubled_band_in_both_orders():
    # a span of 2.25:1 has twice the Kn of 1.5:1, at either end of the ladder
    low_first = ladder()
    low_first[0] = (300.0, 300.0 * 2.25)
    high_first = ladder()
    high_first[7] = (1000.0, 1000.0 * 2.25)
    for table in (low_first, high_first):
        result = dl.dl_figures(table)
        assert result["kn_spread"] == pytest.approx(2.0)
        assert result["kn_max_per_v"] == pytest.approx(2 * 0.506831, rel=1e-5)
        assert result["kn_min_per_v"] == pytest.approx(0.506831, rel=1e-5)


def test_gain_spread_is_largest_over_smallest():
    # one band at 1.2:1 and one at 1.8:1: the spread is ln 1.8 / ln 1.2, not its inverse
    table = ladder()
    table[2] = (500.0, 600.0)
    table[5] = (800.0, 1440.0)
    assert dl.dl_figures(table)["kn_spread"] == pytest.approx(
        math.log(1.8) / math.log(1.2))
