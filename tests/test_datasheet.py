import pytest

from enkflip import MeasurementError
from enkflip.datasheet import descriptions, figure_text, judged, rows, table_lines, transistor_points

VALUES = [
    {"row": "function_corners", "where": "typical", "value": "6.2", "unit": "", "netlist": "schematic"},
    {"row": "function_corners", "where": "slow", "value": "6.0", "unit": "", "netlist": "schematic"},
    {"row": "net_power", "where": "typical_vdd_1.5", "value": "4.3", "unit": "", "netlist": "schematic"},
    {"row": "net_power", "where": "slow_vdd_4.0", "value": "5.9", "unit": "", "netlist": "extracted"},
    {"row": "flip_efficiency", "where": "fast", "value": "0.00042", "unit": "", "netlist": "schematic"},
]
TABLE = """| Row | Limit | Status | Figure |
|---|---|---|---|
| Net power at 3.0 V | at least 3 | met | 6.2 |
| Net power over the rail | at least 1 | missed | 4.3 |
| Flip efficiency | at least 0.6 | met | 0.00042 |
"""
CONFIG = """[[spec]]
name = "function_corners"
about = "Net power at 3.0 V"
[[spec]]
name = "net_power"
about = "Net power over the rail"
"""
LIMITS = """[[spec]]
name = "flip_efficiency"
about = "Flip efficiency"
"""


def test_points_are_sorted_by_corner_and_rail_with_3v_where_no_rail_is_named():
    points = transistor_points(VALUES)
    assert points["typical"] == {3.0: 6.2, 1.5: 4.3}
    assert points["slow"] == {3.0: 6.0, 4.0: 5.9}
    assert points["fast"] == {}


def test_two_figures_at_one_point_fail_in_either_order():
    first = {"row": "net_power", "where": "fast_vdd_1.5", "value": "4.0", "unit": "", "netlist": "s"}
    second = dict(first, value="4.4")
    with pytest.raises(MeasurementError):
        transistor_points([first, second])
    with pytest.raises(MeasurementError):
        transistor_points([second, first])


def test_garbled_or_missing_figures_fail(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_points([dict(VALUES[0], value="n/a")])
    with pytest.raises(MeasurementError):
        transistor_points([dict(VALUES[2], where="typical_vdd_high")])
    with pytest.raises(MeasurementError):
        transistor_points([VALUES[4]])
    with pytest.raises(MeasurementError):
        rows(tmp_path / "values.csv")
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError):
        rows(tmp_path / "empty.csv")


def test_table_puts_each_figure_under_its_corner_with_its_limit_and_status():
    printed = table_lines(VALUES, judged(TABLE), descriptions(CONFIG, LIMITS))
    assert printed[2] == "| Net power at 3.0 V | at least 3 | 6.2 | 6 |  |  | schematic | met |"
    assert printed[3] == "| Net power over the rail (VR = 1.5 V) | at least 1 | 4.3 |  |  |  | schematic | missed |"
    assert printed[4] == "| Net power over the rail (VR = 4.0 V) | at least 1 |  | 5.9 |  |  | extracted | missed |"
    assert printed[5] == "| Flip efficiency | at least 0.6 |  |  | 4.20e-04 |  | schematic | met |"


def test_table_fails_on_an_unknown_row_corner_or_a_missing_column():
    with pytest.raises(MeasurementError):
        table_lines(VALUES, judged(TABLE), descriptions(CONFIG))
    with pytest.raises(MeasurementError):
        table_lines([dict(VALUES[0], where="nominal")], judged(TABLE), descriptions(CONFIG, LIMITS))
    with pytest.raises(MeasurementError):
        judged(TABLE.replace("Status", "State"))
    with pytest.raises(MeasurementError):
        judged("no table here")
    with pytest.raises(MeasurementError):
        judged(TABLE + "| Flip efficiency | at least 0.6 |\n")


def test_figures_keep_three_digits_and_small_ones_an_exponent():
    assert figure_text("6.2134") == "6.21"
    assert figure_text("0.00042") == "4.20e-04"
    assert figure_text("0") == "0"
    with pytest.raises(MeasurementError):
        figure_text("")
