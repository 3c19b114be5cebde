#------------------------------------------------------------------------------
# test_rows_table.py   datasheet table of rows
#------------------------------------------------------------------------------

import pytest

from measure import rows_table

CONFIG = """
[[spec]]
name = "lock"
figure = "loop.lock_err_ps"
max = 25
unit = "ps"

[[spec]]
name = "bandwidth_n7"
figure = "model.bw_n7_mhz"
min = 0.8
max = 4
unit = "MHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
corners = ["tt"]
unit = "mW"
"""

VALUES = """row,where,value,unit,netlist
lock,tt,1.5,ps,schematic
lock,ss_hot,30,ps,schematic
lock,ff_cold,0.09,ps,schematic
bandwidth_n7,tt,2.21,MHz,schematic
bandwidth_n7,ss_hot,0.5,MHz,schematic
bandwidth_n7,ff_cold,4.5,MHz,schematic
power,tt,4.07,mW,schematic
"""


@pytest.fixture
def files(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    return config, values


def test_cells_and_misses(files):
    config, values = files
    rows = rows_table.read_rows([config])
    found = rows_table.read_values(values)
    lock, band, power = rows
    assert rows_table.cell(lock, found, "tt") == "1.5"
    assert rows_table.cell(lock, found, "ss_hot") == "30 (missed)"
    # below a min and above a max are both misses
    assert rows_table.cell(band, found, "ss_hot") == "0.5 (missed)"
    assert rows_table.cell(band, found, "ff_cold") == "4.5 (missed)"
    assert rows_table.cell(power, found, "ss_hot") == "n/a"
    assert rows_table.limit_text(band) == "at least 0.8 and at most 4"
    assert rows_table.view(band).endswith(", model")
    assert rows_table.view(lock).startswith("extracted line in the transistor loop")


def test_unknown_bench_fails():
    with pytest.raises(rows_table.TableError):
        rows_table.view({"name": "x", "figure": "nobench.x"})


@pytest.mark.parametrize("order", [(3.4, 30.2, 12.5), (30.2, 12.5, 3.4)])
def test_samples_give_range_and_worst(order):
    row = {"name": "static_phase_error", "figure": "pdcp.spe_ps", "max": 25}
    values = {("static_phase_error", f"tt sample {k + 1}"): (v, "schematic")
              for k, v in enumerate(order)}
    values[("static_phase_error", "ss_hot sample 1")] = (1.0, "schematic")
    # the range spans every sample at the corner whatever their order, and one
    # sample over the limit misses the row; other corners are kept apart
    assert rows_table.cell(row, values, "tt") == "3.4 to 30.2 (3 samples) (missed)"
    assert rows_table.cell(row, values, "ss_hot") == "1 to 1 (1 sample)"
    assert rows_table.cell(row, values, "ff_cold") == "not run"
    under = {key: (value / 2, view) for key, (value, view) in values.items()}
    assert rows_table.cell(row, under, "tt") == "1.7 to 15.1 (3 samples)"


@pytest.mark.parametrize("order", [(240.4, 841.9), (841.9, 240.4)])
def test_row_at_a_temperature_reads_its_own_value(order):
    row = {"name": "range_high_ss_cold", "figure": "dl.fmax_mhz", "min": 700,
           "corners": ["ss_hot"], "at": {"temp": -40}}
    cold, hot = order
    values = {("range_high_ss_cold", "ss_hot temp=-40"): (cold, "schematic"),
              ("range_high_ss_cold", "ss_hot"): (hot, "schematic")}
    # the value at -40 C is the row's, never the one at the corner's own temperature
    text = f"{cold:.4g} at temp=-40" + (" (missed)" if cold < 700 else "")
    assert rows_table.cell(row, values, "ss_hot") == text
    assert rows_table.cell(row, values, "tt") == "n/a"
    del values[("range_high_ss_cold", "ss_hot temp=-40")]
    assert rows_table.cell(row, values, "ss_hot") == "not run"


def test_row_sweeping_a_condition_fails():
    row = {"name": "range_high", "figure": "dl.fmax_mhz", "at": {"temp": [-40, 125]}}
    with pytest.raises(rows_table.TableError):
        rows_table.cell(row, {}, "tt")


def test_row_without_value_reads_not_run(files):
    config, values = files
    rows = rows_table.read_rows([config])
    found = rows_table.read_values(values)
    del found[("lock", "tt")]
    assert rows_table.cell(rows[0], found, "tt") == "not run"


def test_table_writes_every_row(files, tmp_path):
    config, values = files
    out = tmp_path / "rows.rst"
    assert rows_table.main([str(values), "--config", str(config), "--run", "a run",
                            "--out", str(out)]) == 0
    text = out.read_text()
    assert text.count("   * - ") == 4
    assert "from a run" in text


@pytest.mark.parametrize("body", [
    "",
    "row,where,value\nlock,tt,1\n",
    "row,where,value,unit,netlist\nlock,tt,fast,ps,schematic\n",
    "row,where,value,unit,netlist\nlock,tt,nan,ps,schematic\n",
])
def test_garbled_values_fail(files, tmp_path, body):
    path = tmp_path / "bad.csv"
    path.write_text(body)
    with pytest.raises(rows_table.TableError):
        rows_table.read_values(path)


def test_missing_inputs_fail(files, tmp_path):
    config, _ = files
    with pytest.raises(rows_table.TableError):
        rows_table.read_values(tmp_path / "none.csv")
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'models'\n")
    with pytest.raises(rows_table.TableError):
        rows_table.read_rows([empty])
