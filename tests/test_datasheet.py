import pytest

from enkflip import MeasurementError
from enkflip.datasheet import (descriptions, figure_text, judged, rows, source_of, split_where, table_lines,
                               transistor_points, worst)


def line(row, where, value, unit="", netlist="schematic"):
    return {"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist}


VALUES = [
    line("net_power", "typical", "6.2", "x Pavs"),
    line("net_power", "slow", "6.0", "x Pavs"),
    line("function_corners", "typical vdd=1.5", "4.3", "x Pavs"),
    line("function_corners", "slow vdd=4.0", "5.9", "x Pavs"),
    line("flip_efficiency", "fast", "0.00042"),
    line("ad_mismatch_reverse", "typical sample 1", "0.002", "%"),
    line("ad_mismatch_reverse", "typical sample 2", "0.009", "%"),
    line("ad_offset", "slow vdd=1.5, 3sigma of 40 samples", "2.9", "mV", "configured"),
    line("ad_offset", "slow vdd=1.5, 3sigma of 40 samples", "-8.5", "mV", "configured"),
]
TABLE = r"""| Row | Limit | Worst | Status |
|---|---|---|---|
| Net power at 3.0 V | at least 3 | 6.0 | met |
| Net power over the rail | at least 1 | 4.3 | missed |
| \|V after\| over \|V before\| | at least 0.6 | 0.00042 | met |
| Reverse charge, every sample | at most 3 | 0.009 | met |
| Offset | at least -20, at most 20 | 8.5 | met |
"""
CONFIG = """[[spec]]
name = "net_power"
about = "Net power at 3.0 V"
[[spec]]
name = "function_corners"
about = "Net power over the rail"
[[spec]]
name = "ad_mismatch_reverse"
about = "Reverse charge, every sample"
"""
LIMITS = """[[spec]]
name = "flip_efficiency"
about = "|V after| over |V before|"
[[spec]]
name = "ad_offset"
about = "Offset"
"""


def test_where_gives_corner_rail_and_how():
    assert split_where("typical") == ("typical", "3.0", None)
    assert split_where("slow vdd=1.5") == ("slow", "1.5", None)
    assert split_where("fast sample 12") == ("fast", "3.0", None)
    assert split_where("slow vdd=1.5, 3sigma of 40 samples") == ("slow", "1.5", "3sigma of 40 samples")
    for garbled in ("", "nominal", "typical vdd=", "typical, "):
        with pytest.raises(MeasurementError):
            split_where(garbled)


def test_points_are_sorted_by_corner_and_rail_with_3v_where_no_rail_is_named():
    points = transistor_points(VALUES)
    assert points["typical"] == {3.0: 6.2, 1.5: 4.3}
    assert points["slow"] == {3.0: 6.0, 4.0: 5.9}
    assert points["fast"] == {}


def test_two_figures_at_one_point_fail_in_either_order():
    first = line("function_corners", "fast vdd=1.5", "4.0")
    second = dict(first, value="4.4")
    with pytest.raises(MeasurementError):
        transistor_points([first, second])
    with pytest.raises(MeasurementError):
        transistor_points([second, first])


def test_garbled_or_missing_figures_fail(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_points([dict(VALUES[0], value="n/a")])
    with pytest.raises(MeasurementError):
        transistor_points([VALUES[4]])
    with pytest.raises(MeasurementError):
        rows(tmp_path / "values.csv")
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError):
        rows(tmp_path / "empty.csv")


def test_worst_follows_the_limit_in_either_order():
    assert worst([0.002, 0.009], "at most 3") == 0.009
    assert worst([0.009, 0.002], "at most 3") == 0.009
    assert worst([0.7, 0.65], "at least 0.6") == 0.65
    assert worst([0.65, 0.7], "at least 0.6") == 0.65
    assert worst([2.9, -8.5], "at least -20, at most 20") == -8.5
    assert worst([-8.5, 2.9], "at least -20, at most 20") == -8.5
    assert worst([9.0, -3.0], "at least -20, at most 20") == 9.0
    assert worst([1.0, 2.0], "no limit") is None
    with pytest.raises(MeasurementError):
        worst([1.0, 2.0], "below 3")
    with pytest.raises(MeasurementError):
        worst([], "at most 3")


def test_table_puts_each_figure_under_its_corner_with_its_limit_and_status():
    printed = table_lines(VALUES, judged(TABLE), descriptions(CONFIG, LIMITS))
    assert printed[2] == "| Net power at 3.0 V | at least 3 | 6.2 | 6 |  | x Pavs | schematic + extracted core | met |"
    assert printed[3] == ("| Net power over the rail (VR = 1.5 V) | at least 1 | 4.3 |  |  | x Pavs | "
                          "schematic + extracted core | missed |")
    assert printed[4] == ("| Net power over the rail (VR = 4.0 V) | at least 1 |  | 5.9 |  | x Pavs | "
                          "schematic + extracted core | missed |")
    assert printed[5] == ("| \\|V after\\| over \\|V before\\| | at least 0.6 |  |  | 4.20e-04 |  | "
                          "schematic + extracted core | met |")
    assert printed[6] == ("| Reverse charge, every sample | at most 3 | 0.009 (worst of 2) |  |  | % | "
                          "schematic + extracted core | met |")
    assert printed[7] == ("| Offset (VR = 1.5 V) | at least -20, at most 20 |  | -8.5 (worst of 2), 3sigma of 40 samples "
                          "|  | mV | extracted core | met |")


def test_table_fails_on_an_unknown_row_corner_netlist_or_a_missing_column():
    with pytest.raises(MeasurementError):
        table_lines(VALUES, judged(TABLE), descriptions(CONFIG))
    with pytest.raises(MeasurementError):
        table_lines([line("net_power", "nominal", "6")], judged(TABLE), descriptions(CONFIG, LIMITS))
    with pytest.raises(MeasurementError):
        table_lines([line("net_power", "typical", "6", netlist="configured")], judged(TABLE),
                    descriptions(CONFIG, LIMITS))
    with pytest.raises(MeasurementError):
        judged(TABLE.replace("Status", "State"))
    with pytest.raises(MeasurementError):
        judged("no table here")
    with pytest.raises(MeasurementError):
        judged(TABLE + "| Offset | at least 0.6 |\n")


def test_each_row_has_one_netlist_that_agrees_with_signoff():
    assert source_of("ad_offset", "configured") == "extracted core"
    assert source_of("zc_idle_leak", "schematic") == "schematic"
    with pytest.raises(MeasurementError):
        source_of("ad_offset", "schematic")
    with pytest.raises(MeasurementError):
        source_of("zc_idle_leak", "configured")
    with pytest.raises(MeasurementError):
        source_of("unknown_row", "schematic")


def test_figures_keep_three_digits_and_small_ones_an_exponent():
    assert figure_text("6.2134") == "6.21"
    assert figure_text("0.00042") == "4.20e-04"
    assert figure_text("0") == "0"
    with pytest.raises(MeasurementError):
        figure_text("")
