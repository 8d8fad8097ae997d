import numpy as np
import pytest

from conftest import CASES
from enkflip import MeasurementError
from enkflip.waveform import integral, mean, read_table


def test_reads_named_columns():
    table = read_table(CASES / "table_ok.txt")
    assert table["V(PZP)"].tolist() == [1.0, 2.0, 3.0, 4.0]
    assert table.at("v(pzp)", 1.5e-3) == pytest.approx(2.5)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_backwards.txt",
                                  "table_no_time.txt", "table_empty.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column"):
        read_table(CASES / "table_ok.txt")["v(pzn)"]


def test_time_outside_run_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "table_ok.txt").at("v(pzp)", 5e-3)


def test_mean_of_ramp_and_partial_window():
    time = np.linspace(0, 1, 11)
    assert mean(time, time, 0, 1) == pytest.approx(0.5)
    assert mean(time, time, 0.25, 0.75) == pytest.approx(0.5)
    assert mean(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_integral_of_sine_half_period():
    time = np.linspace(0, 1e-2, 20001)
    current = 62.8e-6 * np.sin(2 * np.pi * 100 * time)
    assert integral(time, current, 0, 5e-3) == pytest.approx(2 * 62.8e-6 / (2 * np.pi * 100), rel=1e-4)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        mean(time, time, 0.6, 0.4)
