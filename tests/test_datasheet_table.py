import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table as dt  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "gain"
figure = "mapping.gain_db"
min = 3
unit = "dB"
samples = 2
"""
CONFIG = """
include = "{limits}"
[[spec]]
name = "span"
figure = "sense.ramp_span_mv"
min = 440
max = 700
unit = "mV"
"""


def write(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return tmp_path / "config.toml", tmp_path / "values.csv"


def test_table_orders_samples_and_corners(tmp_path):
    config, values = write(tmp_path, "gain,tt sample 2,4.5,dB,schematic\ngain,tt sample 1,5.5,dB,schematic\n"
                                     "span,ff_hot,624,mV,schematic\nspan,tt,534,mV,schematic\n")
    lines = dt.table(dt.rows_of(config), dt.read_values(values)).splitlines()
    assert lines[2] == "| gain | at least 3 | dB | 5.5, 4.5 |  |  | model, with the extracted array's mismatch runs |"
    assert lines[3] == "| span | 440 to 700 | mV | 534 |  | 624 | extracted array, other blocks schematic |"


def test_a_mismatch_figure_of_the_mapping_bench_is_the_array_s(tmp_path):
    config, values = write(tmp_path, "gain,tt sample 1,5.5,dB,schematic\n")
    rows = [{"name": "sigma", "figure": "mapping.sigma_amp_pct", "min": 0.75, "unit": "%"}]
    line = dt.table(rows, dt.read_values(values)).splitlines()[2]
    assert line.endswith("| extracted array with the kit's mismatch models |")


def test_row_without_values_is_said_plainly(tmp_path):
    config, values = write(tmp_path, "span,tt,534,mV,schematic\n")
    assert "| gain | at least 3 | dB | not measured |" in dt.table(dt.rows_of(config), dt.read_values(values))


@pytest.mark.parametrize("first, second", [(83.19, 73.7), (73.7, 83.19)])
def test_a_figure_printed_twice_gives_its_worst_against_a_lower_bound(tmp_path, first, second):
    config, values = write(tmp_path, f"margin,tt,{first},deg,schematic\nmargin,tt,{second},deg,schematic\n"
                                     f"margin,ff_hot,{second - 8},deg,schematic\nmargin,ff_hot,{first - 8},deg,schematic\n")
    rows = [{"name": "margin", "figure": "tia.cm_pm_deg", "min": 60, "unit": "deg"}]
    line = dt.table(rows, dt.read_values(values)).splitlines()[2]
    assert line == "| margin | at least 60 | deg | 73.7 |  | 65.7 | schematic, the array as 1 pF on each MEAS node |"


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_a_figure_printed_twice_gives_its_worst_against_an_upper_bound(tmp_path, first, second):
    config, values = write(tmp_path, f"kick,tt,{first},mV,schematic\nkick,tt,{second},mV,schematic\n")
    rows = [{"name": "kick", "figure": "kick.kick_mv", "max": 0.5, "unit": "mV"}]
    assert "| kick | at most 0.5 | mV | 0.2 |" in dt.table(rows, dt.read_values(values))


@pytest.mark.parametrize("values, expected", [([24.5, 16.0], 24.5), ([16.0, 24.5], 24.5), ([26.0, 20.0], 26.0),
                                              ([20.0, 14.0], 14.0)])
def test_worst_of_a_range_is_nearest_or_furthest_past_a_bound(values, expected):
    assert dt.worst({"name": "skew", "min": 15, "max": 25}, values) == expected


@pytest.mark.parametrize("first, second", [(5.5, 4.5), (4.5, 5.5)])
def test_a_sample_printed_twice_gives_its_worst(tmp_path, first, second):
    config, values = write(tmp_path, f"gain,tt sample 1,{first},dB,schematic\ngain,tt sample 1,{second},dB,schematic\n"
                                     "gain,tt sample 2,6,dB,schematic\n")
    assert "| gain | at least 3 | dB | 4.5, 6 |" in dt.table(dt.rows_of(config), dt.read_values(values))


@pytest.mark.parametrize("text", ["span,tt,x,mV,schematic\n", ""])
def test_garbled_or_empty_values_fail(tmp_path, text):
    config, values = write(tmp_path, text)
    with pytest.raises(dt.TableError):
        dt.read_values(values)


def test_missing_files_fail(tmp_path):
    with pytest.raises(dt.TableError):
        dt.read_values(tmp_path / "none.csv")
    assert dt.main([str(tmp_path / "none.toml"), str(tmp_path / "none.csv")]) == 1


def test_sensor_transfer_reads_both_figures_at_every_corner(tmp_path):
    import plot_sensor
    rows = "".join(f"sensor_model_skew,{corner},{skew},ps,schematic\nsensor_difference,{corner},{dvq},mV,schematic\n"
                   for corner, skew, dvq in (("tt", 20.0, 11.5), ("ss_cold", 22.0, 12.6), ("ff_hot", 18.0, 10.1)))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    lines = plot_sensor.transfer(dt.read_values(tmp_path / "values.csv"))
    assert lines["tt"] == (pytest.approx(plot_sensor.S_MV_PER_PS), 11.5)
    assert lines["ss_cold"][0] == pytest.approx(22.0 / 20.0 * plot_sensor.S_MV_PER_PS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + rows.replace("sensor_difference,ff_hot", "x,ff_hot"))
    with pytest.raises(dt.TableError):
        plot_sensor.transfer(dt.read_values(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + rows + "sensor_difference,tt,3.1,mV,schematic\n")
    with pytest.raises(dt.TableError):
        plot_sensor.transfer(dt.read_values(tmp_path / "values.csv"))


def test_a_row_without_a_bound_fails():
    row = {"name": "loose", "figure": "tia.pm_deg"}
    with pytest.raises(dt.TableError):
        dt.limit_text(row)
    with pytest.raises(dt.TableError):
        dt.worst(row, [1.0, 2.0])
